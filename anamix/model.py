# ============================================================================
# model.py: conversion gain, IIP3 and trim model of the mixer
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np
import skrf

F_LO     = 2.40e9
F_RF     = 2.45e9
F_IF     = F_RF - F_LO
R_SOURCE = 50.0
V_HELD   = 0.4      # differential quad gate level of the held states, V
S11_BAND = (0.4e9, 2.5e9)


# ----------------------------------------------------------------------------
# terms of one code at one corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Terms:
    code:         int
    i0:           float    # input-stage branch current, A
    r_in:         float    # real part of the RF port impedance at F_RF, ohm
    y_tail:       float    # input stage's differential Norton current into the tails per pin volt at F_RF, S
    r_load:       float    # differential IF node impedance at F_IF, ohm
    a_if:         float    # followers into the next stage at F_IF, with the quad running
    commutation:  float    # running quad against an ideal square wave

    def __post_init__(self):
        for name in ("i0", "r_in", "y_tail", "r_load", "a_if", "commutation"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"code {self.code}: {name} = {value} is not a positive number")

    @property
    def g_in(self):
        return 1 / self.r_in

    @property
    def tail(self):
        """Share of the RF port current that reaches the quad."""
        return self.y_tail * self.r_in


def gain(terms):
    """G = Gin x Tail x (2/pi) x Commutation x R_L x A_if, pin volts to IF volts."""
    return terms.g_in * terms.tail * (2 / math.pi) * terms.commutation * terms.r_load * terms.a_if


def gain_db(terms):
    return 20 * math.log10(gain(terms))


# ----------------------------------------------------------------------------
# commutation from the quad's switching law and the LO at its gates
# ----------------------------------------------------------------------------

def switching_law(vd, response_plus, response_minus, v_held=V_HELD):
    """Share m(vd) of the tail difference that the quad steers to IFP.

    The responses are the DC differential IF voltage against the gate
    difference vd with a small tail imbalance of either sign, so their
    difference holds only the steered imbalance. It is normalised to the
    held states at +v_held and -v_held.
    """
    vd = _grid(vd)
    steered = np.asarray(response_plus, float) - np.asarray(response_minus, float)
    if steered.shape != vd.shape or not np.all(np.isfinite(steered)):
        raise ValueError("switching responses must be finite and match the gate sweep")
    if not (vd[0] <= -v_held and vd[-1] >= v_held):
        raise ValueError(f"the gate sweep must span +-{v_held} V")
    full = (np.interp(v_held, vd, steered) - np.interp(-v_held, vd, steered)) / 2
    if not abs(full) > 0:
        raise ValueError("the held states steer no current")
    return steered / full


def quasi_static_commutation(vd, law, t, v_gate, f_lo=F_LO):
    """First harmonic of m(v_gate(t)) against that of a square wave, 4/pi.

    The quad follows its DC switching law at every instant here, so the
    charge of the tail and gate capacitances within the LO transitions is
    left out; commutation_from_run holds it.

    t must span a whole number of LO periods.
    """
    vd = _grid(vd)
    t = np.asarray(t, float)
    v_gate = np.asarray(v_gate, float)
    periods = (t[-1] - t[0]) * f_lo
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError(f"the gate record holds {periods:.4f} LO periods, not a whole number")
    if v_gate.shape != t.shape or not np.all(np.isfinite(v_gate)):
        raise ValueError("the gate record must be finite and match its time axis")

    grid = np.linspace(t[0], t[-1], 8192, endpoint=False)
    switching = np.interp(np.interp(grid, t, v_gate), vd, law)
    first = 2 * np.mean(switching * np.exp(-2j * np.pi * f_lo * grid))
    return abs(first) / (4 / math.pi)


def commutation_from_run(node_if, tail_rf, r_load):
    """Commutation of a running quad fed with a known differential tail current.

    node_if is the differential IF node amplitude at F_IF and tail_rf the
    amplitude of the tail current at F_RF; an ideal square wave would give
    (2/pi) tail_rf r_load.
    """
    for name, value in (("node_if", node_if), ("tail_rf", tail_rf), ("r_load", r_load)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} is not a positive number")
    return node_if / ((2 / math.pi) * tail_rf * r_load)


def _grid(values, what="the gate sweep"):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{what} must rise over three points or more")
    return values


# ----------------------------------------------------------------------------
# third order
# ----------------------------------------------------------------------------

def transfer_fit(v_pin, v_if, order=5):
    """Power series of the held IF voltage about the pin's own DC level."""
    v_pin = np.asarray(v_pin, float)
    v_if = np.asarray(v_if, float)
    if v_pin.shape != v_if.shape or v_pin.size <= order + 2:
        raise ValueError("the transfer sweep is too short or does not match")
    if not (np.all(np.isfinite(v_pin)) and np.all(np.isfinite(v_if))):
        raise ValueError("the transfer sweep holds a non-finite value")
    return np.polynomial.polynomial.polyfit(v_pin, v_if - np.median(v_if), order)


def iip3_series_dbm(coefficients, r_ref=R_SOURCE):
    """IIP3 of the series' first and third terms, pin power into r_ref."""
    a1, a3 = coefficients[1], coefficients[3]
    if a3 == 0:
        return math.inf
    amplitude_squared = 4 / 3 * abs(a1 / a3)
    return 10 * math.log10(amplitude_squared / (2 * r_ref) / 1e-3)


def iip3_two_tone_dbm(coefficients, tone_dbm, r_ref=R_SOURCE, points=4096):
    """IIP3 of the series under two equal tones at the pin, from its spectrum."""
    amplitude = math.sqrt(2 * r_ref * 1e-3 * 10 ** (tone_dbm / 10))
    phase = 2 * np.pi * np.arange(points) / points
    # tones in bins 20 and 21, IM3 in bins 19 and 22
    v_pin = amplitude * (np.cos(20 * phase) + np.cos(21 * phase))
    spectrum = np.abs(np.fft.rfft(np.polynomial.polynomial.polyval(v_pin, coefficients))) * 2 / points
    fundamental = spectrum[20]
    im3 = max(spectrum[19], spectrum[22])
    if not im3 > 0:
        return math.inf
    return tone_dbm + 10 * math.log10(fundamental / im3)


# ----------------------------------------------------------------------------
# RF port
# ----------------------------------------------------------------------------

def port_network(freqs, z_in, z0=R_SOURCE):
    """The RF pin as a one-port network, from its impedance at each frequency."""
    freqs = _grid(freqs, "the port's frequencies")
    z_in = np.asarray(z_in, complex)
    if z_in.shape != freqs.shape or not np.all(np.isfinite(z_in)):
        raise ValueError("the port impedance must be finite and match its frequencies")
    if np.any(z_in.real <= 0):
        raise ValueError("the port impedance has no positive real part")
    return skrf.Network.from_z(z_in.reshape(-1, 1, 1), frequency=skrf.Frequency.from_f(freqs, unit="hz"), z0=z0)


def s11_db(freqs, z_in):
    """Frequencies and S11 in dB of the RF pin."""
    port = port_network(freqs, z_in)
    with np.errstate(divide="ignore"):
        return port.frequency.f, port.s_db[:, 0, 0]


def s11_max_db(freqs, z_in, band=S11_BAND):
    """Largest S11 over the band; the sweep must cover it."""
    f, s11 = s11_db(freqs, z_in)
    if f[0] > band[0] or f[-1] < band[1]:
        raise ValueError(f"the port sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not cover the band")
    return float(np.max(s11[(f >= band[0]) & (f <= band[1])]))


def worst_s11(s11_by_code):
    """Largest S11 over the codes, and its code."""
    if not s11_by_code:
        raise ValueError("no code to judge")
    code = max(s11_by_code, key=lambda c: s11_by_code[c])
    return s11_by_code[code], code


# ----------------------------------------------------------------------------
# IF response
# ----------------------------------------------------------------------------

def if_response_db(terms, y_tail, h_run):
    """Gain from the pin to the IF over the IF band, first point at F_IF.

    G(f) = G x |Y_tail(F_LO + f) / Y_tail(F_RF)| x |H_run(f) / H_run(F_IF)|,
    where Y_tail is the input stage's Norton current into the tails per pin
    volt, from held runs, and H_run the IF output per differential tail
    current at F_LO + f with lo_buffer running the quad, so that it holds
    Commutation, R_L and A_if against frequency.
    """
    y_tail = np.abs(np.asarray(y_tail, complex))
    h_run = np.abs(np.asarray(h_run, complex))
    if y_tail.ndim != 1 or y_tail.size == 0 or y_tail.shape != h_run.shape:
        raise ValueError("the tail and IF responses must be equal, non-empty lists")
    if not (np.all(np.isfinite(y_tail)) and np.all(np.isfinite(h_run))):
        raise ValueError("the tail or IF response holds a non-finite value")
    if np.any(y_tail <= 0) or np.any(h_run <= 0):
        raise ValueError("the tail and IF responses must be positive")
    return gain_db(terms) + 20 * np.log10(y_tail / y_tail[0] * h_run / h_run[0])


# ----------------------------------------------------------------------------
# trim and sweep
# ----------------------------------------------------------------------------

def tester_estimate_db(terms, factors):
    """What the production tester reads at this code, from the IF alone."""
    from anamix.trim import tester_gain_db

    return tester_gain_db(gain_db(terms), terms.r_in, R_SOURCE) - factors[terms.code]


def sweep(terms_by_code):
    """Gain against code; codes 0 to 15 must all be present."""
    codes = sorted(terms_by_code)
    if codes != list(range(16)):
        raise ValueError(f"the sweep needs codes 0 to 15, has {codes}")
    return [gain_db(terms_by_code[code]) for code in codes]
