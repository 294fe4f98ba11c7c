# ============================================================================
# test_bench.py: deck building and figure reading of the command benches
# ============================================================================
import math

import pytest

from anamix import bench

HEADER = """* tt
.option seed=1
.temp 85
.param vdd=1.62
"""


@pytest.fixture
def testbench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return bench.Testbench(tmp_path / "runs", header, netlist)


# ----------------------------------------------------------------------------
# source level
# ----------------------------------------------------------------------------

def test_emf_of_minus_30_dbm():
    # -30 dBm available from 50 ohm is 6.32 mV peak at a matched port
    assert bench.dbm_to_emf(-30) == pytest.approx(0.02, rel=1e-9)
    assert bench.dbm_to_emf(-40) == pytest.approx(0.02 / math.sqrt(10), rel=1e-9)


# ----------------------------------------------------------------------------
# deck text
# ----------------------------------------------------------------------------

def test_trim_conditions_replace_the_corner(testbench):
    deck = testbench.deck(".control\n.endc\n.end", {"code": 11}, temp=27, vdd=1.8)
    assert ".temp 27\n" in deck and ".temp 85" not in deck
    assert ".param vdd=1.8\n" in deck and "vdd=1.62" not in deck
    assert ".param code = 11" in deck
    assert str(testbench.netlist) in deck and str(bench.TOP) in deck
    assert f".include {bench.ROOT / 'benches' / 'pins.spice'}" in deck
    assert ".include benches/" not in deck


def test_corner_conditions_kept_when_not_given(testbench):
    deck = testbench.deck(".control\n.endc\n.end")
    assert ".temp 85\n" in deck and ".param vdd=1.62\n" in deck
    assert ".param code   = 5" in deck


def test_two_tones_replace_the_single_source(testbench):
    deck = testbench.deck(".end", tones=[(2.45e9, -30), (2.475e9, -30)])
    assert "VRF  rf_src 0" not in deck
    assert "VRF0 rf_src rf_tone1 sin(0 0.02" in deck
    assert "VRF1 rf_tone1 0 sin(0 0.02" in deck and "2475000000" in deck


def test_unknown_parameter_fails(testbench):
    with pytest.raises(RuntimeError):
        testbench.deck(".end", {"no_such_param": 1})


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* broken\n.param vdd=1.8\n")
    testbench = bench.Testbench(tmp_path, header, tmp_path / "cells.spice")
    with pytest.raises(RuntimeError):
        testbench.deck(".end", temp=27)


# ----------------------------------------------------------------------------
# printed figures
# ----------------------------------------------------------------------------

def test_figures_read_the_last_echo():
    log = "i5 = 1e-3 from=1e-8\nmargin_m5_mv = 172.5\nother = 3\nmargin_m5_mv = 99.5\n"
    assert bench.figures(log, ["margin_m5_mv"]) == {"margin_m5_mv": 99.5}


def test_missing_figure_fails():
    with pytest.raises(RuntimeError):
        bench.figures("margin_m8_mv = 10\n", ["margin_m5_mv"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        bench.figures("margin_m5_mv = 17x\n", ["margin_m5_mv"])


# ----------------------------------------------------------------------------
# core probes
# ----------------------------------------------------------------------------

CASES = bench.ROOT / "tests" / "cases"
SCHEMATIC = "".join((bench.ROOT / "cells" / f"{cell}.spice").read_text()
                    for cell in ("mixer_core", "rf_input", "switching_quad"))
MIX_CONTROL = ".control\nsave v(if_p)\ntran 1p 50n\nwrdata mix_tran.dat v(if_p)\nsave i(vdd)\n.endc"


def test_probes_in_the_schematic():
    probes = bench.core_probes(SCHEMATIC)
    assert probes["m5"] == bench.Probe("m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8_lvt", 1, False)
    assert probes["m7"].device == "m.xdut.xcore.xin.xm7.msky130_fd_pr__nfet_01v8_lvt"
    assert probes["m8"].device == "m.xdut.xcore.xin.xm8.msky130_fd_pr__nfet_01v8_lvt"
    assert probes["m1"].device == "m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8"
    assert probes["m4"].device == "m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8"


def test_probes_in_an_extraction():
    probes = bench.core_probes((CASES / "extracted_core.spice").read_text())
    assert probes["m5"] == bench.Probe("m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8", 2, False)
    assert probes["m7"] == bench.Probe("m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8", 2, True)
    assert probes["m8"].device == "m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8"
    assert probes["m1"] == bench.Probe("m.xdut.xcore.x8.msky130_fd_pr__nfet_01v8", 2, False)
    assert probes["m4"] == bench.Probe("m.xdut.xcore.x13.msky130_fd_pr__nfet_01v8", 2, False)


def test_low_threshold_probes_in_an_extraction():
    text = (CASES / "extracted_core.spice").read_text()
    text = text.replace("X1 taila VB xin_s5 xin_s5 sky130_fd_pr__nfet_01v8 ",
                        "X1 taila VB xin_s5 xin_s5 sky130_fd_pr__nfet_01v8_lvt ")
    probes = bench.core_probes(text)
    assert probes["m5"].device == "m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt"
    assert probes["m1"].device == "m.xdut.xcore.x8.msky130_fd_pr__nfet_01v8"


def test_other_nfet_models_are_not_probed():
    text = SCHEMATIC.replace("XM5  TAILA VB S5 S5 sky130_fd_pr__nfet_01v8_lvt",
                             "XM5  TAILA VB S5 S5 sky130_fd_pr__nfet_g5v0d10v5")
    with pytest.raises(ValueError, match="gate vb"):
        bench.core_probes(text)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt mixer_core", ".subckt other_core"),
    lambda text: text.replace(" VC ", " VB "),
    lambda text: text.replace("X1 taila VB xin_s5 xin_s5 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 "
                              "as=0.725 ps=5.29 w=5", "X1 taila VB xin_s5 xin_s5 "
                              "sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=2.5"),
    lambda text: "+ w=1\n" + text,
    lambda text: "",
])
def test_probes_refuse_a_wrong_netlist(change):
    with pytest.raises(ValueError):
        bench.core_probes(change((CASES / "extracted_core.spice").read_text()))


def test_headroom_follows_the_first_capture():
    probes = bench.core_probes((CASES / "extracted_core.spice").read_text())
    control = bench.with_headroom(MIX_CONTROL, probes).splitlines()
    assert control[1] == "save v(if_p)"
    assert control[2].startswith("save @m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[id]")
    wrdata = control.index("wrdata mix_tran.dat v(if_p)")
    assert control.index("save i(vdd)") > control.index('echo "margin_quad_mv = $&margin_quad_mv"') > wrdata
    assert "let vov_m7 = -@m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[vds]" \
           " - @m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[vdsat]" in control
    assert "let i_m7 = -2*id_m7" in control and "let i_m5 = 2*id_m5" in control
    assert "let i0_ma = 1000*2*i0_m5" in control
    assert "meas tran i0_m5 avg @m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[id] from=1e-08 to=5e-08" in control


def test_headroom_needs_a_capture():
    probes = bench.core_probes(SCHEMATIC)
    with pytest.raises(RuntimeError):
        bench.with_headroom(".control\nsave v(if_p)\ntran 1p 50n\n.endc", probes)


# ----------------------------------------------------------------------------
# quad gate swing from the mix capture
# ----------------------------------------------------------------------------

MIX_VECTORS = ["if_p", "if_n", "rf", "lo_p", "lo_n", "lop_i", "lon_i", "rf_src", "rf_ac"]


def write_mix_capture(folder, differential, common=0.0, vectors=MIX_VECTORS, z_in=40.0):
    """A mix_tran.dat in wrdata's layout with the given gate swings at the LO
    and a resistive input of z_in ohm behind the 50 ohm source."""
    import numpy as np

    t = np.arange(25001) * 2e-12
    lo = np.cos(2 * np.pi * bench.F_LO * t)
    if_tone = 0.02 * np.sin(2 * np.pi * (bench.F_RF - bench.F_LO) * t)
    rf_tone = 0.01 * np.sin(2 * np.pi * bench.F_RF * t)
    signals = {
        "if_p":  0.78 + if_tone + 1e-4 * lo,
        "if_n":  0.78 - if_tone,
        "rf":    0.72 + rf_tone,
        "rf_ac": rf_tone,
        "rf_src": rf_tone * (z_in + 50.0) / z_in,
        "lo_p":  1.2 + 0.15 * lo,
        "lo_n":  1.2 - 0.15 * lo,
        "lop_i": 1.8 + (differential / 2 + common) * lo,
        "lon_i": 1.8 - (differential / 2 - common) * lo,
    }
    columns = []
    for name in vectors:
        columns += [t, signals[name]]
    np.savetxt(folder / "mix_tran.dat", np.column_stack(columns), fmt="%.9e")


def test_gate_swing_known_answer(tmp_path):
    # 0.4142 V differential with 60 mV of common-mode LO on both gates: a
    # single gate would read half, and a sum of the gates 120 mV
    write_mix_capture(tmp_path, 0.4142, common=0.06)
    figures = bench.mix_figures(tmp_path)
    assert figures["lo_swing_mv"] == pytest.approx(414.2, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.04 / 0.01), abs=0.01)


def test_lo_pin_level_known_answer(tmp_path):
    # pins at 1.2 V plus and minus 150 mV of cosine: 600 mV peak to peak differential
    write_mix_capture(tmp_path, 0.4142)
    figures = bench.mix_figures(tmp_path)
    assert figures["lo_pin_pp_mv"] == pytest.approx(600.0, rel=1e-3)
    assert figures["lo_pin_fund_pp_mv"] == pytest.approx(600.0, rel=1e-3)


@pytest.mark.parametrize("z_in, s11_db", [(40.0, 20 * math.log10(10 / 90)), (25.0, 20 * math.log10(25 / 75)),
                                          (100.0, 20 * math.log10(50 / 150))])
def test_running_s11_known_answer(tmp_path, z_in, s11_db):
    write_mix_capture(tmp_path, 0.4142, z_in=z_in)
    assert bench.mix_figures(tmp_path)["s11_running_db"] == pytest.approx(s11_db, abs=0.01)


def test_running_s11_needs_the_source_columns(tmp_path):
    write_mix_capture(tmp_path, 0.4142, vectors=MIX_VECTORS[:7])
    with pytest.raises(ValueError):
        bench.mix_figures(tmp_path)


def test_gate_swing_in_common_mode_reads_nothing(tmp_path):
    write_mix_capture(tmp_path, 0.0, common=0.2)
    assert bench.mix_figures(tmp_path)["lo_swing_mv"] < 0.5


def test_gate_swing_needs_the_gate_columns(tmp_path):
    write_mix_capture(tmp_path, 0.4142, vectors=MIX_VECTORS[:5])
    with pytest.raises(ValueError):
        bench.mix_figures(tmp_path)


def test_header_value_reads_the_first_group():
    header = "* ss_hot sample 3\n.option seed=3 reltol=1e-4\n.temp 85\n.param vdd=1.62\n"
    assert bench.header_value(r"^\.option seed=(\d+)\b", header) == 3
    assert bench.header_value(r"^\.param vdd=(\S+)$", header) == pytest.approx(1.62)


def test_header_without_the_line_fails():
    with pytest.raises(RuntimeError, match="no line"):
        bench.header_value(r"^\.temp (\S+)$", ".param vdd=1.8\n")


# ----------------------------------------------------------------------------
# corner run and supply runs of the trim bench
# ----------------------------------------------------------------------------

CORNER_LOG = """margin_m5_mv = 210.5
margin_m8_mv = 180.25
margin_quad_mv = 95.125
vb_regulation_error_pct = -0.175
branch_error_pct = 0.5
i0_ma = 0.8399
"""


@pytest.fixture
def corner_testbench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "extracted_core.spice").read_text())
    return bench.Testbench(tmp_path / "runs", header, netlist)


def fake_corner_run(testbench, monkeypatch, log=CORNER_LOG):
    decks = []

    def run(deck_text, name):
        folder = testbench.folder / name
        folder.mkdir(parents=True)
        write_mix_capture(folder, 0.4142)
        decks.append(deck_text)
        return folder, log

    monkeypatch.setattr(testbench, "run", run)
    return decks


def test_corner_run_known_answer(corner_testbench, monkeypatch):
    # 40 mV of differential IF over 10 mV at the pin is 12.04 dB, a factor 2 off would read 6 dB apart
    decks = fake_corner_run(corner_testbench, monkeypatch)
    values = corner_testbench.corner("corner", 4)
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.04 / 0.01), abs=0.01)
    assert values["margin_quad_mv"] == 95.125 and values["i0_ma"] == 0.8399
    assert ".param code = 4" in decks[0] and "alterparam" not in decks[0]


def test_corner_run_without_a_figure_fails(corner_testbench, monkeypatch):
    fake_corner_run(corner_testbench, monkeypatch, log=CORNER_LOG.replace("i0_ma = 0.8399\n", ""))
    with pytest.raises(RuntimeError, match="i0_ma"):
        corner_testbench.corner("corner", 4)


def test_corner_control_ends_with_the_capture(testbench):
    probes = bench.core_probes((CASES / "extracted_core.spice").read_text())
    control = bench.corner_control(testbench.control, probes).splitlines()
    assert "tran 1p 3e-08 0 4p" in control
    assert not any(line.startswith(("alterparam", "tran 1p 12n")) or "idd" in line for line in control)
    assert control[-2:] == [".endc", ".end"]

    # margins and branch currents over the capture, I0 and regulation over the settled window
    capture = [line.split()[2] for line in control if line.endswith("from=1e-08 to=3e-08")]
    settled = [line.split()[2] for line in control if line.endswith("from=2e-08 to=3e-08")]
    assert capture == ["margin_m5", "margin_m7", "margin_m8", "margin_m1", "margin_m4", "id_m5", "id_m7",
                       "margin_lo1", "margin_lo2", "margin_lo3"]
    assert settled == ["i0_m5", "i_replica", "i_dac"]


@pytest.mark.parametrize("change", [
    lambda control: control.replace("alterparam code = 15", "* no second run"),
    lambda control: control.replace("from=10n to=50n", "", 1),
])
def test_corner_control_refuses_another_mix_control(testbench, change):
    probes = bench.core_probes(SCHEMATIC)
    with pytest.raises(RuntimeError):
        bench.corner_control(change(testbench.control), probes)


@pytest.mark.parametrize("corner_vdd, runs", [(1.62, [1.98]), (1.8, [1.62, 1.98]), (1.98, [1.62])])
def test_supply_runs_reuse_the_corner(tmp_path, monkeypatch, corner_vdd, runs):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("vdd=1.62", f"vdd={corner_vdd}"))
    testbench = bench.Testbench(tmp_path, header, tmp_path / "cells.spice")
    calls = []

    def i0_ma(name, code, vdd=None):
        calls.append((name, code, vdd))
        return 1.0 + vdd / 100

    monkeypatch.setattr(testbench, "i0_ma", i0_ma)
    i0 = testbench.i0_at_supplies(7, (1.62, 1.98), 0.5)
    assert [vdd for _, _, vdd in calls] == runs
    assert all(code == 7 for _, code, _ in calls)
    assert i0 == {vdd: 0.5 if vdd == corner_vdd else 1.0 + vdd / 100 for vdd in (1.62, 1.98)}


def test_supply_runs_need_the_corner_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    testbench = bench.Testbench(tmp_path, header, tmp_path / "cells.spice")
    with pytest.raises(RuntimeError, match="no line"):
        testbench.i0_at_supplies(5, (1.62, 1.98), 0.8)


def lo_periods(start, stop):
    return (stop - start) * bench.F_LO


def test_means_hold_whole_lo_periods():
    assert lo_periods(*bench.I0_WINDOW) == pytest.approx(24, abs=1e-6)
    assert lo_periods(*bench.CAPTURE) == pytest.approx(48, abs=1e-6)
    assert bench.CAPTURE[0] < bench.I0_WINDOW[0] < bench.I0_WINDOW[1] <= bench.CAPTURE[1]


def test_supply_current_window_of_the_mix_bench():
    import re

    deck = (bench.ROOT / "benches" / "mix.sp").read_text()
    stop = re.findall(r"^tran 1p (\S+)n 0 4p$", deck, flags=re.M)[-1]
    start, end = re.search(r"^meas tran idd avg i\(vdd\) from=(\S+)n to=(\S+)n$", deck, flags=re.M).groups()
    assert lo_periods(float(start) * 1e-9, float(end) * 1e-9) == pytest.approx(8, abs=1e-5)
    assert float(start) * 1e-9 * bench.F_LO == pytest.approx(20, abs=1e-5)
    assert float(end) <= float(stop)
