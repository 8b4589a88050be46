"""The production trim on the read path against the same search on the full slice, at every corner."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .ngspice import revision
from .trim import TRIM_PERIOD_NS, TRIM_VDD, trips_and_closes
from .waves import Waves

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/trimcheck"
DOC = ROOT / "doc/trim_check.rst"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TOPS = ["readpath", "slice"]


def parse(output):
    """Code, first passing code, prediction and CPU seconds from a trim's printout."""
    found = re.search(r"first passing code (\w+), predicted (\d+), confirmations (.*), (\d+) cycles, "
                      r"cpu (\d+) s", output)
    code = re.search(r"^code = (\d+)$", output, re.MULTILINE)
    if not found or not code:
        raise ValueError("no trim result in the output")
    return {"code": int(code[1]), "first": found[1], "predicted": int(found[2]),
            "confirmations": found[3], "cycles": int(found[4]), "cpu_s": int(found[5])}


def folder_of(process, sample, top):
    return WORK / f"{process}_{sample or 'nominal'}_{top}"


def measured(folder):
    """The slowest cell's trip and each code's close in the measurement pass, in ps from RCK."""
    trip, close = trips_and_closes(Waves(folder / "trim/measure.txt"), TRIM_VDD, TRIM_PERIOD_NS)
    slowest = None if any(value is None for value in trip.values()) else max(trip.values()) * 1e12
    return {"slowest_ps": slowest, "close_ps": {code: value * 1e12 for code, value in close.items()}}


def recorded(process, sample, top):
    """A trim's result from its printout and waveforms."""
    folder = folder_of(process, sample, top)
    text = (folder / "trim.txt").read_text()
    if not re.search(r"^code = \d+$", text, re.MULTILINE):
        return {"error": text.strip().split("\n")[-1][-300:]}
    return parse(text) | measured(folder)


def trim(process, sample, top):
    """One trim in a process of its own; a failed one is recorded with the end of its error."""
    folder = folder_of(process, sample, top)
    command = [sys.executable, "-m", "topsram8.trim", "--process", process, "--top", top, "--folder", str(folder)]
    if sample:
        command += ["--sample", str(sample)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim.txt").write_text(result.stdout + result.stderr)
    return recorded(process, sample, top)


def lower_first(path, full):
    """The lower of the two first passing codes, None where either trim failed or found none."""
    firsts = [result.get("first", "") for result in (path, full)]
    return min(int(first) for first in firsts) if all(first.isdigit() for first in firsts) else None


def margin_ps(result, code):
    """How long after the slowest cell's trip the latches close at a code, in the measurement pass."""
    if code is None or result.get("slowest_ps") is None:
        return None
    return result["close_ps"][code] - result["slowest_ps"]


def table(rows, first_header):
    """An RST list table of trims, one row for each key with its read-path and slice results."""
    headers = [first_header, "Code, read path", "Code, slice", "First passing (path, slice)",
               "Predicted (path, slice)", "Close after the slowest trip at the lower first passing code, ps (path, slice)",
               "CPU s (path, slice)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if k == 0 else ' '} - {text}" for k, text in enumerate(headers)]
    for label, (path, full) in rows.items():
        if "error" in path or "error" in full:
            cells = [label] + [f"failed: {(path.get('error') or full.get('error'))}"] + [""] * 5
        else:
            code = lower_first(path, full)
            margins = [margin_ps(result, code) for result in (path, full)]
            cells = [label, path["code"], full["code"], f"{path['first']}, {full['first']}",
                     f"{path['predicted']}, {full['predicted']}",
                     ", ".join("-" if margin is None else f"{margin:.0f}" for margin in margins),
                     f"{path['cpu_s']}, {full['cpu_s']}"]
        lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    return lines


def agree(results, keys):
    return all("error" not in results[key + ("readpath",)] and "error" not in results[key + ("slice",)]
               and results[key + ("readpath",)]["code"] == results[key + ("slice",)]["code"]
               and results[key + ("readpath",)]["first"] == results[key + ("slice",)]["first"] for key in keys)


def summary(results, keys, where):
    """One or two sentences on whether the two netlists found the same codes, and where not, why."""
    differing = [key for key in keys if not agree(results, [key])]
    if not differing:
        return [f"The read path finds the same first passing code and code as the full slice {where}."]
    names = ", ".join(process if sample is None else f"{process} sample {sample}" for process, sample in differing)
    lines = [f"The read path and the full slice differ at {names}."]
    margins = []
    for key in differing:
        path, full = results[key + ("readpath",)], results[key + ("slice",)]
        code = lower_first(path, full)
        margins += [abs(margin) for margin in (margin_ps(path, code), margin_ps(full, code)) if margin is not None]
    if margins and len(margins) == 2 * len(differing):
        lines.append(f"There the latches close within {max(margins):.0f} ps of the slowest cell's trip at the lower "
                     "first passing code on both netlists, so the reads that confirm that code can go either way.")
    return lines


def document(results, samples, jobs, commit):
    nominal = [(process, None) for process in CORNERS]
    sampled = [(process, sample) for process in CORNERS for sample in samples]
    lines = [".. written by topsram8/trimcheck.py (make trim-check), do not edit", "",
             "Read-path trim against the full slice", "=====================================", "",
             "The production trim runs on the read path (spice/readpath.spice). Here the same search,",
             "one ngspice session each, runs on the read path and on the full slice at the trim's",
             "conditions (1.0 V, 25 C, 25 MHz), with the drawn column's extraction and the project's",
             "solver options: at every process corner, and for mismatch samples at every corner of the",
             "lock with the header that sign-off writes for them. The slice lists the read path's devices",
             "first, in the same order, so a sample is the same die on both (doc/draw_check.rst).",
             f"These are the figures of `python3 -m topsram8.trimcheck --jobs {jobs}"
             + (f" --samples {len(samples)}" if samples else "") + f"` on commit {commit}, with {jobs} trims",
             "side by side. CPU is the whole trim, model load included.", "",
             "Process corners", "---------------", ""]
    lines += table({process: (results[(process, None, "readpath")], results[(process, None, "slice")])
                    for process, _ in nominal}, "Corner")
    lines += [""] + summary(results, nominal, "at every corner") + [""]
    if sampled:
        lines += ["Mismatch samples", "----------------", ""]
        lines += table({f"{process}, sample {sample}": (results[(process, sample, "readpath")],
                                                        results[(process, sample, "slice")])
                        for process, sample in sampled}, "Corner and sample")
        lines += [""] + summary(results, sampled, "for every sample") + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="trims side by side")
    parser.add_argument("--samples", type=int, default=2, help="mismatch samples at each corner")
    parser.add_argument("--again", action="store_true",
                        help="write the record again from the trims of the last run, without running them")
    arguments = parser.parse_args()
    samples = list(range(1, arguments.samples + 1))
    # the slice's trims are the longest, so they start first
    jobs = [(process, sample, top) for top in reversed(TOPS) for process in CORNERS for sample in [None] + samples]
    if arguments.again:
        commit = (WORK / "commit.txt").read_text().strip()
        results = {job: recorded(*job) for job in jobs}
    else:
        commit = revision()
        WORK.mkdir(parents=True, exist_ok=True)
        (WORK / "commit.txt").write_text(commit + "\n")
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = dict(zip(jobs, pool.map(lambda job: trim(*job), jobs)))
    DOC.write_text(document(results, samples, arguments.jobs, commit))
    print(DOC.read_text())
    keys = [(process, sample) for process in CORNERS for sample in [None] + samples]
    return agree(results, keys)


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
