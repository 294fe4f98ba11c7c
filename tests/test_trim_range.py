# ============================================================================
# test_trim_range.py: crossing margins from synthetic end gains
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_range as bench  # noqa: E402
from anamix.bench import CAPTURE, F_LO, TRIM_TONE, dbm_to_emf  # noqa: E402
from anamix.parallel import RunFailed  # noqa: E402

# code 0 and code 15 estimates of each crossing, dB
ENDS = {
    "ss_low":     (9.20, 11.79),
    "ff_high":    (9.09, 12.12),
    "ss_high":    (9.86, 12.83),
    "ff_low":     (8.55, 11.20),
    "tt_typical": (9.33, 12.19),
}
NAMES = [f"{name}_{part}" for name in ENDS for part in ("code0_db", "code15_db", "margin_db")]
FLAT  = {code: 0.0 for code in range(16)}


@pytest.fixture
def signoff_dir(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(bench, "header", lambda process, rescap, temp, vdd: f"* {process} {rescap} {temp} {vdd}\n")
    monkeypatch.setattr(bench, "Testbench", lambda folder, header, netlist: Path(folder))
    monkeypatch.setattr(bench, "port_factors", lambda: FLAT)
    return tmp_path


def gains_from_table(table):
    def gain(folder, code, factors):
        return table[folder.name][bench.ENDS.index(code)]
    return gain


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_margins_and_worst_crossing():
    figures = bench.range_figures(ENDS)
    assert list(figures) == NAMES + ["trim_range_margin_db"]
    assert figures["ss_low_margin_db"] == pytest.approx(0.30)
    assert figures["ff_low_margin_db"] == pytest.approx(0.95)
    assert figures["ss_high_margin_db"] == pytest.approx(-0.36)
    assert figures["trim_range_margin_db"] == pytest.approx(-0.36)


def test_end_gain_from_the_if_amplitude():
    f_rf, power = TRIM_TONE
    amplitude = dbm_to_emf(power) / 2 * 10 ** (9.5 / 20)

    class Capture:
        def capture(self, name, stop, params=None):
            assert (name, stop, params) == ("code15", CAPTURE[1], {"code": 15})
            t = np.arange(0.0, stop + 1e-15, 1e-12)
            half = amplitude / 2 * np.sin(2 * np.pi * (f_rf - F_LO) * t)
            return t, {"if_p": 0.9 + half, "if_n": 0.9 - half, "rf": 0 * t}

    factors = FLAT | {15: 0.25}
    assert bench.end_gain_db(Capture(), 15, factors) == pytest.approx(9.25, abs=1e-3)


def test_range_prints_every_crossing(signoff_dir, monkeypatch, capsys):
    monkeypatch.setattr(bench, "end_gain_db", gains_from_table(ENDS))
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES + ["trim_range_margin_db"]
    assert "ss_high_code15_db = 12.830" in lines
    assert lines[-1] == "trim_range_margin_db = -0.360"
    assert sorted(path.name for path in signoff_dir.glob("header_*.spice")) == \
        sorted(f"header_{name}.spice" for name in ENDS)


# ----------------------------------------------------------------------------
# missing and failed runs
# ----------------------------------------------------------------------------

def test_no_crossings_fail():
    with pytest.raises(ValueError, match="no crossings"):
        bench.range_figures({})


def test_end_gain_that_is_no_number_fails():
    with pytest.raises(ValueError, match="ff_low"):
        bench.range_figures(dict(ENDS, ff_low=(8.55, math.nan)))


def test_failed_crossing_fails_the_range(signoff_dir, monkeypatch, capsys):
    def gain(folder, code, factors):
        if folder.name == "ff_high" and code == 15:
            raise RuntimeError("ngspice failed on ff_high/code15/run.sp")
        return ENDS[folder.name][bench.ENDS.index(code)]

    monkeypatch.setattr(bench, "end_gain_db", gain)
    with pytest.raises(RunFailed, match="ff_high/code15"):
        bench.main()
    assert capsys.readouterr().out == ""
