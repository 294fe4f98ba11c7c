#!/usr/bin/env python3
# ============================================================================
# mix_post.py: gain, isolation and LO offset from the mix capture
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anamix.bench import mix_figures  # noqa: E402

for name, value in mix_figures(os.environ.get("SIGNOFF_DIR", ".")).items():
    print(f"{name} = {value:.4f}")
