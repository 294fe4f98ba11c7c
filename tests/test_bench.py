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
