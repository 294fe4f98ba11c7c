# ============================================================================
# measure.py: spectral extractors for mixer benches
# ============================================================================
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

# ----------------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------------

PERIOD_TOLERANCE = 1e-3     # periods off an integer
PERIOD_POINTS    = 20       # native points per period of the wanted tone
OVERSAMPLE       = 4        # uniform grid points per native point
MIN_GRID         = 4096
EDGE_TOLERANCE   = 1e-6     # of the window, for printed end times
PRINT_PRECISION  = 5e-9     # wrdata prints nine significant digits
FLOOR_MARGIN     = 10.0     # decided only above this many floors
DROP_DB          = 3.0


class UndecidedError(ValueError):
    pass


# ----------------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------------

def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if t.size < 2:
        raise ValueError("fewer than two time points")
    if t.size != v.size:
        raise ValueError(f"{t.size} time points but {v.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite time or sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")
    return t, v


def _window(t, v, start, stop):
    t, v = _series(t, v)
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"bad window [{start}, {stop}]")
    slack = EDGE_TOLERANCE * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window [{start}, {stop}] lies outside [{t[0]}, {t[-1]}]")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def _check_periods(freq, start, stop):
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"bad frequency {freq}")
    periods = freq * (stop - start)
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise ValueError(f"window holds {periods:.6f} periods of {freq:g} Hz, not a whole number")


# ----------------------------------------------------------------------------
# single tone
# ----------------------------------------------------------------------------

def _transform(t, v, freq, start, stop, smooth=False):
    _check_periods(freq, start, stop)
    times, values = _window(t, v, start, stop)

    step = np.diff(times).max()
    if step * freq * PERIOD_POINTS > 1:
        raise ValueError(f"time step {step:g} s is too coarse for {freq:g} Hz")

    # ngspice steps are non-uniform, so resample before the transform
    count = max(MIN_GRID, OVERSAMPLE * times.size)
    grid = start + (stop - start) * np.arange(count) / count
    if smooth:
        times, first = np.unique(times, return_index=True)
        samples = CubicSpline(times, values[first])(grid)
    else:
        samples = np.interp(grid, times, values)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid)), values


def tone(t, v, freq, start, stop):
    """Complex peak amplitude of the component at freq over [start, stop]."""
    return _transform(t, v, freq, start, stop)[0]


def floor(t, v, freq, start, stop):
    """Numerical uncertainty of tone() at freq, in volts."""
    linear, values = _transform(t, v, freq, start, stop)
    cubic, _ = _transform(t, v, freq, start, stop, smooth=True)

    # A second interpolant shows what resampling adds to the bin, and the
    # printed digits bound what the file itself lost.
    return abs(linear - cubic) + 2 * PRINT_PRECISION * np.mean(np.abs(values))


def settling(t, v, freq, start, stop):
    """Change of the component at freq between the two halves of the window.

    A steady tone reads the same in both halves, while start-up settling
    leaks into every bin and decays. The difference is taken as the settling
    floor of tone() over the whole window.
    """
    middle = (start + stop) / 2
    return abs(tone(t, v, freq, start, middle) - tone(t, v, freq, middle, stop))


def _db(ratio):
    if not ratio > 0:
        raise ValueError("no signal to take a ratio of")
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# conversion gain
# ----------------------------------------------------------------------------

def conversion_gain_db(t, if_p, if_n, rf_pin, f_rf, f_if, start, stop):
    """Differential IF at f_if against the RF pin at f_rf, in dB."""
    if_diff = np.asarray(if_p, dtype=float) - np.asarray(if_n, dtype=float)
    output = abs(tone(t, if_diff, f_if, start, stop))
    source = abs(tone(t, rf_pin, f_rf, start, stop))
    return _db(output / source)


# ----------------------------------------------------------------------------
# two-tone IIP3
# ----------------------------------------------------------------------------

def dbm(amplitude, r_ref=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * r_ref) / 1e-3)


def iip3_dbm(t, if_p, if_n, rf_pin, f_rf1, f_rf2, f_lo, start, stop, r_ref=50.0):
    """Worst-side IIP3 in dBm, and the figures of both sides."""
    if not f_lo < f_rf1 < f_rf2:
        raise ValueError("tones must lie above the LO with f_rf1 < f_rf2")

    if_p = np.asarray(if_p, dtype=float)
    if_n = np.asarray(if_n, dtype=float)
    if_diff = if_p - if_n

    # IF frequencies
    fundamental = (f_rf1 - f_lo, f_rf2 - f_lo)
    im3 = (abs(2 * f_rf1 - f_rf2 - f_lo), abs(2 * f_rf2 - f_rf1 - f_lo))
    if len(set(fundamental + im3)) != 4 or min(im3) == 0:
        raise ValueError(f"IM3 at {im3} Hz cannot be told from the fundamentals at {fundamental} Hz")

    # amplitudes and their floors
    inputs = [abs(tone(t, rf_pin, f, start, stop)) for f in (f_rf1, f_rf2)]
    outputs = [abs(tone(t, if_diff, f, start, stop)) for f in fundamental]
    products = [abs(tone(t, if_diff, f, start, stop)) for f in im3]
    rf_floors = [floor(t, rf_pin, f, start, stop) + settling(t, rf_pin, f, start, stop)
                 for f in (f_rf1, f_rf2)]
    if_floors = [floor(t, if_p, f, start, stop) + floor(t, if_n, f, start, stop)
                 + settling(t, if_diff, f, start, stop)
                 for f in fundamental + im3]

    # An IM3 product lost in the transform error or in start-up settling
    # would give a made-up IIP3.
    for name, amplitude, limit in (
        ("lower RF tone", inputs[0],   rf_floors[0]),
        ("upper RF tone", inputs[1],   rf_floors[1]),
        ("lower IF tone", outputs[0],  if_floors[0]),
        ("upper IF tone", outputs[1],  if_floors[1]),
        ("lower IM3",     products[0], if_floors[2]),
        ("upper IM3",     products[1], if_floors[3]),
    ):
        if amplitude < FLOOR_MARGIN * limit:
            raise UndecidedError(f"{name} of {amplitude:.3g} V is within "
                                 f"{FLOOR_MARGIN:g} times its floor of {limit:.3g} V")

    # each tone against its own neighbouring IM3
    powers = [dbm(a, r_ref) for a in inputs]
    lower = powers[0] + _db(outputs[0] / products[0]) / 2
    upper = powers[1] + _db(outputs[1] / products[1]) / 2

    details = {
        "lower_dbm":     lower,
        "upper_dbm":     upper,
        "input_dbm":     tuple(powers),
        "fundamental_v": tuple(outputs),
        "im3_v":         tuple(products),
        "floor_v":       tuple(if_floors[2:]),
    }
    return min(lower, upper), details


# ----------------------------------------------------------------------------
# IF bandwidth
# ----------------------------------------------------------------------------

def bandwidth_mhz(freqs_hz, gains_db):
    """The -3 dB frequency in MHz, and whether it is only a lower bound."""
    freqs = np.asarray(freqs_hz, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or freqs.shape != gains.shape:
        raise ValueError("frequencies and gains must be equal, non-empty lists")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gains))):
        raise ValueError("non-finite frequency or gain")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies are unsorted or repeated")

    level = gains[0] - DROP_DB
    below = np.nonzero(gains <= level)[0]
    if below.size == 0:
        return freqs[-1] / 1e6, True

    k = below[0]
    f0, f1 = freqs[k - 1], freqs[k]
    g0, g1 = gains[k - 1], gains[k]
    return (f0 + (level - g0) * (f1 - f0) / (g1 - g0)) / 1e6, False


# ----------------------------------------------------------------------------
# ngspice wrdata reader
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Time and named vectors from wrdata text, with or without a header."""
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"vector names must be unique and non-empty: {names}")
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")

    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), 1) if line.strip()]
    header = None
    if lines and not any(_numeric(field) for field in lines[0][1]):
        header = lines.pop(0)
    if not lines:
        raise ValueError(f"{path} holds no data")

    # rows
    width = len(lines[0][1])
    if header and len(header[1]) != width:
        raise ValueError(f"{path}:{header[0]}: {len(header[1])} names over {width} columns")
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # layout, a scale before every vector or one shared scale
    if width == 2 * len(names):
        scales = data[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise ValueError(f"{path}: scale columns differ")
        columns = data[:, 1::2]
    elif width == len(names) + 1:
        # 2k columns also fit k vectors that each carry the scale, so such a
        # file with every even column equal to the first is refused
        if width % 2 == 0 and np.all(data[:, 0::2] == data[:, :1]):
            raise ValueError(f"{path}: {width} columns look like {width // 2} vectors with their scales, "
                             f"not {len(names)}")
        columns = data[:, 1:]
    else:
        raise ValueError(f"{path}: {width} columns do not fit {len(names)} vectors")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: scale is not increasing")
    return time, {name: columns[:, k] for k, name in enumerate(names)}


def _numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# edge slope
# ----------------------------------------------------------------------------

def crossing_slope(t, v, start, stop):
    """Mean |dv/dt| at the zero crossings of v within [start, stop], in V/s.

    Each crossing's slope is the secant of the two samples around it. Fewer
    than two rising or two falling crossings is no figure.
    """
    times, values = _window(t, v, start, stop)
    below = values < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    dt = times[index + 1] - times[index]
    if np.any(dt <= 0):
        raise ValueError("a crossing falls between two samples at one time")
    slopes = (values[index + 1] - values[index]) / dt
    rising, falling = slopes[slopes > 0], slopes[slopes < 0]
    if rising.size < 2 or falling.size < 2:
        raise ValueError(f"{rising.size} rising and {falling.size} falling crossings in [{start}, {stop}]")
    return float(np.mean(np.abs(slopes)))


# ----------------------------------------------------------------------------
# power slope
# ----------------------------------------------------------------------------

def slope_db_per_db(levels_db, outputs_db):
    """Least-squares slope of outputs_db against levels_db, in dB/dB."""
    levels = np.asarray(levels_db, dtype=float)
    outputs = np.asarray(outputs_db, dtype=float)
    if levels.ndim != 1 or levels.shape != outputs.shape:
        raise ValueError("levels and outputs must be equal one-dimensional lists")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(outputs))):
        raise ValueError("non-finite level or output")
    if np.unique(levels).size < 2:
        raise ValueError(f"a slope needs two distinct levels, got {levels.tolist()}")

    offsets = levels - levels.mean()
    return float(np.sum(offsets * (outputs - outputs.mean())) / np.sum(offsets ** 2))
