"""Decks and ngspice runs outside the sign-off command: kit corners, project netlists, one thread."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/topsram8.toml"
LEVELS = ["schematic_column", "core", "slicecore", "readcore", "registers", "read_periphery",
          "write_periphery", "topsram8", "slice", "readpath"]
# the drawn column, from `make extracted`
EXTRACTED = ROOT / "build/extracted/column.spice"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck"] + [
    f"osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]


def cells():
    """Leaf cells, from the sign-off configuration's library."""
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def includes(netlist=None):
    """The leaf cells and the drawn column's extraction (sign-off's netlist where given) and the
    SPICE levels above them."""
    if netlist:
        files = [Path(netlist)]
    else:
        files = [ROOT / "build/netlist" / f"{cell}.spice" for cell in cells()] + [EXTRACTED]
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


def revision():
    """The commit that a recorded run ran on, marked where the netlists or the code differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    changed = git("status", "--porcelain", "--untracked-files=no", "--", "spice", "topsram8", "xschem")
    return git("rev-parse", "--short", "HEAD") + (" with local changes" if changed else "")


def corners():
    """The lock's corners by name, and the configuration's solver options."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}, config["spice"]["options"]


def sample_header(corner, seed, options):
    """Models and conditions of one mismatch sample at a corner of the lock, written as sign-off
    writes a command bench's $SIGNOFF_HEADER."""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}",
                "RES": f"res_{corner.get('res', 'typ')}", "CAP": f"cap_{corner.get('cap', 'typ')}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}"}
    lines = [f"* {corner['name']} sample {seed}"]
    lines += [f".lib {MODELS}/corner{kind}.lib {section}_mismatch" for kind, section in sections.items()]
    lines.append(f".lib {MODELS}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}")
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", f".option seed={seed} {options}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return os.path.expandvars("\n".join(lines)) + "\n"


# case matters: a deck may print its own figure named "errors"
STOP = re.compile(r"[Tt]imestep too small")
# an initial condition on a node that does not exist is only a warning to ngspice
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|doAnalyses|aborted|IC on non-existent node", re.MULTILINE)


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
    if STOP.search(log):
        raise TimestepError(f"ngspice stopped with 'timestep too small' on {workdir / name}.sp")
    if result.returncode or FAILURE.search(log):
        raise RuntimeError(f"ngspice failed on {workdir / name}.sp, see {name}.log")
    return log


def cpu_seconds(log):
    """Total CPU time that ngspice reports with rusage."""
    match = re.search(r"Total (?:analysis|elapsed) time \(seconds\) = ([\d.]+)", log)
    return float(match.group(1)) if match else None
