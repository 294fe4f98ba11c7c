# ============================================================================
# kit.py: SKY130 model header for stand-alone ngspice runs
# ============================================================================
import os
import subprocess
from pathlib import Path

# ----------------------------------------------------------------------------
# corner files
# ----------------------------------------------------------------------------

RESCAP = {
    "typical": "res_typical__cap_typical",
    "high":    "res_high__cap_high",
    "low":     "res_low__cap_low",
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no SKY130 models under {combined}")
    return combined


def header(process="tt", rescap="typical", temp=27.0, vdd=1.8, mismatch=False, seed=1):
    """Model lines for one corner, the same files that the sign-off runs load."""
    combined = pdk_root()
    continuous = combined / "continuous"
    res = "nom" if rescap == "typical" else rescap
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{res}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{RESCAP[rescap]}.spice",
        f".include {combined}/rescap/{RESCAP[rescap]}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# device models
# ----------------------------------------------------------------------------

NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")


# ----------------------------------------------------------------------------
# batch run
# ----------------------------------------------------------------------------

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_ngspice(deck_path, timeout=1800):
    """Run one deck in batch mode in its own folder; raise when ngspice fails."""
    deck_path = Path(deck_path)
    (deck_path.parent / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=deck_path.parent, capture_output=True, text=True, timeout=timeout,
    )
    log = result.stdout + result.stderr
    (deck_path.parent / (deck_path.stem + ".log")).write_text(log)
    trouble = ("Simulation interrupted", "simulation(s) aborted", "Timestep too small",
               "doAnalyses:", "Error:")
    if result.returncode != 0 or any(word in log for word in trouble):
        raise RuntimeError(f"ngspice failed on {deck_path}:\n{log[-2000:]}")
    return log
