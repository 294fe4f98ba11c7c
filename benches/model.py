#!/usr/bin/env python3
# ============================================================================
# model.py: model parameters from block runs, against the whole circuit
# ============================================================================
import json
import math
import os
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure, model  # noqa: E402
from anamix.bench import Testbench, figures  # noqa: E402
from anamix.kit import run_ngspice  # noqa: E402
from anamix.parallel import run_all  # noqa: E402
from anamix.model import V_HELD  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "anamix.spice"
CODES = range(16)
COMPARE_CODE = 5
PORTS = ["rf", "lo_p", "lo_n", "if_p", "if_n", "iref", "trim0", "trim1", "trim2", "trim3", "vdd", "0"]

SWEEP = (-0.48, 0.48, 0.04)     # quad gate difference, V
RUN_CODES = (0, 5, 15)          # codes of the running-quad transients
IMBALANCE = 20e-6               # DC tail imbalance for the switching law, A
TRANSFER = (-0.8e-3, 0.8e-3, 0.1e-3)   # DC current into the RF pin, A
TAIL_RF = 20e-6                 # differential tail current of the running quad, A
TAIL_DC = 10e-6                 # DC tail imbalance for the LO feedthrough's sensitivity, A
WINDOW = (10e-9, 30e-9)         # one IF period after the LO buffer settles
PORT_POINTS = 43                # 50 MHz steps over the match band, F_RF among them
PORT_SWEEP = f"lin {PORT_POINTS} {model.S11_BAND[0]} {model.S11_BAND[1]}"
PORT_RF_INDEX = round((model.F_RF - model.S11_BAND[0]) / (model.S11_BAND[1] - model.S11_BAND[0]) * (PORT_POINTS - 1))
IF_TONES = 20                   # IF response on the if_bandwidth bench's 50 MHz grid
IF_TONE = 4e-6                  # differential tail current of each IF response tone, A
RF_SWEEP = f"lin {IF_TONES} {model.F_LO + model.F_IF} {model.F_LO + IF_TONES * model.F_IF}"
TAIL_TOLERANCE = 2e-3           # held tail level against the running mean, V
HELD_DECKS = 4                  # held-state decks of the codes run at once
HELD_PARTS = ("state", "law_plus", "law_minus", "transfer")


# ----------------------------------------------------------------------------
# block fixtures from the top level
# ----------------------------------------------------------------------------

def top_body():
    """The cards of cells/anamix.spice, at top level with the bench's nets."""
    text = TOP.read_text()
    match = re.search(r"^\.subckt anamix ([^\n]*)\n(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise RuntimeError(f"no anamix subcircuit in {TOP}")
    ports = match.group(1).lower().split()
    nets = dict(zip(ports, PORTS))
    cards = []
    for line in match.group(2).splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        cards.append(" ".join([words[0]] + [nets.get(w.lower(), w.lower()) for w in words[1:]]))
    return cards


def tail_netlist(netlist, folder):
    """A copy of the cells with the core's two tails brought out as ports.

    The tails are named taila and tailb in the schematic and in the
    extracted core alike. Nothing else in the netlist changes.
    """
    text = Path(netlist).read_text()
    pattern = r"^(\.subckt mixer_core [^\n]*)$"
    if len(re.findall(pattern, text, flags=re.M | re.I)) != 1:
        raise RuntimeError(f"no single mixer_core subcircuit in {netlist}")
    body = re.search(r"^\.subckt mixer_core .*?^\.ends", text, flags=re.M | re.S | re.I).group(0)
    for tail in ("taila", "tailb"):
        if not re.search(rf"\b{tail}\b", body, flags=re.I):
            raise RuntimeError(f"the mixer_core of {netlist} has no net {tail}")
    path = Path(folder) / "cells_tails.spice"
    path.write_text(re.sub(pattern, r"\1 TAILA TAILB", text, count=1, flags=re.M | re.I))
    return path


def fixture(held, tones=False):
    """Blocks of the macro wired as in the top level.

    The core draws its supply through VSENSE so that its current, 2 I0, is
    read directly, and its tails are pins of the fixture so that a known
    differential current can be fed into them. With held, lo_buffer drives
    two open nets and the quad gates are driven from the bench through 50 ohm
    at VDD plus and minus vd/2. Without it, the real LO drive runs the quad and the
    RF pin is terminated in the source's 50 ohm; with tones, the tails carry the
    IF response tones instead of the single tone at F_RF.
    """
    cards = []
    for card in top_body():
        words = card.split()
        name = words[0].lower()
        if name == "xlo" and held:
            # kept, so that every instance draws the same mismatch as in the running fixture
            words = [{"lop_i": "lop_held", "lon_i": "lon_held"}.get(w, w) for w in words]
        if name == "xcore":
            words = [("vdd_core" if w == "vdd" else w) for w in words]
            words = words[:-1] + ["taila", "tailb", words[-1]]
        cards.append(" ".join(words))

    lines = [".param code = 5",
             ".param bit0 = {code - 2*floor(code/2)}",
             ".param bit1 = {floor(code/2) - 2*floor(code/4)}",
             ".param bit2 = {floor(code/4) - 2*floor(code/8)}",
             ".param bit3 = {floor(code/8)}",
             *cards,
             "VDD    vdd      0 {vdd}",
             "VSENSE vdd      vdd_core 0",
             "IREF   vdd      iref 50u",
             "VT0    trim0_src 0 {vdd*bit0}",
             "VT1    trim1_src 0 {vdd*bit1}",
             "VT2    trim2_src 0 {vdd*bit2}",
             "VT3    trim3_src 0 {vdd*bit3}",
             "RT0    trim0_src trim0 1k",
             "RT1    trim1_src trim1 1k",
             "RT2    trim2_src trim2 1k",
             "RT3    trim3_src trim3 1k",
             "CLP    if_p 0 1p",
             "RLP    if_p 0 10k",
             "CLN    if_n 0 1p",
             "RLN    if_n 0 10k",
             "VRF    rf_src 0 dc 0 ac 1",
             "RRF    rf_src rf_ac 50",
             "CRF    rf_ac rf 10p",
             "IRF    0 rf dc 0"]
    if held:
        lines += ["VD     vd 0 0.4",
                  ".param gate_drop = 0",
                  "VGC    gate_c 0 {vdd - gate_drop}",
                  "EGP    gate_p gate_c vd 0 0.5",
                  "EGN    gate_n gate_c vd 0 -0.5",
                  "RGP    gate_p lop_i 50",
                  "RGN    gate_n lon_i 50",
                  "IINP   0 ifp_i dc 0 ac 0",
                  "IINN   0 ifn_i dc 0 ac 0",
                  "IINA   0 taila dc 0 ac 0",
                  "IINB   0 tailb dc 0 ac 0"]
    elif tones:
        lines = [line.replace(" ac 1", "") for line in lines]
        lines += [*tail_tones(), f".include {ROOT / 'benches' / 'lo_drive.spice'}"]
    else:
        lines = [line.replace(" ac 1", "") for line in lines]
        lines += [f"IINA   0 taila dc 0 sin(0 {TAIL_RF / 2} {model.F_RF})",
                  f"IINB   0 tailb dc 0 sin(0 {-TAIL_RF / 2} {model.F_RF})",
                  f".include {ROOT / 'benches' / 'lo_drive.spice'}"]
    return "\n".join(lines)


def tail_tones():
    """IF_TONE into the tails at F_LO + k F_IF, k = 1 to IF_TONES.

    Schroeder phases (180 k^2 / IF_TONES degrees) keep the crest low.
    """
    lines = []
    for k in range(1, IF_TONES + 1):
        f = model.F_LO + k * model.F_IF
        phase = 180 * k * k / IF_TONES % 360
        lines += [f"IINA{k} 0 taila dc 0 sin(0 {IF_TONE / 2} {f} 0 0 {phase})",
                  f"IINB{k} 0 tailb dc 0 sin(0 {-IF_TONE / 2} {f} 0 0 {phase})"]
    return lines


def deck(header, netlist, body, control, temp=None, vdd=None):
    if temp is not None:
        header = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.M)
    if vdd is not None:
        header = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", header, flags=re.M)
    return (f"anamix model block run\n{header}\n.include {netlist}\n.include {TOP}\n"
            f"{body}\n.control\n{control}\n.endc\n.end\n")


# ----------------------------------------------------------------------------
# held runs: I0, port, tail current, IF node, followers, switching law
# ----------------------------------------------------------------------------

def echoes(code, state, expressions, points=((0, "if"), (2, "rf"))):
    lines = []
    for index, label in points:
        for name, expression in expressions.items():
            lines += [f"let value = {expression.format(index)}",
                      f'echo "c{code}_{state}_{label}_{name} = $&value"']
    return lines


def driven_pair(sources, quantities, sweep=f"lin 3 {model.F_IF} {model.F_RF}"):
    """An .ac run with the pin at rest and a unit differential current from two sources."""
    plus, minus = sources
    return ["alter @vrf[acmag] = 0", f"alter @{plus}[acmag] = 0.5", f"alter @{minus}[acmag] = 0.5",
            f"alter @{minus}[acphase] = 180",
            f"ac {sweep}",
            *quantities]


def written(name, vector):
    """Real and imaginary parts of a complex vector into name.dat."""
    return [f"let {vector}_re = real({vector})", f"let {vector}_im = imag({vector})",
            f"wrdata {name}.dat {vector}_re {vector}_im"]


def tail_response_control(code):
    """The input stage's Norton current into the tails per pin volt at F_LO + f."""
    lines = [f"ac {RF_SWEEP}", "let htail = (v(taila) - v(tailb))/v(rf)", *written(f"htail_c{code}", "htail")]
    lines += driven_pair(("iina", "iinb"), ["let ztail = v(taila) - v(tailb)"], RF_SWEEP)
    lines += written(f"ztail_c{code}", "ztail")
    lines += ["alter @vrf[acmag] = 1", "alter @iina[acmag] = 0", "alter @iinb[acmag] = 0",
              "alter @iinb[acphase] = 0"]
    return lines


def held_control(codes, tail_levels, parts=HELD_PARTS):
    """The held quad with its tails at the running quad's mean level.

    parts picks what follows the operating point at the compared code: the
    small-signal runs (state), the switching law for each sign of the tail
    imbalance and the static transfer.
    Each can go in a deck of its own, which finds the same held state.

    With the on gate at VDD + V_HELD/2 the tails sit higher than under the
    real LO, whose gates spend part of each period below their peak; M5 and
    M8 then see more drain voltage than they do in use. The gates are moved
    down until the tails' mean matches tail_levels[code], the mean of the
    running quad at that code: one step of the tail's own error, then one
    secant step on the slope that the first step showed.

    The quad is held in one state, M1 and M4 on; the other is its mirror.
    """
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        target = f"{tail_levels[code]:.6f}"
        # each op opens a new plot, so levels are carried in variables
        lines += [f"alterparam code = {code}", "alterparam gate_drop = 0", "reset",
                  f"alter vd dc = {V_HELD}", "op",
                  "let level = (v(taila) + v(tailb))/2", "set level0 = $&level",
                  f"let step = level - {target}", "set drop1 = $&step",
                  "alterparam gate_drop = $drop1", "reset", f"alter vd dc = {V_HELD}", "op",
                  "let level = (v(taila) + v(tailb))/2",
                  "let slope = ($level0 - level)/$drop1",
                  f"let step = $drop1 + (level - {target})/slope", "set drop = $&step",
                  "alterparam gate_drop = $drop", "reset", f"alter vd dc = {V_HELD}", "op",
                  f'echo "c{code}_gate_drop = $drop"',
                  "let tail = (v(taila) + v(tailb))/2",
                  f'echo "c{code}_held_tail = $&tail"',
                  "let i0 = i(vsense)/2",
                  f'echo "c{code}_i0 = $&i0"']

        if "state" not in parts:
            lines += sweeps(code, parts)
            continue

        # the port over the match band and the tail voltage driven from the
        # pin, the tail voltage driven by a differential tail current, whose
        # ratio is the input stage's Norton current into the tails, and the
        # IF node driven by a differential current
        state = "p"
        lines += ["alter @vrf[acmag] = 1", "alter @iinp[acmag] = 0", "alter @iinn[acmag] = 0",
                  f"ac {PORT_SWEEP}",
                  "let zin = v(rf)/((v(rf_src) - v(rf_ac))/50)",
                  "let htail = (v(taila) - v(tailb))/v(rf)"]
        lines += echoes(code, state, {"htail_re": "real(htail[{}])", "htail_im": "imag(htail[{}])",
                                      "rin": "real(zin[{}])"}, points=((PORT_RF_INDEX, "rf"),))
        lines += written(f"port_c{code}", "zin")
        lines += driven_pair(("iina", "iinb"), ["let ztail = v(taila) - v(tailb)"])
        lines += echoes(code, state, {"ztail_re": "real(ztail[{}])", "ztail_im": "imag(ztail[{}])"})
        lines += ["alter @iina[acmag] = 0", "alter @iinb[acmag] = 0", "alter @iinb[acphase] = 0"]
        lines += driven_pair(("iinp", "iinn"), ["let znode = v(ifp_i) - v(ifn_i)",
                                                "let aif = abs((v(if_p) - v(if_n))/znode)"])
        lines += echoes(code, state, {"znode_re": "real(znode[{}])", "znode_im": "imag(znode[{}])",
                                      "aif": "aif[{}]"})
        lines += ["alter @vrf[acmag] = 1", "alter @iinp[acmag] = 0", "alter @iinn[acmag] = 0",
                  "alter @iinn[acphase] = 0"]

        if code == COMPARE_CODE:
            lines += tail_response_control(code)
        lines += sweeps(code, parts)
    return "\n".join(lines)


def sweeps(code, parts):
    """The compared code's DC sweeps in the held state, those that parts names."""
    if code != COMPARE_CODE:
        return []
    lines = []

    # switching law: gate sweep with a small tail imbalance of each sign
    for sign, label in ((1, "plus"), (-1, "minus")):
        if f"law_{label}" in parts:
            lines += [f"alter irf dc = {sign * IMBALANCE}",
                      f"dc vd {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                      "let steer = v(ifp_i) - v(ifn_i)",
                      f"wrdata law_c{code}_{label}.dat steer",
                      "alter irf dc = 0"]

    # static transfer for the third-order term, held state
    if "transfer" in parts:
        lines += ["alter vd dc = 0.4",
                  f"dc irf {TRANSFER[0]} {TRANSFER[1]} {TRANSFER[2]}",
                  "let vif = v(if_p) - v(if_n)", "let vpin = v(rf)",
                  f"wrdata transfer_c{code}.dat vpin vif",
                  "alter irf dc = 0"]
    return lines


RUNNING_NODES = "v(ifp_i) v(ifn_i) v(if_p) v(if_n) v(lop_i) v(lon_i) v(taila) v(tailb) v(lo_p) v(lo_n)"


def running_control(codes, feedthrough=False):
    """The quad driven by lo_buffer, fed with TAIL_RF at F_RF, at each code.

    With feedthrough, one more run at the compared code adds a DC tail
    imbalance of TAIL_DC, for the LO feedthrough's sensitivity to it.
    """
    lines = ["set wr_singlescale", "set wr_vecnames"]
    runs = [(code, f"running_c{code}") for code in codes]
    if feedthrough:
        runs.append((COMPARE_CODE, "imbalance"))
    for code, name in runs:
        lines += [f"alterparam code = {code}", "reset"]
        if name == "imbalance":
            lines += [f"alter @iina[sin] = [ {TAIL_DC / 2} {TAIL_RF / 2} {model.F_RF} ]",
                      f"alter @iinb[sin] = [ {-TAIL_DC / 2} {-TAIL_RF / 2} {model.F_RF} ]"]
        lines += [f"save {RUNNING_NODES}",
                  f"tran 1p {WINDOW[1]} 0 4p",
                  f"wrdata {name}.dat {RUNNING_NODES}",
                  "destroy all"]
    return "\n".join(lines)


def tones_control(code):
    """The running quad at one code, fed with the IF response tones."""
    return "\n".join(["set wr_singlescale", "set wr_vecnames", f"alterparam code = {code}", "reset",
                      "save v(if_p) v(if_n)", f"tran 1p {WINDOW[1]} 0 4p", f"wrdata tones_c{code}.dat v(if_p) v(if_n)"])


def read_columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != count:
            raise RuntimeError(f"{path}: expected {count} columns in {line!r}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds no finite data")
    return data.T


def gate_record(t, gate):
    """The last whole number of LO periods of the gate difference."""
    periods = math.floor((t[-1] - WINDOW[0]) * model.F_LO)
    if periods < 1:
        raise RuntimeError("the running record holds no whole LO period")
    start = t[-1] - periods / model.F_LO
    grid = np.linspace(start, t[-1], 64 * periods + 1)
    return grid, np.interp(grid, t, gate)


def lo_feedthrough(record):
    """LO fundamental at the IF output as [real, imaginary], and the LO pin amplitude."""
    t, _, _, outp, outn, _, _, _, _, lo_p, lo_n = record
    phasor = measure.tone(t, outp - outn, model.F_LO, *WINDOW)
    return [float(phasor.real), float(phasor.imag), float(abs(measure.tone(t, lo_p - lo_n, model.F_LO, *WINDOW)))]


def held_groups(codes, decks=HELD_DECKS):
    """Codes split into decks that run at once: the compared code first and
    alone, as its deck also holds the sweeps, then the rest in even groups."""
    codes = list(codes)
    rest = [code for code in codes if code != COMPARE_CODE]
    groups = [[COMPARE_CODE]] if COMPARE_CODE in codes else []
    count = max(1, min(len(rest), decks - len(groups)))
    groups += [group for group in (rest[k::count] for k in range(count)) if group]
    return groups


def run_blocks(folder, header, netlist, temp=None, vdd=None, codes=CODES, feedthrough=False):
    """Every block run of the model at one supply and temperature."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = tail_netlist(netlist, folder)

    # the quad driven by lo_buffer, and the running quad's IF response
    running = folder / "running"
    running.mkdir(exist_ok=True)
    run_codes = [code for code in RUN_CODES if code in codes]
    (running / "run.sp").write_text(deck(header, netlist, fixture(held=False), running_control(run_codes, feedthrough),
                                         temp, vdd))
    first = {"running": partial(run_ngspice, running / "run.sp")}
    if COMPARE_CODE in codes:
        tones = folder / "tones"
        tones.mkdir(exist_ok=True)
        (tones / "run.sp").write_text(deck(header, netlist, fixture(held=False, tones=True),
                                           tones_control(COMPARE_CODE), temp, vdd))
        first["tones"] = partial(run_ngspice, tones / "run.sp")
    run_all(first)
    records = {code: read_columns(running / f"running_c{code}.dat", 11) for code in run_codes}
    tail_run = {}
    grid = np.linspace(*WINDOW, 8001)
    for code, (t, *_, taila, tailb, _, _) in records.items():
        tail_run[code] = float(np.mean(np.interp(grid, t, (taila + tailb) / 2)))
    tail_levels = {code: float(np.interp(code, run_codes, [tail_run[c] for c in run_codes])) for code in codes}

    # held states at the same tail level, a few codes a deck, the compared
    # code's deck in held/ and its sweeps in decks of their own
    held = folder / "held"
    groups = held_groups(codes)
    places = {}
    jobs = {}
    for index, group in enumerate(groups):
        part = held if index == 0 else folder / f"held_{index}"
        part.mkdir(exist_ok=True)
        parts = ("state",) if COMPARE_CODE in group else HELD_PARTS
        (part / "run.sp").write_text(deck(header, netlist, fixture(held=True),
                                          held_control(group, tail_levels, parts), temp, vdd))
        places.update({code: part for code in group})
        jobs[index] = partial(run_ngspice, part / "run.sp")
    if COMPARE_CODE in codes:
        for name in HELD_PARTS[1:]:
            part = folder / f"held_{name}"
            part.mkdir(exist_ok=True)
            (part / "run.sp").write_text(deck(header, netlist, fixture(held=True),
                                              held_control([COMPARE_CODE], tail_levels, (name,)), temp, vdd))
            jobs[name] = partial(run_ngspice, part / "run.sp")
    logs = run_all(jobs, workers=len(jobs))

    values = {}
    for index, group in enumerate(groups):
        names = []
        for code in group:
            names += [f"c{code}_i0", f"c{code}_gate_drop", f"c{code}_held_tail"]
            names += [f"c{code}_p_rf_{q}" for q in ("htail_re", "htail_im", "rin")]
            for label in ("rf", "if"):
                names += [f"c{code}_p_{label}_{q}" for q in ("ztail_re", "ztail_im", "znode_re", "znode_im", "aif")]
        values.update(figures(logs[index], names))

    def value(code, state, label, quantity):
        return values[f"c{code}_{state}_{label}_{quantity}"]

    def phasor(code, state, label, quantity):
        return complex(value(code, state, label, f"{quantity}_re"), value(code, state, label, f"{quantity}_im"))

    i0 = {code: values[f"c{code}_i0"] for code in codes}
    r_load = {code: abs(phasor(code, "p", "if", "znode")) for code in codes}
    a_if_held = {code: value(code, "p", "if", "aif") for code in codes}

    # commutation and the followers' gain with the quad running
    swept, a_if_running, gates = {}, {}, {}
    for code in run_codes:
        t, ifp, ifn, outp, outn, lop, lon, _, _, lo_p, lo_n = records[code]
        node = abs(measure.tone(t, ifp - ifn, model.F_IF, *WINDOW))
        output = abs(measure.tone(t, outp - outn, model.F_IF, *WINDOW))
        swept[code] = model.commutation_from_run(node, TAIL_RF, r_load[code])
        a_if_running[code] = output / node
        gates[code] = gate_record(t, lop - lon)
    currents = [i0[code] for code in run_codes]
    if len(run_codes) > 1 and np.any(np.diff(currents) <= 0):
        raise RuntimeError(f"I0 does not rise over codes {run_codes}: {currents}")

    terms = {}
    for code in codes:
        y_tail = abs(phasor(code, "p", "rf", "htail") / phasor(code, "p", "rf", "ztail"))
        r_in = value(code, "p", "rf", "rin")
        commutation = float(np.interp(i0[code], currents, [swept[c] for c in run_codes]))
        a_if = float(np.interp(i0[code], currents, [a_if_running[c] for c in run_codes]))
        terms[code] = model.Terms(code, i0[code], r_in, y_tail, r_load[code], a_if, commutation)

    for code in codes:
        if abs(values[f"c{code}_held_tail"] - tail_levels[code]) > TAIL_TOLERANCE:
            raise RuntimeError(f"code {code}: the held tails sit {values[f'c{code}_held_tail']:.4f} V, "
                               f"not at the running level {tail_levels[code]:.4f} V")
    extras = {"tail_running": {str(code): tail_run[code] for code in run_codes},
              "gate_drop": {str(code): values[f"c{code}_gate_drop"] for code in codes},
              "commutation_run": {str(code): swept[code] for code in run_codes},
              "a_if_running": {str(code): a_if_running[code] for code in run_codes},
              "a_if_held": {str(code): a_if_held[code] for code in codes}}
    if COMPARE_CODE in run_codes:
        extras["lo_if"] = lo_feedthrough(records[COMPARE_CODE])
        if feedthrough:
            shifted = lo_feedthrough(read_columns(running / "imbalance.dat", 11))
            extras["lo_if_per_amp"] = [(shifted[0] - extras["lo_if"][0]) / TAIL_DC,
                                       (shifted[1] - extras["lo_if"][1]) / TAIL_DC]
    s11, curves = {}, {}
    for code in codes:
        freqs, z_re, z_im = read_columns(places[code] / f"port_c{code}.dat", 3)
        if len(freqs) != PORT_POINTS or abs(freqs[PORT_RF_INDEX] / model.F_RF - 1) > 1e-6:
            raise RuntimeError(f"code {code}: the port sweep does not hold {model.F_RF:.4g} Hz at point {PORT_RF_INDEX}")
        s11[code] = model.s11_max_db(freqs, z_re + 1j * z_im)
        curves[str(code)] = model.s11_db(freqs, z_re + 1j * z_im)[1].tolist()
    extras["s11_max_db"] = {str(code): s11[code] for code in codes}
    extras["s11_db"] = {"freqs_hz": freqs.tolist(), **curves}

    if COMPARE_CODE in codes:
        vd, plus = read_columns(folder / "held_law_plus" / f"law_c{COMPARE_CODE}_plus.dat", 2)
        _, minus = read_columns(folder / "held_law_minus" / f"law_c{COMPARE_CODE}_minus.dat", 2)
        if COMPARE_CODE in gates:
            extras["commutation_quasi_static"] = model.quasi_static_commutation(
                vd, model.switching_law(vd, plus, minus), *gates[COMPARE_CODE])
        v_pin, v_if = read_columns(folder / "held_transfer" / f"transfer_c{COMPARE_CODE}.dat", 3)[1:]
        extras["series"] = model.transfer_fit(v_pin - np.median(v_pin), v_if).tolist()
        extras["if_response"] = if_response(folder, COMPARE_CODE, terms[COMPARE_CODE])
    return terms, extras


def if_response(folder, code, terms):
    """The model's IF response at one code, on the if_bandwidth bench's tones."""
    tail = {}
    for name in ("htail", "ztail"):
        freqs, real, imag = read_columns(folder / "held" / f"{name}_c{code}.dat", 3)
        tail[name] = (freqs, real + 1j * imag)
    if_freqs = model.F_IF * np.arange(1, IF_TONES + 1)
    for freqs, _ in tail.values():
        if not np.allclose(freqs, model.F_LO + if_freqs, rtol=1e-6):
            raise RuntimeError("the tail response runs are not on the tone grid")
    y_tail = tail["htail"][1] / tail["ztail"][1]

    t, outp, outn = read_columns(folder / "tones" / f"tones_c{code}.dat", 3)
    h_run = np.array([abs(measure.tone(t, outp - outn, f, *WINDOW)) / IF_TONE for f in if_freqs])
    gains = model.if_response_db(terms, y_tail, h_run)
    return {"freqs_hz": if_freqs.tolist(), "gain_db": gains.tolist()}


# ----------------------------------------------------------------------------
# whole circuit at the compared code
# ----------------------------------------------------------------------------

def whole_circuit_gain_db(testbench):
    t, v = testbench.capture("whole_circuit", 30e-9, {"code": COMPARE_CODE})
    return measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"], model.F_RF, model.F_IF, 10e-9, 30e-9)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # block runs and the whole circuit at once
    results = run_all({"blocks": partial(run_blocks, folder / "blocks", header, netlist),
                       "whole": partial(whole_circuit_gain_db, Testbench(folder, netlist=netlist))}, workers=2)
    terms, extras = results["blocks"]
    for code in CODES:
        term = terms[code]
        print(f"code{code}_i0_ma = {1000 * term.i0:.4f}")
        print(f"code{code}_gain_db = {model.gain_db(term):.4f}")

    term = terms[COMPARE_CODE]
    print(f"r_in_ohm = {term.r_in:.3f}")
    print(f"tail = {term.tail:.4f}")
    print(f"commutation = {term.commutation:.4f}")
    print(f"r_load_ohm = {term.r_load:.2f}")
    print(f"a_if = {term.a_if:.4f}")
    print(f"a_if_held = {extras['a_if_held'][str(COMPARE_CODE)]:.4f}")
    print(f"commutation_quasi_static = {extras['commutation_quasi_static']:.4f}")
    print(f"tail_running_v = {extras['tail_running'][str(COMPARE_CODE)]:.4f}")
    print(f"gate_drop_mv = {1000 * extras['gate_drop'][str(COMPARE_CODE)]:.2f}")
    lo_if = extras["lo_if"]
    print(f"lo_if_isolation_db = {20 * math.log10(lo_if[2] / abs(complex(lo_if[0], lo_if[1]))):.3f}")
    s11, s11_code = model.worst_s11({code: extras["s11_max_db"][str(code)] for code in CODES})
    print(f"s11_max_db = {s11:.3f}")
    print(f"s11_worst_code = {s11_code}")
    response = extras["if_response"]
    bandwidth, lower_bound = measure.bandwidth_mhz(response["freqs_hz"], response["gain_db"])
    print(f"if_bw_mhz = {bandwidth:.1f}")
    if lower_bound:
        print("note: the model's IF response stays within 3 dB up to the last tone, so if_bw_mhz is a lower bound")
    series = extras["series"]
    print(f"iip3_series_dbm = {model.iip3_series_dbm(series):.3f}")
    for level in (-45, -40, -35, -30, -25, -20):
        print(f"iip3_at_{-level}dbm_dbm = {model.iip3_two_tone_dbm(series, level):.3f}")

    measured = results["whole"]
    predicted = model.gain_db(term)
    print(f"transistor_gain_db = {measured:.4f}")
    print(f"gain_db = {predicted:.4f}")
    print(f"gain_error_db = {abs(predicted - measured):.4f}")

    (folder / "terms.json").write_text(json.dumps(
        {"terms": {str(code): vars(terms[code]) for code in CODES}, **extras}, indent=1))


if __name__ == "__main__":
    main()
