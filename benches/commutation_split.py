#!/usr/bin/env python3
# ============================================================================
# commutation_split.py: gain against LO swing, and commutation at a fifth
# ============================================================================
import importlib.util
import os
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402
from anamix.bench import (CAPTURE, F_LO, ROOT, TRIM_TONE, TRIM_VDD, Testbench,  # noqa: E402
                          core_probes, print_trim, trim_at_test)
from anamix.parallel import run_all  # noqa: E402

TEMPERATURES = (-20, 27, 85)
TAIL_SCALES  = (0.9, 1.0, 1.1)
SLOW         = 4.8               # 500 MHz LO and 550 MHz RF, whole periods in the capture
SLOW_F_LO    = F_LO / SLOW
SLOW_F_RF    = SLOW_F_LO + (TRIM_TONE[0] - F_LO)

spec = importlib.util.spec_from_file_location("drift_split", ROOT / "benches" / "drift_split.py")
drift_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift_split)


# ----------------------------------------------------------------------------
# deck edits
# ----------------------------------------------------------------------------

def tail_netlist(netlist_text, scale):
    """The netlist with the LO buffer's tail device XM3 scaled in width."""
    body = re.search(r"^\.subckt lo_buffer .*?^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not body:
        raise RuntimeError("the netlist has no lo_buffer subcircuit")
    lines = body.group(0).splitlines()
    tails = [k for k, line in enumerate(lines) if re.match(r"^XM3\s", line)]
    if len(tails) != 1:
        raise RuntimeError(f"expected one tail XM3 in lo_buffer, found {len(tails)}")
    line = lines[tails[0]]
    for key in ("w", "ad", "as", "pd", "ps"):
        value = float(re.search(rf"\b{key}=([\d.]+)", line).group(1))
        line = re.sub(rf"\b{key}=[\d.]+", f"{key}={value * scale:.6g}", line)
    lines[tails[0]] = line
    return netlist_text[:body.start()] + "\n".join(lines) + netlist_text[body.end():]


def slow_drive(deck):
    """The deck with the LO trapezoids stretched by SLOW, edges and all."""
    drive = (ROOT / "benches" / "lo_drive.spice").read_text()
    include = f".include {ROOT / 'benches' / 'lo_drive.spice'}"
    if deck.count(include) != 1:
        raise RuntimeError("the deck does not include the LO drive once")

    def stretch(match):
        points = match.group(1).split()
        times = [f"{float(measure_time(word)) * SLOW:.6g}" for word in points[0::2]]
        return "pwl(" + " ".join(f"{time} {value}" for time, value in zip(times, points[1::2])) + ")"

    slow = re.sub(r"pwl\(([^)]*)\)", stretch, drive)
    return deck.replace(include, slow)


def measure_time(word):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def with_netlist(deck, old, new):
    include = f".include {old}"
    if deck.count(include) != 1:
        raise RuntimeError("the deck does not include the netlist once")
    return deck.replace(include, f".include {new}")


# ----------------------------------------------------------------------------
# one point
# ----------------------------------------------------------------------------

def point(testbench, probes, code, temp, netlist, slow):
    def edit(deck):
        deck = with_netlist(deck, testbench.netlist, netlist)
        return slow_drive(deck) if slow else deck

    f_rf, f_lo = (SLOW_F_RF, SLOW_F_LO) if slow else (TRIM_TONE[0], F_LO)
    name = f"{Path(netlist).stem}_{'slow' if slow else 'full'}_{temp}c".replace("-", "m")
    values, t, data = drift_split.capture(testbench, probes, code, TRIM_VDD, temp, name=name, edit=edit,
                                          f_rf=f_rf, f_lo=f_lo, keep=True)
    gates = np.asarray(data["xdut.lop_i"]) - np.asarray(data["xdut.lon_i"])
    values["slope_v_per_ns"] = measure.crossing_slope(t, gates, *CAPTURE) * 1e-9
    return values


def sensitivity(points):
    """Least-squares dB of gain per per cent of gate swing, about the middle point."""
    middle = points[len(points) // 2]
    swings = [100 * (p["lo_swing_mv"] / middle["lo_swing_mv"] - 1) for p in points]
    return measure.slope_db_per_db(swings, [p["gain_db"] for p in points])


def main():
    testbench = Testbench()
    trim, port_gain = trim_at_test(testbench)
    print_trim(trim, port_gain)

    # netlists with the LO tail scaled
    text = testbench.netlist.read_text()
    netlists = {}
    for scale in TAIL_SCALES:
        path = testbench.folder / f"tail{round(100 * scale)}.spice"
        path.write_text(tail_netlist(text, scale))
        netlists[scale] = path

    probes = core_probes(text, devices=drift_split.SPLIT_DEVICES)
    jobs = {}
    for temp in TEMPERATURES:
        for scale in TAIL_SCALES:
            jobs[(temp, scale, False)] = (netlists[scale], False)
        jobs[(temp, 1.0, True)] = (netlists[1.0], True)
    header = os.environ["SIGNOFF_HEADER"]
    results = run_all({key: partial(point, Testbench(testbench.folder, header, testbench.netlist),
                                    probes, trim.code, key[0], netlist, slow)
                       for key, (netlist, slow) in jobs.items()})

    # swing runs and slow run at each temperature
    names = ("gain_db", "commutation", "tail", "r_in_ohm", "lo_swing_mv", "slope_v_per_ns")
    for (temp, scale, slow), values in results.items():
        label = f"t{temp}_{'slow' if slow else f'tail{round(100 * scale)}'}".replace("-", "m")
        for name in names:
            print(f"{label}_{name} = {values[name]:.4f}")
    for temp in TEMPERATURES:
        label = f"t{temp}".replace("-", "m")
        sweep = [results[(temp, scale, False)] for scale in TAIL_SCALES]
        print(f"{label}_gain_per_swing_db_pct = {sensitivity(sweep):.5f}")

    # temperature shift of each term against 27 C, at full and at a fifth of the frequency
    for slow in (False, True):
        reference = results[(27, 1.0, slow)]
        for temp in (-20, 85):
            shifts = drift_split.shift_db(results[(temp, 1.0, slow)], reference)
            label = f"temp_{temp}c_{'slow' if slow else 'full'}".replace("-", "m")
            for name in ("gain", "gin", "tail", "commutation", "r_l", "a_if", "lo_swing_pct"):
                print(f"{label}_{name} = {shifts[name]:.4f}")


if __name__ == "__main__":
    main()
