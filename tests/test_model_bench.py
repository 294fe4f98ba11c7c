# ============================================================================
# test_model_bench.py: the model bench's own netlist and fixture handling
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402

CORE = """* cells
.subckt mixer_core RF VB VC LOP_I LON_I IFP_I IFN_I VDD VSS
X0 xin_s5 VB taila xin_s5 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 IFN_I LOP_I tailb tailb sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
.subckt lo_buffer LO_P LO_N LOP_I LON_I NB_LO VDD VSS
.ends
"""


def test_tails_become_ports(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CORE)
    copy = bench.tail_netlist(source, tmp_path)
    lines = copy.read_text().splitlines()
    assert ".subckt mixer_core RF VB VC LOP_I LON_I IFP_I IFN_I VDD VSS TAILA TAILB" in lines
    assert ".subckt lo_buffer LO_P LO_N LOP_I LON_I NB_LO VDD VSS" in lines
    assert copy.read_text().count("TAILA TAILB") == 1


def test_core_without_tails_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CORE.replace("taila", "tail_1"))
    with pytest.raises(RuntimeError, match="taila"):
        bench.tail_netlist(source, tmp_path)


def test_missing_core_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CORE.replace("mixer_core", "other_core"))
    with pytest.raises(RuntimeError, match="mixer_core"):
        bench.tail_netlist(source, tmp_path)


def test_fixture_feeds_the_tails():
    held = bench.fixture(held=True)
    running = bench.fixture(held=False)
    core = [line for line in held.splitlines() if line.startswith("XCORE")][0].split()
    assert core[-3:] == ["taila", "tailb", "mixer_core"]
    assert "IINA   0 taila dc 0 ac 0" in held
    assert "sin(0" in running and "lo_drive.spice" in running
    assert " ac 1" not in running
