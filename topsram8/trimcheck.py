"""The production trim on the read path against the same search on the full slice, at every corner."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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


def trim(process, top):
    folder = WORK / f"{process}_{top}"
    result = subprocess.run([sys.executable, "-m", "topsram8.trim", "--process", process, "--top", top,
                             "--folder", str(folder)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"trim at {process} on the {top} failed: {result.stderr[-400:]}")
    return parse(result.stdout)


def document(results):
    lines = [".. written by topsram8/trimcheck.py (make trim-check), do not edit", "",
             "Read-path trim against the full slice", "=====================================", "",
             "The production trim runs on the read path (spice/readpath.spice). Here the same search,",
             "one ngspice session each, runs on the read path and on the full slice at every process",
             "corner at the trim's conditions (1.0 V, 25 C, 25 MHz), with the drawn column's extraction",
             "and the project's solver options. CPU is the whole trim, model load included, with ten",
             "trims side by side.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    headers = ["Corner", "Code, read path", "Code, slice", "First passing (path, slice)",
               "Predicted (path, slice)", "CPU s (path, slice)"]
    lines += [f"   {'*' if k == 0 else ' '} - {text}" for k, text in enumerate(headers)]
    for process in CORNERS:
        path, full = results[(process, "readpath")], results[(process, "slice")]
        cells = [process, path["code"], full["code"], f"{path['first']}, {full['first']}",
                 f"{path['predicted']}, {full['predicted']}", f"{path['cpu_s']}, {full['cpu_s']}"]
        lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    same = all(results[(p, "readpath")]["code"] == results[(p, "slice")]["code"] for p in CORNERS)
    lines += ["", "The read path finds the same code as the full slice at every corner." if same else
              "The read path does not find the same code as the full slice at every corner.", ""]
    return "\n".join(lines)


def main():
    jobs = [(process, top) for process in CORNERS for top in TOPS]
    with ThreadPoolExecutor(8) as pool:
        results = dict(zip(jobs, pool.map(lambda job: trim(*job), jobs)))
    DOC.write_text(document(results))
    print(DOC.read_text())
    return all(results[(p, "readpath")]["code"] == results[(p, "slice")]["code"] for p in CORNERS)


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
