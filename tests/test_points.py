import numpy as np
import pytest

from hidrift.characterize.points import (PointError, misses, session_midpoints, study_midpoints,
                                         unseen_points)

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518]


def test_bound_is_five_percent_above_40_ps():
    assert not misses(0.100, 0.1049)
    assert misses(0.100, 0.1051)
    assert not misses(0.100, 0.0951)
    assert misses(0.100, 0.0949)


def test_bound_is_two_ps_below_40_ps():
    assert not misses(0.010, 0.0119)
    assert misses(0.010, 0.0121)
    assert not misses(-0.010, -0.0081)
    assert misses(-0.010, -0.0079)


def test_bound_refuses_garbled_values():
    with pytest.raises(PointError):
        misses(float("inf"), 0.1)


def share_in_interval(axis, value):
    k = int(np.searchsorted(axis, value)) - 1
    return (value - axis[k]) / (axis[k + 1] - axis[k])


def test_unseen_points_stay_away_from_interval_middles():
    points = unseen_points(SLEWS, LOADS, "inverter A->Y")
    assert len(points) == 12
    for slew, load in points:
        for axis, value in ((SLEWS, slew), (LOADS, load)):
            share = share_in_interval(axis, value)
            assert 0.14 < share < 0.39 or 0.61 < share < 0.86
    assert not set(points) & set(study_midpoints(SLEWS, LOADS))


def test_first_unseen_point_is_in_the_last_interval_of_both_axes():
    slew, load = unseen_points(SLEWS, LOADS, "inverter A->Y")[0]
    assert SLEWS[-2] < slew < SLEWS[-1] and LOADS[-2] < load < LOADS[-1]


def test_unseen_points_repeat_with_the_seed_and_differ_by_arc():
    assert unseen_points(SLEWS, LOADS, "inverter A->Y") == unseen_points(SLEWS, LOADS, "inverter A->Y")
    assert unseen_points(SLEWS, LOADS, "inverter A->Y") != unseen_points(SLEWS, LOADS, "buffer A->X")


def test_unseen_points_need_a_grid():
    with pytest.raises(PointError):
        unseen_points([0.01], LOADS, "one slew")


def test_study_midpoints_cover_both_axes_and_centres():
    points = study_midpoints([0.0, 1.0, 3.0], [0.0, 2.0])
    assert (0.5, 0.0) in points and (2.0, 2.0) in points
    assert (0.0, 1.0) in points and (3.0, 1.0) in points
    assert (0.5, 1.0) in points and (2.0, 1.0) in points
    assert len(points) == 2 * 2 + 3 * 1 + 2 * 1


def test_session_midpoints_hold_the_last_row_and_column():
    points = session_midpoints([0.0, 1.0, 3.0, 7.0], [0.0, 2.0, 4.0])
    assert (5.0, 1.0) in points and (5.0, 3.0) in points and (0.5, 3.0) in points and (0.5, 1.0) in points
