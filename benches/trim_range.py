#!/usr/bin/env python3
# ============================================================================
# trim_range.py: trim range at the transistor and resistor crossings
# ============================================================================
import math
import os
import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import CAPTURE, F_LO, TRIM_TEMP, TRIM_TONE, TRIM_VDD, Testbench, dbm_to_emf  # noqa: E402
from anamix.kit import header  # noqa: E402
from anamix.parallel import run_all  # noqa: E402
from anamix.trim import TARGET_DB, port_factors, port_gain_estimate_db  # noqa: E402

# The sign-off corners pair slow transistors with high resistors and fast with
# low, where the two shifts of I0 partly cancel. The crossings pair them the
# other way, and the trim must still bracket the target there.
CROSSINGS = [("ss", "low"), ("ff", "high"), ("ss", "high"), ("ff", "low"), ("tt", "typical")]
ENDS = (0, 15)


def end_gain_db(testbench, code, factors):
    """Port gain estimate at one code, from the IF amplitude of its own transient."""
    f_rf, power = TRIM_TONE
    t, v = testbench.capture(f"code{code}", CAPTURE[1], {"code": code})
    amplitude = abs(measure.tone(t, v["if_p"] - v["if_n"], f_rf - F_LO, *CAPTURE))
    return port_gain_estimate_db(amplitude, dbm_to_emf(power), code, factors)


def range_figures(ends):
    """End gains and margins of each crossing, then the worst margin, from {crossing: (low, high)}."""
    if not ends:
        raise ValueError("no crossings to judge")

    figures, margins = {}, []
    for name, (low, high) in ends.items():
        if not (math.isfinite(low) and math.isfinite(high)):
            raise ValueError(f"{name} has no finite end gains: {low}, {high}")
        margin = min(TARGET_DB - low, high - TARGET_DB)
        margins.append(margin)
        figures[f"{name}_code{ENDS[0]}_db"] = low
        figures[f"{name}_code{ENDS[1]}_db"] = high
        figures[f"{name}_margin_db"]        = margin
    figures["trim_range_margin_db"] = min(margins)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    factors = port_factors()

    # one header and two end runs per crossing
    names, jobs = [], {}
    for process, rescap in CROSSINGS:
        name = f"{process}_{rescap}"
        names.append(name)
        corner_header = folder / f"header_{name}.spice"
        corner_header.write_text(header(process, rescap, TRIM_TEMP, TRIM_VDD))
        for code in ENDS:
            testbench = Testbench(folder / name, corner_header, netlist)
            jobs[f"{name}/code{code}"] = partial(end_gain_db, testbench, code, factors)

    gains = run_all(jobs)
    ends = {name: tuple(gains[f"{name}/code{code}"] for code in ENDS) for name in names}
    for figure, value in range_figures(ends).items():
        print(f"{figure} = {value:.3f}")


if __name__ == "__main__":
    main()
