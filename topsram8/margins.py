"""Hold and write margins of the bit cell from the DC sweeps of the hold and write decks."""

import math
import os
import re
import sys
from pathlib import Path

MINIMUM_CELLS = 200
CELL = re.compile(r"(.+)\.(q|qb)")


def read_sweep(path):
    """Columns of a wrdata file with vector names, as {name: [values]}."""
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two sweep points")
    names, rows = lines[0], lines[1:]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a vector name appears twice")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}: line {number} has {len(row)} values for {len(names)} names")
        for name, word in zip(names, row):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} is {word} on line {number}")
            columns[name].append(value)
    return columns


def supply(columns, path):
    levels = columns.get("vdd")
    if not levels or min(levels) < 0.5 or max(levels) - min(levels) > 1e-3:
        raise ValueError(f"{path}: no steady vdd column")
    return levels[0]


def cell_nodes(columns, path):
    """{cell: (Q values, QB values)} for every cell with both storage nodes saved."""
    found = {}
    for name, values in columns.items():
        if match := CELL.fullmatch(name):
            found.setdefault(match[1], {})[match[2]] = values
    if any(len(nodes) != 2 for nodes in found.values()):
        raise ValueError(f"{path}: a cell lacks Q or QB")
    return {cell: (nodes["q"], nodes["qb"]) for cell, nodes in found.items()}


def interpolate(x, points):
    """Linear interpolation on (x, y) points sorted by x, clamped at the ends."""
    if x <= points[0][0]:
        return points[0][1]
    if x >= points[-1][0]:
        return points[-1][1]
    low, high = 0, len(points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= x:
            low = middle
        else:
            high = middle
    (x0, y0), (x1, y1) = points[low], points[high]
    return y0 if x1 == x0 else y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def butterfly(forced_q, forced_qb):
    """Sides of the largest squares in the lobes where Q holds 0 and where Q holds 1, in volts.

    forced_q is (Q, QB) of the sweep that drives Q, forced_qb that of the sweep that drives QB.
    """
    # Along a 45 degree line (QB - Q constant) Q + QB grows by twice the side of a square.
    curves = []
    for q, qb in (forced_q, forced_qb):
        if len(q) != len(qb) or len(q) < 2:
            raise ValueError("a transfer curve needs two or more points of Q and QB")
        curves.append(sorted((y - x, x + y) for x, y in zip(q, qb)))
    low = max(curve[0][0] for curve in curves)
    high = min(curve[-1][0] for curve in curves)
    if high <= low:
        raise ValueError("the two transfer curves do not overlap")

    # The distance between two piecewise-linear curves peaks at a corner of one of them.
    offsets = sorted({c for curve in curves for c, _ in curve if low <= c <= high} | {low, high})
    gaps = [(interpolate(c, curves[0]) - interpolate(c, curves[1])) / 2 for c in offsets]
    return max(0.0, max(gaps)), max(0.0, -min(gaps))


def flip_level(wbl, q, vdd):
    """WBL level at which Q first falls through vdd/2 while WBL is swept down."""
    if len(wbl) != len(q) or len(q) < 2:
        raise ValueError("the write sweep needs two or more points of WBL and Q")
    if wbl[-1] >= wbl[0]:
        raise ValueError("WBL is not swept down")
    half = vdd / 2
    if q[0] <= half:
        raise ValueError("the cell does not hold a 1 at the start of the sweep")
    for index in range(1, len(q)):
        if q[index] < half:
            share = (q[index - 1] - half) / (q[index - 1] - q[index])
            return wbl[index - 1] + share * (wbl[index] - wbl[index - 1])
    raise ValueError("the cell does not flip before WBL reaches the end of its sweep")


def spread(values):
    """Mean, sample sigma and mean minus six sigma."""
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise ValueError("spread needs two or more finite values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean - 6 * sigma


def hold_margins(folder):
    """Hold noise margin of each cell, in volts."""
    paths = [Path(folder) / "hold_q.txt", Path(folder) / "hold_qb.txt"]
    sweeps = []
    for path, forced in zip(paths, (0, 1)):
        columns = read_sweep(path)
        vdd = supply(columns, path)
        nodes = cell_nodes(columns, path)
        # A source on the wrong node leaves the other node flat, so check both.
        for cell, pair in nodes.items():
            driven, read = pair[forced], pair[1 - forced]
            if min(driven) > 0.05 * vdd or max(driven) < 0.95 * vdd:
                raise ValueError(f"{path}: the forced node of {cell} spans only {min(driven):.3f} to {max(driven):.3f} V")
            if read[0] < vdd / 2 or read[-1] > vdd / 2:
                raise ValueError(f"{path}: the free node of {cell} does not fall through vdd/2")
        sweeps.append(nodes)
    if sweeps[0].keys() != sweeps[1].keys():
        raise ValueError(f"{folder}: the two sweeps hold different cells")
    return {cell: min(butterfly(sweeps[0][cell], sweeps[1][cell])) for cell in sweeps[0]}


def write_margins(folder):
    """WBL level at which each cell flips, in volts."""
    path = Path(folder) / "write.txt"
    columns = read_sweep(path)
    vdd = supply(columns, path)
    margins = {}
    for cell, (q, _) in cell_nodes(columns, path).items():
        wbl = columns.get(f"{cell}.wbl")
        if wbl is None:
            raise ValueError(f"{path}: no WBL column for {cell}")
        try:
            margins[cell] = flip_level(wbl, q, vdd)
        except ValueError as error:
            raise ValueError(f"{path}: {cell}: {error}") from None
    return margins


def report(prefix, margins):
    if len(margins) < MINIMUM_CELLS:
        raise ValueError(f"{len(margins)} cells, fewer than {MINIMUM_CELLS}")
    values = [1000 * value for value in margins.values()]
    mean, sigma, bound = spread(values)
    worst = min(margins, key=margins.get)
    print(f"{prefix}_cells = {len(values)}")
    print(f"{prefix}_mean_mv = {mean:.2f}")
    print(f"{prefix}_sigma_mv = {sigma:.2f}")
    print(f"{prefix}_6sigma_mv = {bound:.2f}")
    print(f"{prefix}_lowest_mv = {1000 * margins[worst]:.2f}")
    print(f"lowest cell: {worst}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("hold", "write"):
        sys.exit("usage: python3 -m topsram8.margins hold|write  (reads $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("margins: SIGNOFF_DIR is not set")
    try:
        if argv[1] == "hold":
            report("hnm", hold_margins(folder))
        else:
            report("wm", write_margins(folder))
    except (OSError, ValueError) as error:
        sys.exit(f"margins: {error}")


if __name__ == "__main__":
    main(sys.argv)
