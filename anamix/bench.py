# ============================================================================
# bench.py: whole-circuit decks for the command benches
# ============================================================================
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from anamix import measure
from anamix.kit import NFETS, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "mix.sp"
TOP = ROOT / "cells" / "anamix.spice"

F_LO = 2.40e9
SETTLE = 10e-9
CAPTURE = (SETTLE, SETTLE + 20e-9)

# The LO start kicks VB through M5, and I0 is back within 0.1 % of its
# running value after 9 ns at tt but 24 ns at ff_cold, where its undershoot
# peaks at 0.13 %. I0 and the VB regulation are averaged from 20 ns, over 24
# LO periods that end with the capture, a mean within 0.1 % of the running
# value at the four sign-off corners.
I0_WINDOW = (20e-9, 30e-9)


def dbm_to_emf(power_dbm, r_source=50.0):
    """EMF amplitude of a source whose available power is power_dbm."""
    return (8 * r_source * 1e-3 * 10 ** (power_dbm / 10)) ** 0.5


def header_value(pattern, header):
    """The number that the first group of pattern finds in a sign-off header."""
    match = re.search(pattern, header, flags=re.M)
    if not match:
        raise RuntimeError(f"no line of the header matches {pattern!r}")
    return float(match.group(1))


def condition_label(vdd, temp):
    """Supply and temperature as a figure name part, 1.62 V and -20 C as 1v62_m20c."""
    return f"{vdd:.2f}".replace(".", "v") + f"_{temp}c".replace("-", "m")


def _replace_once(pattern, replacement, text):
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"expected one match of {pattern!r}, found {count}")
    return result


class Testbench:
    """Decks of the mix fixture under the sign-off header of one corner and sample."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = Path(header or os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.runs = 0

        deck = FIXTURE.read_text()
        title, body = deck.split("\n", 1)
        self.fixture, self.control = body.split(".control", 1)
        self.control = ".control" + self.control
        self.fixture = _replace_once(r"^\.include cells/anamix\.spice$",
                                     f".include {self.netlist}\n.include {TOP}", self.fixture)
        self.fixture = re.sub(r"^\.include (benches/\S+)$", lambda m: f".include {ROOT / m.group(1)}",
                              self.fixture, flags=re.M)

    # ------------------------------------------------------------------------
    # deck text
    # ------------------------------------------------------------------------

    def deck(self, control, params=None, tones=None, temp=None, vdd=None):
        header = self.header
        if temp is not None:
            header = _replace_once(r"^\.temp .*$", f".temp {temp}", header)
        if vdd is not None:
            header = _replace_once(r"^\.param vdd=.*$", f".param vdd={vdd}", header)

        fixture = self.fixture
        for name, value in (params or {}).items():
            fixture = _replace_once(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", fixture)
        if tones:
            sources = []
            for index, (freq, power) in enumerate(tones):
                node_in = "rf_src" if index == 0 else f"rf_tone{index}"
                node_out = f"rf_tone{index + 1}" if index < len(tones) - 1 else "0"
                sources.append(f"VRF{index} {node_in} {node_out} sin(0 {dbm_to_emf(power)} {freq})")
            fixture = _replace_once(r"^VRF  rf_src 0 .*$", "\n".join(sources), fixture)
        return f"anamix command bench\n{header}\n{fixture}\n{control}\n"

    # ------------------------------------------------------------------------
    # runs
    # ------------------------------------------------------------------------

    def run(self, deck_text, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "run.sp"
        path.write_text(deck_text)
        self.runs += 1
        return folder, run_ngspice(path)

    def i0_ma(self, name, code, vdd=None, window=I0_WINDOW):
        """Mean M5 current in mA under the running LO, from a short transient."""
        m5 = core_probes(self.netlist.read_text())["m5"]
        sign = "-" if m5.reversed else ""
        start, stop = window
        control = (".control\n"
                   f"save {m5('id')}\n"
                   f"tran 1p {stop} 0 4p\n"
                   f"meas tran id_m5 avg {m5('id')} from={start} to={stop}\n"
                   f"let i0_ma = 1000*{sign}{m5.fingers}*id_m5\n"
                   'echo "i0_ma = $&i0_ma"\n'
                   ".endc\n.end")
        _, log = self.run(self.deck(control, {"code": code}, vdd=vdd), name)
        return figures(log, ["i0_ma"])["i0_ma"]

    def capture(self, name, stop, params=None, tones=None, temp=None, vdd=None):
        """Transient of the IF pins and RF pin; returns t and the named vectors."""
        control = (".control\n"
                   "save v(if_p) v(if_n) v(rf)\n"
                   f"tran 1p {stop} 0 4p\n"
                   "wrdata capture.dat v(if_p) v(if_n) v(rf)\n"
                   ".endc\n.end")
        folder, _ = self.run(self.deck(control, params, tones, temp, vdd), name)
        return measure.read_wrdata(folder / "capture.dat", ["if_p", "if_n", "rf"])

    def i0_at_supplies(self, code, supplies, corner_i0):
        """I0 in mA at each supply, the corner run's own where the corner sits at one."""
        corner_vdd = header_value(r"^\.param vdd=(\S+)$", self.header)
        return {vdd: corner_i0 if math.isclose(vdd, corner_vdd, abs_tol=1e-6)
                else self.i0_ma(f"supply_{vdd}", code, vdd=vdd)
                for vdd in supplies}

    def mix(self, name, code, temp=None, vdd=None):
        """The mix deck's own runs at one code; returns its folder and log."""
        return self.run(self.deck(self.control, {"code": code}, temp=temp, vdd=vdd), name)

    def corner(self, name, code):
        """Gain, margins, VB regulation, branch error and I0 at one code, from one capture."""
        control = corner_control(self.control, core_probes(self.netlist.read_text()))
        folder, log = self.run(self.deck(control, {"code": code}), name)
        values = figures(log, CORNER_FIGURES)
        t, v = measure.read_wrdata(folder / "mix_tran.dat", MIX_VECTORS)
        values["gain_db"] = measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"],
                                                       F_RF, F_RF - F_LO, *CAPTURE)
        return values


# ----------------------------------------------------------------------------
# core devices, found by their terminals
# ----------------------------------------------------------------------------

# The extraction renumbers the core's devices finger by finger, so probes are
# found from the gate and channel nets of mixer_core. Internal nets of an
# instance take its name as a prefix (xin_s5), as in the extracted netlist.
CORE = "xdut.xcore"
CORE_DEVICES = {
    "m5": ("vb",     "taila",  "xin_s5"),
    "m7": ("xin_g6", "xin_d7", "vss"),
    "m8": ("vc",     "tailb",  "xin_d7"),
    "m1": ("lop_i",  "ifp_i",  "taila"),
    "m4": ("lop_i",  "ifn_i",  "tailb"),
}


@dataclass(frozen=True)
class Probe:
    device:   str    # ngspice name of one finger
    fingers:  int    # fingers in parallel, all of one width
    reversed: bool   # drain and source swapped against the role

    def __call__(self, quantity):
        return f"@{self.device}[{quantity}]"


def _cards(text):
    cards = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"continuation with no card before it: {line!r}")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def _subcircuits(text):
    subcircuits, current = {}, None
    for card in _cards(text):
        words = card.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(words)
    return subcircuits


def _devices(subcircuits, name, path, nets, prefix, found):
    ports, body = subcircuits[name]
    for words in body:
        if not words[0].startswith("x"):
            continue
        fields = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model, nodes = fields[-1], [nets.get(n, prefix + n) for n in fields[:-1]]
        if model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(nodes):
                raise ValueError(f"{words[0]} gives {len(nodes)} nodes to {model}")
            _devices(subcircuits, model, f"{path}.{words[0]}", dict(zip(inner_ports, nodes)),
                     f"{prefix}{words[0]}_", found)
        elif model in NFETS:
            found.append((f"m.{path}.{words[0]}.m{model}", nodes, params.get("w")))


def core_probes(netlist_text, cell="mixer_core", devices=None):
    """One probe for each device of CORE_DEVICES, or of devices, in a schematic or extracted netlist."""
    subcircuits = _subcircuits(netlist_text)
    if cell not in subcircuits:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    ports = subcircuits[cell][0]
    found = []
    _devices(subcircuits, cell, CORE, {port: port for port in ports}, "", found)

    probes = {}
    for role, (gate, drain, source) in (devices or CORE_DEVICES).items():
        matches = [(device, nodes[0] != drain, width) for device, nodes, width in found
                   if nodes[1] == gate and {nodes[0], nodes[2]} == {drain, source}]
        if not matches:
            raise ValueError(f"no nfet in {cell} with gate {gate} between {drain} and {source}")
        if len({width for _, _, width in matches}) != 1:
            raise ValueError(f"the fingers of {role} differ in width")
        device, reversed_, _ = min(matches, key=lambda match: match[1])
        probes[role] = Probe(device, len(matches), reversed_)
    return probes


def with_headroom(control, probes, window=(10e-9, 50e-9), i0_window=None):
    """The mix control with margins, branch error and I0 after its first capture.

    Margins are minima and branch currents means over window, I0 the mean
    over i0_window, by default the same.
    """
    start, stop = window
    i0_start, i0_stop = i0_window or window
    saves = " ".join(probe(q) for probe in probes.values() for q in ("id", "vds", "vdsat"))
    lines = []
    for role, probe in probes.items():
        sign = "-" if probe.reversed else ""
        lines.append(f"let vov_{role} = {sign}{probe('vds')} - {probe('vdsat')}")
        lines.append(f"meas tran margin_{role} min vov_{role} from={start:g} to={stop:g}")

    # I5 and I7 carry the RF tone with opposite signs, so the branch error
    # needs whole RF periods as well as LO periods. Over 24 LO periods, which
    # hold 24.5 RF periods, it read 0.3 % high at tt.
    for role in ("m5", "m7"):
        probe = probes[role]
        sign = "-" if probe.reversed else ""
        lines.append(f"meas tran id_{role} avg {probe('id')} from={start:g} to={stop:g}")
        lines.append(f"let i_{role} = {sign}{probe.fingers}*id_{role}")
    m5 = probes["m5"]
    lines += [
        f"meas tran i0_m5 avg {m5('id')} from={i0_start:g} to={i0_stop:g}",
        f"let i0_ma = 1000*{'-' if m5.reversed else ''}{m5.fingers}*i0_m5",
        "let branch_error_pct = 100*(i_m7 - i_m5)/i_m5",
        "let margin_m5_mv = 1000*margin_m5",
        "let margin_m8_mv = 1000*margin_m8",
        "let margin_quad_mv = 1000*margin_m1",
        "if margin_m4 < margin_m1",
        "  let margin_quad_mv = 1000*margin_m4",
        "end",
    ]
    for name in ("branch_error_pct", "i0_ma", "margin_m5_mv", "margin_m8_mv", "margin_quad_mv"):
        lines.append(f'echo "{name} = $&{name}"')

    control = _after_first(r"^save .*$", f"save {saves}", control)
    return _after_first(r"^wrdata mix_tran\.dat .*$", "\n".join(lines), control)


def corner_control(control, probes, capture=CAPTURE, i0_window=I0_WINDOW):
    """The mix control's first transient alone, ending with the capture.

    Margins, the LO pair's among them, and the branch error come from the
    capture, I0 and the VB regulation from the window of the supply runs.
    """
    parts = re.split(r"^alterparam .*$", control, flags=re.M)
    if len(parts) != 2:
        raise RuntimeError(f"expected one alterparam in the mix control, found {len(parts) - 1}")
    first = _replace_once(r"^tran 1p \S+ ", f"tran 1p {capture[1]:g} ", parts[0])
    first = re.sub(r"from=\S+ to=\S+", f"from={capture[0]:g} to={capture[1]:g}", first)
    first, count = re.subn(r"^(meas tran i_(?:replica|dac) avg \S+) from=\S+ to=\S+$",
                           rf"\1 from={i0_window[0]:g} to={i0_window[1]:g}", first, flags=re.M)
    if count != 2:
        raise RuntimeError(f"expected the two means of VB regulation, found {count}")
    return with_headroom(first + ".endc\n.end", probes, capture, i0_window)


def _after_first(pattern, addition, text):
    match = re.search(pattern, text, flags=re.M)
    if not match:
        raise RuntimeError(f"no line matches {pattern!r}")
    return f"{text[:match.end()]}\n{addition}{text[match.end():]}"


# ----------------------------------------------------------------------------
# production trim on the transistors
# ----------------------------------------------------------------------------

TRIM_TEMP = 27
TRIM_VDD = 1.8
TRIM_TONE = (2.45e9, -30.0)
CORNER_FIGURES = ["margin_m5_mv", "margin_m8_mv", "margin_quad_mv", "vb_regulation_error_pct",
                  "branch_error_pct", "i0_ma"]


def trim_at_test(testbench):
    """Pick the code at 27 C and 1.8 V from the IF amplitude alone.

    The tester knows the source EMF and the characterised port factor of each
    code, never the pin voltage, so the port gain it aims at is an estimate.
    """
    from anamix.trim import pick_code, port_factors, port_gain_estimate_db

    f_rf, power = TRIM_TONE
    f_if = f_rf - F_LO
    factors = port_factors()
    port_gains = {}

    def read_gain(code):
        t, v = testbench.capture(f"trim_code{code}", CAPTURE[1], {"code": code},
                                 temp=TRIM_TEMP, vdd=TRIM_VDD)
        if_amplitude = abs(measure.tone(t, v["if_p"] - v["if_n"], f_if, *CAPTURE))
        port_gains[code] = measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"],
                                                      f_rf, f_if, *CAPTURE)
        return port_gain_estimate_db(if_amplitude, dbm_to_emf(power), code, factors)

    trim = pick_code(read_gain)
    return trim, port_gains[trim.code]


def figures(log, names):
    """Values that a deck echoed as 'name = number', for the names asked."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the run printed no {', '.join(missing)}")
    return found


def print_trim(trim, port_gain):
    print(f"code = {trim.code}")
    print(f"out_of_range = {int(trim.out_of_range)}")
    print(f"trim_estimate_db = {trim.gain_db:.4f}")
    print(f"trim_port_gain_db = {port_gain:.4f}")
    print(f"trim_port_error_db = {abs(trim.gain_db - port_gain):.4f}")
    print(f"trim_transients = {len(trim.readings)}")


# ----------------------------------------------------------------------------
# mix capture analysis
# ----------------------------------------------------------------------------

F_RF = 2.45e9
R_SOURCE = 50.0
MIX_PERIODS = ((10e-9, 30e-9), (30e-9, 50e-9))
MIX_VECTORS = ["if_p", "if_n", "rf", "lo_p", "lo_n", "lop_i", "lon_i", "rf_src", "rf_ac"]


def mix_figures(folder):
    """Gain, settling, LO isolation and offset, LO levels and running S11 from the mix capture."""
    import numpy as np

    t, v = measure.read_wrdata(Path(folder) / "mix_tran.dat", MIX_VECTORS)
    f_if = F_RF - F_LO
    gains = [measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"], F_RF, f_if, *window)
             for window in MIX_PERIODS]

    first = MIX_PERIODS[0]
    grid = np.linspace(*first, 20001)
    lo_diff = v["lo_p"] - v["lo_n"]
    lo_pin = abs(measure.tone(t, lo_diff, F_LO, *first))
    lo_at_if = abs(measure.tone(t, v["if_p"] - v["if_n"], F_LO, *first))
    lo_gate = abs(measure.tone(t, v["lop_i"] - v["lon_i"], F_LO, *first))
    lo_pin_grid = np.interp(grid, t, lo_diff)

    # input match under the running LO, from the pin voltage and the source current
    v_rf = measure.tone(t, v["rf"], F_RF, *first)
    i_rf = measure.tone(t, (v["rf_src"] - v["rf_ac"]) / R_SOURCE, F_RF, *first)
    if not (abs(v_rf) > 0 and abs(i_rf) > 0):
        raise ValueError("no RF tone at the pin")
    z_in = v_rf / i_rf

    return {
        "gain_db":            gains[0],
        "gain_period2_db":    gains[1],
        "gain_settling_db":   abs(gains[1] - gains[0]),
        "lo_if_isolation_db": 20 * np.log10(lo_pin / lo_at_if),
        "lo_offset_mv":       1000 * np.mean(lo_pin_grid),
        "lo_pin_pp_mv":       1000 * (lo_pin_grid.max() - lo_pin_grid.min()),
        "lo_pin_fund_pp_mv":  2000 * lo_pin,
        "lo_swing_mv":        1000 * lo_gate,
        "s11_running_db":     20 * np.log10(abs((z_in - R_SOURCE) / (z_in + R_SOURCE))),
    }
