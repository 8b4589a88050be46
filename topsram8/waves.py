"""Waveforms written by ngspice's wrdata, and the measurements taken on them."""

from pathlib import Path

import numpy as np


class Waves:
    """Columns of one wrdata file (wr_singlescale, wr_vecnames), by lower-case vector name."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no waveform file")
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        if len(lines) < 3:
            raise ValueError(f"{path}: no data")
        names = [name.lower() for name in lines[0].split()]
        try:
            data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
        except ValueError as error:
            raise ValueError(f"{path}: unreadable line ({error})") from None
        if data.ndim != 2 or data.shape[1] != len(names):
            raise ValueError(f"{path}: rows do not match the header")
        if np.any(np.diff(data[:, 0]) < 0):
            raise ValueError(f"{path}: time runs backwards")
        self.path = path
        self.time = data[:, 0]
        # wrdata repeats the time column before some vectors
        self.columns = {name: data[:, k] for k, name in enumerate(names) if name != names[0]}

    def __getitem__(self, name):
        key = name.lower()
        candidates = [key, f"v({key})"]
        # wrdata heads a node voltage v(x) as x and a source's current i(x) as x#branch
        if key[:2] in ("v(", "i(") and key.endswith(")"):
            candidates.append(key[2:-1] + ("#branch" if key[0] == "i" else ""))
        for candidate in candidates:
            if candidate in self.columns:
                return self.columns[candidate]
        raise KeyError(f"{self.path}: no vector {name}")

    def at(self, name, time):
        """Level of a vector at one instant, interpolated."""
        if not self.time[0] <= time <= self.time[-1]:
            raise ValueError(f"{self.path}: {time:.4g} s lies outside the run")
        return float(np.interp(time, self.time, self[name]))

    def crossing(self, name, level, rising, start, stop=None):
        """First time in [start, stop] at which a vector crosses a level in the given direction."""
        values = self[name]
        stop = self.time[-1] if stop is None else stop
        window = np.nonzero((self.time >= start) & (self.time <= stop))[0]
        if len(window) < 2:
            raise ValueError(f"{self.path}: no points between {start:.4g} and {stop:.4g} s")
        first = window[0]
        # a crossing that starts just before the window still counts
        if first > 0:
            first -= 1
        for k in range(first, window[-1]):
            before, after = values[k] - level, values[k + 1] - level
            if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
                share = before / (before - after)
                time = self.time[k] + share * (self.time[k + 1] - self.time[k])
                if time >= start:
                    return float(time)
        return None

    def integral(self, name, start, stop):
        """Integral of a vector over [start, stop], trapezoidal on the accepted time points."""
        if not (self.time[0] <= start < stop <= self.time[-1]):
            raise ValueError(f"{self.path}: {start:.4g} to {stop:.4g} s lies outside the run")
        grid = np.union1d(self.time[(self.time > start) & (self.time < stop)], [start, stop])
        values = np.interp(grid, self.time, self[name])
        return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def bits(waves, names, time, vdd):
    """Logic level of each named vector at one instant: 1, 0, or None within 10% of mid-supply."""
    levels = []
    for name in names:
        level = waves.at(name, time)
        levels.append(None if abs(level - vdd / 2) < 0.1 * vdd else int(level > vdd / 2))
    return levels


def wrong_bits(levels, expected):
    """Bits that differ from the expected word; an undecided bit counts as wrong."""
    return sum(1 for bit, level in enumerate(levels) if level != (expected >> bit) & 1)
