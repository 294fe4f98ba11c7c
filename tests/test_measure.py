# ============================================================================
# test_measure.py: known answers for the spectral extractors
# ============================================================================
import math

import numpy as np
import pytest

from anamix.measure import (UndecidedError, bandwidth_mhz, conversion_gain_db, floor, iip3_dbm,
                            read_wrdata, tone, crossing_slope)
from anamix.measure import slope_db_per_db

F_LO   = 2.40e9
F_RF   = 2.45e9
F_RF2  = 2.475e9
F_IF   = 50e6
STEP   = 1e-12
START  = 10e-9
STOP   = 50e-9
STOP_2 = 90e-9       # two-tone window, two periods of 25 MHz
A_RF   = 0.01        # -30 dBm into 50 ohm
CM     = 0.9


def cosine(t, freq, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * t + phase)


@pytest.fixture(scope="module")
def t():
    return np.arange(0, STOP_2 + STEP / 2, STEP)


# ----------------------------------------------------------------------------
# single tone
# ----------------------------------------------------------------------------

def test_tone_complex_amplitude(t):
    value = tone(t, 0.3 + cosine(t, F_IF, 0.123, 0.7), F_IF, START, STOP)
    assert abs(value - 0.123 * np.exp(0.7j)) < 1e-6


def test_tone_non_uniform_steps():
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2e-12, 8e-12, 20000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    assert t[-1] > STOP
    for freq, amplitude in ((F_IF, 0.123), (F_RF, 0.01)):
        value = tone(t, cosine(t, freq, amplitude, 0.7), freq, START, STOP)
        assert abs(value / (amplitude * np.exp(0.7j)) - 1) < 1e-3


def test_tone_wrong_bin_reads_nothing(t):
    signal = cosine(t, F_IF, 0.1)
    assert abs(tone(t, signal, 75e6, START, STOP)) < 1e-6
    assert abs(tone(t, signal, 25e6, START, STOP)) < 1e-6


@pytest.mark.parametrize("freq, start, stop", [
    (60e6, START, STOP),            # 2.4 periods
    (F_IF, -10e-9, 30e-9),          # before the data
    (F_IF, 60e-9, 100e-9),          # after the data
    (F_IF, 30e-9, 30e-9),
    (0.0, START, STOP),
])
def test_tone_bad_window(t, freq, start, stop):
    with pytest.raises(ValueError):
        tone(t, cosine(t, F_IF, 0.1), freq, start, stop)


@pytest.mark.parametrize("make", [
    lambda t, v: (t[:0], v[:0]),
    lambda t, v: (t, v[:-1]),
    lambda t, v: (t, np.where(t > 30e-9, np.nan, v)),
    lambda t, v: (t[::-1], v),
    lambda t, v: (t[::40], v[::40]),   # too coarse for the RF tone
])
def test_tone_bad_data(t, make):
    times, values = make(t, cosine(t, F_RF, 0.1))
    with pytest.raises(ValueError):
        tone(times, values, F_RF, START, STOP)


# ----------------------------------------------------------------------------
# conversion gain
# ----------------------------------------------------------------------------

def test_gain_of_two_is_six_db(t):
    rf = 0.9 + cosine(t, F_RF, A_RF)
    if_p = CM + cosine(t, F_IF, A_RF)
    if_n = CM - cosine(t, F_IF, A_RF)
    gain = conversion_gain_db(t, if_p, if_n, rf, F_RF, F_IF, START, STOP)
    assert gain == pytest.approx(6.02, abs=0.01)


def test_gain_uses_difference(t):
    rf = cosine(t, F_RF, A_RF)
    common = cosine(t, F_IF, 5 * A_RF)
    differential = cosine(t, F_IF, A_RF / 2)
    gain = conversion_gain_db(t, CM + common + differential, CM + common - differential,
                              rf, F_RF, F_IF, START, STOP)
    assert gain == pytest.approx(0.0, abs=0.01)

    residue = 1e-6 * cosine(t, F_IF, A_RF)
    gain = conversion_gain_db(t, CM + common + residue, CM + common, rf, F_RF, F_IF, START, STOP)
    assert gain < -100


def test_gain_wrong_frequency(t):
    rf = cosine(t, F_RF, A_RF)
    if_p = CM + cosine(t, F_IF, A_RF)
    if_n = CM - cosine(t, F_IF, A_RF) + 1e-9 * cosine(t, 75e6, 1.0)
    assert conversion_gain_db(t, if_p, if_n, rf, F_RF, 75e6, START, STOP) < -100


# ----------------------------------------------------------------------------
# two-tone IIP3
# ----------------------------------------------------------------------------

def two_tone(t, lower_im3, upper_im3, f_lower=25e6, f_upper=100e6, gain=3.0):
    rf = 0.9 + cosine(t, F_RF, A_RF) + cosine(t, F_RF2, A_RF, 1.1)
    half = (gain * A_RF * (np.cos(2 * np.pi * 50e6 * t) + np.cos(2 * np.pi * 75e6 * t + 1.1))
            + cosine(t, f_lower, lower_im3, 0.4) + cosine(t, f_upper, upper_im3, 2.0)) / 2
    return CM + half, CM - half, rf


def expected_iip3(im3, gain=3.0):
    return -30 + 20 * math.log10(gain * A_RF / im3) / 2


@pytest.mark.parametrize("lower_im3, upper_im3", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_iip3_known_answer_worst_side(t, lower_im3, upper_im3):
    if_p, if_n, rf = two_tone(t, lower_im3, upper_im3)
    worst, sides = iip3_dbm(t, if_p, if_n, rf, F_RF, F_RF2, F_LO, START, STOP_2)

    assert sides["input_dbm"] == pytest.approx((-30, -30), abs=0.01)
    assert sides["lower_dbm"] == pytest.approx(expected_iip3(lower_im3), abs=0.01)
    assert sides["upper_dbm"] == pytest.approx(expected_iip3(upper_im3), abs=0.01)
    assert worst == pytest.approx(expected_iip3(max(lower_im3, upper_im3)), abs=0.01)


@pytest.mark.parametrize("f_lower, f_upper", [(125e6, 100e6), (25e6, 150e6), (125e6, 150e6)])
def test_iip3_product_at_wrong_if_is_not_read(t, f_lower, f_upper):
    if_p, if_n, rf = two_tone(t, 1e-4, 1e-4, f_lower, f_upper)
    with pytest.raises(UndecidedError):
        iip3_dbm(t, if_p, if_n, rf, F_RF, F_RF2, F_LO, START, STOP_2)


def test_iip3_product_below_floor_is_undecided(t):
    if_p, if_n, rf = two_tone(t, 1e-4, 1e-11)
    with pytest.raises(UndecidedError):
        iip3_dbm(t, if_p, if_n, rf, F_RF, F_RF2, F_LO, START, STOP_2)


def test_iip3_resampling_leakage_is_undecided():
    rng = np.random.default_rng(3)
    coarse = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-12, 20e-12, 8000))))
    if_p, if_n, rf = two_tone(coarse, 0.0, 0.0)
    feedthrough = cosine(coarse, F_RF, 0.2)
    leak = abs(tone(coarse, 2 * feedthrough, 25e6, START, STOP_2))
    assert leak > 1e-6
    with pytest.raises(UndecidedError):
        iip3_dbm(coarse, if_p + feedthrough, if_n - feedthrough, rf, F_RF, F_RF2, F_LO, START, STOP_2)


def start_up(t, amplitude=5e-3, tau=8e-9):
    return amplitude * np.exp(-t / tau)


def test_iip3_no_rf_settling_is_undecided(t):
    # tones at -90 dBm and no IM3 at all, with an IF offset still settling
    # that leaks into the IM3 bins above the numerical floor
    if_p, if_n, rf = two_tone(t, 0.0, 0.0)
    scale = 1e-3
    quiet_p = CM + (if_p - CM) * scale + start_up(t, 1e-5)
    quiet_n = CM + (if_n - CM) * scale - start_up(t, 1e-5)
    quiet_rf = 0.9 + (rf - 0.9) * scale
    leak = abs(tone(t, quiet_p - quiet_n, 25e6, START, STOP_2))
    numerical = floor(t, quiet_p, 25e6, START, STOP_2) + floor(t, quiet_n, 25e6, START, STOP_2)
    assert leak > 10 * numerical
    with pytest.raises(UndecidedError, match="IM3"):
        iip3_dbm(t, quiet_p, quiet_n, quiet_rf, F_RF, F_RF2, F_LO, START, STOP_2)


def test_iip3_settled_capture_keeps_its_answer(t):
    if_p, if_n, rf = two_tone(t, 3e-4, 1e-4)
    worst, _ = iip3_dbm(t, if_p + start_up(t, tau=1e-9), if_n - start_up(t, tau=1e-9), rf,
                        F_RF, F_RF2, F_LO, START, STOP_2)
    assert worst == pytest.approx(expected_iip3(3e-4), abs=0.01)


def test_iip3_window_without_two_halves(t):
    if_p, if_n, rf = two_tone(t, 1e-4, 1e-4)
    with pytest.raises(ValueError, match="periods"):
        iip3_dbm(t, if_p, if_n, rf, F_RF, F_RF2, F_LO, START, STOP)


def test_iip3_tone_order(t):
    if_p, if_n, rf = two_tone(t, 1e-4, 1e-4)
    with pytest.raises(ValueError):
        iip3_dbm(t, if_p, if_n, rf, F_RF2, F_RF, F_LO, START, STOP_2)


# ----------------------------------------------------------------------------
# IF bandwidth
# ----------------------------------------------------------------------------

def test_bandwidth_single_pole():
    corner = 800e6
    freqs = np.geomspace(10e6, 3e9, 61)
    gains = 9.5 - 10 * np.log10(1 + (freqs / corner) ** 2)
    value, lower_bound = bandwidth_mhz(freqs, gains)
    assert not lower_bound
    assert value == pytest.approx(800, rel=0.01)


def test_bandwidth_lower_bound():
    freqs = np.geomspace(10e6, 400e6, 30)
    gains = 9.5 - 10 * np.log10(1 + (freqs / 800e6) ** 2)
    assert bandwidth_mhz(freqs, gains) == (400, True)


@pytest.mark.parametrize("freqs, gains", [
    ([], []),
    ([1e6, 3e6, 2e6], [0, -1, -5]),
    ([1e6, 2e6, 2e6], [0, -1, -5]),
    ([1e6, 2e6, 3e6], [0, np.nan, -5]),
    ([1e6, 2e6, np.inf], [0, -1, -5]),
    ([1e6, 2e6], [0, -1, -5]),
])
def test_bandwidth_bad_input(freqs, gains):
    with pytest.raises(ValueError):
        bandwidth_mhz(freqs, gains)


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

PAIRED = (" 0.00000000e+00  9.00000000e-01  0.00000000e+00  1.00000000e-02 \n"
          " 1.00000000e-13  9.00000001e-01  1.00000000e-13  1.50000000e-02 \n")


@pytest.mark.parametrize("text", [
    PAIRED,
    " time            v(if_p)         time            v(rf)          \n" + PAIRED,
    " time            v(if_p)         v(rf)          \n"
    " 0.00000000e+00  9.00000000e-01  1.00000000e-02 \n"
    " 1.00000000e-13  9.00000001e-01  1.50000000e-02 \n\n",
])
def test_wrdata_layouts(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    time, vectors = read_wrdata(path, ["if_p", "rf"])
    assert list(time) == [0, 1e-13]
    assert list(vectors["if_p"]) == [0.9, 0.900000001]
    assert list(vectors["rf"]) == [0.01, 0.015]


@pytest.mark.parametrize("text", [
    "",
    "\n \n",
    " time            v(if_p)         time            v(rf)          \n",
    PAIRED + " 2.00000000e-13  9.0000000Xe-01  2.00000000e-13  1.50000000e-02 \n",
    PAIRED + " 2.00000000e-13  9.00000000e-01  2.00000000e-13 \n",
    PAIRED + " 2.00000000e-13  nan  2.00000000e-13  1.50000000e-02 \n",
    PAIRED.replace("1.00000000e-13  1.5", "2.00000000e-13  1.5"),
    " time v(if_p) v(rf)\n" + PAIRED,
    " 0 1 2 3 4\n 1 2 3 4 5\n",
    " 0 1 2 3 4 5\n",
])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["if_p", "rf"])


def test_wrdata_with_fewer_paired_vectors_is_refused(tmp_path):
    # two vectors with their scales are four columns, which also fit three
    # vectors on one shared scale
    path = tmp_path / "run.txt"
    path.write_text(PAIRED)
    with pytest.raises(ValueError, match="look like 2 vectors"):
        read_wrdata(path, ["if_p", "rf", "lo_p"])


def test_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["if_p", "rf"])


# ----------------------------------------------------------------------------
# power slope
# ----------------------------------------------------------------------------

LEVELS = [-45.0, -40.0, -35.0, -30.0]


@pytest.mark.parametrize("order", [3, 2, 1])
def test_slope_of_an_order(order):
    outputs = [order * level - 17.0 for level in LEVELS]
    assert slope_db_per_db(LEVELS, outputs) == pytest.approx(order, abs=1e-9)
    assert slope_db_per_db(LEVELS[::-1], outputs[::-1]) == pytest.approx(order, abs=1e-9)


def test_slope_sign_and_fit():
    assert slope_db_per_db(LEVELS, [-2 * level for level in LEVELS]) == pytest.approx(-2, abs=1e-9)

    # a third-order product with scatter of +-0.3 dB still fits near 3
    scatter = [0.3, -0.3, -0.3, 0.3]
    outputs = [3 * level + error for level, error in zip(LEVELS, scatter)]
    assert slope_db_per_db(LEVELS, outputs) == pytest.approx(3, abs=0.01)


def test_slope_of_mixed_orders_lies_between():
    # equal second- and third-order products at -30 dBm
    outputs = [10 * math.log10(10 ** (3 * (level + 30) / 10) + 10 ** (2 * (level + 30) / 10))
               for level in LEVELS]
    assert 2.1 < slope_db_per_db(LEVELS, outputs) < 2.9


@pytest.mark.parametrize("levels, outputs", [
    ([], []),
    ([-30.0], [-90.0]),
    ([-30.0, -30.0, -30.0], [-90.0, -91.0, -92.0]),
    (LEVELS, [-120.0, -105.0, -90.0]),
    (LEVELS, [-120.0, np.nan, -90.0, -75.0]),
    (LEVELS, [-120.0, -np.inf, -90.0, -75.0]),
    ([[-45.0, -40.0], [-35.0, -30.0]], [[-120.0, -105.0], [-90.0, -75.0]]),
    (LEVELS, ["-120", "-105", "n/a", "-75"]),
])
def test_slope_bad_input(levels, outputs):
    with pytest.raises(ValueError):
        slope_db_per_db(levels, outputs)


# ----------------------------------------------------------------------------
# edge slope
# ----------------------------------------------------------------------------

def test_crossing_slope_of_a_sine():
    # 0.3 V peak at 2.4 GHz crosses zero at 2 pi f A, 4.524 V/ns
    t = np.linspace(0, 10e-9, 20001)
    v = 0.3 * np.sin(2 * np.pi * 2.4e9 * t + 0.3)
    assert crossing_slope(t, v, 1e-9, 9e-9) == pytest.approx(2 * np.pi * 2.4e9 * 0.3, rel=1e-3)


def test_crossing_slope_of_unequal_edges():
    # a ramp rising at 3 V/ns and falling at 1.5 V/ns averages 2.25 V/ns in either order
    period = 1e-9
    t = np.linspace(0, 8e-9, 80001)
    phase = (t % period) / period
    rising_first = np.where(phase < 1 / 3, -0.5 + 3 * phase, 0.5 - 1.5 * (phase - 1 / 3))
    falling_first = -rising_first[::-1]
    for v in (rising_first, falling_first):
        assert crossing_slope(t, v, 1e-9, 7e-9) == pytest.approx(2.25e9, rel=1e-3)


def test_crossing_slope_needs_crossings():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError, match="crossings"):
        crossing_slope(t, 0.2 + 0.1 * np.sin(2 * np.pi * 1e9 * t), 1e-9, 9e-9)
    with pytest.raises(ValueError):
        crossing_slope(t, np.full(t.size, np.nan), 1e-9, 9e-9)
