# ============================================================================
# bench.py: whole-circuit decks for the command benches
# ============================================================================
import os
import re
from pathlib import Path

from anamix import measure
from anamix.kit import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "mix.sp"
TOP = ROOT / "cells" / "anamix.spice"

F_LO = 2.40e9
SETTLE = 10e-9


def dbm_to_emf(power_dbm, r_source=50.0):
    """EMF amplitude of a source whose available power is power_dbm."""
    return (8 * r_source * 1e-3 * 10 ** (power_dbm / 10)) ** 0.5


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

    def capture(self, name, stop, params=None, tones=None, temp=None, vdd=None):
        """Transient of the IF pins and RF pin; returns t and the named vectors."""
        control = (".control\n"
                   "save v(if_p) v(if_n) v(rf)\n"
                   f"tran 1p {stop} 0 4p\n"
                   "wrdata capture.dat v(if_p) v(if_n) v(rf)\n"
                   ".endc\n.end")
        folder, _ = self.run(self.deck(control, params, tones, temp, vdd), name)
        return measure.read_wrdata(folder / "capture.dat", ["if_p", "if_n", "rf"])

    def mix(self, name, code, temp=None, vdd=None):
        """The mix deck's own runs at one code; returns its folder and log."""
        return self.run(self.deck(self.control, {"code": code}, temp=temp, vdd=vdd), name)


# ----------------------------------------------------------------------------
# production trim on the transistors
# ----------------------------------------------------------------------------

TRIM_TEMP = 27
TRIM_VDD = 1.8
TRIM_TONE = (2.45e9, -30.0)
CAPTURE = (SETTLE, SETTLE + 20e-9)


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
MIX_PERIODS = ((10e-9, 30e-9), (30e-9, 50e-9))


def mix_figures(folder):
    """Gain, settling, LO isolation, LO offset and quad gate swing from the mix capture."""
    import numpy as np

    names = ["if_p", "if_n", "rf", "lo_p", "lo_n", "lop_i", "lon_i"]
    t, v = measure.read_wrdata(Path(folder) / "mix_tran.dat", names)
    f_if = F_RF - F_LO
    gains = [measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"], F_RF, f_if, *window)
             for window in MIX_PERIODS]

    first = MIX_PERIODS[0]
    lo_diff = v["lo_p"] - v["lo_n"]
    lo_pin = abs(measure.tone(t, lo_diff, F_LO, *first))
    lo_at_if = abs(measure.tone(t, v["if_p"] - v["if_n"], F_LO, *first))
    lo_gate = abs(measure.tone(t, v["lop_i"] - v["lon_i"], F_LO, *first))
    grid = np.linspace(*first, 20001)

    return {
        "gain_db":            gains[0],
        "gain_period2_db":    gains[1],
        "gain_settling_db":   abs(gains[1] - gains[0]),
        "lo_if_isolation_db": 20 * np.log10(lo_pin / lo_at_if),
        "lo_offset_mv":       1000 * np.mean(np.interp(grid, t, lo_diff)),
        "lo_swing_mv":        1000 * lo_gate,
    }
