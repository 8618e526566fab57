import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.linalg.lapack import dgttrf, dgttrs

START_TIME = 1e-6  # the solver's first step starts here, with no hydrogen in the oxide
STEP_SHARE = 0.01  # each time step is this share of the time at its start
PHASE_STEPS = 10  # and no longer than its phase over PHASE_STEPS
INTERFACE_STEP = 0.02
CHECK_LENGTH = 40.0  # the oxide of the model check
GROWTH = 1.02  # ratio of neighbouring intervals of the graded mesh
REACH = 6.0  # the graded mesh reaches REACH * sqrt(t_end)

PHASE_KINDS = ("stress", "recovery")


class HistoryError(ValueError):
    pass


class SolverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Phase:
    kind: str
    length: float


@dataclass
class Solution:
    mesh: np.ndarray
    times: np.ndarray  # step ends, START_TIME first
    boundary: np.ndarray  # u(0) over each step, ending at the time of the same index
    nit: np.ndarray
    phase_ends: list  # index into times of each phase's end

    def nit_at_phase_ends(self):
        return self.nit[self.phase_ends]


def uniform_mesh(length=CHECK_LENGTH, step=INTERFACE_STEP):
    count = round(length / step)
    if count < 2 or not math.isclose(count * step, length, rel_tol=1e-12):
        raise ValueError(f"an oxide of {length} does not hold a whole number of steps of {step}")
    return np.linspace(0.0, length, count + 1)


def graded_mesh(t_end, step=INTERFACE_STEP, growth=GROWTH, reach=REACH, stretch=1.0):
    """Intervals from step at the interface, each growth times the last, out to at least
    stretch * reach * sqrt(t_end). A larger stretch extends the same nodes further."""
    if not (t_end > 0 and math.isfinite(t_end)):
        raise ValueError(f"the end time {t_end!r} is not a positive number")
    length = stretch * reach * math.sqrt(t_end)
    nodes = [0.0]
    interval = step
    while nodes[-1] < length:
        nodes.append(nodes[-1] + interval)
        interval *= growth
    return np.array(nodes)


def history(phases):
    """The phases as Phase records, refused whole if any is not (kind, length) with a known kind and a
    positive finite length."""
    checked = []
    for number, phase in enumerate(phases, start=1):
        try:
            kind, length = phase
        except (TypeError, ValueError):
            raise HistoryError(f"phase {number} is {phase!r}, not (kind, length)") from None
        if kind not in PHASE_KINDS:
            raise HistoryError(f"phase {number} has the kind {kind!r}; the kinds are {', '.join(PHASE_KINDS)}")
        if isinstance(length, bool) or not isinstance(length, numbers.Real):
            raise HistoryError(f"phase {number} has the length {length!r}, which is not a number")
        if not (math.isfinite(length) and length > 0):
            raise HistoryError(f"phase {number} has the length {length!r}; a phase lasts a positive finite time")
        checked.append(Phase(kind, float(length)))
    if not checked:
        raise HistoryError("the history holds no phase")
    if checked[0].length <= START_TIME:
        raise HistoryError(f"the first phase ends at {checked[0].length!r}, not after the solver's start at "
                           f"{START_TIME}")
    return checked


def periodic(duty, cycles, period=1.0):
    """Stress for duty * period, then recovery for the rest, cycles times."""
    if isinstance(duty, bool) or not isinstance(duty, numbers.Real) or not 0 < duty < 1:
        raise HistoryError(f"a periodic history needs a duty inside (0, 1), not {duty!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise HistoryError(f"a periodic history needs a whole number of cycles of at least 1, not {cycles!r}")
    return [("stress", duty * period), ("recovery", (1 - duty) * period)] * cycles


def _solved(result, step):
    solution, info = result
    if info != 0:
        raise SolverError(f"the diffusion step of {step} could not be solved (LAPACK info {info})")
    return solution


def solve(phases, mesh=None, k=1.0):
    """Backward Euler solve of the diffusion-limited atomic R-D equations with D = 1. In stress
    u(0) * Nit = k, with Nit the trapezoid integral of u; in recovery u(0) = 0; u = 0 at the far end."""
    phases = history(phases)
    mesh = uniform_mesh() if mesh is None else np.asarray(mesh, dtype=float)
    if (mesh.ndim != 1 or len(mesh) < 3 or mesh[0] != 0 or not np.all(np.isfinite(mesh))
            or not np.all(np.diff(mesh) > 0)):
        raise SolverError("the mesh must start at 0 and rise through finite nodes, with at least one inner node")
    if not (math.isfinite(k) and k > 0):
        raise SolverError(f"the reaction constant K is {k!r}, not a positive number")
    intervals = np.diff(mesh)

    # LUMPED FINITE VOLUMES
    left, right = intervals[:-1], intervals[1:]
    weight = (left + right) / 2  # trapezoid weight of each inner node
    lower = 1 / (weight * left)
    upper = 1 / (weight * right)
    edge_weight = intervals[0] / 2
    systems = {}  # factors of the last step sizes; a periodic history repeats two of them

    def system(step):
        if step not in systems:
            if len(systems) > 3:
                systems.clear()
            *factors, info = dgttrf(-step * lower[1:], 1 + step * (lower + upper), -step * upper[:-1])
            if info != 0:
                raise SolverError(f"the diffusion step of {step} is singular (LAPACK info {info})")
            unit = np.zeros(len(weight))
            unit[0] = step * lower[0]
            pulled = _solved(dgttrs(*factors, unit), step)
            systems[step] = factors, pulled, weight @ pulled + edge_weight
        return systems[step]

    u = np.zeros(len(weight))
    t = START_TIME
    times, boundary, nit, phase_ends = [t], [0.0], [0.0], []
    lengths = [phase.length for phase in phases]
    for number, phase in enumerate(phases):
        end = math.fsum(lengths[:number + 1])
        stressed = phase.kind == "stress"
        while t < end:
            step = min(STEP_SHARE * t, phase.length / PHASE_STEPS)
            landing = t + step >= end * (1 - 1e-12)
            if landing:
                step = end - t

            # u = free + u(0) * pulled, and u(0) * Nit = k is a quadratic in u(0)
            factors, pulled, gain = system(step)
            free = _solved(dgttrs(*factors, u), step)
            if stressed:
                held = weight @ free
                surface = 2 * k / (held + math.sqrt(held * held + 4 * gain * k))
                u = free + surface * pulled
            else:
                surface = 0.0
                u = free

            t = end if landing else t + step
            times.append(t)
            boundary.append(surface)
            nit.append(weight @ u + edge_weight * surface)
        phase_ends.append(len(times) - 1)
    return Solution(mesh, np.array(times), np.array(boundary), np.array(nit), phase_ends)


def stress_ratio(duty):
    """r(S) = sqrt(S), the shift under a duty S over many cycles against DC stress."""
    if isinstance(duty, bool) or not isinstance(duty, numbers.Real) or not 0 <= duty <= 1:
        raise ValueError(f"a stress duty lies in [0, 1], not {duty!r}")
    return math.sqrt(duty)
