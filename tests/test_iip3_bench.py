# ============================================================================
# test_iip3_bench.py: two-tone capture window of the iip3 bench
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import iip3  # noqa: E402
from anamix.bench import F_LO  # noqa: E402

BEAT = iip3.TONES[1][0] - iip3.TONES[0][0]


def test_capture_holds_two_beat_periods():
    start, stop = iip3.WINDOW
    assert (stop - start) * BEAT == pytest.approx(2, abs=1e-6)
    assert (stop - start) * F_LO == pytest.approx(192, abs=1e-6)


def test_capture_keeps_the_beat_phase():
    # the settled bins differ by up to 15 % between starts 10 ns apart in the beat
    cycles = (iip3.WINDOW[0] - 130e-9) * BEAT
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
