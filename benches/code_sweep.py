#!/usr/bin/env python3
# ============================================================================
# code_sweep.py: gain against trim code, steps and monotonicity
# ============================================================================
import math
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import CAPTURE, F_LO, F_RF, Testbench  # noqa: E402
from anamix.parallel import run_all  # noqa: E402

CODES = range(16)


def code_gain_db(code):
    """Conversion gain at one code, from its own transient at the corner's supply and temperature."""
    t, v = Testbench().capture(f"code{code}", CAPTURE[1], {"code": code})
    return measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"], F_RF, F_RF - F_LO, *CAPTURE)


def sweep_figures(gains):
    """Gain of each code, the largest and smallest step, and the span, from gains in code order."""
    gains = [float(gain) for gain in gains]
    if len(gains) != len(CODES):
        raise ValueError(f"expected {len(CODES)} gains, one for each code, got {len(gains)}")
    if not all(math.isfinite(gain) for gain in gains):
        raise ValueError(f"a code has no finite gain: {gains}")

    steps = np.diff(gains)
    figures = {f"gain_code{code}_db": gain for code, gain in zip(CODES, gains)}
    figures["max_step_db"] = steps.max()
    figures["min_step_db"] = steps.min()
    figures["span_db"]     = gains[-1] - gains[0]
    return figures


def main():
    gains = run_all({f"code{code}": partial(code_gain_db, code) for code in CODES})
    for name, value in sweep_figures(gains.values()).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
