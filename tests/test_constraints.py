import math

import numpy as np
import pytest

from hidrift.characterize.constraints import (STEP_NS, ConstraintCheck, ConstraintError, ConstraintPoint, Step,
                                              bracket, constraint_tables, delay_passes, hold_passes, read_steps,
                                              replay, steps_for, window_positive)

VDD = 1.8


# PASS RULES

def test_delay_within_the_degrade_passes_and_just_past_it_fails():
    assert delay_passes(0.1099, 0.1, 1, 0.0, VDD)
    assert not delay_passes(0.1101, 0.1, 1, 0.0, VDD)


def test_a_negative_reference_delay_allows_a_tenth_of_its_size():
    assert delay_passes(-0.0901, -0.1, 1, 0.0, VDD)
    assert not delay_passes(-0.0899, -0.1, 1, 0.0, VDD)


def test_delay_rule_needs_the_crossing_and_the_settled_level():
    assert not delay_passes(0.1, 0.1, 0, 0.0, VDD)
    assert delay_passes(0.1, 0.1, 1, 0.179, VDD)
    assert not delay_passes(0.1, 0.1, 1, 0.181, VDD)


def test_hold_excursion_just_under_and_just_over_a_tenth_of_vdd():
    assert hold_passes(0.179, VDD)
    assert not hold_passes(0.181, VDD)


@pytest.mark.parametrize("arguments", [
    (None, 0.1, 1, 0.0, VDD), (0.1, float("nan"), 1, 0.0, VDD), (0.1, 0.1, 2, 0.0, VDD),
    (0.1, 0.1, 1, "0.0", VDD), (0.1, 0.1, 1, -0.01, VDD), (0.1, 0.1, 1, 0.0, 0.0),
])
def test_delay_rule_refuses_missing_or_garbled_input(arguments):
    with pytest.raises(ConstraintError):
        delay_passes(*arguments)


@pytest.mark.parametrize("arguments", [(None, VDD), (float("inf"), VDD), ("0.1", VDD), (0.1, -1.8)])
def test_hold_rule_refuses_missing_or_garbled_input(arguments):
    with pytest.raises(ConstraintError):
        hold_passes(*arguments)


# SYNTHETIC CURVES

def check_of(timing_type, edge="rise", points=None):
    if points is None:
        low, high = bracket(timing_type, 0.01, 0.01, 0.6, 0.5, 0.5)
        points = [ConstraintPoint(0.01, 0.01, low, high, steps_for(low, high))]
    second = () if timing_type == "min_pulse_width" else (0.01,)
    return ConstraintCheck("c0k0", timing_type, edge, "SLEEP_B", "D", (0.01,), second, points)


def run_bisection(check, index, curve):
    """The session's search on a synthetic curve: offset -> (delay, crossed, settled, excursion)."""
    point = check.points[index]
    steps = []
    low, high = point.low, point.high
    reference = None
    for number in range(point.steps + 2):
        offset = high if number == 0 else low if number == 1 else (low + high) / 2
        delay, crossed, settled, excursion = curve(offset)
        if number == 0:
            reference = delay
        if check.timing_type == "hold_falling":
            verdict = hold_passes(excursion, VDD)
        else:
            verdict = delay_passes(delay, reference, crossed, settled, VDD)
        steps.append(Step(number, offset, delay, int(crossed), settled, excursion, int(verdict)))
        if number == 1 and verdict and check.timing_type == "min_pulse_width":
            break
        if number > 1:
            high, low = (offset, low) if verdict else (high, offset)
    return steps


def setup_curve(limit):
    # the D->Q delay grows as the data edge nears the closing edge, and capture fails below the limit
    def curve(offset):
        if offset < limit - 0.02:
            return 0.0, 0, VDD, 0.0
        delay = 0.1 * (1 + 0.1 * math.exp(-(offset - limit) / 0.01))
        return delay, 1, 0.0, VDD
    return curve


def test_setup_on_a_synthetic_curve_lands_within_a_step_of_the_degrade_limit():
    check = check_of("setup_falling")
    value = replay(check, 0, run_bisection(check, 0, setup_curve(0.05)), VDD, "synthetic")
    assert 0.05 <= value <= 0.05 + STEP_NS


def test_hold_on_a_synthetic_curve_lands_within_a_step_of_the_excursion_limit():
    check = check_of("hold_falling")

    def curve(offset):
        # the excursion falls linearly through a tenth of vdd at an offset of -0.03 ns
        excursion = min(VDD, max(0.0, 0.18 - 10 * (offset + 0.03)))
        return 0.0, 0, 0.0, excursion

    value = replay(check, 0, run_bisection(check, 0, curve), VDD, "synthetic")
    assert -0.03 <= value <= -0.03 + STEP_NS


def test_a_pulse_that_passes_at_the_shortest_width_gives_that_width():
    check = check_of("min_pulse_width")
    steps = run_bisection(check, 0, lambda width: (0.1, 1, 0.0, VDD))
    assert len(steps) == 2
    assert replay(check, 0, steps, VDD, "synthetic") == check.points[0].low


# REPLAY REFUSALS

def test_a_session_verdict_that_the_rule_disagrees_with_fails():
    check = check_of("setup_falling")
    steps = run_bisection(check, 0, setup_curve(0.05))
    steps[4].verdict = 1 - steps[4].verdict
    with pytest.raises(ConstraintError, match="judged"):
        replay(check, 0, steps, VDD, "synthetic")


def test_an_offset_that_the_bisection_did_not_ask_for_fails():
    check = check_of("setup_falling")
    steps = run_bisection(check, 0, setup_curve(0.05))
    steps[3].offset += 0.01
    with pytest.raises(ConstraintError, match="asks for"):
        replay(check, 0, steps, VDD, "synthetic")


def test_a_setup_whose_failing_end_passes_fails():
    check = check_of("setup_falling")
    with pytest.raises(ConstraintError, match="failing end"):
        replay(check, 0, run_bisection(check, 0, lambda offset: (0.1, 1, 0.0, VDD)), VDD, "synthetic")


def test_a_passing_end_that_fails_fails():
    check = check_of("hold_falling")
    with pytest.raises(ConstraintError, match="passing end"):
        replay(check, 0, run_bisection(check, 0, lambda offset: (0.0, 0, 0.0, VDD)), VDD, "synthetic")


def test_missing_and_cut_steps_fail():
    check = check_of("setup_falling")
    steps = run_bisection(check, 0, setup_curve(0.05))
    with pytest.raises(ConstraintError, match="no steps"):
        replay(check, 0, [], VDD, "synthetic")
    with pytest.raises(ConstraintError, match="the plan asks"):
        replay(check, 0, steps[:-1], VDD, "synthetic")
    with pytest.raises(ConstraintError, match="in order"):
        replay(check, 0, steps[:3] + steps[4:], VDD, "synthetic")


# LOG LINES

class Plan:
    def __init__(self, checks):
        self.key = "latch"
        self.constraints = checks


def line(step, offset_s=1.5e-9, delay_s=1e-10, crossed=1, settled=0.0, excursion=1.8, verdict=1, index=0):
    return f"CSTEP latch c0k0 {index} 0.01 0.01 {step} {offset_s:g} {delay_s:g} {crossed} {settled:g} {excursion:g} {verdict}"


def test_step_lines_are_read_in_ns():
    check = check_of("setup_falling")
    steps = read_steps("noise\n" + line(0) + "\n", [Plan([check])])
    (entry,) = steps[("latch", "c0k0", 0)]
    assert entry.offset == pytest.approx(1.5)
    assert entry.delay == pytest.approx(0.1)


@pytest.mark.parametrize("text", [
    line(0).replace(" 0.01 0.01 ", " 0.01 "),                # a field short
    line(0).replace("1e-10", "1e-1x"),                      # garbled number
    line(0).replace("c0k0", "c0k9"),                        # no such search
    line(0).replace(" 0.01 0.01 ", " 0.5 0.01 "),           # slews of another point
    line(0, index=3),                                       # no such point
    line(0).replace(" 1e-10 ", " nan "),                    # not finite
])
def test_garbled_step_lines_fail(text):
    with pytest.raises(ConstraintError):
        read_steps(text, [Plan([check_of("setup_falling")])])


# TABLES

def test_pulse_width_keeps_the_larger_data_level_in_both_orders():
    for first, second in ((0.06, 0.17), (0.17, 0.06)):
        checks, steps = [], {}
        for n, (edge, limit) in enumerate((("rise", first), ("fall", second))):
            check = check_of("min_pulse_width", edge)
            check.key = f"c0k{n}"
            check.points[0].low = 0.0167

            def curve(width, limit=limit):
                return (0.1, 1, 0.0, VDD) if width >= limit else (0.0, 0, VDD, 0.0)

            steps[("latch", check.key, 0)] = run_bisection(check, 0, curve)
            checks.append(check)
        tables = constraint_tables("latch", checks, steps, VDD, "synthetic")
        value = tables["min_pulse_width"].tables["rise_constraint"][0]
        assert 0.17 <= value <= 0.17 + STEP_NS


def tables_of(setup, hold):
    class Entry:
        def __init__(self, rise, fall):
            self.tables = {"rise_constraint": np.array(rise), "fall_constraint": np.array(fall)}
    return {"setup_falling": Entry(*setup), "hold_falling": Entry(*hold)}


def test_setup_plus_hold_must_be_positive_at_every_point():
    window_positive(tables_of(([[0.01, 0.2]], [[0.3, 0.2]]), ([[-0.009, 0.0]], [[-0.2, -0.1]])), "synthetic")
    with pytest.raises(ConstraintError, match="fall_constraint"):
        window_positive(tables_of(([[0.01, 0.2]], [[0.3, 0.2]]), ([[-0.009, 0.0]], [[-0.2, -0.2]])), "synthetic")
    with pytest.raises(ConstraintError, match="rise_constraint"):
        window_positive(tables_of(([[0.01, 0.2]], [[0.3, 0.2]]), ([[-0.01, 0.0]], [[-0.2, -0.1]])), "synthetic")


def test_setup_without_hold_fails():
    tables = tables_of(([[0.01]], [[0.3]]), ([[0.0]], [[0.0]]))
    del tables["hold_falling"]
    with pytest.raises(ConstraintError, match="pairs"):
        window_positive(tables, "synthetic")


def test_brackets_hold_the_ramps_and_the_long_offset():
    low, high = bracket("setup_falling", 0.6, 0.3, 0.6, 0.5, 0.5)
    assert (low, high) == pytest.approx((-0.85, 3.0))
    low, high = bracket("hold_falling", 0.6, 0.3, 0.6, 0.5, 0.5)
    assert (low, high) == pytest.approx((-3.0, 0.85))
    assert bracket("min_pulse_width", 0.6, 0.6, 0.6, 0.5, 0.5) == pytest.approx((1.0, 3.0))
    assert steps_for(0.0, 1.0, 0.001) == 10
    with pytest.raises(ConstraintError):
        steps_for(1.0, 1.0)
