"""Decks and ngspice runs outside the sign-off command: kit corners, project netlists, one thread."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/topsram8.toml"
LEVELS = ["column", "core", "slicecore", "periphery", "topsram8", "slice"]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck"] + [
    f"osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]


def cells():
    """Leaf cells, from the sign-off configuration's library."""
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def includes(netlist=None):
    """The leaf cells (sign-off's netlist where given) and the SPICE levels above them."""
    if netlist:
        files = [Path(netlist)]
    else:
        files = [ROOT / "build/netlist" / f"{cell}.spice" for cell in cells()]
    files += [ROOT / "spice" / f"{level}.spice" for level in LEVELS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing netlists: " + ", ".join(missing))
    return "".join(f".include {path}\n" for path in files)


def corner_header(process, vdd, temp, seed=None):
    """Model and condition lines for a run outside sign-off, with mismatch where a seed is given."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process corner {process}")
    suffix = "_mismatch" if seed is not None else ""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return os.path.expandvars("\n".join(lines)) + "\n"


class TimestepError(RuntimeError):
    """ngspice gave up on a time step."""


def run(deck, workdir, name):
    """Runs one deck in batch mode on one thread; returns the log, raises on any ngspice error."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(os.path.expandvars("\n".join(SPICEINIT)) + "\n")
    (workdir / f"{name}.sp").write_text(os.path.expandvars(deck))
    env = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(init)}
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=workdir,
                            env=env, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (workdir / f"{name}.log").read_text(errors="replace")
    # case matters: a deck may print its own figure named "errors"
    if re.search(r"[Tt]imestep too small", log):
        raise TimestepError(f"ngspice stopped with 'timestep too small' on {workdir / name}.sp")
    if result.returncode or re.search(r"^\s*(Error|ERROR)\b|doAnalyses|aborted", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {workdir / name}.sp, see {name}.log")
    return log


def cpu_seconds(log):
    """Total CPU time that ngspice reports with rusage."""
    match = re.search(r"Total (?:analysis|elapsed) time \(seconds\) = ([\d.]+)", log)
    return float(match.group(1)) if match else None


def run_or_retry(deck, workdir, name):
    """run(), and once more with trapezoidal integration where the time step stopped.

    Some mismatch samples of the slice stop at a clock edge under Gear whatever its tmax, and run
    through with trapezoidal integration. The stopped log is kept as NAME_gear.log.
    """
    try:
        return run(deck, workdir, name)
    except TimestepError as error:
        print(f"{error}; run again with trapezoidal integration", file=sys.stderr)
        workdir = Path(workdir).resolve()
        (workdir / f"{name}.log").rename(workdir / f"{name}_gear.log")
        lines = deck.split("\n")
        start = lines.index(".control")
        lines.insert(start + 1, "option method=trap")
        return run("\n".join(lines), workdir, name)
