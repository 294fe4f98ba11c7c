# ============================================================================
# test_noise.py: known answers for the DSB noise figure estimate
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from anamix import noise

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def rf_state(source=(1.0, 1.0), input_=(0.0, 0.0), bias=(0.0, 0.0), third=None, if_per_tail=3.0):
    third = third or {"source": (0.0, 0.0), "input": (0.0, 0.0), "bias": (0.0, 0.0)}
    return noise.RfState(if_per_tail, {"source": source, "input": input_, "bias": bias}, third)


def if_state(share=1.0, quad=0.0, loads=0.0, followers=0.0, lo=0.0):
    return noise.IfState(share, {"quad": quad, "loads": loads, "followers": followers, "lo": lo})


def figure(rf_states, if_states, leave_out=()):
    parts = {**noise.rf_parts(rf_states), **noise.if_parts(if_states)}
    return noise.noise_figure_db(parts, noise.source_signal(rf_states), leave_out)


def signal_of(rf_states):
    return noise.source_signal(rf_states)


# ----------------------------------------------------------------------------
# commutation
# ----------------------------------------------------------------------------

def test_square_wave_gains():
    assert noise.converted(1.0, (1.0, 0.0), (0.0, 0.0)) == pytest.approx(4 / math.pi ** 2)
    assert noise.converted(1.0, (0.0, 0.0), (0.0, 1.0)) == pytest.approx(4 / (9 * math.pi ** 2))
    assert noise.converted(2.0, (1.0, 1.0), (0.0, 0.0)) == pytest.approx(32 / math.pi ** 2)


def test_source_alone_is_0_db():
    assert figure([rf_state()], [if_state()]) == pytest.approx(0.0, abs=1e-12)


def test_source_in_the_third_bands_adds_a_ninth():
    third = {"source": (1.0, 1.0), "input": (0.0, 0.0), "bias": (0.0, 0.0)}
    assert figure([rf_state(third=third)], [if_state()]) == pytest.approx(10 * math.log10(10 / 9))


def test_input_noise_converts_as_the_signal():
    # equal to the source at the tails, so 3 dB whatever the IF gain
    for gain in (0.5, 3.0):
        state = rf_state(input_=(1.0, 1.0), if_per_tail=gain)
        assert figure([state], [if_state()]) == pytest.approx(10 * math.log10(2))


def test_doubling_the_added_noise():
    state = rf_state()
    signal = signal_of([state])
    once = figure([state], [if_state(loads=signal)])
    twice = figure([state], [if_state(loads=2 * signal)])
    assert once == pytest.approx(10 * math.log10(2))
    assert twice == pytest.approx(10 * math.log10(3))


def test_leaving_out_the_bias_network():
    state = rf_state(bias=(1.0, 1.0), input_=(2.0, 2.0))
    assert figure([state], [if_state()]) == pytest.approx(10 * math.log10(4))
    assert figure([state], [if_state()], leave_out=["bias"]) == pytest.approx(10 * math.log10(3))
    with pytest.raises(ValueError):
        figure([state], [if_state()], leave_out=["nothing"])


def test_rf_states_are_averaged():
    low, high = rf_state(input_=(1.0, 1.0)), rf_state(input_=(3.0, 3.0))
    for states in ([low, high], [high, low]):
        assert figure(states, [if_state()]) == pytest.approx(10 * math.log10(3))


# ----------------------------------------------------------------------------
# time weighting
# ----------------------------------------------------------------------------

def test_if_states_are_weighted_by_their_share():
    first, second = if_state(0.25, quad=4.0), if_state(0.75, quad=8.0)
    assert noise.if_parts([first, second])["quad"] == pytest.approx(7.0)
    assert noise.if_parts([second, first])["quad"] == pytest.approx(7.0)
    swapped = [if_state(0.75, quad=4.0), if_state(0.25, quad=8.0)]
    assert noise.if_parts(swapped)["quad"] == pytest.approx(5.0)


def test_shares_must_add_up():
    with pytest.raises(ValueError):
        noise.if_parts([if_state(0.5, quad=1.0), if_state(0.4, quad=1.0)])


def test_triangle_shares_and_levels():
    period = 1 / noise.F_LO
    t = np.linspace(0, 4 * period, 4001)
    phase = (t / period) % 1
    diff = 0.4 * (4 * np.abs(phase - 0.5) - 1)
    states = noise.lo_states(t, diff, {"diff": diff}, [-0.4, -0.2, 0.0, 0.2, 0.4], 0, 4 * period)
    shares = [state.share for state in states]
    assert shares == pytest.approx([0.125, 0.25, 0.25, 0.25, 0.125], abs=2e-3)
    assert states[-1].means["diff"] == pytest.approx(0.35, abs=2e-3)
    assert states[0].means["diff"] == pytest.approx(-0.35, abs=2e-3)


def test_offset_gates_fall_on_their_own_side():
    period = 1 / noise.F_LO
    t = np.linspace(0, 2 * period, 2001)
    diff = 0.3 + 0.05 * np.sin(2 * np.pi * noise.F_LO * t)
    states = noise.lo_states(t, diff, {}, [-0.4, -0.2, 0.0, 0.2, 0.4], 0, 2 * period)
    assert [state.level for state in states] == [0.2, 0.4]
    assert sum(state.share for state in states) == pytest.approx(1.0)


def test_window_of_part_periods_fails():
    period = 1 / noise.F_LO
    t = np.linspace(0, 2 * period, 2001)
    with pytest.raises(ValueError):
        noise.lo_states(t, np.zeros_like(t), {}, [-0.1, 0.1], 0, 1.5 * period)


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------

def test_missing_contribution_fails():
    state = noise.RfState(3.0, {"source": (1.0, 1.0), "input": (1.0, 1.0)},
                          {"source": (0.0, 0.0), "input": (0.0, 0.0), "bias": (0.0, 0.0)})
    with pytest.raises(ValueError):
        noise.rf_parts([state])
    with pytest.raises(ValueError):
        noise.if_parts([noise.IfState(1.0, {"quad": 1.0, "loads": 1.0, "followers": 1.0})])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1.0])
def test_bad_values_fail(bad):
    with pytest.raises(ValueError):
        noise.rf_parts([rf_state(input_=(bad, 1.0))])
    with pytest.raises(ValueError):
        noise.if_parts([if_state(loads=bad)])
    with pytest.raises(ValueError):
        noise.source_signal([rf_state(if_per_tail=bad)])


def test_no_signal_fails():
    with pytest.raises(ValueError):
        figure([rf_state(source=(0.0, 0.0))], [if_state()])
    with pytest.raises(ValueError):
        noise.source_signal([])


# ----------------------------------------------------------------------------
# noise summaries
# ----------------------------------------------------------------------------

def test_summary_devices():
    freqs, devices = noise.read_noise_raw(CASES / "noise_summary.raw")
    assert freqs == pytest.approx([50e6])
    assert set(devices) == {"rrf", "m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8", "r.xdut.xcore.x15.rbody"}
    assert devices["rrf"][0] == pytest.approx(9e-18)
    assert devices["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"][0] == pytest.approx(16e-18)


def test_summary_groups():
    core = noise.core_groups((CASES / "extracted_core.spice").read_text())
    _, devices = noise.read_noise_raw(CASES / "noise_summary.raw")
    groups = noise.by_group(devices, core)
    assert groups["source"][0] == pytest.approx(9e-18)
    assert groups["input"][0] == pytest.approx(16e-18)
    assert groups["loads"][0] == pytest.approx(4e-18)


def garbled(tmp_path, change):
    path = tmp_path / "garbled.raw"
    path.write_text(change((CASES / "noise_summary.raw").read_text()))
    return path


@pytest.mark.parametrize("change", [
    lambda text: text.replace("5.385164807134504e-09", "6.385164807134504e-09"),
    lambda text: text.replace("\t3.000000000000000e-09\n", "\n", 1),
    lambda text: text.replace("4.000000000000000e-09", "nan"),
    lambda text: text.replace("Noise Spectral Density Curves", "AC Analysis"),
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
])
def test_garbled_summary_fails(tmp_path, change):
    with pytest.raises(ValueError):
        noise.read_noise_raw(garbled(tmp_path, change))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_noise_raw(tmp_path / "none.raw")


# ----------------------------------------------------------------------------
# devices by block
# ----------------------------------------------------------------------------

def test_extracted_core_groups():
    core = noise.core_groups((CASES / "extracted_core.spice").read_text())
    assert core["xdut.xcore.x0"] == "input"      # M5, gate VB
    assert core["xdut.xcore.x2"] == "input"      # M6, gate xin_g6
    assert core["xdut.xcore.x6"] == "input"      # M8, gate VC
    assert core["xdut.xcore.x8"] == "quad"
    assert core["xdut.xcore.x11"] == "quad"
    assert core["xdut.xcore.x14"] == "dummy"
    assert core["xdut.xcore.x15"] == "loads"
    assert core["xdut.xcore.x16"] == "input"     # R1, res_generic_po


def test_schematic_core_groups():
    text = "\n".join((ROOT / "cells" / name).read_text()
                     for name in ("mixer_core.spice", "rf_input.spice", "switching_quad.spice"))
    core = noise.core_groups(text)
    assert core["xdut.xcore.xin.xm5"] == "input"
    assert core["xdut.xcore.xin.xr2"] == "input"
    assert core["xdut.xcore.xquad.xm3"] == "quad"
    assert core["xdut.xcore.xquad.xrl1_2"] == "loads"
    assert core["xdut.xcore.xquad.xrl2_1"] == "loads"


def test_unknown_core_device_fails():
    text = (CASES / "extracted_core.spice").read_text().replace(
        "X14 VSS VSS VSS VSS", "X14 VSS IFP_I VSS VSS")
    with pytest.raises(ValueError):
        noise.core_groups(text)


def test_blocks_outside_the_core():
    core = {"xdut.xcore.x0": "input"}
    assert noise.group_of("m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8", core) == "input"
    assert noise.group_of("rrf", core) == "source"
    assert noise.group_of("rgp", core) == "fixture"
    assert noise.group_of("m.xdut.xif.xm3.msky130_fd_pr__nfet_01v8", core) == "followers"
    assert noise.group_of("r.xdut.xbias.xrr.rbody", core) == "bias"
    assert noise.group_of("r.xdut.xlo.xrgp.rhead", core) == "lo"
    with pytest.raises(ValueError):
        noise.group_of("m.xdut.xcore.x99.msky130_fd_pr__nfet_01v8", core)
    with pytest.raises(ValueError):
        noise.group_of("m.xdut.xnew.xm1.msky130_fd_pr__nfet_01v8", core)


# ----------------------------------------------------------------------------
# hold currents of the noise bench
# ----------------------------------------------------------------------------

def noise_bench():
    import importlib.util
    import sys

    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root))
    spec = importlib.util.spec_from_file_location("noise_bench", root / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def probe_log(bench, matrix, rest):
    lines = [f"rest_{node} = {value}" for node, value in zip(bench.HOLD_NODES, rest)]
    for column, (source, _) in enumerate(bench.HOLD_NODES.values()):
        moved = np.asarray(rest) + np.asarray(matrix)[:, column] * bench.PROBE_UA * 1e-6
        lines += [f"{source}_{node} = {value}" for node, value in zip(bench.HOLD_NODES, moved)]
    return "\n".join(lines) + "\n"


def test_hold_currents_solve_the_coupled_pins():
    # pins 5 kohm each to a shared 10 kohm node, gates 2.5 kohm each to VDD
    from types import SimpleNamespace

    bench = noise_bench()
    matrix = [[15e3, 10e3, 0, 0], [10e3, 15e3, 0, 0], [0, 0, 2.5e3, 0], [0, 0, 0, 2.5e3]]
    rest = [1.2, 1.2, 1.8, 1.8]
    state = SimpleNamespace(means={"lo_p": 1.35, "lo_n": 1.05, "lop_i": 2.0, "lon_i": 1.6})
    currents = bench.hold_currents(probe_log(bench, matrix, rest), [state])[0]

    # a differential 150 mV a pin needs 30 uA in and out, the gates 80 uA
    assert currents["ihlp"] == pytest.approx(30e-6, rel=1e-6)
    assert currents["ihln"] == pytest.approx(-30e-6, rel=1e-6)
    assert currents["ihgp"] == pytest.approx(80e-6, rel=1e-6)
    assert currents["ihgn"] == pytest.approx(-80e-6, rel=1e-6)


def test_hold_currents_refuse_a_singular_or_missing_probe():
    from types import SimpleNamespace

    bench = noise_bench()
    state = SimpleNamespace(means={"lo_p": 1.35, "lo_n": 1.05, "lop_i": 2.0, "lon_i": 1.6})
    singular = [[10e3, 10e3, 0, 0], [10e3, 10e3, 0, 0], [0, 0, 2.5e3, 0], [0, 0, 0, 2.5e3]]
    with pytest.raises((RuntimeError, np.linalg.LinAlgError)):
        bench.hold_currents(probe_log(bench, singular, [1.2, 1.2, 1.8, 1.8]), [state])
    with pytest.raises(RuntimeError, match="printed no"):
        bench.hold_currents("rest_lo_p = 1.2\n", [state])
