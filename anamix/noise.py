# ============================================================================
# noise.py: DSB noise figure estimate from held-quad .noise runs
# ============================================================================
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from anamix.bench import _subcircuits
from anamix.kit import NFETS

# ----------------------------------------------------------------------------
# bands and groups
# ----------------------------------------------------------------------------

F_LO        = 2.40e9
F_IF        = 50e6
SIDEBANDS   = (F_LO - F_IF, F_LO + F_IF)
THIRD_BANDS = (3 * F_LO - F_IF, 3 * F_LO + F_IF)

# A square-wave commutation passes 2/pi of the tail current's amplitude from
# each sideband to the IF, and 2/(3 pi) from each band around three times the LO.
SIDEBAND_POWER = (2 / math.pi) ** 2
THIRD_POWER    = (2 / (3 * math.pi)) ** 2

# Noise in the tail currents reaches the IF only from the LO bands, because the
# running quad chops their low-frequency noise away. The quad, the loads and
# everything after them see the IF directly.
RF_GROUPS    = ("source", "input", "bias")
IF_GROUPS    = ("quad", "loads", "followers", "lo")
OPTIONAL_IF  = ("dummy",)
BLOCK_GROUPS = {"xbias": "bias", "xif": "followers", "xlo": "lo"}

CORE_PATH   = "xdut.xcore"
QUAD_GATES  = {"lop_i", "lon_i"}
INPUT_GATES = {"vb", "vc", "xin_g6"}
CORE_MODELS = {
    "sky130_fd_pr__res_high_po":    "loads",
    "sky130_fd_pr__res_generic_po": "input",
}
SILENT_PREFIX = "sky130_fd_pr__cap_mim"
SUM_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# the estimate
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class RfState:
    """One held quad state, seen from the tails at the LO bands."""
    if_per_tail: float    # |v(IF) / v(TAILA, TAILB)| at the IF
    sidebands:   dict     # group -> (LO - IF, LO + IF), V^2/Hz across the tails
    third:       dict     # group -> (3 LO - IF, 3 LO + IF), V^2/Hz across the tails


@dataclass(frozen=True)
class IfState:
    """One held quad state at the IF, with its share of the LO period."""
    share: float          # fraction of the LO period
    noise: dict           # group -> V^2/Hz at the IF


def _checked_value(value, what):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{what} is {value}")
    return value


def _checked_groups(noise, required, optional, what):
    missing = [group for group in required if group not in noise]
    unknown = [group for group in noise if group not in required + optional]
    if missing:
        raise ValueError(f"{what} has no contribution of {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{what} has unknown groups {', '.join(unknown)}")


def converted(if_per_tail, sidebands, third):
    """IF noise density of one tail noise, commutated by a square wave."""
    gain = _checked_value(if_per_tail, "the IF per tail gain") ** 2
    lower, upper = (_checked_value(value, "a sideband density") for value in sidebands)
    third_lower, third_upper = (_checked_value(value, "a third-band density") for value in third)
    return gain * (SIDEBAND_POWER * (lower + upper) + THIRD_POWER * (third_lower + third_upper))


def rf_parts(states):
    """IF noise of each input-side group, averaged over the held extremes."""
    if not states:
        raise ValueError("no held state at the LO bands")
    parts = {group: 0.0 for group in RF_GROUPS}
    for state in states:
        _checked_groups(state.sidebands, RF_GROUPS, (), "a sideband run")
        _checked_groups(state.third, RF_GROUPS, (), "a third-band run")
        for group in RF_GROUPS:
            parts[group] += converted(state.if_per_tail, state.sidebands[group],
                                      state.third[group]) / len(states)
    return parts


def source_signal(states):
    """IF noise of the 50 ohm source from the two sidebands alone."""
    if not states:
        raise ValueError("no held state at the LO bands")
    total = 0.0
    for state in states:
        _checked_groups(state.sidebands, RF_GROUPS, (), "a sideband run")
        total += converted(state.if_per_tail, state.sidebands["source"], (0.0, 0.0))
    return total / len(states)


def if_parts(states):
    """IF noise of each IF-side group, weighted by the time spent in each state."""
    if not states:
        raise ValueError("no held state at the IF")
    shares = [_checked_value(state.share, "a time share") for state in states]
    if abs(sum(shares) - 1) > 1e-6:
        raise ValueError(f"the time shares add up to {sum(shares)}")
    groups = set(states[0].noise)
    parts = {}
    for state in states:
        _checked_groups(state.noise, IF_GROUPS, OPTIONAL_IF, "an IF run")
        if set(state.noise) != groups:
            raise ValueError("the IF runs differ in their groups")
        for group, value in state.noise.items():
            parts[group] = parts.get(group, 0.0) + state.share * _checked_value(value, group)
    return parts


def noise_figure_db(parts, signal, leave_out=()):
    """DSB noise figure: total IF noise over the source's sideband noise."""
    signal = _checked_value(signal, "the source's sideband noise")
    if signal == 0:
        raise ValueError("the source's sideband noise is zero")
    for group in leave_out:
        if group not in parts:
            raise ValueError(f"no part {group} to leave out")
    total = sum(_checked_value(value, group) for group, value in parts.items()
                if group not in leave_out)
    return 10 * math.log10(total / signal)


def shares_pct(parts):
    total = sum(_checked_value(value, group) for group, value in parts.items())
    if total == 0:
        raise ValueError("no IF noise at all")
    return {group: 100 * value / total for group, value in parts.items()}


# ----------------------------------------------------------------------------
# LO states from the transient
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoState:
    level: float          # nominal gate difference, V
    share: float          # fraction of the window
    means: dict           # signal -> mean over the samples nearest this level


def lo_states(t, diff, signals, levels, start, stop, f_lo=F_LO, points=40000):
    """Time share and mean levels of the samples nearest each gate difference.

    The window must hold a whole number of LO periods. Levels with no sample
    are left out, and the shares of the rest add up to one.
    """
    t = np.asarray(t, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.size != diff.size:
        raise ValueError("time and gate difference must be equal one-dimensional series")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(diff))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must increase and every sample must be finite")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window [{start}, {stop}] lies outside [{t[0]}, {t[-1]}]")
    periods = (stop - start) * f_lo
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"window holds {periods:.4f} LO periods, not a whole number")
    levels = np.asarray(sorted(levels), dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must be distinct, and at least two")

    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    on_grid = np.interp(grid, t, diff)
    nearest = np.argmin(np.abs(on_grid[:, None] - levels[None, :]), axis=1)
    resampled = {}
    for name, values in signals.items():
        values = np.asarray(values, dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"signal {name} does not match the time points")
        resampled[name] = np.interp(grid, t, values)

    states = []
    for index, level in enumerate(levels):
        inside = nearest == index
        if not inside.any():
            continue
        means = {name: float(values[inside].mean()) for name, values in resampled.items()}
        states.append(LoState(float(level), inside.sum() / points, means))
    return states


# ----------------------------------------------------------------------------
# ngspice noise summaries
# ----------------------------------------------------------------------------

def read_noise_raw(path):
    """Frequencies and each device's output noise density (V^2/Hz) of a noise1 plot.

    The devices' densities must add up to the total, which checks that every
    entry was read and that sub-entries were not counted twice.
    """
    lines = Path(path).read_text().splitlines()
    header = {}
    for line in lines:
        if line.startswith("Variables:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path} is not an ASCII raw file") from error
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise ValueError(f"{path} holds no noise spectrum")

    names = [line.split()[1] for line in lines[first:values_at]]
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} of {count} variables")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path} holds {len(words)} values, not {points * (count + 1)}")
    table = np.array([float(word) for word in words]).reshape(points, count + 1)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    columns = dict(zip(names, table[:, 1:].T))

    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise ValueError(f"{path} has no frequency or onoise_spectrum")
    entries = {name[len("onoise") + 1:]: columns[name] for name in names
               if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    devices = {}
    for name, values in entries.items():
        cut = max(name.rfind("."), name.rfind("_"))
        if cut > 0 and name[:cut] in entries:
            continue
        devices[name] = values ** 2
    if not devices:
        raise ValueError(f"{path} has no device entries; was the summary asked for?")
    total = columns["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
        raise ValueError(f"the devices of {path} do not add up to onoise_spectrum")
    return columns["frequency"], devices


# ----------------------------------------------------------------------------
# devices by block
# ----------------------------------------------------------------------------

def core_groups(netlist_text, cell="mixer_core"):
    """Group of every device instance of the core, found by its model and nets."""
    subcircuits = _subcircuits(netlist_text)
    if cell not in subcircuits:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    ports = subcircuits[cell][0]
    groups = {}
    _core_devices(subcircuits, cell, CORE_PATH, {port: port for port in ports}, "", groups)
    return groups


def _core_devices(subcircuits, name, path, nets, prefix, groups):
    for words in subcircuits[name][1]:
        if not words[0].startswith("x"):
            continue
        fields = [word for word in words[1:] if "=" not in word]
        model, nodes = fields[-1], [nets.get(node, prefix + node) for node in fields[:-1]]
        instance = f"{path}.{words[0]}"
        if model in subcircuits:
            inner = subcircuits[model][0]
            if len(inner) != len(nodes):
                raise ValueError(f"{words[0]} gives {len(nodes)} nodes to {model}")
            _core_devices(subcircuits, model, instance, dict(zip(inner, nodes)),
                          f"{prefix}{words[0]}_", groups)
        elif model in NFETS:
            groups[instance] = _nfet_group(instance, nodes)
        elif model in CORE_MODELS:
            groups[instance] = CORE_MODELS[model]
        elif model.startswith(SILENT_PREFIX):
            groups[instance] = "capacitor"
        else:
            raise ValueError(f"{instance} is a {model}, which the noise groups do not know")


def _nfet_group(instance, nodes):
    gate = nodes[1]
    if gate in QUAD_GATES:
        return "quad"
    if gate in INPUT_GATES:
        return "input"
    if len(set(nodes)) == 1:
        return "dummy"
    raise ValueError(f"{instance} has gate {gate}, neither the quad's nor the input stage's")


def instance_of(device):
    """Instance path of an ngspice device name (m.xdut.xcore.x3.mname -> xdut.xcore.x3)."""
    if "." not in device:
        return device
    inside = device.split(".", 1)[1]
    return inside.rsplit(".", 1)[0] if "." in inside else inside


def group_of(device, core):
    instance = instance_of(device)
    if instance in core:
        return core[instance]
    if instance == "rrf":
        return "source"
    parts = instance.split(".")
    if parts[0] != "xdut":
        return "fixture"
    if len(parts) > 1 and parts[1] in BLOCK_GROUPS:
        return BLOCK_GROUPS[parts[1]]
    raise ValueError(f"device {device} is in no known block")


def by_group(devices, core):
    """Sum of the device densities in each group."""
    groups = {}
    for device, density in devices.items():
        group = group_of(device, core)
        groups[group] = groups.get(group, 0.0) + density
    return groups
