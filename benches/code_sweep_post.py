#!/usr/bin/env python3
# ============================================================================
# code_sweep_post.py: gain against trim code, steps and monotonicity
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import CAPTURE, F_LO, F_RF  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains = []
    for code in range(16):
        t, v = measure.read_wrdata(folder / f"code_{code}", ["if_p", "if_n", "rf"])
        gains.append(measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"], F_RF, F_RF - F_LO, *CAPTURE))
        print(f"gain_code{code}_db = {gains[-1]:.3f}")
    steps = np.diff(gains)
    print(f"max_step_db = {steps.max():.3f}")
    print(f"min_step_db = {steps.min():.3f}")
    print(f"span_db = {gains[-1] - gains[0]:.3f}")


if __name__ == "__main__":
    main()
