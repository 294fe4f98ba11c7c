#!/usr/bin/env python3
# ============================================================================
# noise.py: DSB noise figure estimate from held-quad .noise runs
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure, noise  # noqa: E402
from anamix.bench import ROOT, TOP, Testbench, _replace_once, dbm_to_emf, figures  # noqa: E402

CODE     = 5
WINDOW   = (10e-9, 30e-9)
LEVELS   = (0.0, 0.05, 0.1, 0.2, 0.3, 0.4)
HOLD_MV  = 2.0
PROBE_UA = 10.0
F_RF     = 2.45e9
P_RF     = -30.0
HELD     = ("lo_p", "lo_n", "lop_i", "lon_i")
TAILS    = "xdut.xcore.taila, xdut.xcore.tailb"

# ----------------------------------------------------------------------------
# fixtures
# ----------------------------------------------------------------------------

HOLD_FIXTURE = f"""
.param code = {CODE}

* RF port: 50 ohm, DC block
VRF  rf_src 0 dc 0 ac 1
RRF  rf_src rf_ac 50
CRF  rf_ac rf 100p

.include {ROOT}/benches/pins.spice

* LO source at rest, with the impedance and coupling of lo_drive.spice
VLOP lop_src 0 0
VLON lon_src 0 0
RLOP lop_src lop_ac 50
RLON lon_src lon_ac 50
CLOP lop_ac lo_p 330f
CLON lon_ac lo_n 330f

* A held state is set by DC currents into the LO pins and the quad gates. A
* current source adds no admittance, so the gates keep the impedance of
* lo_buffer at the IF and the LO chain's noise reaches the quad as it does
* in the running circuit.
IHLP 0 lo_p 0
IHLN 0 lo_n 0
IHGP 0 xdut.lop_i 0
IHGN 0 xdut.lon_i 0
"""

HOLD_NODES = {
    "lo_p":  ("ihlp", "v(lo_p)"),
    "lo_n":  ("ihln", "v(lo_n)"),
    "lop_i": ("ihgp", "v(xdut.lop_i)"),
    "lon_i": ("ihgn", "v(xdut.lon_i)"),
}

# The held-state estimate of the first version, kept for comparison.
OLD_FIXTURE = f"""
.param code   = {CODE}
.param state  = 1

* RF port: 50 ohm, DC block
VRF  rf_src 0 dc 0 ac 1
RRF  rf_src rf_ac 50
CRF  rf_ac rf 100p

.include {ROOT}/benches/pins.spice
.include {ROOT}/benches/lo_hold.spice

* detached 50 ohm pair, whose input noise gives 4kTR at the run's temperature
VREF ref_src 0 dc 0 ac 1
RRA  ref_src ref 50
RRB  ref 0 50
"""

OLD_CONTROL = """.control
noise v(ref) vref lin 1 50e6 50e6
let source_density = inoise_spectrum^2/2
set source_density = "$&source_density"
set worst_nf = -1000

foreach lostate 1 -1
  alterparam state = $lostate
  reset
  noise v(if_p, if_n) vrf lin 1 50e6 50e6
  let nf_held_db = 10*log10(inoise_spectrum^2/$source_density)
  echo "nf_held_db = $&nf_held_db"
  if nf_held_db > $worst_nf
    set worst_nf = "$&nf_held_db"
  end
end

let nf_held_dsb_db = $worst_nf + 10*log10(pi^2/8)
echo "nf_held_dsb_db = $&nf_held_dsb_db"
.endc
.end
"""


def own_deck(testbench, fixture, control):
    return (f"anamix noise bench\n{testbench.header}\n"
            f".include {testbench.netlist}\n.include {TOP}\n{fixture}\n{control}")


# ----------------------------------------------------------------------------
# LO drive transient
# ----------------------------------------------------------------------------

def lo_capture(testbench):
    """Quad gate and LO pin levels, and the IF tone, with the real LO drive."""
    names = ["if_p", "if_n", "lo_p", "lo_n", "lop_i", "lon_i"]
    vectors = "v(if_p) v(if_n) v(lo_p) v(lo_n) v(xdut.lop_i) v(xdut.lon_i)"
    control = (".control\n"
               f"save {vectors}\n"
               f"tran 1p {WINDOW[1]} 0 4p\n"
               f"wrdata lo_capture.dat {vectors}\n"
               ".endc\n.end")
    deck = testbench.deck(control, {"code": CODE, "frf": F_RF, "prf": P_RF})
    deck = _replace_once(r"^CRF  rf_ac rf 10p$", "CRF  rf_ac rf 100p", deck)
    folder, _ = testbench.run(deck, "lo_capture")
    return measure.read_wrdata(folder / "lo_capture.dat", names)


# ----------------------------------------------------------------------------
# held states
# ----------------------------------------------------------------------------

def probe_control():
    """Operating points at rest and with PROBE_UA into each held node in turn."""
    lines = [".control", "op"]
    for node, (_, probe) in HOLD_NODES.items():
        lines += [f"let hold = {probe}", f'echo "rest_{node} = $&hold"']
    for source, _ in HOLD_NODES.values():
        lines += [f"alter {source} dc = {PROBE_UA}e-6", "op"]
        for node, (_, probe) in HOLD_NODES.items():
            lines += [f"let hold = {probe}", f'echo "{source}_{node} = $&hold"']
        lines.append(f"alter {source} dc = 0")
    return "\n".join(lines + [".endc", ".end", ""])


def hold_currents(log, states):
    """DC currents into the held nodes that put each state's means on them.

    Both LO pins are biased from one replica node, so a current into one pin
    moves the other, and the currents solve the whole resistance matrix.
    """
    nodes = list(HOLD_NODES)
    sources = [source for source, _ in HOLD_NODES.values()]
    names = [f"rest_{node}" for node in nodes] + [f"{source}_{node}" for source in sources for node in nodes]
    found = figures(log, names)
    rest = np.array([found[f"rest_{node}"] for node in nodes])
    matrix = np.array([[found[f"{source}_{node}"] - found[f"rest_{node}"] for source in sources]
                       for node in nodes]) / (PROBE_UA * 1e-6)
    if not np.all(np.isfinite(matrix)) or abs(np.linalg.det(matrix)) <= 0:
        raise RuntimeError("the held nodes' resistance matrix is singular")
    return [dict(zip(sources, np.linalg.solve(matrix, np.array([state.means[node] for node in nodes]) - rest)))
            for state in states]


def hold_control(states, extremes, currents):
    lines = [".control", "set filetype=ascii"]
    for index, state in enumerate(states):
        lines += ["", f"* state {index}, gates {state.level:+.2f} V"]
        for source, current in currents[index].items():
            lines.append(f"alter {source} dc = {current:.6e}")
        lines.append("op")
        for node, (_, probe) in HOLD_NODES.items():
            lines += [f"let hold = {probe}", f'echo "held{index}_{node} = $&hold"']
        lines += ["ac lin 1 50e6 50e6",
                  "let hold = mag(v(if_p) - v(if_n))/mag(v(xdut.xcore.taila) - v(xdut.xcore.tailb))",
                  f'echo "if_per_tail{index} = $&hold"',
                  "noise v(if_p, if_n) vrf lin 1 50e6 50e6 1",
                  "setplot noise1", f"write if{index}.raw all", "destroy all"]
        if index in extremes:
            lower, upper = noise.SIDEBANDS
            third_lower, third_upper = noise.THIRD_BANDS
            lines += [f"noise v({TAILS}) vrf lin 2 {lower:g} {upper:g} 1",
                      "setplot noise1", f"write sidebands{index}.raw all", "destroy all",
                      f"noise v({TAILS}) vrf lin 2 {third_lower:g} {third_upper:g} 1",
                      "setplot noise1", f"write third{index}.raw all", "destroy all",
                      f"ac lin 1 {F_RF:g} {F_RF:g}",
                      "let hold = mag(v(xdut.xcore.taila) - v(xdut.xcore.tailb))",
                      f'echo "tail_per_emf{index} = $&hold"',
                      "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def band_densities(path, bands, core):
    """Group densities at exactly the two frequencies of a band pair."""
    freqs, devices = noise.read_noise_raw(path)
    if freqs.size != len(bands) or np.any(np.abs(freqs - np.asarray(bands)) > 1.0):
        raise RuntimeError(f"{path} holds {freqs}, not {bands}")
    groups = noise.by_group(devices, core)
    missing = [group for group in noise.RF_GROUPS if group not in groups]
    if missing:
        raise RuntimeError(f"{path} has no devices of {', '.join(missing)}")
    return {group: tuple(float(value) for value in groups[group]) for group in noise.RF_GROUPS}


def if_densities(path, core):
    freqs, devices = noise.read_noise_raw(path)
    if freqs.size != 1 or abs(freqs[0] - noise.F_IF) > 1.0:
        raise RuntimeError(f"{path} holds {freqs}, not the IF")
    groups = noise.by_group(devices, core)
    missing = [group for group in noise.IF_GROUPS if group not in groups]
    if missing:
        raise RuntimeError(f"{path} has no devices of {', '.join(missing)}")
    wanted = noise.IF_GROUPS + tuple(group for group in noise.OPTIONAL_IF if group in groups)
    return {group: float(groups[group][0]) for group in wanted}


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def main():
    testbench = Testbench()
    core = noise.core_groups(testbench.netlist.read_text())

    # time in each gate state under the real LO drive
    t, v = lo_capture(testbench)
    levels = sorted({sign * level for level in LEVELS for sign in (1, -1)})
    signals = {name: v[name] for name in HELD}
    states = noise.lo_states(t, v["lop_i"] - v["lon_i"], signals, levels, *WINDOW)
    extremes = (0, len(states) - 1)
    if not states[0].level < 0 < states[-1].level:
        raise RuntimeError("the gates do not swing to both sides")

    # held states: IF noise everywhere, tail noise at the LO bands at the extremes
    for stale in (testbench.folder / "held").glob("*.raw"):
        stale.unlink()
    _, probe_log = testbench.run(own_deck(testbench, HOLD_FIXTURE, probe_control()), "hold_probe")
    currents = hold_currents(probe_log, states)
    folder, log = testbench.run(own_deck(testbench, HOLD_FIXTURE, hold_control(states, extremes, currents)), "held")
    names = [f"held{index}_{node}" for index in range(len(states)) for node in HELD]
    names += [f"if_per_tail{index}" for index in range(len(states))]
    names += [f"tail_per_emf{index}" for index in extremes]
    held = figures(log, names)
    for index, state in enumerate(states):
        for node in HELD:
            error_mv = 1000 * abs(held[f"held{index}_{node}"] - state.means[node])
            if error_mv > HOLD_MV:
                raise RuntimeError(f"state {index} holds {node} {error_mv:.2f} mV off its level")

    if_states = [noise.IfState(state.share, if_densities(folder / f"if{index}.raw", core))
                 for index, state in enumerate(states)]
    rf_states = [noise.RfState(held[f"if_per_tail{index}"],
                               band_densities(folder / f"sidebands{index}.raw", noise.SIDEBANDS, core),
                               band_densities(folder / f"third{index}.raw", noise.THIRD_BANDS, core))
                 for index in extremes]

    # the estimate
    parts = {**noise.rf_parts(rf_states), **noise.if_parts(if_states)}
    signal = noise.source_signal(rf_states)
    shares = noise.shares_pct(parts)

    # Every block makes noise, the poly resistors included, so a silent one
    # means that its devices were not found or not modelled as noisy.
    silent = [group for group in noise.RF_GROUPS + noise.IF_GROUPS if not parts[group] > 0]
    if silent:
        raise RuntimeError(f"no noise from {', '.join(silent)}")

    # measured conversion against the square-wave commutation of the estimate
    f_if = F_RF - noise.F_LO
    measured = abs(measure.tone(t, v["if_p"] - v["if_n"], f_if, *WINDOW)) / dbm_to_emf(P_RF)
    predicted = np.mean([2 / np.pi * held[f"if_per_tail{index}"] * held[f"tail_per_emf{index}"]
                         for index in extremes])

    # bias network's share of the held IF noise, as the first version counted it
    held_groups = [noise.by_group(noise.read_noise_raw(folder / f"if{index}.raw")[1], core)
                   for index in extremes]
    held_bias = np.mean([groups["bias"][0] / sum(value[0] for group, value in groups.items()
                                                 if group != "fixture")
                         for groups in held_groups])

    # the first version's held-state figure
    _, old_log = testbench.run(own_deck(testbench, OLD_FIXTURE, OLD_CONTROL), "held_first_version")
    old = figures(old_log, ["nf_held_dsb_db"])

    print(f"nf_dsb_db = {noise.noise_figure_db(parts, signal):.4f}")
    print(f"nf_dsb_no_bias_db = {noise.noise_figure_db(parts, signal, leave_out=['bias']):.4f}")
    print(f"nf_held_dsb_db = {old['nf_held_dsb_db']:.4f}")
    for group in ("source", "input", "bias", "quad", "loads", "followers", "lo"):
        print(f"{group}_pct = {shares[group]:.3f}")
    print(f"held_bias_pct = {100 * held_bias:.3f}")
    print(f"held_states = {len(states)}")
    print(f"commutation_ratio = {measured / predicted:.4f}")


if __name__ == "__main__":
    main()
