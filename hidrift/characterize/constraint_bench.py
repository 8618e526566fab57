import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hidrift.characterize.cells import load_cells
from hidrift.characterize.corner import corner_models, kit_liberty, parse_corner
from hidrift.characterize.flow import CELLS_FILE
from hidrift.characterize.header import read_header, read_kit
from hidrift.characterize.measure import largest_entry
from hidrift.characterize.recorded import recorded_models, recorded_netlists
from hidrift.characterize.session import DeckTemplate
from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table
from hidrift.liberty.writer import write_csv
from hidrift.spice.results import ERROR_LINE
from hidrift.spice.run import clear_folder, run_tool

DECK = Path(__file__).resolve().parents[2] / "decks" / "constraint_bench.sp"
CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
DATA, ENABLE, OUTPUT = "D", "SLEEP_B", "Q"
LOAD_PF = 0.0005
DEGRADE_PCT = 10.0            # violation_delay_degrade_pct that both benches use
BAND_SHARE = 0.1              # settled within, and excursion under, 10% of the supply
LONG_OFFSET_PS = 1500.0       # the long setup offset beyond both full ramps
MARGIN_PS = 100.0             # far end of the setup and hold brackets beyond half of both ramps
PULSE_TOP_PS = 2000.0         # long pulse over the floor
SESSION_STEP_PS = 1.0         # the session's bisection step, which is also the bound
BENCH_STEP_PS = 0.1
MAX_STEP_SHARE = 40           # the time step is at most a fortieth of the shorter ramp
MAX_STEP_PS = 4.0
PRINT_TOLERANCE_PS = 0.01     # echo prints six digits, 0.01 ps at the widest value
PRINT_TOLERANCE_V = 1e-5
OFFSET_TOLERANCE_PS = 0.05    # measured input offset against the placed one, half the bench step
EDGES = ("rise_constraint", "fall_constraint")
KINDS = {"setup_falling": 0, "hold_falling": 1, "min_pulse_width": 2}
COLUMNS = ["table", "edge", "point", "library_ns", "bench_ns", "difference_ps", "bound_ps", "passed",
           "swapped_difference_ps", "swap_caught", "note"]


class ConstraintBenchError(RuntimeError):
    pass


# COMPARE RULE

def difference_ps(library_ns, bench_ns):
    """bench - library in ps, rounded to 1e-6 ps so that 1 ps written as ns text compares as 1 ps."""
    if not (math.isfinite(library_ns) and math.isfinite(bench_ns)):
        raise ConstraintBenchError(f"library {library_ns} ns and bench {bench_ns} ns must both be finite")
    return round((bench_ns - library_ns) * 1e3, 6)


def within_step(library_ns, bench_ns, step_ps=SESSION_STEP_PS):
    return abs(difference_ps(library_ns, bench_ns)) <= step_ps


# LIBRARY

@dataclass
class LibraryConstraints:
    source: str
    setup: dict                   # rise_constraint and fall_constraint tables
    hold: dict
    pulse: Table


def _timing(pin_group, timing_type, where):
    found = [timing for timing in pin_group.groups("timing")
             if timing.attribute("timing_type") is not None and timing.value("timing_type") == timing_type]
    if len(found) != 1:
        raise ConstraintBenchError(f"{where}: {len(found)} timing groups of type {timing_type}, not one")
    timing = found[0]
    related = timing.attribute("related_pin")
    if related is None or related.text != ENABLE:
        shown = None if related is None else related.text
        raise ConstraintBenchError(f"{where}: {timing_type} has related_pin {shown}, not {ENABLE}")
    degrade = timing.attribute("violation_delay_degrade_pct")
    if degrade is None:
        raise ConstraintBenchError(f"{where}: {timing_type} has no violation_delay_degrade_pct")
    try:
        degrade_value = float(degrade.text)
    except ValueError:
        raise ConstraintBenchError(f"{where}: {timing_type} violation_delay_degrade_pct "
                                   f"{degrade.text!r} is not a number") from None
    if degrade_value != DEGRADE_PCT:
        raise ConstraintBenchError(f"{where}: {timing_type} violation_delay_degrade_pct is {degrade_value:g}, "
                                   f"the bench measures at {DEGRADE_PCT:g}")
    return timing


def _table(timing, edge, library, where, dimensions):
    groups = timing.groups(edge)
    if len(groups) != 1:
        raise ConstraintBenchError(f"{where}: {len(groups)} {edge} groups, not one")
    try:
        table = Table.from_group(groups[0], library)
    except ValueError as error:
        raise ConstraintBenchError(f"{where}: {error}") from None
    if table.values.ndim != dimensions:
        raise ConstraintBenchError(f"{where}: {edge} has {table.values.ndim} axes, not {dimensions}")
    return table


def read_constraints(library, source, cell=CELL):
    """setup_falling and hold_falling of D on SLEEP_B and the min_pulse_width of SLEEP_B from a parsed library."""
    try:
        cell_group = library.group("cell", cell)
        data_pin = cell_group.group("pin", DATA)
        enable_pin = cell_group.group("pin", ENABLE)
    except KeyError as error:
        raise ConstraintBenchError(f"{source}: {error.args[0]}") from None

    found = {}
    for timing_type in ("setup_falling", "hold_falling"):
        where = f"{source}: {cell} pin {DATA} {timing_type}"
        timing = _timing(data_pin, timing_type, f"{source}: {cell} pin {DATA}")
        tables = {edge: _table(timing, edge, library, where, 2) for edge in EDGES}
        rise, fall = tables["rise_constraint"], tables["fall_constraint"]
        if not (np.array_equal(rise.index_1, fall.index_1) and np.array_equal(rise.index_2, fall.index_2)):
            raise ConstraintBenchError(f"{where}: rise_constraint and fall_constraint differ in grid")
        found[timing_type] = tables

    where = f"{source}: {cell} pin {ENABLE} min_pulse_width"
    timing = _timing(enable_pin, "min_pulse_width", f"{source}: {cell} pin {ENABLE}")
    output = timing.attribute("related_output_pin")
    if output is None or output.text != OUTPUT:
        raise ConstraintBenchError(f"{where}: related_output_pin is not {OUTPUT}")
    pulse = _table(timing, "rise_constraint", library, where, 1)
    return LibraryConstraints(str(source), found["setup_falling"], found["hold_falling"], pulse)


# POINT CHOICE

def widest_gap(rise, fall):
    """Grid point (i, j) where |rise - fall| is largest; a tie keeps the first in row order."""
    gap = np.abs(np.asarray(rise.values, dtype=float) - np.asarray(fall.values, dtype=float))
    return tuple(int(k) for k in np.unravel_index(int(np.argmax(gap)), gap.shape))


def smallest_index(axis):
    return int(np.argmin(np.asarray(axis, dtype=float)))


def larger(entries):
    """The (label, value) entry of larger value; a tie keeps the first."""
    return largest_entry(entries, ConstraintBenchError, "value")


# PLAN

@dataclass(frozen=True)
class Job:
    name: str                     # ngspice name of the bisection
    table: str
    edge: str
    new: int                      # level that D moves to
    enable_slew: float            # ns, Liberty transition
    data_slew: float
    share: float                  # ramp_share of the kit header
    vhigh: float                  # V, the high rail of D and Q

    @property
    def kind(self):
        return KINDS[self.table]

    @property
    def full_enable_ps(self):
        return self.enable_slew * 1e3 / self.share

    @property
    def full_data_ps(self):
        return self.data_slew * 1e3 / self.share

    def bracket_ps(self):
        """(passing end, failing end) of the bisection, in ps."""
        ramps = self.full_enable_ps + self.full_data_ps
        if self.table == "setup_falling":
            return ramps + LONG_OFFSET_PS, -ramps / 2 - MARGIN_PS
        if self.table == "hold_falling":
            return ramps / 2 + MARGIN_PS, -(ramps + LONG_OFFSET_PS)
        return self.full_enable_ps + PULSE_TOP_PS, self.full_enable_ps

    def steps(self):
        wide, narrow = self.bracket_ps()
        return math.ceil(math.log2((wide - narrow) / BENCH_STEP_PS))

    def max_step_ps(self):
        return min(self.full_enable_ps / MAX_STEP_SHARE, self.full_data_ps / MAX_STEP_SHARE, MAX_STEP_PS)

    @property
    def old_level(self):
        return self.vhigh * (1 - self.new)

    @property
    def expected_end(self):
        # Q keeps the old level after a hold and takes the new one after a setup or a pulse
        return self.old_level if self.table == "hold_falling" else self.vhigh * self.new

    @property
    def point(self):
        if self.table == "min_pulse_width":
            return f"{ENABLE}={self.enable_slew:g}ns"
        return f"{ENABLE}={self.enable_slew:g}ns {DATA}={self.data_slew:g}ns"

    @property
    def label(self):
        return f"{self.table} {self.edge} {DATA}={self.new} at {self.point}"


@dataclass
class Plan:
    constraints: LibraryConstraints
    jobs: list
    points: dict = field(default_factory=dict)   # table -> grid indices


def plan_jobs(constraints, share, vhigh):
    jobs = []
    points = {}
    for table, tables in (("setup_falling", constraints.setup), ("hold_falling", constraints.hold)):
        rise, fall = tables["rise_constraint"], tables["fall_constraint"]
        i, j = widest_gap(rise, fall)
        points[table] = (i, j)
        short = table.split("_")[0]
        for edge, new in (("rise_constraint", 1), ("fall_constraint", 0)):
            jobs.append(Job(f"{short}_{edge.split('_')[0]}", table, edge, new,
                            float(rise.index_1[i]), float(rise.index_2[j]), share, vhigh))
    i = smallest_index(constraints.pulse.index_1)
    points["min_pulse_width"] = (i,)
    slew = float(constraints.pulse.index_1[i])
    for new in (1, 0):
        jobs.append(Job(f"pulse_d{new}", "min_pulse_width", "rise_constraint", new, slew, slew, share, vhigh))
    return Plan(constraints, jobs, points)


# DECK

def rail(cell, header):
    """High level of D, from the kit header's voltage_map of its related power pin."""
    power = cell.pg_pins[cell.pins[DATA].related_power_pin]
    if power.voltage_name not in header.voltages:
        raise ConstraintBenchError(f"{cell.name}: pg pin {power.name}: no voltage_map {power.voltage_name} "
                                   "in the kit header")
    return header.voltages[power.voltage_name]


def _seconds(ps):
    return repr(ps * 1e-12)


def render_deck(template, jobs, cell, header, corner, models, netlist):
    for key in ("input_threshold_pct", "output_threshold_pct"):
        if header.thresholds[f"{key}_rise"] != header.thresholds[f"{key}_fall"]:
            raise ConstraintBenchError(f"{header.source}: {key}_rise and {key}_fall differ, "
                                       "the bench uses one threshold of each")
    supplies = []
    for pg in cell.pg_pins.values():
        if pg.voltage_name not in header.voltages:
            raise ConstraintBenchError(f"{cell.name}: pg pin {pg.name}: no voltage_map {pg.voltage_name} "
                                       "in the kit header")
        supplies.append(f"v{pg.name.lower()} {pg.name.lower()} 0 {header.voltages[pg.voltage_name]:g}")
    vhigh = rail(cell, header)
    for job in jobs:
        if job.vhigh != vhigh:
            raise ConstraintBenchError(f"{job.label}: planned on a {job.vhigh:g} V rail, the kit header gives "
                                       f"{vhigh:g} V")

    lines = []
    for job in jobs:
        wide, narrow = job.bracket_ps()
        lines += [
            f"let kind_{job.name} = {job.kind}",
            f"let new_{job.name} = {job.new}",
            f"let full_ck_{job.name} = {_seconds(job.full_enable_ps)}",
            f"let full_d_{job.name} = {_seconds(job.full_data_ps)}",
            f"let wide_{job.name} = {_seconds(wide)}",
            f"let narrow_{job.name} = {_seconds(narrow)}",
            f"let steps_{job.name} = {job.steps()}",
        ]
    values = dict(
        cell=cell.name, corner=corner.name, models=models.include(corner.process), netlist=str(netlist),
        temp=f"{corner.temp:g}", supplies="\n".join(supplies), data=DATA.lower(), enable=ENABLE.lower(),
        output=OUTPUT.lower(), load=f"{LOAD_PF:g}", ports=" ".join(port.lower() for port in cell.ports),
        vhigh=f"{vhigh:g}", input_share=repr(header.share("input_threshold_pct_rise")),
        output_share=repr(header.share("output_threshold_pct_rise")), band_share=repr(BAND_SHARE),
        degrade_pct=f"{DEGRADE_PCT:g}", plan="\n".join(lines), jobs=" ".join(job.name for job in jobs),
    )
    try:
        return DeckTemplate(template).substitute(**values)
    except KeyError as error:
        raise ConstraintBenchError(f"the deck names placeholder {error} that the bench does not fill") from None


# LOG

RECORDS = {                       # record -> number of fields after the job name
    "STEP": 1, "TRIAL": 6, "DELAY": 3, "EXCURSION": 5, "RESULT": 1, "UNBRACKETED": 1,
}
RECORD_LINE = re.compile(r"^(STEP|TRIAL|DELAY|EXCURSION|RESULT|UNBRACKETED)\b(.*)$")
DONE_LINE = "BENCH DONE"


@dataclass
class Trial:
    index: int
    value_ps: float
    offset_error_ps: float
    q_end: float
    end_margin: float
    passed: bool
    delay_ps: float | None = None
    degrade_margin_ps: float | None = None
    q_high: float | None = None
    q_low: float | None = None
    excursion: float | None = None
    excursion_margin: float | None = None


@dataclass
class Bisection:
    job: Job
    trials: list
    value_ps: float               # the passing end of the last bracket
    reference_ps: float | None    # the delay at the wide end, setup and pulse only


def _fields(words, count, where, line):
    if len(words) != count:
        raise ConstraintBenchError(f"{where}: {len(words)} fields where {count} belong: {line!r}")
    numbers = []
    for word in words:
        try:
            number = float(word)
        except ValueError:
            raise ConstraintBenchError(f"{where}: {word!r} is not a number: {line!r}") from None
        if not math.isfinite(number):
            raise ConstraintBenchError(f"{where}: {word!r} is not finite: {line!r}")
        numbers.append(number)
    return numbers


def _index(number, where, line):
    if number != int(number) or number < 0:
        raise ConstraintBenchError(f"{where}: trial number {number:g} is not a count: {line!r}")
    return int(number)


def read_log(text, jobs, source):
    """Records of every bisection in a bench log; an ngspice error line, a garbled or repeated record,
    a missing trial or a log that stops early fails."""
    names = {job.name: job for job in jobs}
    problems = []
    trials = {name: {} for name in names}
    extras = {name: {} for name in names}
    results = {}
    steps = {}
    unbracketed = set()
    transients = 0
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        where = f"{source}:{number}"
        if ERROR_LINE.search(stripped):
            problems.append(f"{where}: ngspice: {stripped}")
            continue
        if stripped.startswith("No. of Data Rows"):
            transients += 1
            continue
        if stripped == DONE_LINE:
            if done:
                problems.append(f"{where}: the end mark is given twice")
            done = True
            continue
        match = RECORD_LINE.match(stripped)
        if not match:
            continue
        record = match.group(1)
        words = match.group(2).split()
        if not words or words[0] not in names:
            problems.append(f"{where}: {record} of no planned bisection: {stripped!r}")
            continue
        name = words[0]
        try:
            numbers = _fields(words[1:], RECORDS[record], where, stripped)
            if record == "RESULT":
                if name in results:
                    raise ConstraintBenchError(f"{where}: a second result of {name}")
                results[name] = numbers[0]
            elif record == "STEP":
                if name in steps:
                    raise ConstraintBenchError(f"{where}: a second time step of {name}")
                steps[name] = numbers[0]
            elif record == "UNBRACKETED":
                unbracketed.add(name)
            else:
                index = _index(numbers[0], where, stripped)
                store = trials[name] if record == "TRIAL" else extras[name].setdefault(record, {})
                if index in store:
                    raise ConstraintBenchError(f"{where}: {record} {index} of {name} is given twice")
                store[index] = numbers[1:]
        except ConstraintBenchError as error:
            problems.append(str(error))
    if not done:
        problems.append(f"{source}: the bench did not reach its end mark")
    if problems:
        raise ConstraintBenchError(f"{source}: {len(problems)} problems:\n  " + "\n  ".join(problems[:40]))

    if unbracketed:
        told = [f"{names[name].label}: {_bracket_story(names[name], trials[name])}"
                for name in names if name in unbracketed]
        raise ConstraintBenchError(f"{source}: the bracket does not hold:\n  " + "\n  ".join(told))
    bisections = {}
    total = 0
    for name, job in names.items():
        bisection = _bisection(job, trials[name], extras[name], results.get(name), steps.get(name), source)
        bisections[name] = bisection
        total += len(bisection.trials)
    if transients != total:
        raise ConstraintBenchError(f"{source}: {transients} transients for {total} trials")
    return bisections


def _bracket_story(job, trials):
    wide, narrow = job.bracket_ps()
    told = []
    for index, end, value in ((0, "wide", wide), (1, "far", narrow)):
        if index in trials:
            passed = "passes" if trials[index][4] else "fails"
            told.append(f"the {end} end {value:.2f} ps {passed}")
    return ", ".join(told) or "no trial"


def excursion_of(old, high, low):
    """Largest distance of Q from its old level."""
    return max(high - old, old - low)


def _near(printed, expected, tolerance):
    # echo prints six significant digits
    return abs(printed - expected) <= tolerance + 5e-6 * abs(expected)


def _bisection(job, records, extras, result, step, source):
    where = f"{source}: {job.label}"
    if step is None:
        raise ConstraintBenchError(f"{where}: no STEP record")
    if not _near(step, job.max_step_ps(), 0.0):
        raise ConstraintBenchError(f"{where}: time step {step:g} ps, the plan wants {job.max_step_ps():.6g} ps")
    delays = extras.get("DELAY", {})
    excursions = extras.get("EXCURSION", {})
    count = len(records)
    if sorted(records) != list(range(count)) or count < 2:
        raise ConstraintBenchError(f"{where}: trials {sorted(records)} are not 0 to {max(count - 1, 1)}")
    wants_delay = job.table != "hold_falling"
    wants_excursion = job.table != "setup_falling"
    for name, extra, wanted in (("DELAY", delays, wants_delay), ("EXCURSION", excursions, wants_excursion)):
        stray = sorted(set(extra) - set(records)) if wanted else sorted(extra)
        if stray:
            raise ConstraintBenchError(f"{where}: {name} records {stray} belong to no trial")

    trials = []
    reference = None
    for index in range(count):
        value, offset_error, q_end, end_margin, flag = records[index]
        if flag not in (0.0, 1.0):
            raise ConstraintBenchError(f"{where}: trial {index}: pass flag {flag:g} is not 0 or 1")
        trial = Trial(index, value, offset_error, q_end, end_margin, flag == 1.0)
        band = BAND_SHARE * job.vhigh
        if not _near(end_margin, abs(q_end - job.expected_end) - band, PRINT_TOLERANCE_V):
            raise ConstraintBenchError(f"{where}: trial {index}: end margin {end_margin:g} V is not the distance "
                                       f"of Q ({q_end:g} V) from {job.expected_end:g} V less {band:g} V")
        if abs(offset_error) > OFFSET_TOLERANCE_PS:
            raise ConstraintBenchError(f"{where}: trial {index}: the measured inputs stand {offset_error:g} ps "
                                       f"from the offset placed, so a ramp is not where the plan put it")
        if wants_excursion:
            if index not in excursions:
                raise ConstraintBenchError(f"{where}: trial {index} has no EXCURSION record")
            trial.q_high, trial.q_low, trial.excursion, trial.excursion_margin = excursions[index]
            expected = excursion_of(job.old_level, trial.q_high, trial.q_low)
            if not (_near(trial.excursion, expected, PRINT_TOLERANCE_V)
                    and _near(trial.excursion_margin, expected - band, PRINT_TOLERANCE_V)):
                raise ConstraintBenchError(f"{where}: trial {index}: excursion {trial.excursion:g} V and margin "
                                           f"{trial.excursion_margin:g} V do not follow from Q between "
                                           f"{trial.q_low:g} and {trial.q_high:g} V")
        if wants_delay and index in delays:
            trial.delay_ps, trial.degrade_margin_ps = delays[index]
            if index == 0:
                reference = trial.delay_ps
                if reference <= 0:
                    raise ConstraintBenchError(f"{where}: the reference delay {reference:g} ps is not positive, "
                                               "so the degrade rule has no meaning")
            expected = trial.delay_ps - (1 + DEGRADE_PCT / 100) * reference
            if not _near(trial.degrade_margin_ps, expected, PRINT_TOLERANCE_PS):
                raise ConstraintBenchError(f"{where}: trial {index}: degrade margin {trial.degrade_margin_ps:g} ps "
                                           f"is not delay less {1 + DEGRADE_PCT / 100:g} times the reference "
                                           f"({expected:g} ps)")
        if job.table == "min_pulse_width" and trial.excursion_margin >= 0:
            raise ConstraintBenchError(f"{where}: trial {index}: Q moved by {trial.excursion:g} V before the "
                                       "pulse, so the latch did not hold the old value")
        if trial_passes(job, trial) != trial.passed:
            raise ConstraintBenchError(f"{where}: trial {index}: the deck's verdict {trial.passed} does not "
                                       "follow from its own margins")
        trials.append(trial)

    value = _replay(job, trials, where)
    if result is None:
        raise ConstraintBenchError(f"{where}: no RESULT record")
    if not _near(result, value, PRINT_TOLERANCE_PS):
        raise ConstraintBenchError(f"{where}: RESULT {result:g} ps, the trials give {value:g} ps")
    return Bisection(job, trials, value, reference)


def trial_passes(job, trial):
    if job.table == "hold_falling":
        return trial.excursion_margin < 0
    if trial.delay_ps is None:
        return False
    return trial.end_margin <= 0 and trial.degrade_margin_ps <= 0


def _replay(job, trials, where):
    """Run the bisection again on the deck's verdicts and check each trial's value against it."""
    pass_at, fail_at = job.bracket_ps()
    steps = job.steps()
    for trial in trials:
        if trial.index == 0:
            expected = pass_at
        elif trial.index == 1:
            expected = fail_at
        else:
            expected = (pass_at + fail_at) / 2
        if not _near(trial.value_ps, expected, PRINT_TOLERANCE_PS):
            raise ConstraintBenchError(f"{where}: trial {trial.index} ran at {trial.value_ps:g} ps, "
                                       f"the bisection puts it at {expected:.4f} ps")
        if trial.index == 0 and not trial.passed:
            raise ConstraintBenchError(f"{where}: the wide end {pass_at:.2f} ps fails")
        if trial.index == 1 and trial.passed:
            if job.table != "min_pulse_width":
                raise ConstraintBenchError(f"{where}: the far end {fail_at:.2f} ps passes")
            pass_at = fail_at
        if trial.index > 1:
            if trial.passed:
                pass_at = expected
            else:
                fail_at = expected
    floor_passed = job.table == "min_pulse_width" and trials[1].passed
    wanted = 2 if floor_passed else steps + 2
    if len(trials) != wanted:
        raise ConstraintBenchError(f"{where}: {len(trials)} trials where the bisection takes {wanted}")
    if not floor_passed and pass_at - fail_at > BENCH_STEP_PS + 1e-9:
        raise ConstraintBenchError(f"{where}: the last bracket is {pass_at - fail_at:g} ps wide")
    return pass_at


# RUN

def run_deck(text, folder):
    folder = clear_folder(folder)
    deck = folder / "constraint_bench.sp"
    deck.write_text(text)
    log_path = folder / "constraint_bench.out"
    log_text = run_tool(["ngspice", "-b", deck.name], folder, log_path, ConstraintBenchError)
    return log_text, log_path


# JUDGEMENT

def judge(plan, bisections):
    rows = []
    constraints = plan.constraints
    for table, tables in (("setup_falling", constraints.setup), ("hold_falling", constraints.hold)):
        i, j = plan.points[table]
        bench = {job.edge: bisections[job.name] for job in plan.jobs if job.table == table}
        for edge, other in (EDGES, EDGES[::-1]):
            library = float(tables[edge].values[i, j])
            swapped = float(tables[other].values[i, j])
            rows.append(_row(table, edge, bench[edge], library, swapped))
    pulses = {f"D={job.new}": bisections[job.name] for job in plan.jobs if job.table == "min_pulse_width"}
    kept, _ = larger([(label, bisection.value_ps) for label, bisection in pulses.items()])
    library = float(constraints.pulse.values[plan.points["min_pulse_width"][0]])
    row = _row("min_pulse_width", "rise_constraint", pulses[kept], library, None)
    shown = ", ".join(f"{label} {bisection.value_ps / 1e3:.6f} ns" for label, bisection in pulses.items())
    row["note"] = f"larger of {shown}"
    rows.append(row)
    return rows


def _row(table, edge, bisection, library_ns, swapped_ns):
    bench_ns = bisection.value_ps / 1e3
    difference = difference_ps(library_ns, bench_ns)
    row = dict.fromkeys(COLUMNS, "")
    row.update(table=table, edge=edge, point=bisection.job.point, library_ns=f"{library_ns:.6g}",
               bench_ns=f"{bench_ns:.6f}", difference_ps=f"{difference:.3f}", bound_ps=f"{SESSION_STEP_PS:g}",
               passed=within_step(library_ns, bench_ns))
    if swapped_ns is not None:
        swapped = difference_ps(swapped_ns, bench_ns)
        row.update(swapped_difference_ps=f"{swapped:.3f}", swap_caught=abs(swapped) > SESSION_STEP_PS)
    return row


def _line(row):
    status = "pass" if row["passed"] else "FAIL"
    text = (f"{status} {row['table']} {row['edge']} at {row['point']}: library {row['library_ns']} ns, "
            f"bench {row['bench_ns']} ns, difference {row['difference_ps']} ps, bound {row['bound_ps']} ps")
    if row["swapped_difference_ps"]:
        caught = "caught" if row["swap_caught"] else "NOT caught"
        text += f"; a swapped edge would differ by {row['swapped_difference_ps']} ps ({caught})"
    if row["note"]:
        text += f"; {row['note']}"
    return text


def write_report(rows, path):
    write_csv(path, COLUMNS, rows)


# CHECK

def run_constraint_bench(library, corner, out, session, deck=DECK, print_line=print):
    """setup, hold and pulse width of the isolation latch in a written library against this bench's own
    bisections on the netlist that the session recorded; 1 when any value misses the session's step."""
    corner = parse_corner(corner)
    parsed = parse_file(library)
    library_header = read_header(parsed, library)
    if (abs(library_header.temperature - corner.temp) > 1e-9
            or abs(library_header.voltage - corner.vdd) > 1e-9):
        raise ConstraintBenchError(f"{library}: nominal {library_header.voltage:g} V and "
                                   f"{library_header.temperature:g} C are not corner {corner.name}")
    constraints = read_constraints(parsed, library)
    header, _ = read_kit(kit_liberty(corner.name), [CELL])
    cell = load_cells(CELLS_FILE)[CELL]
    plan = plan_jobs(constraints, header.ramp_share, rail(cell, header))

    netlist = recorded_netlists(session, [CELL])[CELL].resolve()
    models = corner_models(corner)
    recorded_models(session, models)
    text = render_deck(Path(deck).read_text(), plan.jobs, cell, header, corner, models, netlist)
    log_text, log_path = run_deck(text, out)
    bisections = read_log(log_text, plan.jobs, str(log_path))

    rows = judge(plan, bisections)
    report = Path(out) / "report.csv"
    write_report(rows, report)
    for row in rows:
        print_line(_line(row))
    failed = [row for row in rows if not row["passed"]]
    print_line(f"constraints: {len(rows)} values, {len(failed)} failed; bench step {BENCH_STEP_PS:g} ps, "
               f"bound {SESSION_STEP_PS:g} ps, report {report}")
    return 1 if failed else 0
