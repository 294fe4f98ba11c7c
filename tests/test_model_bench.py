# ============================================================================
# test_model_bench.py: the model bench's own netlist and fixture handling
# ============================================================================
import sys
from pathlib import Path

import numpy as np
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


def test_tones_fixture_feeds_the_grid():
    tones = bench.fixture(held=False, tones=True)
    sources = [line.split() for line in tones.splitlines() if line.startswith("IINA")]
    freqs = sorted(float(words[7]) for words in sources)
    assert len(sources) == bench.IF_TONES
    assert freqs == pytest.approx([2.40e9 + k * 50e6 for k in range(1, 21)])
    assert "IINA   0 taila" not in tones and "lo_drive.spice" in tones


# ----------------------------------------------------------------------------
# IF response from the tail runs and the tones transient
# ----------------------------------------------------------------------------

def write_tail_runs(folder, y_tail):
    """htail and ztail files whose ratio is y_tail on the tone grid."""
    held = folder / "held"
    held.mkdir(parents=True)
    freqs = 2.40e9 + 50e6 * np.arange(1, 21)
    ztail = np.full(freqs.size, 200.0 + 50j)
    for name, values in (("htail", y_tail * ztail), ("ztail", ztail)):
        rows = [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(freqs, values)]
        (held / f"{name}_c5.dat").write_text(" frequency re im\n" + "\n".join(rows) + "\n")


def write_tones(folder, gains):
    """A tones record whose IF output per tail tone is gains[k-1] at k x 50 MHz."""
    tones = folder / "tones"
    tones.mkdir(parents=True)
    t = np.linspace(0, 30e-9, 12001)
    out = sum(bench.IF_TONE * g * np.cos(2 * np.pi * 50e6 * k * t + k) for k, g in enumerate(gains, 1))
    rows = [f"{a:.10e} {b / 2:.10e} {-b / 2:.10e}" for a, b in zip(t, out)]
    (tones / "tones_c5.dat").write_text(" time if_p if_n\n" + "\n".join(rows) + "\n")


def terms():
    return bench.model.Terms(5, 1e-3, 40.0, 0.02, 330.0, 0.92, 0.83)


def test_if_response_of_a_known_pole(tmp_path):
    freqs = 50e6 * np.arange(1, 21)
    write_tail_runs(tmp_path, np.full(20, 0.02 + 0j))
    write_tones(tmp_path, 300.0 / np.abs(1 + 1j * freqs / 600e6))
    response = bench.if_response(tmp_path, 5, terms())
    gains = np.array(response["gain_db"])
    expected = 10 * np.log10((1 + (50 / 600) ** 2) / (1 + (freqs / 600e6) ** 2))
    assert gains[0] == pytest.approx(bench.model.gain_db(terms()), abs=1e-6)
    assert gains - gains[0] == pytest.approx(expected, abs=0.01)


def test_if_response_counts_the_input_stage(tmp_path):
    freqs = 50e6 * np.arange(1, 21)
    write_tail_runs(tmp_path, 0.02 / (1 + 1j * freqs / 600e6))
    write_tones(tmp_path, np.full(20, 300.0))
    gains = np.array(bench.if_response(tmp_path, 5, terms())["gain_db"])
    assert gains[-1] - gains[0] == pytest.approx(10 * np.log10((1 + (50 / 600) ** 2) / (1 + (1000 / 600) ** 2)),
                                                 abs=0.01)


def test_if_response_without_tones_fails(tmp_path):
    write_tail_runs(tmp_path, np.full(20, 0.02 + 0j))
    with pytest.raises(FileNotFoundError):
        bench.if_response(tmp_path, 5, terms())


def test_if_response_off_the_grid_fails(tmp_path):
    write_tail_runs(tmp_path, np.full(20, 0.02 + 0j))
    path = tmp_path / "held" / "ztail_c5.dat"
    path.write_text(path.read_text().replace("2.4500000000e+09", "2.4600000000e+09"))
    write_tones(tmp_path, np.full(20, 300.0))
    with pytest.raises(RuntimeError, match="grid"):
        bench.if_response(tmp_path, 5, terms())
