import math
import re
from dataclasses import dataclass, field

import numpy as np

STEP_NS = 0.001              # bisection step of the session
DEGRADE_PCT = 10.0           # violation_delay_degrade_pct of the written constraints
SETTLE_SHARE = 0.10          # of vdd: an output settled at a rail, and the largest excursion that holds
LONG_OFFSET_NS = 1.5         # beyond both ramps, for the reference D->Q delay
LONG_PULSE_NS = 2.0          # beyond the shortest pulse, for the reference enable->Q delay
BEYOND_RAMPS_NS = 0.1        # the failing end of setup and the passing end of hold lie this far past both ramps

KINDS = {"setup_falling": 0, "hold_falling": 1, "min_pulse_width": 2}
EDGES = ("rise", "fall")     # the constrained pin's edge (setup, hold) or the new data level (pulse width)
STEP_LINE = re.compile(r"^CSTEP\s")
STEP_FIELDS = ("cell", "check", "index", "related_slew", "constrained_slew", "step", "offset", "delay", "crossed",
               "settled", "excursion", "verdict")


class ConstraintError(ValueError):
    pass


# PASS RULES

def _finite(**values):
    for name, value in values.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConstraintError(f"{name} {value!r} is not a finite number")


def delay_passes(delay, reference, crossed, settled, vdd):
    """Setup and pulse width: the output reached the new level, settled within a tenth of vdd of it,
    and its delay is within violation_delay_degrade_pct of the reference delay."""
    _finite(delay=delay, reference=reference, settled=settled, vdd=vdd)
    if crossed not in (0, 1):
        raise ConstraintError(f"crossed {crossed!r} is neither 0 nor 1")
    if vdd <= 0 or settled < 0:
        raise ConstraintError(f"vdd {vdd!r} and the settling error {settled!r} must not be negative")
    if not crossed:
        return False
    return settled < SETTLE_SHARE * vdd and delay <= reference + DEGRADE_PCT / 100 * abs(reference)


def hold_passes(excursion, vdd):
    """Hold: the output kept the old level, moving less than a tenth of vdd towards the new one."""
    _finite(excursion=excursion, vdd=vdd)
    if vdd <= 0:
        raise ConstraintError(f"vdd {vdd!r} must be positive")
    return excursion < SETTLE_SHARE * vdd


# PLAN

@dataclass
class ConstraintPoint:
    related_slew: float
    constrained_slew: float
    low: float                # ns, the failing end (the shortest pulse for a pulse width)
    high: float               # ns, the passing end
    steps: int


@dataclass
class ConstraintCheck:
    key: str
    timing_type: str
    edge: str
    related_pin: str
    pin: str
    related_slews: tuple
    constrained_slews: tuple  # empty for a pulse width
    points: list = field(default_factory=list)

    @property
    def kind(self):
        return KINDS[self.timing_type]


def _six(value):
    # Six significant digits, as the bench declares each end
    return float(f"{value:.6g}")


def bracket(timing_type, related_slew, constrained_slew, ramp_share, rise_share, fall_share):
    """Both ends of the search in ns: (failing end, passing end)."""
    clock = related_slew / ramp_share
    data = constrained_slew / ramp_share
    if timing_type == "setup_falling":
        return -(clock + data) / 2 - BEYOND_RAMPS_NS, data + clock + LONG_OFFSET_NS
    if timing_type == "hold_falling":
        return -(data + clock + LONG_OFFSET_NS), (clock + data) / 2 + BEYOND_RAMPS_NS
    if timing_type == "min_pulse_width":
        floor = clock * (2 - rise_share - fall_share)
        return floor, floor + LONG_PULSE_NS
    raise ConstraintError(f"timing_type {timing_type} is not characterised")


def steps_for(low, high, step=STEP_NS):
    if not high > low:
        raise ConstraintError(f"bracket [{low}, {high}] ns is empty")
    return max(1, math.ceil(math.log2((high - low) / step)))


def constraint_checks(cell, grids, header, prefix, step=STEP_NS):
    """Every constraint and pulse-width search of a cell, one per timing type and edge, on the given
    grids: {(related_pin, pin, timing_type): (index_1, index_2 or ())}."""
    checks = []
    rise_share = header.share("input_threshold_pct_rise")
    fall_share = header.share("input_threshold_pct_fall")
    for arc in cell.arcs:
        if arc.timing_type not in KINDS:
            if arc.timing_type not in ("combinational", "rising_edge"):
                raise ConstraintError(f"{cell.name}: {arc.timing_type} arc is not characterised yet")
            continue
        try:
            related_slews, constrained_slews = grids[(arc.related_pin, arc.pin, arc.timing_type)]
        except KeyError:
            raise ConstraintError(f"{cell.name}: no grid for {arc.timing_type} of {arc.pin} on "
                                  f"{arc.related_pin}") from None
        if arc.timing_type == "min_pulse_width":
            if constrained_slews:
                raise ConstraintError(f"{cell.name}: a min_pulse_width table has one axis")
            pairs = [(s, s) for s in related_slews]
        else:
            pairs = [(s, c) for s in related_slews for c in constrained_slews]
        for edge in EDGES:
            check = ConstraintCheck(f"{prefix}{len(checks)}", arc.timing_type, edge, arc.related_pin, arc.pin,
                                    tuple(related_slews), tuple(constrained_slews))
            for related, constrained in pairs:
                low, high = (_six(end) for end in bracket(arc.timing_type, related, constrained,
                                                          header.ramp_share, rise_share, fall_share))
                check.points.append(ConstraintPoint(related, constrained, low, high, steps_for(low, high, step)))
            checks.append(check)
    return checks


def _compose(name, values):
    # ngspice reads "values -1 -2" as one difference, so a negative value goes in parentheses
    return f"compose {name} values " + " ".join(f"({float(v):.6g})" if v < 0 else f"{float(v):.6g}" for v in values)


def constraint_plan(plan):
    """Bench lines that declare a cell's constraint searches as vectors of the const plot."""
    if not plan.constraints:
        return []
    latch = plan.cell.latch
    if latch is None:
        raise ConstraintError(f"{plan.cell.name}: constraints are characterised on latches only")
    lines = [f"set constraint_clock = {latch.enable.lower()}", f"set constraint_data = {latch.data_in.lower()}"]
    for check in plan.constraints:
        if (check.related_pin, check.pin if check.kind != 2 else latch.data_in) != (latch.enable, latch.data_in):
            raise ConstraintError(f"{plan.cell.name}: {check.timing_type} of {check.pin} on {check.related_pin} "
                                  "is not the latch's data on its enable")
        # ngspice will not index a one-element vector, so a spare entry ends each list
        points = check.points + [ConstraintPoint(0, 0, 0, 0, 0)]
        lines += [
            _compose(f"ckind_{check.key}", [check.kind]),
            _compose(f"cedge_{check.key}", [1 if check.edge == "rise" else 0]),
            _compose(f"cpoints_{check.key}", range(len(check.points))),
            _compose(f"crelated_{check.key}", [p.related_slew for p in points]),
            _compose(f"cconstrained_{check.key}", [p.constrained_slew for p in points]),
            _compose(f"clow_{check.key}", [p.low * 1e-9 for p in points]),
            _compose(f"chigh_{check.key}", [p.high * 1e-9 for p in points]),
            _compose(f"csteps_{check.key}", [p.steps for p in points]),
        ]
    return lines


# READING

@dataclass
class Step:
    step: int
    offset: float             # ns
    delay: float              # ns
    crossed: int
    settled: float            # V
    excursion: float          # V
    verdict: int


def read_steps(log_text, plans, source="session.log"):
    """The CSTEP lines of a session log: {(cell key, check key, point index): [Step, ...]}."""
    known = {(plan.key, check.key): check for plan in plans for check in plan.constraints}
    steps = {}
    problems = []
    for number, line in enumerate(log_text.splitlines(), start=1):
        if not STEP_LINE.match(line.strip()):
            continue
        words = line.split()[1:]
        where = f"{source}:{number}"
        if len(words) != len(STEP_FIELDS):
            problems.append(f"{where}: constraint line has {len(words)} fields, not {len(STEP_FIELDS)}: {line!r}")
            continue
        record = dict(zip(STEP_FIELDS, words))
        check = known.get((record["cell"], record["check"]))
        if check is None:
            problems.append(f"{where}: constraint line of no planned search: {line!r}")
            continue
        try:
            index = int(record["index"])
            numbers = {name: float(record[name]) for name in STEP_FIELDS[3:]}
        except ValueError:
            problems.append(f"{where}: constraint line with a field that is not a number: {line!r}")
            continue
        if not all(math.isfinite(value) for value in numbers.values()) or not 0 <= index < len(check.points):
            problems.append(f"{where}: constraint line out of range: {line!r}")
            continue
        point = check.points[index]
        if not (math.isclose(numbers["related_slew"], point.related_slew, rel_tol=1e-5)
                and math.isclose(numbers["constrained_slew"], point.constrained_slew, rel_tol=1e-5)):
            problems.append(f"{where}: slews do not match point {index} of {check.key}: {line!r}")
            continue
        for name in ("step", "crossed", "verdict"):
            if numbers[name] != int(numbers[name]):
                problems.append(f"{where}: {name} is not a whole number: {line!r}")
        entry = Step(int(numbers["step"]), numbers["offset"] * 1e9, numbers["delay"] * 1e9, int(numbers["crossed"]),
                     numbers["settled"], numbers["excursion"], int(numbers["verdict"]))
        steps.setdefault((record["cell"], record["check"], index), []).append(entry)
    if problems:
        raise ConstraintError(f"{source}: {len(problems)} problems in the constraint lines:\n  "
                              + "\n  ".join(problems[:40]))
    return steps


# REPLAY

def judge(check, step, reference, vdd):
    if check.kind == 1:
        return hold_passes(step.excursion, vdd)
    return delay_passes(step.delay, reference, step.crossed, step.settled, vdd)


def replay(check, index, steps, vdd, where):
    """The value of one point, from the steps that the session ran: every verdict is judged again by the
    pass rule, and every offset must be the one that the bisection asks for."""
    point = check.points[index]
    label = f"{where} {check.timing_type} {check.edge} at {point.related_slew:g}/{point.constrained_slew:g} ns"
    if not steps:
        raise ConstraintError(f"{label}: no steps")
    numbers = [step.step for step in steps]
    if numbers != list(range(len(steps))):
        raise ConstraintError(f"{label}: steps {numbers} are not 0, 1, 2, ... in order")
    reference = steps[0].delay
    low, high = point.low, point.high
    for step in steps:
        if step.step == 0:
            wanted = high
        elif step.step == 1:
            wanted = low
        else:
            wanted = (low + high) / 2
        if not math.isclose(step.offset, wanted, rel_tol=1e-5, abs_tol=1e-6):
            raise ConstraintError(f"{label}: step {step.step} ran at {step.offset:.6g} ns, "
                                  f"the bisection asks for {wanted:.6g} ns")
        verdict = judge(check, step, reference, vdd)
        if verdict != bool(step.verdict):
            raise ConstraintError(f"{label}: step {step.step} at {step.offset:.6g} ns was judged "
                                  f"{'pass' if step.verdict else 'fail'} in the session, "
                                  f"{'pass' if verdict else 'fail'} by the pass rule")
        if step.step == 0 and not verdict:
            raise ConstraintError(f"{label}: the passing end {high:g} ns fails")
        if step.step == 1 and verdict:
            if check.kind != 2:
                raise ConstraintError(f"{label}: the failing end {low:g} ns passes")
            if len(steps) != 2:
                raise ConstraintError(f"{label}: the shortest pulse passes, yet the search went on")
            return low
        if step.step > 1:
            if verdict:
                high = wanted
            else:
                low = wanted
    if len(steps) != point.steps + 2:
        raise ConstraintError(f"{label}: {len(steps)} steps, the plan asks for {point.steps + 2}")
    return high


@dataclass
class ConstraintTables:
    timing_type: str
    related_pin: str
    pin: str
    related_slews: np.ndarray
    constrained_slews: np.ndarray     # empty for a pulse width
    tables: dict = field(default_factory=dict)   # "rise_constraint" / "fall_constraint" -> array, ns


def constraint_tables(cell_key, checks, steps, vdd, where):
    """Liberty tables of every constraint of a cell from its session steps. A pulse width is the larger of
    its two data levels and is written as the rise_constraint of a high pulse."""
    expected = {(cell_key, check.key, i) for check in checks for i in range(len(check.points))}
    found = {key for key in steps if key[0] == cell_key}
    if found - expected:
        raise ConstraintError(f"{where}: steps of unplanned points {sorted(found - expected)}")
    result = {}
    for check in checks:
        values = []
        for index in range(len(check.points)):
            values.append(replay(check, index, steps.get((cell_key, check.key, index), []), vdd, where))
        entry = result.setdefault(check.timing_type, ConstraintTables(
            check.timing_type, check.related_pin, check.pin, np.array(check.related_slews),
            np.array(check.constrained_slews)))
        if check.kind == 2:
            table = np.array(values)
            if "rise_constraint" in entry.tables:
                table = np.maximum(entry.tables["rise_constraint"], table)
            entry.tables["rise_constraint"] = table
        else:
            shape = (len(check.related_slews), len(check.constrained_slews))
            entry.tables[f"{check.edge}_constraint"] = np.array(values).reshape(shape)
    window_positive(result, where)
    return result


def window_positive(result, where):
    """Setup plus hold must be positive at every point of both edges' tables."""
    if "setup_falling" not in result and "hold_falling" not in result:
        return
    if "setup_falling" not in result or "hold_falling" not in result:
        raise ConstraintError(f"{where}: setup and hold come in pairs")
    for kind in ("rise_constraint", "fall_constraint"):
        window = result["setup_falling"].tables[kind] + result["hold_falling"].tables[kind]
        if not np.all(window > 0):
            i, j = np.unravel_index(np.argmin(window), window.shape)
            raise ConstraintError(f"{where}: setup plus hold of {kind} is {window[i, j] * 1e3:.2f} ps at point "
                                  f"({i}, {j}); it must be positive")
