#!/usr/bin/env python3
# ============================================================================
# model_yield.py: the model's terms of one mismatch sample, trimmed and in use
# ============================================================================
# The block runs of the model bench, made twice: at the tester's 27 C and
# 1.8 V, where the code is picked, and at the corner's own supply and
# temperature, where the part is used. tools/model_yield.py draws its Monte
# Carlo samples from the spread of these terms over the mismatch samples.
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from anamix import model, trim  # noqa: E402
from anamix.bench import header_value  # noqa: E402
from model import COMPARE_CODE, run_blocks  # noqa: E402

TEST_TEMP = 27.0
TEST_VDD  = 1.8


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = header_value(r"^\.temp (\S+)$", header)
    vdd = header_value(r"^\.param vdd=(\S+)$", header)
    seed = int(header_value(r"^\.option seed=(\d+)\b", header))
    mismatch = int(header_value(r"^\.param MC_MM_SWITCH=(\d)$", header))

    use, extras = run_blocks(folder / "use", header, netlist, feedthrough=True)
    if (temp, vdd) == (TEST_TEMP, TEST_VDD):
        test = use
    else:
        test, _ = run_blocks(folder / "test", header, netlist, temp=TEST_TEMP, vdd=TEST_VDD)

    factors = trim.port_factors()
    picked = trim.pick_code(lambda code: model.tester_estimate_db(test[code], factors))
    lo_if = extras["lo_if"]
    print(f"seed = {seed}")
    print(f"mismatch = {mismatch}")
    print(f"code = {picked.code}")
    print(f"out_of_range = {int(picked.out_of_range)}")
    print(f"trim_estimate_db = {picked.gain_db:.4f}")
    print(f"gain_db = {model.gain_db(use[picked.code]):.4f}")
    print(f"lo_if_isolation_db = {20 * math.log10(lo_if[2] / abs(complex(lo_if[0], lo_if[1]))):.4f}")

    (folder / "yield_terms.json").write_text(json.dumps({
        "seed": seed, "mismatch": mismatch, "temp": temp, "vdd": vdd,
        "test": {str(code): vars(term) for code, term in test.items()},
        "use": {str(code): vars(term) for code, term in use.items()},
        "lo_if": lo_if, "lo_if_per_amp": extras["lo_if_per_amp"],
        "compare_code": COMPARE_CODE}, indent=1))


if __name__ == "__main__":
    main()
