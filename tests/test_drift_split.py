# ============================================================================
# test_drift_split.py: gain terms of a capture and the budget table
# ============================================================================
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the bench and the table tool share a file name
bench = load("drift_split_bench", ROOT / "benches" / "drift_split.py")
table = load("drift_split_table", ROOT / "tools" / "drift_split.py")

# command.log of signoff sim signoff/anamix.toml drift_split --corner ff_cold
GOOD = (CASES / "drift_split_run.log").read_text()


def capture(r_in=40.0, tail=0.7, r_l=330.0, a_if=0.9, commutation=0.95, swing=0.4, i0=1e-3, vdd=1.8):
    """Synthetic capture with known gain terms."""
    t = np.linspace(0, 30.5e-9, 30501)
    rf = 0.01 * np.cos(2 * np.pi * 2.45e9 * t)
    i_in = rf / r_in
    core = (2 / math.pi) * tail * commutation * r_l / r_in * 0.01
    level = vdd - i0 / 2 * r_l
    ifm = 0.5 * core * np.cos(2 * np.pi * 50e6 * t)
    lo = 0.5 * swing * np.cos(2 * np.pi * 2.4e9 * t)
    quarter = np.full_like(t, i0 / 4)
    v = {
        "rf": rf, "rf_src": 50 * i_in, "rf_ac": 0 * t,
        "xdut.ifp_i": level + ifm, "xdut.ifn_i": level - ifm,
        "if_p": a_if * (level + ifm), "if_n": a_if * (level - ifm),
        "xdut.lop_i": vdd + lo, "xdut.lon_i": vdd - lo,
        "m5": np.full_like(t, i0), "m8": np.full_like(t, i0),
        "m1": quarter + tail * i_in / 2, "m2": quarter,
        "m3": quarter - tail * i_in / 2, "m4": quarter,
    }
    return t, v


# ----------------------------------------------------------------------------
# gain terms
# ----------------------------------------------------------------------------

def test_terms_known_answer():
    t, v = capture()
    terms = bench.terms(t, v, 1.8)
    assert terms["r_in_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert terms["tail"] == pytest.approx(0.7, rel=1e-3)
    assert terms["r_l_ohm"] == pytest.approx(330.0, rel=1e-3)
    assert terms["a_if"] == pytest.approx(0.9, rel=1e-3)
    assert terms["commutation"] == pytest.approx(0.95, rel=1e-3)
    assert terms["lo_swing_mv"] == pytest.approx(400.0, rel=1e-3)
    assert terms["i0_ma"] == pytest.approx(1.0, rel=1e-3)


def test_shift_adds_up():
    cold = bench.terms(*capture(r_in=38.0, tail=0.72, commutation=0.97), 1.8)
    hot = bench.terms(*capture(r_in=43.0, r_l=345.0, commutation=0.88, swing=0.39, i0=1.15e-3), 1.8)
    shift = bench.shift_db(hot, cold)
    assert sum(shift[name] for name in bench.TERMS) == pytest.approx(shift["gain"], abs=1e-6)
    assert shift["gin"] == pytest.approx(20 * math.log10(38 / 43), abs=1e-3)
    assert shift["i0_pct"] == pytest.approx(15.0, rel=1e-3)


def test_terms_without_rf_fail():
    t, v = capture()
    v["rf"] = 0 * t
    v["rf_src"] = 0 * t
    with pytest.raises(ValueError, match="no RF tone"):
        bench.terms(t, v, 1.8)


def test_terms_without_if_fail():
    t, v = capture()
    for node in ("xdut.ifp_i", "xdut.ifn_i", "if_p", "if_n"):
        v[node] = np.full_like(t, 1.6)
    with pytest.raises(ValueError, match="no IF tone"):
        bench.terms(t, v, 1.8)


# ----------------------------------------------------------------------------
# budget table
# ----------------------------------------------------------------------------

def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_read_run_case(tmp_path):
    write_log(tmp_path / "ff_cold", GOOD)
    figures = table.read_run(tmp_path / "ff_cold")
    assert figures["code"] == 7
    assert figures["extracted_core"] == 1
    total = 9.5 + sum(figures[f"budget_{name}_db"] for name in table.BUDGET)
    assert total == pytest.approx(figures["budget_sum_db"], abs=1e-3)


def test_table_rows(tmp_path):
    write_log(tmp_path / "runs" / "ff_cold", GOOD)
    write_log(tmp_path / "runs" / "tt", GOOD)
    out = tmp_path / "split.csv"
    table.write_table(table.collect([tmp_path / "runs"]), out, [tmp_path / "runs"])
    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "corner,core,code,quantity,value"
    assert lines[1].startswith("ff_cold,extracted,7,budget_trim_error_db,")
    assert len(lines) == 1 + 2 * (5 + len(table.SPLITS) * (len(table.TERMS) + 1 + len(table.EXTRAS)))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("budget_sum_db", "budget_total_db"),
    lambda text: re.sub(r"^budget_supply_db = \S+$", "budget_supply_db = 0.5", text, flags=re.M),
    lambda text: re.sub(r"^supply_85c_tail = \S+$", "supply_85c_tail = 0.9", text, flags=re.M),
    lambda text: text + "Error: the run stopped\n",
    lambda text: re.sub(r"^code = \S+$", "code = nan", text, flags=re.M),
])
def test_bad_runs_fail(tmp_path, change):
    write_log(tmp_path / "tt", change(GOOD))
    with pytest.raises(ValueError):
        table.read_run(tmp_path / "tt")


def test_empty_root_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    with pytest.raises(FileNotFoundError):
        table.collect([tmp_path / "runs"])


# ----------------------------------------------------------------------------
# probes of the whole quad
# ----------------------------------------------------------------------------

def test_split_probes_find_every_quad_device():
    from anamix.bench import core_probes

    schematic = "".join((ROOT / "cells" / f"{cell}.spice").read_text()
                        for cell in ("mixer_core", "rf_input", "switching_quad"))
    probes = core_probes(schematic, devices=bench.SPLIT_DEVICES)
    assert sorted(probes) == ["m1", "m2", "m3", "m4", "m5", "m8"]
    assert probes["m2"].device == "m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8"
    assert probes["m3"].device == "m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8"

    extracted = core_probes((CASES / "extracted_core.spice").read_text(), devices=bench.SPLIT_DEVICES)
    assert len({probe.device for probe in extracted.values()}) == 6


def test_split_probes_refuse_a_missing_device():
    from anamix.bench import core_probes

    schematic = "".join((ROOT / "cells" / f"{cell}.spice").read_text()
                        for cell in ("mixer_core", "rf_input", "switching_quad"))
    with pytest.raises(ValueError, match="gate lon_i"):
        core_probes(schematic.replace("XM3  IFP_I LON_I TAILB", "XM3  IFP_I LOP_I TAILB"),
                    devices=bench.SPLIT_DEVICES)


def test_condition_label():
    from anamix.bench import condition_label

    assert condition_label(1.62, -20) == "1v62_m20c"
    assert condition_label(1.8, 27) == "1v80_27c"
    assert condition_label(1.98, 85) == "1v98_85c"
