"""The production trim on the read path against the same search on the full slice, at every corner."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .ngspice import revision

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


def trim(process, sample, top):
    """One trim in a process of its own; a failed one is recorded with the end of its error."""
    folder = WORK / f"{process}_{sample or 'nominal'}_{top}"
    command = [sys.executable, "-m", "topsram8.trim", "--process", process, "--top", top, "--folder", str(folder)]
    if sample:
        command += ["--sample", str(sample)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim.txt").write_text(result.stdout + result.stderr)
    if result.returncode:
        return {"error": result.stderr.strip().split("\n")[-1][-300:]}
    return parse(result.stdout)


def table(rows, first_header):
    """An RST list table of trims, one row for each key with its read-path and slice results."""
    headers = [first_header, "Code, read path", "Code, slice", "First passing (path, slice)",
               "Predicted (path, slice)", "CPU s (path, slice)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if k == 0 else ' '} - {text}" for k, text in enumerate(headers)]
    for label, (path, full) in rows.items():
        if "error" in path or "error" in full:
            cells = [label] + [f"failed: {(path.get('error') or full.get('error'))}"] + [""] * 4
        else:
            cells = [label, path["code"], full["code"], f"{path['first']}, {full['first']}",
                     f"{path['predicted']}, {full['predicted']}", f"{path['cpu_s']}, {full['cpu_s']}"]
        lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    return lines


def agree(results, keys):
    return all("error" not in results[key + ("readpath",)] and "error" not in results[key + ("slice",)]
               and results[key + ("readpath",)]["code"] == results[key + ("slice",)]["code"]
               and results[key + ("readpath",)]["first"] == results[key + ("slice",)]["first"] for key in keys)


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
    lines += ["", "The read path finds the same code as the full slice at every corner." if agree(results, nominal)
              else "The read path does not find the same code as the full slice at every corner.", ""]
    if sampled:
        lines += ["Mismatch samples", "----------------", ""]
        lines += table({f"{process}, sample {sample}": (results[(process, sample, "readpath")],
                                                        results[(process, sample, "slice")])
                        for process, sample in sampled}, "Corner and sample")
        lines += ["", "The read path finds the same first passing code and code as the full slice for every sample."
                  if agree(results, sampled) else
                  "The read path does not find the same code as the full slice for every sample.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="trims side by side")
    parser.add_argument("--samples", type=int, default=2, help="mismatch samples at each corner")
    arguments = parser.parse_args()
    samples = list(range(1, arguments.samples + 1))
    # the slice's trims are the longest, so they start first
    jobs = [(process, sample, top) for top in reversed(TOPS) for process in CORNERS for sample in [None] + samples]
    commit = revision()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: trim(*job), jobs)))
    DOC.write_text(document(results, samples, arguments.jobs, commit))
    print(DOC.read_text())
    keys = [(process, sample) for process in CORNERS for sample in [None] + samples]
    return agree(results, keys)


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
