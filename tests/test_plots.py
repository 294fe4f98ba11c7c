# ============================================================================
# test_plots.py: run folder readers and plots of tools/plots.py
# ============================================================================
import json
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def test_window_gains_by_supply_and_temperature():
    gains = plots.read_window(CASES / "plots_window" / "tt" / "command.log")
    assert gains == {(1.62, -20): 9.6, (1.62, 85): 8.8, (1.98, -20): 9.9, (1.98, 85): 8.4}


def test_s11_worst_over_sweeps_in_either_order():
    # the first sweep is worse at 0.4 GHz, the second at 2.5 GHz
    freqs, worst, sweeps = plots.read_s11(CASES / "plots_s11" / "tt" / "s11_sweep.dat")
    assert freqs == [0.4e9, 2.5e9]
    assert worst == [-10.0, -12.0]
    assert sweeps == 2


def test_if_response_and_bandwidth():
    freqs, gains, bandwidth, lower_bound = plots.read_if(CASES / "plots_if" / "tt" / "post.log")
    assert freqs == [50, 100, 150]
    assert gains == [9.0, 8.0, 5.0]
    assert bandwidth == 125.0
    assert not lower_bound


def test_netlist_kind():
    assert plots.netlist_kind([CASES / "plots_window" / "tt"]) == "extracted core"
    assert plots.netlist_kind([CASES / "plots_schematic" / "tt"]) == "schematic core"
    with pytest.raises(ValueError):
        plots.netlist_kind([CASES / "plots_window" / "tt", CASES / "plots_schematic" / "tt"])


def test_limits_come_from_the_locked_file():
    assert plots.limit("trimmed_gain_window", "min") == 8.5
    assert plots.limit("trimmed_gain_window", "max") == 10.5
    assert plots.limit("s11", "max") == -9


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------

def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        plots.read_window(CASES / "plots_garbled.log")


def test_missing_file_fails(tmp_path):
    # the s11 case folder holds no post.log
    assert plots.main(["if", str(CASES / "plots_s11"), str(tmp_path / "if.png")]) == 1
    assert plots.main(["s11", str(CASES / "plots_none"), str(tmp_path / "s11.png")]) == 1
    assert not list(tmp_path.iterdir())


def test_code_sweep_needs_sixteen_gains(tmp_path):
    with pytest.raises(ValueError):
        plots.plot_gain_against_code({"tt": [9.0] * 15}, tmp_path / "code.png")


# ----------------------------------------------------------------------------
# pictures
# ----------------------------------------------------------------------------

def check_png(path):
    assert Image.open(path).size == (600, 400)
    assert path.stat().st_size < 60_000


def test_window_plot(tmp_path):
    out = tmp_path / "window.png"
    assert plots.main(["window", str(CASES / "plots_window"), str(out)]) == 0
    check_png(out)


def test_gain_against_code_plot(tmp_path):
    out = tmp_path / "code.png"
    sweeps = {"tt": [7.5 + 0.25 * code for code in range(16)],
              "ss_hot": [7.0 + 0.25 * code for code in range(16)]}
    plots.plot_gain_against_code(sweeps, out)
    check_png(out)


def model_folder(root, drop=None):
    folder = root / "model" / "tt"
    folder.mkdir(parents=True)
    lines = [f"code{code}_gain_db = {8 + 0.2 * code}" for code in range(16) if code != drop]
    (folder / "command.log").write_text("\n".join(lines + ["transistor_gain_db = 9.0"]) + "\n")
    (folder / "cells.spice").write_text(".subckt mixer_core a b\n.ends\n")
    return root / "model"


def test_code_plot_from_model_runs(tmp_path):
    out = tmp_path / "code.png"
    assert plots.main(["code", str(model_folder(tmp_path)), str(out)]) == 0
    check_png(out)


def test_code_plot_with_a_missing_code_fails(tmp_path):
    out = tmp_path / "code.png"
    assert plots.main(["code", str(model_folder(tmp_path, drop=7)), str(out)]) == 1
    assert not out.exists()


# ----------------------------------------------------------------------------
# model curves drawn over the transistors
# ----------------------------------------------------------------------------

def model_terms(root, s11=None, response=None):
    """A model run folder for corner tt holding only terms.json."""
    folder = root / "model_terms" / "tt"
    folder.mkdir(parents=True)
    if s11 is None:
        s11 = {"freqs_hz": [0.4e9, 2.5e9], **{str(code): [-20.0, -20.0] for code in range(16)}}
        s11["3"] = [-11.0, -16.0]
        s11["12"] = [-15.0, -13.0]
    if response is None:
        response = {"freqs_hz": [50e6, 100e6, 150e6], "gain_db": [9.5, 8.9, 6.0]}
    (folder / "terms.json").write_text(json.dumps({"s11_db": s11, "if_response": response}))
    return root / "model_terms"


def test_model_s11_worst_over_codes_in_either_order(tmp_path):
    # code 3 is worse at 0.4 GHz, code 12 at 2.5 GHz
    freqs, worst = plots.read_model_s11(model_terms(tmp_path), "tt")
    assert freqs == [0.4e9, 2.5e9]
    assert worst == [-11.0, -13.0]


def test_model_s11_without_every_code_fails(tmp_path):
    s11 = {"freqs_hz": [0.4e9, 2.5e9], **{str(code): [-20.0, -20.0] for code in range(15)}}
    with pytest.raises(ValueError, match="codes"):
        plots.read_model_s11(model_terms(tmp_path, s11=s11), "tt")


def test_model_if_response(tmp_path):
    freqs, gains = plots.read_model_if(model_terms(tmp_path), "tt")
    assert freqs == [50, 100, 150]
    assert gains == [9.5, 8.9, 6.0]


def test_model_if_response_of_unequal_length_fails(tmp_path):
    response = {"freqs_hz": [50e6, 100e6, 150e6], "gain_db": [9.5, 8.9]}
    with pytest.raises(ValueError, match="IF response"):
        plots.read_model_if(model_terms(tmp_path, response=response), "tt")


def test_plots_with_model_curves(tmp_path):
    model = str(model_terms(tmp_path))
    assert plots.main(["s11", str(CASES / "plots_s11"), str(tmp_path / "s11.png"), "--model", model]) == 0
    assert plots.main(["if", str(CASES / "plots_if"), str(tmp_path / "if.png"), "--model", model]) == 0
    check_png(tmp_path / "s11.png")
    check_png(tmp_path / "if.png")


def test_missing_model_terms_fail(tmp_path):
    out = tmp_path / "s11.png"
    assert plots.main(["s11", str(CASES / "plots_s11"), str(out), "--model", str(tmp_path / "none")]) == 1
    assert not out.exists()
    bad = model_terms(tmp_path)
    (bad / "tt" / "terms.json").write_text("{")
    assert plots.main(["if", str(CASES / "plots_if"), str(out), "--model", str(bad)]) == 1
    assert not out.exists()
