# ============================================================================
# test_model.py: known answers of the gain model
# ============================================================================
import math

import numpy as np
import pytest

from anamix import measure, model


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


# ----------------------------------------------------------------------------
# RF port
# ----------------------------------------------------------------------------

BAND = np.linspace(0.4e9, 2.5e9, 22)


def test_double_and_half_impedance_give_a_third():
    # |S11| = 1/3 for 100 ohm and 25 ohm on 50 ohm
    for z in (100.0, 25.0):
        assert model.s11_max_db(BAND, np.full(BAND.size, z)) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)


def test_match_is_far_below_the_limit():
    assert model.s11_max_db(BAND, np.full(BAND.size, 50.0 + 0j)) < -100


def test_s11_takes_the_worst_frequency():
    # a shunt capacitance spoils the top of the band, a series one the bottom
    shunt = 1 / (1 / 50.0 + 2j * np.pi * BAND * 0.5e-12)
    series = 50.0 + 1 / (2j * np.pi * BAND * 10e-12)
    for z, worst in ((shunt, -1), (series, 0)):
        gamma = abs((z[worst] - 50) / (z[worst] + 50))
        assert model.s11_max_db(BAND, z) == pytest.approx(20 * math.log10(gamma), abs=1e-9)


def test_worst_code_in_both_orders():
    assert model.worst_s11({3: -14.0, 7: -11.0}) == (-11.0, 7)
    assert model.worst_s11({3: -11.0, 7: -14.0}) == (-11.0, 3)


def test_port_sweep_short_of_the_band_fails():
    with pytest.raises(ValueError, match="cover"):
        model.s11_max_db(np.linspace(0.5e9, 2.5e9, 21), np.full(21, 50.0))


@pytest.mark.parametrize("z", [np.full(22, np.nan), np.full(21, 50.0), np.full(22, -50.0)])
def test_garbled_port_fails(z):
    with pytest.raises(ValueError):
        model.s11_max_db(BAND, z)


def test_worst_of_no_code_fails():
    with pytest.raises(ValueError):
        model.worst_s11({})


# ----------------------------------------------------------------------------
# IF response
# ----------------------------------------------------------------------------

IF_TONES = 50e6 * np.arange(1, 21)


def test_if_response_starts_at_the_model_gain():
    y = np.full(IF_TONES.size, 0.02 + 0.01j)
    z = np.full(IF_TONES.size, 300.0)
    assert np.allclose(model.if_response_db(terms(), y, z), model.gain_db(terms()))


def test_single_pole_gives_its_bandwidth():
    # one pole at 600 MHz on the IF side, a flat input stage
    z = 300.0 / (1 + 1j * IF_TONES / 600e6)
    gains = model.if_response_db(terms(), np.full(IF_TONES.size, 0.02), z)
    bandwidth, lower_bound = measure.bandwidth_mhz(IF_TONES, gains)
    assert not lower_bound
    # 3 dB below the 50 MHz tone, read between the 600 and 650 MHz tones
    assert bandwidth == pytest.approx(600 * math.sqrt((1 + (50 / 600) ** 2) * 10 ** 0.3 - 1), rel=0.02)


def test_input_stage_roll_off_counts():
    # the same pole on the input stage's side gives the same response
    pole = 1 / (1 + 1j * IF_TONES / 600e6)
    on_input = model.if_response_db(terms(), 0.02 * pole, np.full(IF_TONES.size, 300.0))
    on_output = model.if_response_db(terms(), np.full(IF_TONES.size, 0.02), 300.0 * pole)
    assert np.allclose(on_input, on_output)
    assert on_input[-1] - on_input[0] == pytest.approx(10 * math.log10((1 + (50 / 600) ** 2) / (1 + (1000 / 600) ** 2)))


@pytest.mark.parametrize("y, z", [
    (np.full(20, 0.02), np.full(19, 300.0)),
    (np.full(20, np.nan), np.full(20, 300.0)),
    (np.zeros(20), np.full(20, 300.0)),
    (np.full(20, 0.02), -np.ones(20) * np.inf),
    (np.array([]), np.array([]))])
def test_garbled_if_response_fails(y, z):
    with pytest.raises(ValueError):
        model.if_response_db(terms(), y, z)
