# ============================================================================
# test_model.py: known answers of the gain model
# ============================================================================
import math

import numpy as np
import pytest

from anamix import model


def terms(**changes):
    values = dict(code=5, i0=1e-3, r_in=40.0, y_tail=0.025 * 0.9, r_load=330.0, a_if=0.95, commutation=0.95)
    values.update(changes)
    return model.Terms(**values)


def test_gain_follows_the_equation():
    term = terms()
    expected = (1 / 40.0) * 0.9 * (2 / math.pi) * 0.95 * 330.0 * 0.95
    assert term.tail == pytest.approx(0.9)
    assert model.gain(term) == pytest.approx(expected)


def test_half_load_moves_gain_by_six_db():
    assert model.gain_db(terms()) - model.gain_db(terms(r_load=165.0)) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("name, value", [("r_in", float("nan")), ("r_load", 0.0), ("a_if", -1.0)])
def test_garbled_term_fails(name, value):
    with pytest.raises(ValueError):
        terms(**{name: value})


def test_square_gate_gives_unit_commutation():
    vd = np.linspace(-0.5, 0.5, 101)
    law = np.sign(vd)
    t = np.linspace(0, 2 / model.F_LO, 4001)
    gate = 0.4 * np.sign(np.cos(2 * np.pi * model.F_LO * t))
    assert model.quasi_static_commutation(vd, law, t, gate) == pytest.approx(1.0, abs=2e-3)


def test_sine_gate_on_linear_law():
    # m = vd / 0.2 clipped: a 0.1 V sine stays linear, so the harmonic is 0.5 against 4/pi
    vd = np.linspace(-0.5, 0.5, 101)
    law = np.clip(vd / 0.2, -1, 1)
    t = np.linspace(0, 1 / model.F_LO, 2001)
    gate = 0.1 * np.cos(2 * np.pi * model.F_LO * t)
    assert model.quasi_static_commutation(vd, law, t, gate) == pytest.approx(0.5 / (4 / math.pi), rel=1e-3)


def test_partial_period_fails():
    vd = np.linspace(-0.5, 0.5, 11)
    t = np.linspace(0, 0.6 / model.F_LO, 100)
    with pytest.raises(ValueError):
        model.quasi_static_commutation(vd, np.sign(vd), t, np.zeros_like(t))


def test_switching_law_sign_and_scale():
    vd = np.linspace(-0.48, 0.48, 25)
    steer = np.tanh(vd / 0.1)
    law = model.switching_law(vd, 2e-3 * steer, -2e-3 * steer)
    assert np.interp(0.4, vd, law) == pytest.approx(1.0)
    assert np.interp(-0.4, vd, law) == pytest.approx(-1.0)


def test_switching_law_without_steering_fails():
    vd = np.linspace(-0.48, 0.48, 25)
    with pytest.raises(ValueError):
        model.switching_law(vd, np.ones_like(vd), np.ones_like(vd))


def test_iip3_of_a_known_series():
    # a1 = 1, a3 = -4/3 gives an IIP3 amplitude of 1 V, 10 dBm into 50 ohm
    series = [0, 1, 0, -4 / 3, 0, 0]
    assert model.iip3_series_dbm(series) == pytest.approx(10.0, abs=1e-6)
    assert model.iip3_two_tone_dbm(series, -40) == pytest.approx(10.0, abs=0.01)


def test_sweep_needs_every_code():
    with pytest.raises(ValueError):
        model.sweep({code: terms(code=code) for code in range(15)})


def test_square_wave_quad_gives_unit_commutation():
    # an ideal quad passes 2/pi of a 20 uA tail current into 330 ohm
    node = (2 / math.pi) * 20e-6 * 330.0
    assert model.commutation_from_run(node, 20e-6, 330.0) == pytest.approx(1.0)
    assert model.commutation_from_run(0.8 * node, 20e-6, 330.0) == pytest.approx(0.8)


@pytest.mark.parametrize("node, tail, r_load", [(0.0, 20e-6, 330.0), (1e-3, float("nan"), 330.0),
                                                (1e-3, 20e-6, -330.0)])
def test_garbled_run_fails(node, tail, r_load):
    with pytest.raises(ValueError):
        model.commutation_from_run(node, tail, r_load)
