"""Whether a mismatch sample draws the same die on the read path as on the slice."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench, column, trim
from .ngspice import ROOT, SPICEINIT, corners, revision, sample_header

DOC = ROOT / "doc/draw_check.rst"
WORK = ROOT / "build/drawcheck"
SAMPLES = (1, 2)
# what the kit's mismatch models draw for every MOS, with agauss
DRAWN = ("w", "l", "delvto", "factuo")


@dataclass
class Device:
    path: str
    model: str
    nets: tuple
    parameters: str

    @property
    def spice_name(self):
        """The kit wraps each MOS in a subcircuit whose one device is N<model>."""
        return f"n.{self.path}.n{self.model}"


def cards(text):
    """Lines of a deck with continuations joined and comments dropped, includes read in place."""
    lines = []
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    expanded = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            path = Path(os.path.expandvars(words[1].strip("'\"")))
            expanded += cards(path.read_text())
        else:
            expanded.append(line)
    return expanded


def subcircuits(lines):
    """Bodies of the deck's subcircuits, and the lines outside them."""
    bodies, top, body = {}, [], None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            body = bodies.setdefault(line.split()[1].lower(), [])
        elif word == ".ends":
            body = None
        elif body is not None:
            body.append(line)
        else:
            top.append(line)
    return bodies, top


def expand(lines, bodies, path=""):
    """Every instance of a kit subcircuit, depth first in the order of the lines. ngspice expands
    a deck in this order, and the mismatch models draw one device after another in it."""
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        name = f"{path}.{words[0].lower()}" if path else words[0].lower()
        if model in bodies:
            yield from expand(bodies[model], bodies, name)
        else:
            nets = tuple(word.lower() for word in positional[:-1])
            yield Device(name, model, nets, " ".join(word for word in words if "=" in word))


def devices(deck):
    bodies, top = subcircuits(cards(deck))
    return list(expand(top, bodies))


def shared_prefix(path, full):
    """How many devices the read path shares with the slice before their sequences part."""
    count = 0
    for first, second in zip(path, full):
        if first != second:
            break
        count += 1
    return count


def shown(shared):
    """A few devices spread along the read path, for the table of doc/draw_check.rst."""
    def first(test):
        return next(device for device in shared if test(device))

    column = "xdut.xcore.xcol15."
    return {"flip-flop of RA3": first(lambda device: device.path.startswith("xdut.xfra3.")),
            "delay line": first(lambda device: device.path.startswith("xdut.xper.xdl.")),
            "driver of read wordline 15": first(lambda device: device.path.startswith("xdut.xcore.xr15.")),
            "sense stage of column 15": first(lambda device: device.path.startswith(column)
                                              and "xs_sn" in device.nets),
            "read stack of the cell in row 15": first(lambda device: device.path.startswith(column)
                                                      and "rwl15" in device.nets),
            "last device of the read path": shared[-1]}


def decks(header, folder, netlist=None):
    """The trim's deck on the read path and the column bench's farthest-cell deck on the slice."""
    run = bench.Run(header=header, netlist=netlist, process="", vdd=1.0, temp=25, period_ns=40, seed=1,
                    folder=folder)
    path = trim.trim_circuit(run, "readpath")
    full = bench.circuit(run, "slice", column.farthest_cycles(), 7, ["v(dout3)"], "farthest",
                         initial=trim.checkerboard(run.vdd))
    return path, full


def printout(deck, shared, folder, name):
    """What ngspice drew for the shared devices, as {device path: (w, l, delvto, factuo)}."""
    lines = [".control", "set numdgt=12"]
    lines += ["print " + " ".join(f"@{device.spice_name}[{key}]" for key in DRAWN) for device in shared]
    lines += ["quit", ".endc", ".end"]
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck + "\n".join(lines) + "\n")
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(os.path.expandvars("\n".join(SPICEINIT)) + "\n")
    env = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(init)}
    # not in batch mode, which wants an analysis: the control block prints and quits
    result = subprocess.run(["ngspice", f"{name}.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {}
    for match in re.finditer(r"^@n\.(\S+)\.nsg13_lv_[np]mos\[(\w+)\] = (\S+)$", result.stdout, re.MULTILINE):
        values.setdefault(match[1], {})[match[2]] = float(match[3])
    drawn = {path: tuple(found[key] for key in DRAWN) for path, found in values.items()
             if all(key in found for key in DRAWN)}
    if len(drawn) != len(shared):
        raise RuntimeError(f"ngspice printed {len(drawn)} of {len(shared)} devices, see {folder / name}.log")
    return drawn


def check(corner, seed, options):
    folder = WORK / f"{corner['name']}_{seed}"
    path, full = decks(sample_header(corner, seed, options), folder)
    path_devices, full_devices = devices(path), devices(full)
    shared = path_devices[:shared_prefix(path_devices, full_devices)]
    if len(shared) != len(path_devices):
        raise RuntimeError(f"the slice parts from the read path at device {len(shared)}")
    drawn = {top: printout(deck, shared, folder, top) for top, deck in (("readpath", path), ("slice", full))}
    same = sum(drawn["readpath"][device.path] == drawn["slice"][device.path] for device in shared)
    return {"shared": len(shared), "slice": len(full_devices), "same": same, "drawn": drawn,
            "shown": shown(shared)}


def document(results, commit, cpu_s):
    lines = [".. written by topsram8/draws.py (make draw-check), do not edit", "",
             "Mismatch draws of the read path and the slice", "=============================================", "",
             "For two mismatch samples at each corner of the lock, ngspice loads the trim's deck on the",
             "read path and the column bench's farthest-cell deck on the slice, each with the sample's",
             "header as sign-off writes it and the drawn column's extraction, and prints w, l, delvto",
             "and factuo of every device of the read path. No analysis runs.",
             f"These are the figures of `make draw-check` on commit {commit}, {cpu_s:.0f} CPU s for the",
             f"{2 * len(results)} decks.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    headers = ["Corner", "Sample", "Devices, read path", "Devices, slice", "Equal in all four draws"]
    lines += [f"   {'*' if k == 0 else ' '} - {text}" for k, text in enumerate(headers)]
    for (name, seed), result in results.items():
        cells = [name, seed, result["shared"], result["slice"], result["same"]]
        lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    first = next(iter(results))
    drawn = results[first]["drawn"]
    lines += ["", f"Some of the draws at {first[0]}, sample {first[1]}, as the read path and the slice print them:", "",
              ".. list-table::", "   :header-rows: 1", ""]
    headers = ["Device", "Path in the deck", "w (nm)", "delvto (mV)", "Read path and slice"]
    lines += [f"   {'*' if k == 0 else ' '} - {text}" for k, text in enumerate(headers)]
    for label, device in results[first]["shown"].items():
        values = drawn["readpath"][device.path]
        same = "equal" if values == drawn["slice"][device.path] else "differ"
        cells = [label, f"``{device.path}``", f"{values[0] * 1e9:.4f}", f"{values[2] * 1e3:.3f}", same]
        lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    equal = all(result["same"] == result["shared"] for result in results.values())
    lines += ["", "Every device of the read path draws the same values in both decks at every corner and sample."
              if equal else "Some devices of the read path draw other values on the slice.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    table, options = corners()
    jobs = [(name, seed) for name in table for seed in SAMPLES]
    commit = revision()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        found = pool.map(lambda job: check(table[job[0]], job[1], options), jobs)
        results = dict(zip(jobs, found))
    cpu_s = sum(os.times()[2:4])
    DOC.write_text(document(results, commit, cpu_s))
    print(DOC.read_text())
    return all(result["same"] == result["shared"] for result in results.values())


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
