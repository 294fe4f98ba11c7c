# ============================================================================
# test_trim.py: trim search on synthetic gain tables
# ============================================================================
import math

import numpy as np
import pytest

from anamix import trim as procedure
from anamix.trim import MAX_READINGS, pick_code

TABLE = [7.6 + 0.27 * code for code in range(16)]


class GainTable:
    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.table[code]


def nearest(table, target):
    return min(range(len(table)), key=lambda code: abs(table[code] - target))


# ----------------------------------------------------------------------------
# search
# ----------------------------------------------------------------------------

def test_picks_nearest_code():
    tester = GainTable(TABLE)
    trim = pick_code(tester)
    assert trim.code == 7
    assert trim.gain_db == pytest.approx(9.49)
    assert not trim.out_of_range
    assert len(tester.calls) == len(set(tester.calls)) <= MAX_READINGS
    assert trim.readings == {code: TABLE[code] for code in tester.calls}


@pytest.mark.parametrize("target", np.arange(7.65, 11.6, 0.1))
def test_nearest_over_the_range(target):
    curved = [7.4 + 4.5 * math.sqrt(code / 15) for code in range(16)]
    for table in (TABLE, curved):
        tester = GainTable(table)
        trim = pick_code(tester, target_db=target)
        assert trim.code == nearest(table, target)
        assert len(tester.calls) == len(set(tester.calls)) <= MAX_READINGS


def test_out_of_range_low():
    tester = GainTable(TABLE)
    trim = pick_code(tester, target_db=7.0)
    assert (trim.code, trim.out_of_range) == (0, True)
    assert trim.gain_db == pytest.approx(7.6)
    assert len(tester.calls) <= MAX_READINGS


def test_out_of_range_high():
    tester = GainTable(TABLE)
    trim = pick_code(tester, target_db=12.5)
    assert (trim.code, trim.out_of_range) == (15, True)
    assert trim.gain_db == pytest.approx(11.65)
    assert len(tester.calls) <= MAX_READINGS


def test_target_on_an_end_code_is_in_range():
    trim = pick_code(GainTable(TABLE), target_db=TABLE[0])
    assert (trim.code, trim.out_of_range) == (0, False)


def test_falling_gain_is_refused():
    table = list(TABLE)
    table[11] = 9.0
    with pytest.raises(ValueError):
        pick_code(GainTable(table))


def test_failed_reading_is_refused():
    table = list(TABLE)
    table[7] = math.nan
    with pytest.raises(ValueError):
        pick_code(GainTable(table))


# ----------------------------------------------------------------------------
# tester reading against the port
# ----------------------------------------------------------------------------

def test_tester_reading():
    assert procedure.tester_reading_db(0.03, 0.02) == pytest.approx(20 * math.log10(3))
    assert procedure.tester_gain_db(9.5, 50) == pytest.approx(9.5)
    assert procedure.tester_gain_db(9.5, 62) == pytest.approx(9.5 + 20 * math.log10(124 / 112))
    with pytest.raises(ValueError):
        procedure.tester_gain_db(9.5, 0)


def test_port_resistance_moves_the_code():
    port = [7.9 + 0.23 * code for code in range(16)]
    picked = {}
    for r_in in (40, 50, 62):
        table = [procedure.tester_gain_db(gain, r_in) for gain in port]
        picked[r_in] = pick_code(GainTable(table)).code

    # a 62 ohm port reads high at the tester, so a lower code is picked
    assert picked == {40: 11, 50: 7, 62: 3}


# ----------------------------------------------------------------------------
# characterised port factor
# ----------------------------------------------------------------------------

def test_port_table_covers_every_code():
    factors = procedure.port_factors()
    assert sorted(factors) == list(range(16))
    # a higher code lowers R_in, so the pin voltage falls
    assert all(factors[code + 1] < factors[code] for code in range(15))


def test_port_estimate_removes_the_factor():
    factors = {code: -0.1 * code for code in range(16)}
    # IF of 1.5 V on an EMF of 1 V reads 9.54 dB at the tester
    estimate = procedure.port_gain_estimate_db(1.5, 1.0, 10, factors)
    assert estimate == pytest.approx(20 * math.log10(3.0) + 1.0, abs=1e-9)


def test_port_table_with_a_missing_code_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# partial\ncode,port_factor_db\n" + "".join(f"{c},0.0\n" for c in range(15)))
    with pytest.raises(ValueError):
        procedure.port_factors(path)


def test_port_table_garbled_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("code,port_factor_db\n" + "".join(f"{c},x\n" for c in range(16)))
    with pytest.raises(ValueError):
        procedure.port_factors(path)
