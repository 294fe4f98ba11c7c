#!/usr/bin/env python3
# ============================================================================
# if_bandwidth_post.py: IF 3 dB bandwidth from the twenty-tone capture
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix import measure  # noqa: E402

F_LO = 2.40e9
F_STEP = 50e6
TONES = 20
WINDOW = (10e-9, 30e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, v = measure.read_wrdata(folder / "if_bandwidth_tran.dat", ["if_p", "if_n", "rf"])

    freqs = [k * F_STEP for k in range(1, TONES + 1)]
    gains = [measure.conversion_gain_db(t, v["if_p"], v["if_n"], v["rf"], F_LO + f, f, *WINDOW)
             for f in freqs]
    for f, gain in zip(freqs, gains):
        print(f"gain_{int(f / 1e6)}mhz_db = {gain:.3f}")

    bandwidth, lower_bound = measure.bandwidth_mhz(freqs, gains)
    print(f"bw_mhz = {bandwidth:.1f}")
    if lower_bound:
        print("note: the gain stays within 3 dB up to the last tone, so bw_mhz is a lower bound")


if __name__ == "__main__":
    main()
