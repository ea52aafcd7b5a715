import math
import re
from pathlib import Path

import numpy as np

DIRECTIONS = ("rise", "fall")


def normalise(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    branch = re.fullmatch(r"(.+)#branch", name)
    return match.group(1) if match else f"i({branch.group(1)})" if branch else name


def read(path, names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header names
    header = [normalise(name) for name in lines[0][1].split()]
    if any(_is_number(name) for name in header):
        raise ValueError(f"{path}: first line is not a header of vector names")
    duplicates = sorted({name for name in header if header.count(name) > 1 and name != "time"})
    if duplicates:
        raise ValueError(f"{path}: repeated column {', '.join(duplicates)}")
    times = [i for i, name in enumerate(header) if name == "time"]

    # data rows
    rows = []
    for number, line in lines[1:]:
        cells = line.split()
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} cells, header has {len(header)}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric cell in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite cell in '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")

    # wrdata of "all" writes the time vector again beside its scale
    table = np.array(rows)
    if any(not np.array_equal(table[:, i], table[:, times[0]]) for i in times[1:]):
        raise ValueError(f"{path}: repeated column time")
    data = {name: table[:, i] for i, name in reversed(list(enumerate(header)))}

    # Equal neighbours are allowed: ngspice repeats a time point at a breakpoint.
    if "time" in data:
        steps = np.diff(data["time"])
        if np.any(steps < 0):
            number = lines[int(np.argmax(steps < 0)) + 2][0]
            raise ValueError(f"{path}:{number}: time goes backwards")

    missing = []
    for name in (normalise(name) for name in names):
        if name not in data:
            found = [flat for flat in flattened(name) if flat in data]
            if len(found) == 1:
                data[name] = data[found[0]]
            else:
                missing.append(name)
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return data


def flattened(name):
    """The names a node inside a subcircuit takes once some level of it is extracted flat (x1.x2.n as x1.x2_n or x1_x2_n)."""
    parts = name.split(".")
    return [".".join(parts[:keep]) + "." * (keep > 0) + "_".join(parts[keep:]) for keep in range(len(parts) - 2, -1, -1)]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, y, level, direction):
    """Times where y crosses level in the given direction, linearly interpolated."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    before, after = y[:-1], y[1:]
    # A sample exactly at the level counts as below, so rises and falls always alternate.
    if direction == "rise":
        hits = np.nonzero((before <= level) & (after > level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def value_at(t, y, time):
    t = np.asarray(t, dtype=float)
    if not t[0] <= time <= t[-1]:
        raise ValueError(f"time {time:g} s is outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(time, t, y))
