#!/usr/bin/env python3
# ============================================================================
# iip3.py: two-tone IIP3 at the trimmed code
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import F_LO, Testbench, print_trim, trim_at_test  # noqa: E402

# The IF offset and the VB loop settle after the tones and the LO start, and
# their leak into the IM3 bins is comparable to the products before that.
# From 50 ns the bins move between successive 40 ns windows by at most 0.15 %
# at tt and 0.02 % at ff_cold, and from 40 ns by 2 %. The capture holds two
# 25 MHz periods, whose halves give the extractor its settling floor. Even in
# a settled run the bins read up to 15 % apart for starts 10 ns apart within
# the 40 ns beat, so the start keeps the beat phase of a start at 130 ns.
TONES = [(2.45e9, -30.0), (2.475e9, -30.0)]
WINDOW = (50e-9, 130e-9)


def main():
    testbench = Testbench()
    trim, port_gain = trim_at_test(testbench)
    print_trim(trim, port_gain)

    t, v = testbench.capture("two_tone", WINDOW[1], {"code": trim.code}, tones=TONES)
    worst, details = measure.iip3_dbm(t, v["if_p"], v["if_n"], v["rf"],
                                      TONES[0][0], TONES[1][0], F_LO, *WINDOW)
    print(f"iip3_lower_dbm = {details['lower_dbm']:.3f}")
    print(f"iip3_upper_dbm = {details['upper_dbm']:.3f}")
    for index, power in enumerate(details["input_dbm"], 1):
        print(f"tone{index}_pin_dbm = {power:.3f}")
    print(f"iip3_dbm = {worst:.3f}")


if __name__ == "__main__":
    main()
