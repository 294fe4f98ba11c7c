# ============================================================================
# test_code_sweep.py: gain against code from synthetic captures
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import code_sweep as bench  # noqa: E402
from anamix import measure  # noqa: E402
from anamix.bench import CAPTURE, F_LO, F_RF  # noqa: E402
from anamix.parallel import RunFailed  # noqa: E402

RF_AMPLITUDE = 6.3e-3
GAINS        = [8.3 + 0.16 * code + 0.003 * code ** 2 for code in range(16)]
NAMES        = [f"gain_code{code}_db" for code in range(16)] + ["max_step_db", "min_step_db", "span_db"]


def if_amplitude(gain_db):
    return RF_AMPLITUDE * 10 ** (gain_db / 20)


class FakeTestbench:
    """Captures of a mixer whose gain follows GAINS, in place of ngspice."""

    calls = []

    def capture(self, name, stop, params=None, tones=None, temp=None, vdd=None):
        self.calls.append((name, stop, params, tones, temp, vdd))
        t = np.arange(0.0, stop + 1e-15, 1e-12)
        half = if_amplitude(GAINS[params["code"]]) / 2 * np.sin(2 * np.pi * (F_RF - F_LO) * t)
        rf = RF_AMPLITUDE * np.sin(2 * np.pi * F_RF * t)
        return t, {"if_p": 0.9 + half, "if_n": 0.9 - half, "rf": rf}


@pytest.fixture
def fake_testbench(monkeypatch):
    FakeTestbench.calls = []
    monkeypatch.setattr(bench, "Testbench", FakeTestbench)
    return FakeTestbench


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_figures_of_a_rising_sweep():
    figures = bench.sweep_figures(GAINS)
    assert list(figures) == NAMES
    assert figures["gain_code5_db"] == pytest.approx(GAINS[5])
    assert figures["max_step_db"] == pytest.approx(0.16 + 0.003 * 29)
    assert figures["min_step_db"] == pytest.approx(0.16 + 0.003)
    assert figures["span_db"] == pytest.approx(GAINS[15] - GAINS[0])


def test_falling_step_is_reported_as_negative():
    gains = list(GAINS)
    gains[9] = gains[8] - 0.05
    assert bench.sweep_figures(gains)["min_step_db"] == pytest.approx(-0.05)


def test_gain_of_one_code(fake_testbench):
    assert bench.code_gain_db(11) == pytest.approx(GAINS[11], abs=1e-3)
    assert fake_testbench.calls == [("code11", CAPTURE[1], {"code": 11}, None, None, None)]


def test_sweep_prints_every_figure(fake_testbench, capsys):
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    assert lines[0] == f"gain_code0_db = {GAINS[0]:.3f}"
    assert lines[-1] == f"span_db = {GAINS[15] - GAINS[0]:.3f}"
    assert sorted(call[0] for call in fake_testbench.calls) == sorted(f"code{code}" for code in range(16))


# ----------------------------------------------------------------------------
# missing and failed runs
# ----------------------------------------------------------------------------

def test_fifteen_gains_fail():
    with pytest.raises(ValueError, match="16 gains"):
        bench.sweep_figures(GAINS[:15])


def test_gain_that_is_no_number_fails():
    gains = list(GAINS)
    gains[3] = math.nan
    with pytest.raises(ValueError, match="finite"):
        bench.sweep_figures(gains)


def test_failed_code_fails_the_sweep(monkeypatch, capsys):
    def gain(code):
        if code == 7:
            raise RuntimeError("ngspice failed on code7/run.sp")
        return GAINS[code]

    monkeypatch.setattr(bench, "code_gain_db", gain)
    with pytest.raises(RunFailed, match="code7"):
        bench.main()
    assert capsys.readouterr().out == ""


def test_missing_capture_fails_the_sweep(monkeypatch, tmp_path, capsys):
    class EmptyTestbench:
        def capture(self, name, stop, params=None, **conditions):
            return measure.read_wrdata(tmp_path / name / "capture.dat", ["if_p", "if_n", "rf"])

    monkeypatch.setattr(bench, "Testbench", EmptyTestbench)
    with pytest.raises(RunFailed, match="no wrdata file"):
        bench.main()
    assert capsys.readouterr().out == ""
