#!/usr/bin/env python3
# ============================================================================
# production_trim.py: production trim alone, at 27 C and 1.8 V
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix.bench import Testbench, header_value, print_trim, trim_at_test  # noqa: E402
from anamix.trim import TARGET_DB  # noqa: E402

SEED_LINE     = r"^\.option seed=(\d+)\b"
MISMATCH_LINE = r"^\.param MC_MM_SWITCH=(\d)$"


def main():
    testbench = Testbench()
    trim, port_gain = trim_at_test(testbench)
    print_trim(trim, port_gain)
    print(f"trim_offset_db = {port_gain - TARGET_DB:.4f}")

    # run identity
    # SIGNOFF_SEED is empty at a nominal corner, so the seed is read from the header.
    netlist = testbench.netlist.read_text().lower()
    print(f"seed = {int(header_value(SEED_LINE, testbench.header))}")
    print(f"mismatch = {int(header_value(MISMATCH_LINE, testbench.header))}")
    print(f"extracted_core = {int('.subckt rf_input' not in netlist)}")


if __name__ == "__main__":
    main()
