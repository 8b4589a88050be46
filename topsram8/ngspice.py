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


# a finer time grid for the last attempt, so that no point falls where the first two stopped
FINER_GRID = 0.8


def finer(deck, share=FINER_GRID):
    """The deck with its transient's step and tmax scaled by `share`."""
    lines, found = deck.split("\n"), 0
    for index, line in enumerate(lines):
        match = re.fullmatch(r"tran ([\d.e+-]+)n ([\d.e+-]+)n 0 ([\d.e+-]+)n", line.strip())
        if match:
            step, stop, tmax = (float(value) for value in match.groups())
            lines[index] = f"tran {step * share:.4g}n {stop:.4g}n 0 {tmax * share:.4g}n"
            found += 1
    if found != 1:
        raise ValueError(f"expected one 'tran STEPn STOPn 0 TMAXn' line, found {found}")
    return "\n".join(lines)


def with_method(deck, method):
    """The deck with an integration method set after its own options, so that it wins."""
    lines = deck.split("\n")
    start = lines.index(".control")
    last = max(index for index, line in enumerate(lines) if index > start and line.startswith("option "))
    lines.insert(last + 1, f"option method={method}")
    return "\n".join(lines)


def run_or_retry(deck, workdir, name):
    """run(), then where the time step stopped, once more with Gear on a finer grid and last with
    trapezoidal integration.

    Some decks of the slice and the macro stop at a clock edge; every stopped deck tried so far ran
    through after a change of tmax or of method, though the cause is not found. Trapezoidal
    integration comes last because it flipped unselected cells in one macro run
    (doc/failures/trapezoidal_cell_flips.rst). Each attempt starts again from time 0, and the
    stopped logs are kept as NAME_first.log and NAME_finer.log.
    """
    workdir = Path(workdir).resolve()
    attempts = [("first", deck), ("finer", finer(deck)), ("trap", with_method(deck, "trap"))]
    for number, (kind, text) in enumerate(attempts):
        try:
            return run(text, workdir, name)
        except TimestepError as error:
            if number == len(attempts) - 1:
                raise
            print(f"{error}; run again ({attempts[number + 1][0]})", file=sys.stderr)
            (workdir / f"{name}.log").rename(workdir / f"{name}_{kind}.log")
