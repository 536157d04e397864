import math
import os
import re
import sys
from pathlib import Path

import numpy as np


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read_rows(path, scale):
    """Header and numbers of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != scale:
        raise MeasureError(f"{path} has no header row starting with {scale}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0) or (scale != "time" and np.any(steps == 0)):
        raise MeasureError(f"{path} has {scale} that does not rise")

    # An XSPICE event at an analog time point solves that point again, and
    # wrdata writes both solutions. The later one stands.
    if scale == "time":
        data = data[np.append(steps > 0, True)]
    return names, data


def read_table(path, wanted):
    """Columns of a transient's wrdata file, by name."""
    names, data = read_rows(path, "time")
    table = dict(zip(names, data.T))
    missing = [name for name in wanted if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    return table


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1), falling (-1) or either (0)."""
    above = value > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        found = found[above[found + 1]]
    elif direction < 0:
        found = found[~above[found + 1]]
    share = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + share * (time[found + 1] - time[found])


def value_at(time, value, when):
    if np.any(np.asarray(when) < time[0]) or np.any(np.asarray(when) > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(when, time, value)


def integral(time, value, start, end):
    """Trapezoidal integral of value from start to end, with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the span {start:.4g} s to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.trapezoid(samples, points))


def print_figures(figures):
    """Each figure as 'name = value', from a mapping or from pairs, which may repeat a name."""
    pairs = figures.items() if hasattr(figures, "items") else figures
    for name, number in pairs:
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not a finite number")
        print(f"{name} = {number:.6g}")


def post(name, measure):
    """A bench's measurement on its run folder: its figures, or one line on stderr and exit code 1."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print_figures(measure(folder))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def supply():
    """The corner's supply, which signoff gives every post script."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is '{text}', not a voltage") from None


def read_measure(text, name):
    """One measure's value, and its span where it has one, printed exactly once."""
    lines = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)(.*)$", text)
    if len(lines) != 1:
        raise MeasureError(f"{name} is printed {len(lines)} times")
    value, rest = lines[0]
    if not re.fullmatch(NUMBER, value):
        raise MeasureError(f"{name} reads '{value}', not a number")
    span = re.search(rf"from=\s*({NUMBER})\s+to=\s*({NUMBER})", rest)
    return float(value), (float(span[1]), float(span[2])) if span else None


def read_log(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return log.read_text(errors="replace")
