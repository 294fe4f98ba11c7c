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
#
# The LO feedthrough at the IF is its value with no imbalance plus the
# sensitivity to a DC tail imbalance times an equivalent imbalance; each
# sample's equivalent imbalance is the least-squares fit of its own
# feedthrough, and the draws take a Gaussian imbalance of the same spread.
import argparse
import json
import math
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


def read_samples(folder):
    paths = sorted(Path(folder).glob("*_sample_*/yield_terms.json"),
                   key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(paths) < 3:
        raise RuntimeError(f"{folder} holds {len(paths)} sample runs; the Monte Carlo needs at least 3")
    samples = [json.loads(path.read_text()) for path in paths]
    for path, sample in zip(paths, samples):
        if sample["mismatch"] != 1:
            raise RuntimeError(f"{path} is not a mismatch sample")
    return paths, samples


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


def trimmed(draw, factors):
    picked = trim.pick_code(lambda code: model.tester_estimate_db(draw["test"][code], factors))
    return picked.code, picked.out_of_range, model.gain_db(draw["use"][picked.code])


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", required=True, help="model_yield runs at the slow, hot corner")
    parser.add_argument("--isolation", required=True, help="model_yield runs at the typical corner")
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    rng = np.random.default_rng(SEED)
    factors = trim.port_factors()

    # gain: the samples themselves, then the draws
    paths, samples = read_samples(args.gain)
    rows = []
    for path, sample in zip(paths, samples):
        code, out, gain = trimmed(terms_of(vector(sample)), factors)
        rows.append(("sample", path.parent.name, code, int(out), gain))
    xs = np.array([vector(s) for s in samples])
    mean = xs.mean(axis=0)
    spread = (xs - mean) / math.sqrt(len(xs) - 1)
    gains, codes, outs = [], [], 0
    for _ in range(args.draws):
        code, out, gain = trimmed(terms_of(mean + rng.standard_normal(len(xs)) @ spread), factors)
        gains.append(gain)
        codes.append(code)
        outs += int(out)
    gains = np.array(gains)

    # LO feedthrough at the typical corner
    _, tt_samples = read_samples(args.isolation)
    centre, sensitivity, pin, imbalance, unexplained = feedthrough(tt_samples)
    sample_isolation = [20 * math.log10(s["lo_if"][2] / abs(complex(*s["lo_if"][:2]))) for s in tt_samples]
    sigma = float(np.std(imbalance, ddof=1))
    drawn = centre + sensitivity * rng.normal(0.0, sigma, args.draws)
    isolation = 20 * np.log10(pin / np.abs(drawn))

    figures = {
        "draws": args.draws,
        "gain_samples": len(samples),
        "gain_mean_db": float(gains.mean()),
        "gain_sigma_db": float(gains.std(ddof=1)),
        "gain_min_db": float(gains.min()),
        "gain_max_db": float(gains.max()),
        "yield_7db_pct": 100 * float(np.mean(gains >= GAIN_MIN)),
        "window_pct": 100 * float(np.mean((gains >= WINDOW[0]) & (gains <= WINDOW[1]))),
        "out_of_range_pct": 100 * outs / args.draws,
        "isolation_samples": len(tt_samples),
        "imbalance_sigma_ua": 1e6 * sigma,
        "imbalance_unexplained_pct": 100 * unexplained,
        "isolation_median_db": float(np.median(isolation)),
        "isolation_p1_db": float(np.percentile(isolation, 1)),
        "isolation_40db_pct": 100 * float(np.mean(isolation >= ISOLATION)),
        "isolation_sample_min_db": float(min(sample_isolation)),
    }
    out = Path(args.out)
    lines = [f"# Generated by tools/model_yield.py (make model-yield) from {args.gain} and {args.isolation};",
             f"# model, {args.draws} draws, seed {SEED}. Do not edit.",
             "kind,name,code,out_of_range,value"]
    lines += [f"{kind},{name},{code},{out_flag},{value:.4f}" for kind, name, code, out_flag, value in rows]
    lines += [f"figure,{name},,,{value:.4f}" for name, value in figures.items()]
    out.write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
