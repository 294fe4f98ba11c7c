#!/usr/bin/env python3
# ============================================================================
# plots.py: datasheet plots from sign-off run folders
# ============================================================================
import argparse
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "anamix.limits.toml"

CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLORS       = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
SUPPLY_STYLE = {1.62: "--", 1.98: "-"}
SIZE         = (6.0, 4.0)
DPI          = 100
CODES        = 16
PALETTE      = 64

FIGURE      = re.compile(r"^(\w+) = (.*)$")
WINDOW_GAIN = re.compile(r"^gain_(\d)v(\d\d)_(m?)(\d+)c_db$")
IF_GAIN     = re.compile(r"^gain_(\d+)mhz_db$")


# ----------------------------------------------------------------------------
# run folders
# ----------------------------------------------------------------------------

def limit(row, bound):
    """A bound of a row of the locked limits."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    for entry in rows:
        if entry["name"] == row:
            return float(entry[bound])
    raise KeyError(f"{LIMITS} has no row {row}")


def corners(bench_folder, name):
    """Corner folders of one bench, each holding the file name, in corner order."""
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folder {folder}")
    found = sorted((entry for entry in folder.iterdir() if entry.is_dir()),
                   key=lambda entry: (CORNER_ORDER.index(entry.name)
                                      if entry.name in CORNER_ORDER else len(CORNER_ORDER), entry.name))
    if not found:
        raise FileNotFoundError(f"{folder} holds no corner folders")
    for entry in found:
        if not (entry / name).is_file():
            raise FileNotFoundError(f"{entry} holds no {name}")
    return found


def netlist_kind(corner_folders):
    """Extracted or schematic core, from the cells that the runs simulated."""
    kinds = set()
    for folder in corner_folders:
        path = Path(folder) / "cells.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{folder} holds no cells.spice")
        text = path.read_text().lower()
        if not re.search(r"^\.subckt mixer_core\s", text, flags=re.M):
            raise ValueError(f"{path} holds no mixer_core")
        schematic = re.search(r"^\.subckt rf_input\s", text, flags=re.M)
        kinds.add("schematic core" if schematic else "extracted core")
    if len(kinds) != 1:
        raise ValueError(f"the corners mix netlists: {sorted(kinds)}")
    return kinds.pop()


def figures(path):
    """Every 'name = number' line of a log; a value that is no number fails."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {text}")
        found[name] = value
    return found


def caption(figure, bench_folder, kind, model_folder=None):
    text = f"Run folder {Path(bench_folder)}, {kind}"
    if model_folder:
        text += f"; dashed: model, {Path(model_folder)}"
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3")


def model_terms(model_folder, corner):
    """The model bench's terms.json of one corner; it must exist and parse."""
    path = Path(model_folder) / corner / "terms.json"
    if not path.is_file():
        raise FileNotFoundError(f"no model terms {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def read_model_s11(model_folder, corner):
    """Frequencies and the model's worst S11 at each over every code."""
    curves = model_terms(model_folder, corner).get("s11_db")
    if not curves or "freqs_hz" not in curves:
        raise ValueError(f"the model terms of {corner} hold no S11 curves")
    freqs = [float(f) for f in curves["freqs_hz"]]
    codes = [key for key in curves if key != "freqs_hz"]
    if sorted(int(code) for code in codes) != list(range(CODES)):
        raise ValueError(f"the model's S11 of {corner} does not hold codes 0 to {CODES - 1}")
    for code in codes:
        if len(curves[code]) != len(freqs):
            raise ValueError(f"the model's S11 of {corner}, code {code}, does not match its frequencies")
    return freqs, [max(curves[code][index] for code in codes) for index in range(len(freqs))]


def read_model_if(model_folder, corner):
    """IF frequencies in MHz and the model's gains."""
    response = model_terms(model_folder, corner).get("if_response")
    if not response or len(response.get("freqs_hz", [])) != len(response.get("gain_db", [])) or \
            len(response["freqs_hz"]) < 2:
        raise ValueError(f"the model terms of {corner} hold no IF response")
    return [f / 1e6 for f in response["freqs_hz"]], list(response["gain_db"])


def save(figure, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a palette of 64 colours keeps a line plot well under 60 kB
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/plots.py")
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(out, optimize=True, pnginfo=info)


def new_figure(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.17)
    return figure, axes


# ----------------------------------------------------------------------------
# trimmed gain against temperature
# ----------------------------------------------------------------------------

def read_window(path):
    """{(vdd, temp): gain} from a window_sweep log."""
    gains = {}
    for name, value in figures(path).items():
        match = WINDOW_GAIN.match(name)
        if match:
            whole, hundredths, minus, degrees = match.groups()
            vdd = int(whole) + int(hundredths) / 100
            temp = -int(degrees) if minus else int(degrees)
            gains[(vdd, temp)] = value
    if not gains:
        raise ValueError(f"{path} holds no trimmed gains")
    return gains


def plot_window(bench_folder, out):
    folders = corners(bench_folder, "command.log")
    kind = netlist_kind(folders)
    sweeps = {folder.name: read_window(folder / "command.log") for folder in folders}
    points = set(next(iter(sweeps.values())))
    for corner, gains in sweeps.items():
        if set(gains) != points:
            raise ValueError(f"{corner} holds other supply and temperature points than the rest")

    figure, axes = new_figure("Trimmed gain against temperature (trim at 27 C, 1.8 V)",
                              "Temperature (C)", "Conversion gain (dB)")
    for corner, gains in sweeps.items():
        for vdd in sorted({vdd for vdd, _ in gains}):
            temps = sorted(temp for supply, temp in gains if supply == vdd)
            axes.plot(temps, [gains[(vdd, temp)] for temp in temps], marker="o", markersize=3,
                      linestyle=SUPPLY_STYLE.get(vdd, ":"), color=COLORS.get(corner),
                      label=f"{corner}, {vdd:.2f} V")
    for bound in ("min", "max"):
        axes.axhline(limit("trimmed_gain_window", bound), color="black", linewidth=1,
                     label="window limits" if bound == "min" else None)
    axes.legend(fontsize=7, ncol=2, handlelength=3.5)
    caption(figure, bench_folder, kind)
    save(figure, out)


# ----------------------------------------------------------------------------
# S11 against frequency
# ----------------------------------------------------------------------------

def read_s11(path):
    """Frequencies and the worst S11 at each over every sweep in the file."""
    sweeps = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            freq, value = (float(word) for word in line.split())
        except ValueError:
            raise ValueError(f"{path}:{number}: not a frequency and a value: {line!r}") from None
        if not sweeps or freq <= sweeps[-1][-1][0]:
            sweeps.append([])
        sweeps[-1].append((freq, value))
    if not sweeps:
        raise ValueError(f"{path} holds no sweep")

    freqs = [freq for freq, _ in sweeps[0]]
    for sweep in sweeps:
        if [freq for freq, _ in sweep] != freqs:
            raise ValueError(f"{path}: the sweeps differ in frequency points")
    worst = [max(sweep[index][1] for sweep in sweeps) for index in range(len(freqs))]
    return freqs, worst, len(sweeps)


def plot_s11(bench_folder, out, model_folder=None):
    folders = corners(bench_folder, "s11_sweep.dat")
    kind = netlist_kind(folders)
    models = {folder.name: read_model_s11(model_folder, folder.name) for folder in folders} if model_folder else {}

    figure, axes = new_figure("S11, worst over every trim code",
                              "Frequency (GHz)", "S11 (dB)")
    for folder in folders:
        freqs, worst, _ = read_s11(folder / "s11_sweep.dat")
        axes.plot([freq / 1e9 for freq in freqs], worst, color=COLORS.get(folder.name), label=folder.name)
        if folder.name in models:
            freqs, worst = models[folder.name]
            axes.plot([freq / 1e9 for freq in freqs], worst, color=COLORS.get(folder.name), linestyle="--")
    axes.axhline(limit("s11", "max"), color="black", linewidth=1, label="limit")
    axes.legend(fontsize=7)
    caption(figure, bench_folder, kind, model_folder)
    save(figure, out)


# ----------------------------------------------------------------------------
# IF response
# ----------------------------------------------------------------------------

def read_if(path):
    """IF frequencies in MHz, their gains and the 3 dB bandwidth from an if_bandwidth post log."""
    found = figures(path)
    if "bw_mhz" not in found:
        raise ValueError(f"{path} holds no bw_mhz")
    tones = sorted((int(match.group(1)), value) for name, value in found.items()
                   if (match := IF_GAIN.match(name)))
    if len(tones) < 2:
        raise ValueError(f"{path} holds fewer than two IF gains")
    lower_bound = "lower bound" in Path(path).read_text()
    return [f for f, _ in tones], [g for _, g in tones], found["bw_mhz"], lower_bound


def plot_if(bench_folder, out, model_folder=None):
    folders = corners(bench_folder, "post.log")
    kind = netlist_kind(folders)
    models = {folder.name: read_model_if(model_folder, folder.name) for folder in folders} if model_folder else {}

    figure, axes = new_figure("IF response, 3 dB bandwidth marked", "IF frequency (MHz)",
                              "Conversion gain (dB)")
    for folder in folders:
        freqs, gains, bandwidth, lower_bound = read_if(folder / "post.log")
        color = COLORS.get(folder.name)
        mark = "\u2265" if lower_bound else ""
        axes.plot(freqs, gains, color=color, label=f"{folder.name}, {mark}{bandwidth:.0f} MHz")
        axes.plot([bandwidth], [gains[0] - 3], marker="v", color=color, markersize=7)
        if folder.name in models:
            axes.plot(*models[folder.name], color=color, linestyle="--")
    axes.axvline(limit("if_bandwidth", "min"), color="black", linewidth=1, label="bandwidth limit")
    axes.legend(fontsize=7)
    caption(figure, bench_folder, kind, model_folder)
    save(figure, out)


# ----------------------------------------------------------------------------
# gain against code
# ----------------------------------------------------------------------------

def plot_gain_against_code(sweeps, out, source="model", measured=None):
    """Gain against trim code, one line for each corner of {corner: [16 gains]}."""
    if not sweeps:
        raise ValueError("no sweeps to plot")
    for corner, gains in sweeps.items():
        if len(gains) != CODES:
            raise ValueError(f"{corner} holds {len(gains)} gains, not {CODES}")
        if not all(math.isfinite(gain) for gain in gains):
            raise ValueError(f"{corner} holds a non-finite gain")

    figure, axes = new_figure("Conversion gain against trim code", "Trim code", "Conversion gain (dB)")
    for corner, gains in sweeps.items():
        axes.plot(range(CODES), gains, marker="o", markersize=3, color=COLORS.get(corner), label=corner)
        if measured and corner in measured:
            axes.plot([5], [measured[corner]], marker="s", markersize=6, linestyle="none",
                      color=COLORS.get(corner), markerfacecolor="none")
    axes.set_xticks(range(0, CODES, 3))
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3")
    save(figure, out)


def plot_code(bench_folder, out):
    """The model bench's 16-code sweep at each corner, with the transistors at code 5."""
    folders = corners(bench_folder, "command.log")
    kind = netlist_kind(folders)
    sweeps, measured = {}, {}
    for folder in folders:
        values = figures(folder / "command.log")
        missing = [code for code in range(CODES) if f"code{code}_gain_db" not in values]
        if missing or "transistor_gain_db" not in values:
            raise ValueError(f"{folder}/command.log lacks the gain of codes {missing} or of the transistors")
        sweeps[folder.name] = [values[f"code{code}_gain_db"] for code in range(CODES)]
        measured[folder.name] = values["transistor_gain_db"]
    plot_gain_against_code(sweeps, out, f"Run folder {Path(bench_folder)}, model, {kind}; "
                                        "squares: whole circuit, code 5", measured)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

PLOTS = {"window": plot_window, "s11": plot_s11, "if": plot_if, "code": plot_code}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from sign-off run folders")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder", help="a bench's folder, holding one folder for each corner")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--model", help="the model bench's folder, whose curves are drawn dashed (s11, if)")
    args = parser.parse_args(argv)
    if args.model and args.plot not in ("s11", "if"):
        parser.error("--model goes with the s11 and if plots")
    try:
        if args.model:
            PLOTS[args.plot](args.folder, args.out, args.model)
        else:
            PLOTS[args.plot](args.folder, args.out)
    except (OSError, ValueError, KeyError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
