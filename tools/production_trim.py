#!/usr/bin/env python3
# ============================================================================
# production_trim.py: production trim table over corners and samples
# ============================================================================
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

BENCH    = "production_trim"
CORNERS  = ("tt", "ss_hot", "ff_cold")
SAMPLED  = ("tt", "ss_hot")
SAMPLES  = 10
TARGET   = 9.5
FIGURES  = ("code", "out_of_range", "trim_estimate_db", "trim_port_gain_db", "trim_offset_db",
            "seed", "mismatch", "extracted_core")
COLUMNS  = ("corner", "run", "seed", "core", "code", "out_of_range",
            "trim_estimate_db", "trim_port_gain_db", "trim_offset_db")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# one run
# ----------------------------------------------------------------------------

def read_run(folder):
    """Figures of one production_trim run from its command.log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"no run log {log}")

    figures = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"{log}:{number}: not a figure: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{log}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or name in figures:
            raise ValueError(f"{log}:{number}: {name} is repeated or not finite")
        figures[name] = value

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    for name in ("code", "out_of_range", "seed", "mismatch", "extracted_core"):
        if figures[name] != int(figures[name]):
            raise ValueError(f"{log}: {name} = {figures[name]} is not a whole number")
        figures[name] = int(figures[name])
    if not 0 <= figures["code"] <= 15:
        raise ValueError(f"{log}: code {figures['code']} outside 0 to 15")
    if abs(figures["trim_port_gain_db"] - TARGET - figures["trim_offset_db"]) > 1e-3:
        raise ValueError(f"{log}: offset does not match the port gain")
    return figures


def run_folder(root, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    return Path(root) / "spec" / BENCH / name


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------

def collect(corners_root, samples_root, corners=CORNERS, sampled=SAMPLED, samples=SAMPLES):
    """Rows for every nominal corner and every sample; a missing run is an error."""
    rows = []
    for corner in corners:
        rows.append(_row(corner, "nominal", read_run(run_folder(corners_root, corner)), 0))
    for corner in sampled:
        for sample in range(1, samples + 1):
            figures = read_run(run_folder(samples_root, corner, sample))
            if figures["seed"] != sample:
                raise ValueError(f"{corner} sample {sample} ran with seed {figures['seed']}")
            rows.append(_row(corner, f"sample {sample}", figures, 1))
    return rows


def _row(corner, run, figures, mismatch):
    if figures["mismatch"] != mismatch:
        raise ValueError(f"{corner} {run} ran with MC_MM_SWITCH={figures['mismatch']}")
    return {
        "corner":            corner,
        "run":               run,
        "seed":              figures["seed"],
        "core":              "extracted" if figures["extracted_core"] else "schematic",
        "code":              figures["code"],
        "out_of_range":      figures["out_of_range"],
        "trim_estimate_db":  figures["trim_estimate_db"],
        "trim_port_gain_db": figures["trim_port_gain_db"],
        "trim_offset_db":    figures["trim_offset_db"],
    }


def spread(values):
    """Mean, max - min and standard deviation (n - 1) of the samples."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError(f"a spread needs two samples, got {len(values)}")
    return statistics.mean(values), max(values) - min(values), statistics.stdev(values)


def summary(rows, sampled=SAMPLED):
    lines = []
    for corner in sampled:
        gains = [row["trim_port_gain_db"] for row in rows
                 if row["corner"] == corner and row["run"].startswith("sample")]
        mean, width, deviation = spread(gains)
        for name, gain, offset in (("mean", mean, mean - TARGET),
                                   ("max - min", width, width),
                                   ("std", deviation, deviation)):
            lines.append({"corner": corner, "run": name,
                          "trim_port_gain_db": gain, "trim_offset_db": offset})
    return lines


def write_table(rows, path, sources):
    text = [f"# Generated by tools/production_trim.py (make production-trim) from the {BENCH} runs",
            f"# in {' and '.join(str(source) for source in sources)}: trim at 27 C and 1.8 V, sample N",
            "# is mismatch seed N, statistics over the samples of the trimmed port gain (std with n - 1).",
            ",".join(COLUMNS)]
    for row in rows + summary(rows):
        cells = []
        for column in COLUMNS:
            value = row.get(column, "")
            cells.append(f"{value:.4f}" if isinstance(value, float) else str(value))
        text.append(",".join(cells))
    Path(path).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description="production trim table from signoff sim runs")
    parser.add_argument("--corners", default="build/signoff/trim_corners")
    parser.add_argument("--samples", default="build/signoff/trim_samples")
    parser.add_argument("--out", default="doc/production_trim.csv")
    args = parser.parse_args()

    try:
        rows = collect(args.corners, args.samples)
    except (OSError, ValueError) as error:
        sys.exit(f"production_trim: {error}")
    write_table(rows, args.out, (args.corners, args.samples))


if __name__ == "__main__":
    main()
