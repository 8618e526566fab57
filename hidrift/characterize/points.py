import zlib

import numpy as np

RELATIVE_BOUND = 0.05       # the specification's 5% ...
ABSOLUTE_BOUND_NS = 0.002   # ... or 2 ps, whichever is larger
UNSEEN_PER_ARC = 12
UNSEEN_SEED = 20261219
UNSEEN_SHARES = ((0.15, 0.38), (0.62, 0.85))   # inside an interval, away from its middle


class PointError(ValueError):
    pass


def allowed_error(direct, share=1.0):
    return share * max(RELATIVE_BOUND * abs(direct), ABSOLUTE_BOUND_NS)


def misses(direct, interpolated, share=1.0):
    """True when an interpolated value is off the direct run by more than the bound (times share)."""
    for value in (direct, interpolated):
        if value is None or not np.isfinite(value):
            raise PointError(f"value {value!r} is not a finite number")
    return abs(interpolated - direct) > allowed_error(direct, share)


def _mid(a, b):
    # Six significant digits, as the session simulates every point
    return float(f"{(a + b) / 2:.6g}")


def study_midpoints(slews, loads):
    """The grid study's points: the middle of every interval along each axis, and every grid cell's centre."""
    points = []
    for i in range(len(slews) - 1):
        for load in loads:
            points.append((_mid(slews[i], slews[i + 1]), float(load)))
    for slew in slews:
        for j in range(len(loads) - 1):
            points.append((float(slew), _mid(loads[j], loads[j + 1])))
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            points.append((_mid(slews[i], slews[i + 1]), _mid(loads[j], loads[j + 1])))
    return points


def session_midpoints(slews, loads):
    """The fixed midpoints that the session runs: every cell centre on the diagonal, in the last slew row
    and in the last load column."""
    last_i, last_j = len(slews) - 2, len(loads) - 2
    cells = set()
    for k in range(min(last_i, last_j) + 1):
        cells.add((k, k))
    for j in range(last_j + 1):
        cells.add((last_i, j))
    for i in range(last_i + 1):
        cells.add((i, last_j))
    return [(_mid(slews[i], slews[i + 1]), _mid(loads[j], loads[j + 1])) for i, j in sorted(cells)]


def _round(value):
    # Five significant digits, so the value that ngspice echoes is the value that was asked for
    return float(f"{value:.5g}")


def unseen_points(slews, loads, name, count=UNSEEN_PER_ARC, seed=UNSEEN_SEED):
    """Points off the grid and away from interval middles in both axes, drawn with a fixed seed.

    The first point lies in the last interval of both axes; the grid study never sees any of them.
    """
    if len(slews) < 2 or len(loads) < 2:
        raise PointError(f"{name}: a grid needs two points on each axis")
    rng = np.random.default_rng([seed, zlib.crc32(name.encode())])

    def place(axis, interval):
        low, high = UNSEEN_SHARES[rng.integers(2)]
        share = rng.uniform(low, high)
        return _round(axis[interval] + share * (axis[interval + 1] - axis[interval]))

    points = []
    for n in range(count):
        if n == 0:
            i, j = len(slews) - 2, len(loads) - 2
        else:
            i, j = rng.integers(len(slews) - 1), rng.integers(len(loads) - 1)
        points.append((place(slews, i), place(loads, j)))
    return points
