# ============================================================================
# trim.py: production gain trim search at 27 C and 1.8 V
# ============================================================================
import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

TARGET_DB    = 9.5
MAX_READINGS = 6
PORT_TABLE   = Path(__file__).resolve().parent / "port_factor_tt.csv"


@dataclass(frozen=True)
class Trim:
    code:         int
    gain_db:      float
    readings:     dict = field(default_factory=dict)
    out_of_range: bool = False


# ----------------------------------------------------------------------------
# tester reading
# ----------------------------------------------------------------------------

def tester_reading_db(v_if, v_source):
    """Gain the tester reads from the IF amplitude and the source EMF."""
    if not (v_if > 0 and v_source > 0):
        raise ValueError(f"amplitudes must be positive, got {v_if} and {v_source}")
    return 20 * math.log10(v_if / (v_source / 2))


def tester_gain_db(port_gain_db, r_in, r_source=50.0):
    """Tester reading of a port with input resistance r_in."""
    if not (r_in > 0 and r_source > 0):
        raise ValueError(f"resistances must be positive, got {r_in} and {r_source}")
    return port_gain_db + 20 * math.log10(2 * r_in / (r_in + r_source))


def port_factors(path=PORT_TABLE):
    """Characterised port factor (pin over matched level, dB) for every code."""
    rows = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    table = {}
    for row in csv.DictReader(rows):
        code, factor = int(row["code"]), float(row["port_factor_db"])
        if not math.isfinite(factor) or code in table:
            raise ValueError(f"bad port table row {row}")
        table[code] = factor
    if sorted(table) != list(range(16)):
        raise ValueError(f"port table must hold codes 0 to 15, has {sorted(table)}")
    return table


def port_gain_estimate_db(v_if, v_source, code, factors):
    """Port gain from the IF amplitude alone, with the characterised port factor."""
    return tester_reading_db(v_if, v_source) - factors[code]


# ----------------------------------------------------------------------------
# code search
# ----------------------------------------------------------------------------

def pick_code(read_gain, target_db=TARGET_DB, codes=range(16)):
    """Code whose tester reading is nearest target_db, gain rising with code."""
    codes = list(codes)
    if not codes or sorted(set(codes)) != codes:
        raise ValueError(f"codes must be unique and ascending: {codes}")
    if math.ceil(math.log2(len(codes) + 1)) > MAX_READINGS:
        raise ValueError(f"{len(codes)} codes need more than {MAX_READINGS} readings")

    readings = {}

    def read(index):
        code = codes[index]
        if code not in readings:
            gain = float(read_gain(code))
            if not math.isfinite(gain):
                raise ValueError(f"code {code} read {gain} dB")
            readings[code] = gain
        return readings[code]

    # bisection between virtual ends below the first and above the last code
    low, high = -1, len(codes)
    while high - low > 1:
        middle = (low + high) // 2
        if read(middle) < target_db:
            low = middle
        else:
            high = middle

    # ends of the range
    if low < 0:
        edge = read(0)
        return _checked(Trim(codes[0], edge, readings, edge > target_db))
    if high == len(codes):
        return _checked(Trim(codes[-1], read(high - 1), readings, True))

    # nearest of the two neighbours, already cached by the bisection
    under, over = read(low), read(high)
    index = low if target_db - under <= over - target_db else high
    return _checked(Trim(codes[index], read(index), readings, False))


def _checked(trim):
    # The search is only right for a monotonic DAC, so refuse readings that say otherwise.
    ordered = [trim.readings[code] for code in sorted(trim.readings)]
    if any(later < earlier for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError(f"gain falls with code: {dict(sorted(trim.readings.items()))}")
    return trim
