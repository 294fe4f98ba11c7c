#!/usr/bin/env python3
# ============================================================================
# drift_split.py: trimmed gain drift split into the gain terms
# ============================================================================
import math
import os
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import (CAPTURE, F_LO, TRIM_TEMP, TRIM_TONE, TRIM_VDD,  # noqa: E402
                          Testbench, condition_label, core_probes, header_value, print_trim,
                          trim_at_test)
from anamix.parallel import run_all  # noqa: E402
from anamix.trim import TARGET_DB  # noqa: E402

SUPPLIES = (1.62, 1.80, 1.98)
TEMPERATURES = (-20, 27, 85)
R_SOURCE = 50.0

# input devices and the whole quad, by gate, drain and source as in anamix.bench
SPLIT_DEVICES = {
    "m5": ("vb",    "taila", "xin_s5"),
    "m8": ("vc",    "tailb", "xin_d7"),
    "m1": ("lop_i", "ifp_i", "taila"),
    "m2": ("lon_i", "ifn_i", "taila"),
    "m3": ("lon_i", "ifp_i", "tailb"),
    "m4": ("lop_i", "ifn_i", "tailb"),
}
NODES = ["if_p", "if_n", "rf", "rf_src", "rf_ac", "xdut.ifp_i", "xdut.ifn_i", "xdut.lop_i", "xdut.lon_i"]
TERMS = ["gin", "tail", "commutation", "r_l", "a_if"]


# ----------------------------------------------------------------------------
# one point
# ----------------------------------------------------------------------------

def capture(testbench, probes, code, vdd, temp, name=None, edit=None, f_rf=TRIM_TONE[0], f_lo=F_LO,
            keep=False):
    """Pins, internal IF and LO nodes and the core currents at one supply and temperature.

    edit, where given, rewrites the deck text (another LO drive or tail), and
    keep returns the capture itself with the terms.
    """
    currents = {role: probe("id") for role, probe in probes.items()}
    vectors = [f"v({node})" for node in NODES] + list(currents.values())
    control = (".control\n"
               f"save {' '.join(vectors)}\n"
               f"tran 1p {CAPTURE[1]} 0 4p\n"
               f"wrdata split.dat {' '.join(vectors)}\n"
               ".endc\n.end")
    deck = testbench.deck(control, {"code": code, "frf": f_rf}, temp=temp, vdd=vdd)
    folder, _ = testbench.run(edit(deck) if edit else deck, name or f"split_{condition_label(vdd, temp)}")
    t, data = measure.read_wrdata(folder / "split.dat", NODES + list(currents))
    for role, probe in probes.items():
        data[role] = (-1 if probe.reversed else 1) * probe.fingers * data[role]
    values = terms(t, data, vdd, f_rf, f_lo)
    return (values, t, data) if keep else values


def terms(t, v, vdd, f_rf=TRIM_TONE[0], f_lo=F_LO):
    """Gain terms of one capture: G = Gin Tail (2/pi) Commutation R_L A_if."""
    f_if = f_rf - f_lo
    window = CAPTURE

    def mean(x):
        start, stop = window
        keep = (t >= start) & (t <= stop)
        return float(np.trapezoid(np.asarray(x)[keep], t[keep]) / (t[keep][-1] - t[keep][0]))

    v_rf = measure.tone(t, v["rf"], f_rf, *window)
    i_in = measure.tone(t, (np.asarray(v["rf_src"]) - np.asarray(v["rf_ac"])) / R_SOURCE, f_rf, *window)
    if not (abs(v_rf) > 0 and abs(i_in) > 0):
        raise ValueError("no RF tone at the pin")
    r_in = (v_rf / i_in).real

    # RF current that the quad's sources take, against the pin current
    i_quad = measure.tone(t, v["m1"] + v["m2"] - v["m3"] - v["m4"], f_rf, *window)
    tail = abs(i_quad) / abs(i_in)

    # load from its operating point, one side
    i_load = mean(v["m1"] + v["m3"])
    r_l = (vdd - mean(v["xdut.ifp_i"])) / i_load

    core = abs(measure.tone(t, np.asarray(v["xdut.ifp_i"]) - np.asarray(v["xdut.ifn_i"]), f_if, *window))
    port = abs(measure.tone(t, np.asarray(v["if_p"]) - np.asarray(v["if_n"]), f_if, *window))
    if not (core > 0 and port > 0 and r_in > 0 and i_load > 0):
        raise ValueError("no IF tone, or a load or input resistance that is not positive")
    gain = port / abs(v_rf)
    core_gain = core / abs(v_rf)
    commutation = core_gain / ((2 / math.pi) * tail * r_l / r_in)
    lo_swing = abs(measure.tone(t, np.asarray(v["xdut.lop_i"]) - np.asarray(v["xdut.lon_i"]), f_lo, *window))

    return {
        "gain_db":     20 * math.log10(gain),
        "i0_ma":       1000 * mean(v["m5"]),
        "r_in_ohm":    r_in,
        "r_l_ohm":     r_l,
        "lo_swing_mv": 1000 * lo_swing,
        "gin":         1 / r_in,
        "tail":        tail,
        "commutation": commutation,
        "r_l":         r_l,
        "a_if":        port / core,
    }


def shift_db(after, before):
    """Change of the gain and of each of its terms, in dB, between two points."""
    shifts = {name: 20 * math.log10(after[name] / before[name]) for name in TERMS}
    shifts["gain"] = after["gain_db"] - before["gain_db"]
    shifts["lo_swing_pct"] = 100 * (after["lo_swing_mv"] / before["lo_swing_mv"] - 1)
    shifts["i0_pct"] = 100 * (after["i0_ma"] / before["i0_ma"] - 1)
    return shifts


def main():
    testbench = Testbench()
    corner_vdd = header_value(r"^\.param vdd=(\S+)$", testbench.header)
    corner_temp = header_value(r"^\.temp (\S+)$", testbench.header)

    trim, port_gain = trim_at_test(testbench)
    print_trim(trim, port_gain)
    print(f"extracted_core = {int('.subckt rf_input' not in testbench.netlist.read_text())}")

    # every supply at every temperature, each in its own folder
    probes = core_probes(testbench.netlist.read_text(), devices=SPLIT_DEVICES)
    points = [(vdd, temp) for temp in TEMPERATURES for vdd in SUPPLIES]
    if (corner_vdd, corner_temp) not in points:
        raise RuntimeError(f"the corner's own {corner_vdd} V, {corner_temp} C is not on the grid")
    jobs = {point: partial(capture, Testbench(testbench.folder, os.environ["SIGNOFF_HEADER"], testbench.netlist),
                           probes, trim.code, *point) for point in points}
    split = run_all(jobs)

    for (vdd, temp), values in split.items():
        for name in ("gain_db", "i0_ma", "r_in_ohm", "r_l_ohm", "lo_swing_mv", "tail", "commutation", "a_if"):
            print(f"{condition_label(vdd, temp)}_{name} = {values[name]:.4f}")

    # temperature at 1.8 V, and supply at each temperature, by term
    reference = split[(TRIM_VDD, TRIM_TEMP)]
    for temp in (-20, 85):
        for name, value in shift_db(split[(TRIM_VDD, temp)], reference).items():
            print(f"temp_{condition_label(TRIM_VDD, temp)}_{name} = {value:.4f}")
    for temp in TEMPERATURES:
        for name, value in shift_db(split[(1.98, temp)], split[(1.62, temp)]).items():
            print(f"supply_{temp}c_{name}".replace("-", "m") + f" = {value:.4f}")

    # the window's budget at the corner's own supply and temperature
    case = split[(corner_vdd, corner_temp)]
    warm = split[(TRIM_VDD, corner_temp)]
    budget = {
        "trim_error":  port_gain - trim.gain_db,
        "half_step":   trim.gain_db - TARGET_DB,
        "supply":      case["gain_db"] - warm["gain_db"],
        "temperature": warm["gain_db"] - port_gain,
    }
    for name, value in budget.items():
        print(f"budget_{name}_db = {value:.4f}")
    print(f"budget_sum_db = {TARGET_DB + sum(budget.values()):.4f}")
    for name, value in shift_db(case, warm).items():
        print(f"budget_supply_{name} = {value:.4f}")
    for name, value in shift_db(warm, reference).items():
        print(f"budget_temperature_{name} = {value:.4f}")

if __name__ == "__main__":
    main()
