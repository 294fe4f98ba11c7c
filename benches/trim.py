#!/usr/bin/env python3
# ============================================================================
# trim.py: production trim, then gain at the corner's own conditions
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix.bench import Testbench, print_trim, trim_at_test  # noqa: E402

SUPPLY_RANGE = (1.62, 1.98)
MARGINS = ["margin_m5_mv", "margin_m8_mv", "margin_quad_mv", "vb_regulation_error_pct", "branch_error_pct"]


def main():
    testbench = Testbench()
    trim, port_gain = trim_at_test(testbench)
    print_trim(trim, port_gain)

    # gain and headroom at the picked code, corner supply and temperature
    corner = testbench.corner("corner", trim.code)
    for name in MARGINS:
        print(f"{name} = {corner[name]:.3f}")
    print(f"gain_db = {corner['gain_db']:.4f}")

    # I0 at the picked code over the supply range, at the corner's temperature
    i0 = testbench.i0_at_supplies(trim.code, SUPPLY_RANGE, corner["i0_ma"])
    low, high = (i0[vdd] for vdd in SUPPLY_RANGE)
    print(f"i0_supply_pct = {100 * (high / low - 1):.3f}")


if __name__ == "__main__":
    main()
