import dataclasses
import math
from typing import Callable

CENTRE = 16
LOWEST, HIGHEST = 0, 31
STEPS = (8, 4, 2, 1)
WITHIN_PCT = 0.2


class TrimError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Held:
    """Held outputs of both integrators, in volts, after a window at each level."""
    a_low: float
    a_high: float
    b_low: float
    b_high: float


@dataclasses.dataclass(frozen=True)
class Point:
    code: int
    gain_a: float
    gain_b: float
    pedestal_a: float
    pedestal_b: float

    @property
    def error_pct(self):
        return gain_error_pct(self.gain_a, self.gain_b)


@dataclasses.dataclass(frozen=True)
class Trim:
    kept: Point
    untrimmed: Point
    simulated: tuple


def line(low, high, level_low, level_high):
    """Gain as the slope between the two levels, and the output extrapolated to zero input."""
    gain = (high - low) / (level_high - level_low)
    return gain, low - gain * level_low


def gain_error_pct(gain_a, gain_b):
    return 100 * (gain_b / gain_a - 1)


def evaluate(code, held, levels):
    level_low, level_high = levels
    if not level_high > level_low:
        raise TrimError(f"the levels {level_low} and {level_high} do not rise")
    gain_a, pedestal_a = line(held.a_low, held.a_high, level_low, level_high)
    gain_b, pedestal_b = line(held.b_low, held.b_high, level_low, level_high)
    for name, gain in (("A", gain_a), ("B", gain_b)):
        if not (math.isfinite(gain) and gain > 0):
            raise TrimError(f"integrator {name} has a gain of {gain:.4g} at code {code}")
    return Point(code, gain_a, gain_b, pedestal_a, pedestal_b)


def search(simulate: Callable[[int], Point]):
    """Binary search from the centre code, then the neighbour across the zero crossing."""
    simulated = {}

    # The neighbour check often returns to a code that the search has
    # simulated already, and a run of the same code repeats exactly.
    def run(code):
        if code not in simulated:
            simulated[code] = simulate(code)
        return simulated[code]

    # binary search
    # More code puts more capacitance on B and lowers its gain, so a positive
    # error moves the code up.
    untrimmed = point = run(CENTRE)
    for step in STEPS:
        point = run(point.code + step if point.error_pct > 0 else point.code - step)

    # neighbour check
    neighbour = min(max(point.code + (1 if point.error_pct > 0 else -1), LOWEST), HIGHEST)
    if neighbour != point.code:
        other = run(neighbour)
        if abs(other.error_pct) < abs(point.error_pct):
            point = other

    return Trim(point, untrimmed, tuple(simulated.values()))


def gain_a_spread_pct(trim):
    """Spread of A's gain over the codes that one search simulated, in percent of its mean.

    Only B's code changes between those runs, so the spread is what the
    simulation itself, and any coupling from B's trim bank into A, adds to
    the trimmed error."""
    gains = [point.gain_a for point in trim.simulated]
    return 100 * (max(gains) - min(gains)) / (sum(gains) / len(gains))


def figures(trim):
    kept = trim.kept
    return {
        "trim_code": f"{kept.code}",
        "trimmed_error_pct": f"{kept.error_pct:.5g}",
        "untrimmed_error_pct": f"{trim.untrimmed.error_pct:.5g}",
        "pedestal_difference_mv": f"{1000 * (kept.pedestal_b - kept.pedestal_a):.5g}",
        "within": "1" if abs(kept.error_pct) <= WITHIN_PCT else "0",
        "gain_a_spread_pct": f"{gain_a_spread_pct(trim):.3g}",
    }
