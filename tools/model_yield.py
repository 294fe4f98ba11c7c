#!/usr/bin/env python3
# ============================================================================
# model_yield.py: Monte Carlo yield and LO feedthrough of the model
# ============================================================================
# Reads the model_yield bench's terms of each mismatch sample and draws a
# long Monte Carlo from their spread:
#
#   x = mean + sum_k z_k (x_k - mean) / sqrt(K - 1),  z_k ~ N(0, 1)
#
# where x_k holds the logarithm of every term of sample k, at every code, at
# the tester's conditions and in use. Each draw is then a Gaussian part with
# the samples' own covariance, so the terms keep the correlations that one
# device's mismatch gives them across codes and conditions. With K samples
# the covariance has rank K - 1 at most, and its scale is known only to the
# spread of a K-sample estimate.
#
# Each draw is trimmed by the production procedure on the model's tester
# reading at 27 C and 1.8 V, and its gain in use is read at the picked code.
# Each corner given to --gain has its own samples and its own draws.
#
# The LO feedthrough at the IF is its value with no imbalance plus the
# sensitivity to a DC tail imbalance times an equivalent imbalance; each
# sample's equivalent imbalance is the least-squares fit of its own
# feedthrough, and the draws take a Gaussian imbalance of the same spread.
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import model, trim  # noqa: E402

TERMS      = ("i0", "r_in", "y_tail", "r_load", "a_if", "commutation")
CODES      = range(16)
GAIN_MIN   = 7.0              # low-voltage yield, dB
WINDOW     = (8.5, 10.5)      # trimmed gain window, dB
ISOLATION  = 40.0             # LO-to-IF isolation, dB
SEED       = 20261224
SAMPLE_RUN = re.compile(r"^(?P<corner>\w+)_sample_(?P<number>\d+)$")


# ----------------------------------------------------------------------------
# sample runs
# ----------------------------------------------------------------------------

def read_samples(folder):
    """Corner, terms files and terms of the mismatch samples in one folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RuntimeError(f"no sample folder {folder}")

    runs = {}
    for run in folder.glob("*_sample_*"):
        match = SAMPLE_RUN.match(run.name)
        if not run.is_dir() or not match:
            raise RuntimeError(f"{run} is not a sample run folder")
        runs[run] = (match["corner"], int(match["number"]))
    corners = sorted({corner for corner, _ in runs.values()})
    if len(corners) > 1:
        raise RuntimeError(f"{folder} mixes the corners {', '.join(corners)}")
    if len(runs) < 3:
        raise RuntimeError(f"{folder} holds {len(runs)} sample runs; the Monte Carlo needs at least 3")

    paths = [run / "yield_terms.json" for run in sorted(runs, key=lambda run: runs[run][1])]
    samples = [read_terms(path) for path in paths]
    return corners[0], paths, samples


def read_terms(path):
    """One sample's terms, refused unless every figure the draws use is there."""
    if not path.is_file():
        raise RuntimeError(f"no terms file {path}")
    try:
        sample = json.loads(path.read_text())
        mismatch = sample["mismatch"]
        logs = vector(sample)
        lo_if = [float(value) for value in sample["lo_if"]]
        per_amp = [float(value) for value in sample["lo_if_per_amp"]]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RuntimeError(f"{path} is garbled: {error!r}") from None

    if mismatch != 1:
        raise RuntimeError(f"{path} is not a mismatch sample")
    if not np.all(np.isfinite(logs)):
        raise RuntimeError(f"{path} holds a term that is not finite")
    if len(lo_if) != 3 or len(per_amp) != 2 or not all(map(math.isfinite, lo_if + per_amp)) or lo_if[2] <= 0:
        raise RuntimeError(f"{path} is garbled: LO feedthrough {lo_if}, per amp {per_amp}")
    return sample


def vector(sample):
    return np.array([math.log(sample[state][str(code)][name])
                     for state in ("test", "use") for code in CODES for name in TERMS])


def terms_of(x):
    """The test and use terms of one draw."""
    values = iter(np.exp(x))
    out = {}
    for state in ("test", "use"):
        out[state] = {}
        for code in CODES:
            out[state][code] = model.Terms(code, **{name: next(values) for name in TERMS})
    return out


# ----------------------------------------------------------------------------
# gain Monte Carlo
# ----------------------------------------------------------------------------

def trimmed(draw, factors):
    picked = trim.pick_code(lambda code: model.tester_estimate_db(draw["test"][code], factors))
    return picked.code, picked.out_of_range, model.gain_db(draw["use"][picked.code])


def draw_parts(samples, draws, factors):
    """Picked code, range flag and trimmed gain in use of every drawn part."""
    # Each corner starts from the seed, so its parts do not depend on which
    # other corners were given or in what order.
    rng = np.random.default_rng(SEED)
    xs = np.array([vector(s) for s in samples])
    mean = xs.mean(axis=0)
    spread = (xs - mean) / math.sqrt(len(xs) - 1)
    parts = [trimmed(terms_of(mean + rng.standard_normal(len(xs)) @ spread), factors)
             for _ in range(draws)]
    codes, outs, gains = zip(*parts)
    return np.array(codes), np.array(outs, dtype=bool), np.array(gains)


def gain_figures(corner, count, codes, outs, gains):
    """Figures of one corner's draws, named with the corner."""
    # A part runs out low when it still reads above target at code 0, and out
    # high when it still reads below target at code 15; no other part is flagged.
    low = outs & (codes == CODES[0])
    high = outs & (codes == CODES[-1])
    if np.any(outs & ~low & ~high):
        raise RuntimeError(f"{corner}: a part is flagged out of range at a middle code")

    def share(mask):
        return 100 * float(np.mean(mask))

    return {
        f"{corner}_gain_samples":     count,
        f"{corner}_gain_mean_db":     float(gains.mean()),
        f"{corner}_gain_sigma_db":    float(gains.std(ddof=1)),
        f"{corner}_gain_min_db":      float(gains.min()),
        f"{corner}_gain_max_db":      float(gains.max()),
        f"{corner}_yield_7db_pct":    share(gains >= GAIN_MIN),
        f"{corner}_window_pct":       share((gains >= WINDOW[0]) & (gains <= WINDOW[1])),
        f"{corner}_out_of_range_pct": share(outs),
        f"{corner}_out_low_pct":      share(low),
        f"{corner}_out_high_pct":     share(high),
    }


def corner_gain(folder, draws, factors):
    """Corner, per-sample rows and gain figures of one folder of sample runs."""
    corner, paths, samples = read_samples(folder)
    rows = []
    for path, sample in zip(paths, samples):
        code, out, gain = trimmed(terms_of(vector(sample)), factors)
        rows.append(("sample", path.parent.name, code, int(out), gain))
    figures = gain_figures(corner, len(samples), *draw_parts(samples, draws, factors))
    return corner, rows, figures


# ----------------------------------------------------------------------------
# LO feedthrough
# ----------------------------------------------------------------------------

def feedthrough(samples):
    """Isolation of each sample, and the draw's model of it."""
    nominal = np.array([complex(*s["lo_if"][:2]) for s in samples])
    sensitivity = np.mean([complex(*s["lo_if_per_amp"]) for s in samples])
    pin = np.mean([s["lo_if"][2] for s in samples])
    centre = np.mean(nominal)
    imbalance = ((nominal - centre) / sensitivity).real
    residual = nominal - centre - sensitivity * imbalance
    unexplained = float(np.sum(np.abs(residual) ** 2) / np.sum(np.abs(nominal - centre) ** 2))
    return centre, sensitivity, pin, imbalance, unexplained


def isolation_figures(samples, draws):
    """Isolation of the samples and of a Gaussian imbalance drawn on a stream of its own."""
    rng = np.random.default_rng(SEED)
    centre, sensitivity, pin, imbalance, unexplained = feedthrough(samples)
    sample_isolation = [20 * math.log10(s["lo_if"][2] / abs(complex(*s["lo_if"][:2]))) for s in samples]
    sigma = float(np.std(imbalance, ddof=1))
    drawn = centre + sensitivity * rng.normal(0.0, sigma, draws)
    isolation = 20 * np.log10(pin / np.abs(drawn))
    return {
        "isolation_samples":         len(samples),
        "imbalance_sigma_ua":        1e6 * sigma,
        "imbalance_unexplained_pct": 100 * unexplained,
        "isolation_median_db":       float(np.median(isolation)),
        "isolation_p1_db":           float(np.percentile(isolation, 1)),
        "isolation_40db_pct":        100 * float(np.mean(isolation >= ISOLATION)),
        "isolation_sample_min_db":   float(min(sample_isolation)),
    }


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Monte Carlo yield and LO feedthrough of the model")
    parser.add_argument("--gain", required=True, nargs="+",
                        help="model_yield runs, one folder per corner")
    parser.add_argument("--isolation", required=True, help="model_yield runs at the typical corner")
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if args.draws < 2:
        parser.error(f"--draws {args.draws}: the spread needs at least 2 draws")
    factors = trim.port_factors()

    # gain, corner by corner
    rows, figures = [], {"draws": args.draws}
    corners = []
    for folder in args.gain:
        corner, corner_rows, corner_figures = corner_gain(folder, args.draws, factors)
        if corner in corners:
            raise RuntimeError(f"corner {corner} is given twice to --gain")
        corners.append(corner)
        rows += corner_rows
        figures.update(corner_figures)

    # LO feedthrough at the typical corner
    _, _, tt_samples = read_samples(args.isolation)
    figures.update(isolation_figures(tt_samples, args.draws))

    out = Path(args.out)
    lines = [f"# Generated by tools/model_yield.py (make model-yield) from {' '.join(args.gain)}"
             f" and {args.isolation};",
             f"# model, {args.draws} draws per corner, seed {SEED}. Do not edit.",
             "kind,name,code,out_of_range,value"]
    lines += [f"{kind},{name},{code},{out_flag},{value:.4f}" for kind, name, code, out_flag, value in rows]
    lines += [f"figure,{name},,,{value:.4f}" for name, value in figures.items()]
    out.write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
