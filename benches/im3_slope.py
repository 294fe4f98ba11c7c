#!/usr/bin/env python3
# ============================================================================
# im3_slope.py: IM3 products against tone level at the trimmed code
# ============================================================================
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import F_LO, Testbench, print_trim, trim_at_test  # noqa: E402

# Tones and capture window of the iip3 bench, at four levels per tone.
# Output figures are peak differential IF amplitudes in dBV.
FREQS  = (2.45e9, 2.475e9)
LEVELS = (-45.0, -40.0, -35.0, -30.0)
WINDOW = (130e-9, 210e-9)


def dbv(amplitude):
    return 20 * math.log10(amplitude)


def main():
    testbench = Testbench()
    trim, port_gain = trim_at_test(testbench)
    print_trim(trim, port_gain)

    # two-tone captures
    curves = {"fundamental": [], "im3_lower": [], "im3_upper": []}
    undecided = []
    for level in LEVELS:
        suffix = f"m{abs(level):.0f}"
        tones = [(freq, level) for freq in FREQS]
        t, v = testbench.capture(f"two_tone_{suffix}", WINDOW[1], {"code": trim.code}, tones=tones)
        try:
            _, details = measure.iip3_dbm(t, v["if_p"], v["if_n"], v["rf"], *FREQS, F_LO, *WINDOW)
        except measure.UndecidedError as error:
            print(f"{level:g} dBm per tone is undecided: {error}", file=sys.stderr)
            undecided.append(level)
            continue

        fundamental = [dbv(a) for a in details["fundamental_v"]]
        products = [dbv(a) for a in details["im3_v"]]
        curves["fundamental"].append((level, fundamental[0]))
        curves["im3_lower"].append((level, products[0]))
        curves["im3_upper"].append((level, products[1]))
        print(f"fundamental1_dbv_{suffix} = {fundamental[0]:.3f}")
        print(f"fundamental2_dbv_{suffix} = {fundamental[1]:.3f}")
        print(f"im3_lower_dbv_{suffix} = {products[0]:.3f}")
        print(f"im3_upper_dbv_{suffix} = {products[1]:.3f}")
        print(f"iip3_lower_dbm_{suffix} = {details['lower_dbm']:.3f}")
        print(f"iip3_upper_dbm_{suffix} = {details['upper_dbm']:.3f}")

    # Give no slope when a level is undecided, because a fit over the rest
    # would be read as one over -45 to -30 dBm.
    if undecided:
        sys.exit(f"no slopes: undecided at {', '.join(f'{level:g}' for level in undecided)} dBm")
    for name, points in curves.items():
        levels, outputs = zip(*points)
        print(f"{name}_slope = {measure.slope_db_per_db(levels, outputs):.3f}")


if __name__ == "__main__":
    main()
