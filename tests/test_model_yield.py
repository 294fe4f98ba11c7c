# ============================================================================
# test_model_yield.py: known answers of the model's Monte Carlo
# ============================================================================
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from anamix import model, trim

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_yield", ROOT / "tools" / "model_yield.py")
model_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_yield)


# a fixed port table, so that the known answers do not move with the committed one
FACTORS = {code: -0.1 * code for code in range(16)}


def sample(scale=1.0, lo=(1e-3, 0.0)):
    """Terms whose gain rises 0.25 dB a code from about 8.4 dB; scale moves R_L."""
    def terms(code):
        return {"code": code, "i0": 1e-3, "r_in": 40.0, "y_tail": 0.02, "r_load": 300.0 * scale,
                "a_if": 0.92 * 10 ** (0.25 * code / 20), "commutation": 0.85}
    state = {str(code): terms(code) for code in range(16)}
    return {"mismatch": 1, "test": state, "use": state, "lo_if": [lo[0], lo[1], 0.3],
            "lo_if_per_amp": [100.0, 0.0]}


def test_vector_round_trip():
    s = sample()
    draw = model_yield.terms_of(model_yield.vector(s))
    assert model.gain_db(draw["use"][7]) == pytest.approx(model.gain_db(model.Terms(**s["use"]["7"])))


def test_trim_picks_the_code_of_the_procedure():
    s = sample()
    factors = FACTORS
    code, _, gain = model_yield.trimmed(model_yield.terms_of(model_yield.vector(s)), factors)
    estimates = [model.tester_estimate_db(model.Terms(**s["test"][str(c)]), factors) for c in range(16)]
    assert code == int(np.argmin(np.abs(np.array(estimates) - trim.TARGET_DB)))
    assert gain == pytest.approx(model.gain_db(model.Terms(**s["use"][str(code)])))


def test_feedthrough_recovers_a_known_imbalance():
    imbalances = [-2e-6, -1e-6, 0.0, 1e-6, 2e-6]
    samples = [sample(lo=(1e-3 + 100.0 * i, 0.0)) for i in imbalances]
    centre, sensitivity, pin, fitted, unexplained = model_yield.feedthrough(samples)
    assert centre == pytest.approx(1e-3)
    assert fitted == pytest.approx(imbalances, abs=1e-12)
    assert unexplained == pytest.approx(0.0, abs=1e-12)


def test_too_few_samples_fail(tmp_path):
    folder = tmp_path / "ss_hot_sample_1"
    folder.mkdir()
    (folder / "yield_terms.json").write_text(json.dumps(sample()))
    with pytest.raises(RuntimeError, match="at least 3"):
        model_yield.read_samples(tmp_path)


def test_nominal_run_is_refused(tmp_path):
    for k in (1, 2, 3):
        folder = tmp_path / f"ss_hot_sample_{k}"
        folder.mkdir()
        (folder / "yield_terms.json").write_text(json.dumps({**sample(), "mismatch": int(k != 2)}))
    with pytest.raises(RuntimeError, match="not a mismatch sample"):
        model_yield.read_samples(tmp_path)


# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------

def write_corner(root, corner, scales, numbers=None):
    folder = root / corner
    for number, scale in zip(numbers or range(1, len(scales) + 1), scales):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "yield_terms.json").write_text(json.dumps(sample(scale)))
    return folder


def test_each_corner_gets_its_own_figures(tmp_path):
    factors = FACTORS
    tt = write_corner(tmp_path, "tt", [0.97, 1.0, 1.03])
    ss_hot = write_corner(tmp_path, "ss_hot", [0.5, 0.52, 0.54])

    corner, rows, figures = model_yield.corner_gain(tt, 200, factors)
    assert corner == "tt"
    assert [row[1] for row in rows] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    assert set(figures) == {f"tt_{name}" for name in (
        "gain_samples", "gain_mean_db", "gain_sigma_db", "gain_min_db", "gain_max_db",
        "yield_7db_pct", "window_pct", "out_of_range_pct", "out_low_pct", "out_high_pct")}
    assert figures["tt_gain_samples"] == 3
    assert figures["tt_out_of_range_pct"] == 0.0

    corner, _, figures = model_yield.corner_gain(ss_hot, 200, factors)
    assert corner == "ss_hot"
    assert figures["ss_hot_out_of_range_pct"] == 100.0
    assert figures["ss_hot_out_high_pct"] == 100.0
    assert figures["ss_hot_out_low_pct"] == 0.0


def test_command_line_writes_every_corner(tmp_path):
    tt = write_corner(tmp_path, "tt", [0.97, 1.0, 1.03])
    ss_hot = write_corner(tmp_path, "ss_hot", [0.95, 1.0, 1.05])
    ff_cold = write_corner(tmp_path, "ff_cold", [1.3, 1.35, 1.4])
    out = tmp_path / "model_yield.csv"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_yield.py"),
                             "--gain", str(tt), str(ss_hot), str(ff_cold), "--isolation", str(tt),
                             "--draws", "100", "--out", str(out)],
                            capture_output=True, text=True, check=True)

    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    lines = out.read_text().splitlines()
    assert "tools/model_yield.py (make model-yield)" in lines[0] and "Do not edit" in lines[1]
    written = {line.split(",")[1]: line.split(",")[4] for line in lines if line.startswith("figure,")}
    assert written == printed
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert f"{corner}_out_of_range_pct" in printed
        assert f"{corner}_out_low_pct" in printed and f"{corner}_out_high_pct" in printed
    assert float(printed["ff_cold_out_low_pct"]) == 100.0
    assert "isolation_median_db" in printed
    assert sum(line.startswith("sample,ff_cold_sample_") for line in lines) == 3


def test_repeated_corner_fails(tmp_path):
    tt = write_corner(tmp_path, "tt", [0.97, 1.0, 1.03])
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_yield.py"),
                             "--gain", str(tt), str(tt), "--isolation", str(tt),
                             "--draws", "10", "--out", str(tmp_path / "model_yield.csv")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "given twice" in result.stderr
    assert not (tmp_path / "model_yield.csv").exists()


def test_folder_mixing_corners_fails(tmp_path):
    folder = write_corner(tmp_path, "tt", [0.97, 1.0])
    run = folder / "ss_hot_sample_3"
    run.mkdir()
    (run / "yield_terms.json").write_text(json.dumps(sample()))
    with pytest.raises(RuntimeError, match="mixes the corners ss_hot, tt"):
        model_yield.read_samples(folder)


# ----------------------------------------------------------------------------
# ends of the trim range
# ----------------------------------------------------------------------------

def test_part_above_target_at_every_code_is_out_low(tmp_path):
    factors = FACTORS
    draw = model_yield.terms_of(model_yield.vector(sample(2.0)))
    assert all(model.tester_estimate_db(draw["test"][code], factors) > trim.TARGET_DB for code in range(16))

    _, rows, figures = model_yield.corner_gain(write_corner(tmp_path, "ff_cold", [2.0] * 3), 50, factors)
    assert all(row[2:4] == (0, 1) for row in rows)
    assert figures["ff_cold_out_low_pct"] == 100.0
    assert figures["ff_cold_out_high_pct"] == 0.0
    assert figures["ff_cold_out_of_range_pct"] == 100.0


def test_part_below_target_at_every_code_is_out_high(tmp_path):
    factors = FACTORS
    draw = model_yield.terms_of(model_yield.vector(sample(0.5)))
    assert all(model.tester_estimate_db(draw["test"][code], factors) < trim.TARGET_DB for code in range(16))

    _, rows, figures = model_yield.corner_gain(write_corner(tmp_path, "ss_hot", [0.5] * 3), 50, factors)
    assert all(row[2:4] == (15, 1) for row in rows)
    assert figures["ss_hot_out_high_pct"] == 100.0
    assert figures["ss_hot_out_low_pct"] == 0.0
    assert figures["ss_hot_out_of_range_pct"] == 100.0


# ----------------------------------------------------------------------------
# unreadable runs
# ----------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no sample folder"):
        model_yield.read_samples(tmp_path / "yield_tt")


def test_missing_terms_file_fails(tmp_path):
    folder = write_corner(tmp_path, "tt", [0.97, 1.0, 1.03])
    (folder / "tt_sample_2" / "yield_terms.json").unlink()
    with pytest.raises(RuntimeError, match="no terms file"):
        model_yield.read_samples(folder)


@pytest.mark.parametrize("text", [
    "{\"mismatch\": 1, \"test\": ",
    "",
    json.dumps({key: value for key, value in sample().items() if key != "use"}),
    json.dumps({**sample(), "lo_if": [1e-3, 0.0]}),
    json.dumps({**sample(), "test": {**sample()["test"], "4": {**sample()["test"]["4"], "r_load": -300.0}}}),
    json.dumps({**sample(), "use": {**sample()["use"], "9": {**sample()["use"]["9"], "a_if": "high"}}}),
])
def test_garbled_terms_file_fails(tmp_path, text):
    folder = write_corner(tmp_path, "tt", [0.97, 1.0, 1.03])
    (folder / "tt_sample_3" / "yield_terms.json").write_text(text)
    with pytest.raises(RuntimeError, match="garbled"):
        model_yield.read_samples(folder)


def test_non_finite_term_fails(tmp_path):
    folder = write_corner(tmp_path, "tt", [0.97, 1.0, 1.03])
    garbled = sample()
    garbled["use"]["2"]["i0"] = float("nan")
    (folder / "tt_sample_1" / "yield_terms.json").write_text(json.dumps(garbled))
    with pytest.raises(RuntimeError, match="not finite"):
        model_yield.read_samples(folder)
