import math

import numpy as np
import pytest

from hidrift.aging.rd import solve

TOLERANCE = 0.01  # relative


def hydrogen_from_boundary(times, boundary, t):
    """Total hydrogen at t on a half-line with D = 1 from an interface value held over each step:
    the sum over steps of u(0) (2/sqrt(pi)) (sqrt(t - a) - sqrt(t - b))."""
    times = np.asarray(times, dtype=float)
    boundary = np.asarray(boundary, dtype=float)
    if times.ndim != 1 or boundary.shape != times.shape:
        raise ValueError(f"{times.shape} times against {boundary.shape} interface values")
    if len(times) < 2 or not np.all(np.diff(times) > 0):
        raise ValueError("the step ends must rise, with at least one step")
    if not t >= times[-1]:
        raise ValueError(f"the hydrogen is wanted at {t}, before the history ends at {times[-1]}")

    starts, ends = times[:-1], times[1:]
    kernel = 2 / math.sqrt(math.pi) * (np.sqrt(t - starts) - np.sqrt(t - ends))
    return float(boundary[1:] @ kernel)


def miss(value, reference):
    return abs(value - reference) / abs(reference)


@pytest.fixture(scope="module")
def dc():
    return solve([("stress", 10)])


@pytest.fixture(scope="module")
def stress_then_recovery():
    return solve([("stress", 1), ("recovery", 1)])


@pytest.fixture(scope="module")
def recovery_then_stress():
    return solve([("recovery", 1), ("stress", 1)])


# AGREEMENT

def test_dc_stress_matches_the_half_line_integral(dc):
    assert dc.times[-1] == 10
    second = hydrogen_from_boundary(dc.times, dc.boundary, 10)
    assert miss(second, dc.nit[-1]) < TOLERANCE, (second, dc.nit[-1])


def test_stress_then_recovery_matches_the_half_line_integral(stress_then_recovery):
    run = stress_then_recovery
    assert run.times[-1] == 2
    second = hydrogen_from_boundary(run.times, run.boundary, 2)
    assert miss(second, run.nit[-1]) < TOLERANCE, (second, run.nit[-1])


# FAULTS THE COMPARISON CATCHES

@pytest.mark.parametrize("name", ["dc", "stress_then_recovery"])
def test_a_doubled_flux_misses(name, request):
    run = request.getfixturevalue(name)
    doubled = hydrogen_from_boundary(run.times, 2 * run.boundary, run.times[-1])
    assert miss(doubled, run.nit[-1]) > TOLERANCE, (doubled, run.nit[-1])


def test_a_swapped_phase_order_misses(stress_then_recovery, recovery_then_stress):
    swapped = hydrogen_from_boundary(recovery_then_stress.times, recovery_then_stress.boundary, 2)
    assert miss(swapped, stress_then_recovery.nit[-1]) > TOLERANCE, (swapped, stress_then_recovery.nit[-1])


def test_a_kernel_at_the_wrong_time_misses(dc):
    # Cut the DC run, not the recovery: there u(0) = 0, so a history stopped at 1.9 and weighed at 2 is still right.
    last = int(np.searchsorted(dc.times, 1.9, side="right")) - 1
    times, boundary = dc.times[:last + 1], dc.boundary[:last + 1]

    right = hydrogen_from_boundary(times, boundary, times[-1])
    wrong = hydrogen_from_boundary(times, boundary, 2.0)
    assert miss(right, dc.nit[last]) < TOLERANCE, (right, dc.nit[last])
    assert miss(wrong, dc.nit[last]) > TOLERANCE, (wrong, dc.nit[last])


# GARBLED HISTORIES

@pytest.mark.parametrize("times, boundary, t", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 2.0),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 2.0),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 1.0], 2.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.5),
])
def test_garbled_history_refused(times, boundary, t):
    with pytest.raises(ValueError):
        hydrogen_from_boundary(times, boundary, t)
