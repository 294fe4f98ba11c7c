#!/usr/bin/env python3
# ============================================================================
# trim_window.py: trimmed gain over supply and temperature extremes
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import (CAPTURE, F_LO, TRIM_TEMP, TRIM_TONE, TRIM_VDD,  # noqa: E402
                          Testbench, condition_label, print_trim, trim_at_test)

CONDITIONS = [
    (1.62, -20),
    (1.62,  85),
    (1.98, -20),
    (1.98,  85),
    (1.80,  27),
]


def main():
    testbench = Testbench()
    trim, port_gain = trim_at_test(testbench)
    print_trim(trim, port_gain)

    # The tester's own capture at the picked code is the window's 1.8 V, 27 C
    # point, so it is not run again.
    f_rf = TRIM_TONE[0]
    for vdd, temp in CONDITIONS:
        if (vdd, temp) == (TRIM_VDD, TRIM_TEMP):
            gain = port_gain
        else:
            label = f"window_{vdd}v_{temp}c"
            t, v = testbench.capture(label, CAPTURE[1], {"code": trim.code}, temp=temp, vdd=vdd)
            gain = measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"], f_rf, f_rf - F_LO, *CAPTURE)
        print(f"gain_{condition_label(vdd, temp)}_db = {gain:.4f}")
        print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    main()
