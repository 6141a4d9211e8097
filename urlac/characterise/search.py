# Constraint searches

import math
from dataclasses import dataclass

from urlac.characterise import CharacteriseError

# Slack on the resolution test, so that a bracket halved to exactly the resolution stops
SLACK = 1e-9


@dataclass(frozen=True)
class Bracket:
    """Where one edge's search starts at one table point: low to high, bisected steps times."""
    low: float
    high: float
    steps: int

    @property
    def resolution(self):
        return (self.high - self.low) / 2 ** self.steps


def steps(half, resolution):
    """Bisection steps that bring a bracket of half either side down to the resolution; refuse a half off its powers of 2."""
    count = math.log2(2 * half / resolution)
    if count < 1 or abs(count - round(count)) > 1e-9:
        raise CharacteriseError(f"a bracket half of {half:g} ns is not half the resolution of {resolution:g} ns times a power of 2, at least 2")
    return round(count)


def bracket(point, found, slews, given, kind):
    """The starting bracket of point (i, j) of a kind's 3 by 3 table, from the least passing values found so far.

    Point (0, 0) starts from the wide first bracket. A point on the first row or column
    starts around its neighbour, or the line through its two neighbours, and an inner point
    around the plane through its three neighbours, each with a narrower bracket.
    """
    i, j = point
    related, constrained = slews
    if (i, j) == (0, 0):
        low, high = given["first"][kind]
        return Bracket(low, high, given["first_steps"])
    if i == 0:
        guess = line(found[0][j - 1], found[0][j - 2] if j > 1 else None, constrained[j - 2:j + 1])
        half = given["edge_half"]
    elif j == 0:
        guess = line(found[i - 1][0], found[i - 2][0] if i > 1 else None, related[i - 2:i + 1])
        half = given["edge_half"]
    else:
        guess = found[i][j - 1] + found[i - 1][j] - found[i - 1][j - 1]
        half = given["inner_half"]
    return Bracket(guess - half, guess + half, steps(half, given["resolution"]))


def line(last, before, slews):
    """The next value on the line through the last two, by slew; the last alone if there is one."""
    if before is None:
        return last
    earlier, middle, later = slews
    return last + (last - before) * (later - middle) / (middle - earlier)


def least(start, widen, floor=None):
    """Generator of trial values; send True where a trial passes. It returns the least passing value.

    The bracket's ends are not tried first: the bisection starts in its middle, and an end is
    tried only when every trial fell on one side of it. A bracket that does not hold the limit
    is widened by doubling, up to widen times, and then bisected to the bracket's resolution.
    A floor is the least value allowed, and it passes as the result when it passes. Where
    it cuts into the bracket it is tried first, because a latch that writes within its own
    clock ramps needs no search.
    """
    low, high, resolution = start.low, start.high, start.resolution
    steps = start.steps
    passed = failed = None
    if floor is not None and low < floor:
        if (yield floor):
            return floor
        low = failed = floor
        if high <= floor:
            high, steps = floor + resolution, 0
    lo, hi = low, high

    # Bisect the bracket
    for _ in range(steps):
        middle = (lo + hi) / 2
        if (yield middle):
            hi = passed = middle
        else:
            lo = failed = middle

    # Try the end that no trial reached, and widen past it by doubling
    span = max(high - low, resolution)
    if passed is None:
        edge = high
        for _ in range(widen + 1):
            if (yield edge):
                passed = edge
                break
            failed = edge
            edge, span = edge + span, 2 * span
        else:
            raise CharacteriseError(f"no trial up to {failed:.4g} ns passes")
        if failed is None:
            return passed
    elif failed is None:
        edge = low
        for _ in range(widen + 1):
            if floor is not None and edge <= floor + SLACK:
                if (yield floor):
                    return floor
                failed = floor
                break
            if not (yield edge):
                failed = edge
                break
            passed = edge
            edge, span = edge - span, 2 * span
        else:
            raise CharacteriseError(f"every trial down to {passed:.4g} ns passes")

    # Bisect what is left down to the resolution
    while passed - failed > resolution * (1 + SLACK):
        middle = (failed + passed) / 2
        if (yield middle):
            passed = middle
        else:
            failed = middle
    return passed


def most_trials(start, widen, floor=None):
    """The most trials that least() can make from a bracket: its steps, every widening, and the bisection after."""
    span = max(start.high - start.low, start.resolution)
    widest = span * 2 ** widen
    return start.steps + widen + 1 + math.ceil(math.log2(widest / start.resolution) - SLACK)
