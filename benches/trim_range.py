#!/usr/bin/env python3
# ============================================================================
# trim_range.py: trim range at the transistor and resistor crossings
# ============================================================================
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import CAPTURE, F_LO, TRIM_TEMP, TRIM_TONE, TRIM_VDD, Testbench, dbm_to_emf  # noqa: E402
from anamix.kit import header  # noqa: E402
from anamix.trim import TARGET_DB, port_factors, port_gain_estimate_db  # noqa: E402

# The sign-off corners pair slow transistors with high resistors and fast with
# low, where the two shifts of I0 partly cancel. The crossings pair them the
# other way, and the trim must still bracket the target there.
CROSSINGS = [("ss", "low"), ("ff", "high"), ("ss", "high"), ("ff", "low"), ("tt", "typical")]
ENDS = (0, 15)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    f_rf, power = TRIM_TONE
    factors = port_factors()
    margins = []
    for process, rescap in CROSSINGS:
        name = f"{process}_{rescap}"
        corner_header = folder / f"header_{name}.spice"
        corner_header.write_text(header(process, rescap, TRIM_TEMP, TRIM_VDD))
        testbench = Testbench(folder / name, corner_header, netlist)
        ends = []
        for code in ENDS:
            t, v = testbench.capture(f"code{code}", CAPTURE[1], {"code": code})
            amplitude = abs(measure.tone(t, v["if_p"] - v["if_n"], f_rf - F_LO, *CAPTURE))
            ends.append(port_gain_estimate_db(amplitude, dbm_to_emf(power), code, factors))
        margin = min(TARGET_DB - ends[0], ends[1] - TARGET_DB)
        margins.append(margin)
        print(f"{name}_code0_db = {ends[0]:.3f}")
        print(f"{name}_code15_db = {ends[1]:.3f}")
        print(f"{name}_margin_db = {margin:.3f}")
    print(f"trim_range_margin_db = {min(margins):.3f}")


if __name__ == "__main__":
    main()
