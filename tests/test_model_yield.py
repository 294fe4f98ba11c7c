# ============================================================================
# test_model_yield.py: known answers of the model's Monte Carlo
# ============================================================================
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from anamix import model, trim

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_yield", ROOT / "tools" / "model_yield.py")
model_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_yield)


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
    factors = trim.port_factors()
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
