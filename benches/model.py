#!/usr/bin/env python3
# ============================================================================
# model.py: model parameters from block runs, against the whole circuit
# ============================================================================
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure, model  # noqa: E402
from anamix.bench import Testbench, figures  # noqa: E402
from anamix.kit import run_ngspice  # noqa: E402
from anamix.model import V_HELD  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "anamix.spice"
CODES = range(16)
COMPARE_CODE = 5
PORTS = ["rf", "lo_p", "lo_n", "if_p", "if_n", "iref", "trim0", "trim1", "trim2", "trim3", "vdd", "0"]

SWEEP = (-0.48, 0.48, 0.04)     # quad gate difference, V
LAW_CODES = (0, 5, 15)
IMBALANCE = 20e-6               # DC tail imbalance for the switching law, A
TRANSFER = (-0.8e-3, 0.8e-3, 0.1e-3)   # DC current into the RF pin, A
LO_RECORD = (10e-9, 10e-9 + 4 / model.F_LO)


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


def fixture(held):
    """Blocks of the macro wired as in the top level.

    The core draws its supply through VSENSE so that its current, 2 I0, is
    read directly. With held, lo_buffer is left out and the quad gates are
    driven from the bench through 50 ohm at VDD plus and minus vd/2.
    """
    cards = []
    for card in top_body():
        words = card.split()
        name = words[0].lower()
        if name == "xlo" and held:
            continue
        if name == "xcore":
            words = [("vdd_core" if w == "vdd" else w) for w in words]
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
                  "VGC    gate_c 0 {vdd}",
                  "EGP    gate_p gate_c vd 0 0.5",
                  "EGN    gate_n gate_c vd 0 -0.5",
                  "RGP    gate_p lop_i 50",
                  "RGN    gate_n lon_i 50",
                  "IINP   0 ifp_i dc 0 ac 0",
                  "IINN   0 ifn_i dc 0 ac 0"]
    else:
        lines += [f".include {ROOT / 'benches' / 'lo_drive.spice'}"]
    return "\n".join(lines)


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

def echoes(code, state, expressions):
    lines = []
    for index, label in ((0, "if"), (2, "rf")):
        for name, expression in expressions.items():
            lines += [f"let value = {expression.format(index)}",
                      f'echo "c{code}_{state}_{label}_{name} = $&value"']
    return lines


def held_control(codes):
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset",
                  "alter vd dc = 0.4", "op",
                  "let i0 = i(vsense)/2",
                  f'echo "c{code}_i0 = $&i0"']

        # two points, the IF and the RF, in each held state
        for state, level in (("p", V_HELD), ("n", -V_HELD)):
            lines += [f"alter vd dc = {level}",
                      "alter @vrf[acmag] = 1", "alter @iinp[acmag] = 0", "alter @iinn[acmag] = 0",
                      f"ac lin 3 {model.F_IF} {model.F_RF}",
                      "let zin = v(rf)/((v(rf_src) - v(rf_ac))/50)",
                      "let hnode = (v(ifp_i) - v(ifn_i))/v(rf)"]
            lines += echoes(code, state, {"hnode_re": "real(hnode[{}])", "hnode_im": "imag(hnode[{}])",
                                          "rin": "real(zin[{}])"})
            lines += ["alter @vrf[acmag] = 0", "alter @iinp[acmag] = 0.5", "alter @iinn[acmag] = 0.5",
                      "alter @iinn[acphase] = 180",
                      f"ac lin 3 {model.F_IF} {model.F_RF}",
                      "let znode = v(ifp_i) - v(ifn_i)",
                      "let aif = abs((v(if_p) - v(if_n))/znode)"]
            lines += echoes(code, state, {"znode_re": "real(znode[{}])", "znode_im": "imag(znode[{}])",
                                          "aif": "aif[{}]"})
        lines += ["alter @vrf[acmag] = 1", "alter @iinp[acmag] = 0", "alter @iinn[acmag] = 0",
                  "alter @iinn[acphase] = 0"]

        # switching law: gate sweep with a small tail imbalance of each sign
        if code in LAW_CODES:
            for sign, label in ((1, "plus"), (-1, "minus")):
                lines += [f"alter irf dc = {sign * IMBALANCE}",
                          f"dc vd {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                          "let steer = v(ifp_i) - v(ifn_i)",
                          f"wrdata law_c{code}_{label}.dat steer"]
            lines += ["alter irf dc = 0"]

        # static transfer for the third-order term, held state
        if code == COMPARE_CODE:
            lines += ["alter vd dc = 0.4",
                      f"dc irf {TRANSFER[0]} {TRANSFER[1]} {TRANSFER[2]}",
                      "let vif = v(if_p) - v(if_n)", "let vpin = v(rf)",
                      f"wrdata transfer_c{code}.dat vpin vif",
                      "alter irf dc = 0"]
    return "\n".join(lines)


def lo_control():
    return "\n".join([
        "save v(lop_i) v(lon_i)",
        f"tran 1p {LO_RECORD[1]} 0 2p",
        "let gate = v(lop_i) - v(lon_i)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata lo_gate.dat gate",
    ])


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


def run_blocks(folder, header, netlist, temp=None, vdd=None, codes=CODES):
    """Every block run of the model at one supply and temperature."""
    folder.mkdir(parents=True, exist_ok=True)

    held = folder / "held"
    held.mkdir(exist_ok=True)
    (held / "run.sp").write_text(deck(header, netlist, fixture(held=True), held_control(codes), temp, vdd))
    log = run_ngspice(held / "run.sp")

    lo = folder / "lo"
    lo.mkdir(exist_ok=True)
    (lo / "run.sp").write_text(deck(header, netlist, fixture(held=False), lo_control(), temp, vdd))
    run_ngspice(lo / "run.sp")
    t, gate = read_columns(lo / "lo_gate.dat", 2)
    keep = t >= LO_RECORD[0] - 1e-15
    t, gate = t[keep], gate[keep]

    names = []
    for code in codes:
        names.append(f"c{code}_i0")
        for state in ("p", "n"):
            for label in ("rf", "if"):
                names += [f"c{code}_{state}_{label}_{q}" for q in
                          ("hnode_re", "hnode_im", "rin", "znode_re", "znode_im", "aif")]
    values = figures(log, names)

    # commutation at the swept codes, then against I0 for the rest
    i0 = {code: values[f"c{code}_i0"] for code in codes}
    swept = {}
    for code in LAW_CODES:
        vd, plus = read_columns(held / f"law_c{code}_plus.dat", 2)
        _, minus = read_columns(held / f"law_c{code}_minus.dat", 2)
        swept[code] = model.commutation(vd, model.switching_law(vd, plus, minus), t, gate)
    currents = [i0[code] for code in LAW_CODES]
    if np.any(np.diff(currents) <= 0):
        raise RuntimeError(f"I0 does not rise over codes {LAW_CODES}: {currents}")

    terms = {}
    for code in codes:
        def value(state, label, quantity):
            return values[f"c{code}_{state}_{label}_{quantity}"]

        def phasor(state, label, quantity):
            return complex(value(state, label, f"{quantity}_re"), value(state, label, f"{quantity}_im"))

        y_tail = np.mean([abs(phasor(s, "rf", "hnode") / phasor(s, "rf", "znode")) for s in "pn"])
        r_in = np.mean([value(s, "rf", "rin") for s in "pn"])
        r_load = np.mean([abs(phasor(s, "if", "znode")) for s in "pn"])
        a_if = np.mean([value(s, "if", "aif") for s in "pn"])
        commutation = float(np.interp(i0[code], currents, [swept[c] for c in LAW_CODES]))
        terms[code] = model.Terms(code, i0[code], r_in, y_tail, r_load, a_if, commutation)

    v_pin, v_if = read_columns(held / f"transfer_c{COMPARE_CODE}.dat", 3)[1:]
    extras = {"series": model.transfer_fit(v_pin - np.median(v_pin), v_if).tolist(),
              "commutation_swept": {str(code): swept[code] for code in LAW_CODES}}
    return terms, extras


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

    terms, extras = run_blocks(folder / "blocks", header, netlist)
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
    series = extras["series"]
    print(f"iip3_series_dbm = {model.iip3_series_dbm(series):.3f}")
    for level in (-45, -40, -35, -30, -25, -20):
        print(f"iip3_at_{-level}dbm_dbm = {model.iip3_two_tone_dbm(series, level):.3f}")

    measured = whole_circuit_gain_db(Testbench(folder, netlist=netlist))
    predicted = model.gain_db(term)
    print(f"transistor_gain_db = {measured:.4f}")
    print(f"gain_db = {predicted:.4f}")
    print(f"gain_error_db = {abs(predicted - measured):.4f}")

    (folder / "terms.json").write_text(json.dumps(
        {"terms": {str(code): vars(terms[code]) for code in CODES}, **extras}, indent=1))


if __name__ == "__main__":
    main()
