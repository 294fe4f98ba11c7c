#!/usr/bin/env python3
# ============================================================================
# trim_window.py: trimmed gain over supply and temperature extremes
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix.bench import Testbench, mix_figures, print_trim, trim_at_test  # noqa: E402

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

    for vdd, temp in CONDITIONS:
        folder, _ = testbench.mix(f"window_{vdd}v_{temp}c", trim.code, temp=temp, vdd=vdd)
        gain = mix_figures(folder)["gain_db"]
        label = f"{vdd:.2f}".replace(".", "v") + f"_{temp}c".replace("-", "m")
        print(f"gain_{label}_db = {gain:.4f}")
        print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    main()
