#!/usr/bin/env python3
# ============================================================================
# window_sweep.py: trimmed gain against temperature at both supplies
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix.bench import Testbench, condition_label, mix_figures, print_trim, trim_at_test  # noqa: E402

TEMPERATURES = [-20, 5, 27, 55, 85]
SUPPLIES     = [1.62, 1.98]


def main():
    testbench = Testbench()
    trim, port_gain = trim_at_test(testbench)
    print_trim(trim, port_gain)

    gains = []
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            folder, _ = testbench.mix(f"sweep_{vdd}v_{temp}c", trim.code, temp=temp, vdd=vdd)
            gain = mix_figures(folder)["gain_db"]
            gains.append(gain)
            print(f"gain_{condition_label(vdd, temp)}_db = {gain:.4f}", flush=True)

    print(f"gain_min_db = {min(gains):.4f}")
    print(f"gain_max_db = {max(gains):.4f}")


if __name__ == "__main__":
    main()
