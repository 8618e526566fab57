import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from hidrift.characterize import logic
from hidrift.characterize.cells import CONSTRAINT_TYPES, PULSE_TYPES, load_cells
from hidrift.characterize.corner import corner_models, kit_liberty, parse_corner
from hidrift.characterize.flow import CELLS_FILE
from hidrift.characterize.header import one_ramp_share, pg_voltage, rails, read_header, read_kit
from hidrift.characterize.measure import largest_entry
from hidrift.characterize.recorded import recorded_models, recorded_netlists
from hidrift.characterize.session import DeckTemplate
from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table
from hidrift.liberty.writer import write_csv
from hidrift.spice.results import ERROR_LINE
from hidrift.spice.run import clear_folder, run_tool

DECK = Path(__file__).resolve().parents[2] / "decks" / "pincap.sp"
FLOOR_PF = 1e-4               # 0.1 fF
SHARE = 0.05
SETTLED_SHARE = 0.02          # output within 2% of its swing of the expected rail at the end of a wait
MAX_JOBS = 2
FF_PER_PF = 1e3
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_ARCS = ("combinational", "rising_edge")
ATTRIBUTES = ("rise_capacitance", "fall_capacitance", "capacitance")
MEASURES = {                  # .meas name -> edge it belongs to
    "q_ramp_rise": "rise", "q_ramp_fall": "fall",
    "q_settled_rise": "rise", "q_settled_fall": "fall",
    "v_out_start": "rise", "v_out_rise": "rise", "v_out_fall": "fall",
}
MEASURE_LINE = re.compile(r"^([a-z_]+)\s+=\s*(\S*)(.*)$")
WINDOW = re.compile(r"^\s*from=\s*(\S+)\s+to=\s*(\S+)\s*$")
COLUMNS = ["cell", "pin", "attribute", "state", "library_ff", "bench_ff", "settled_ff", "difference_ff",
           "bound_ff", "passed", "note"]


class CapacitanceError(RuntimeError):
    pass


class BenchError(RuntimeError):
    pass


# PASS RULE

def bound(bench):
    """Allowed difference in pF: 0.1 fF or 5% of the bench value, whichever is larger."""
    return max(FLOOR_PF, SHARE * abs(bench))


def within_bound(library, bench):
    if not (math.isfinite(library) and math.isfinite(bench)):
        return False
    return abs(library - bench) <= bound(bench)


def largest(entries):
    """The entry of largest value among (state, value, settled) entries, one per side state and arc."""
    return largest_entry(entries, BenchError)


# PLAN

@dataclass(frozen=True)
class Bench:
    cell: str
    pin: str
    output: str
    state: tuple                  # (side pin, 0 or 1) in the cell's input order
    slew: float                   # ns
    load: float                   # pF
    stored: tuple | None = None   # latch output before the measured rise and before the measured fall

    @property
    def state_label(self):
        return "_".join(f"{pin}{level}" for pin, level in self.state) or "none"

    def label(self, edge):
        """Side state of one measured edge, with the stored output of a latch."""
        if self.stored is None:
            return self.state_label
        level = self.stored[0 if edge == "rise" else 1]
        return f"{self.state_label}_{self.output}{level}"


@dataclass
class PinPlan:
    cell: str
    pin: str
    library: dict = field(default_factory=dict)   # attribute -> pF, or the reason it is unusable
    benches: list = field(default_factory=list)
    problem: str | None = None


def _library_values(pin_group):
    values = {}
    for name in ATTRIBUTES:
        found = pin_group.attributes(name)
        if not found:
            values[name] = f"the library gives no {name}"
            continue
        if len(found) > 1:
            values[name] = f"the library gives {name} {len(found)} times"
            continue
        try:
            number = float(found[0].text)
        except ValueError:
            values[name] = f"the library's {name} {found[0].text!r} is not a number"
            continue
        values[name] = number if math.isfinite(number) else f"the library's {name} {number} is not finite"
    return values


def _text(group, name):
    found = group.attribute(name)
    return None if found is None else found.text


def _timing(pin_group, arc):
    found = [timing for timing in pin_group.groups("timing")
             if _text(timing, "related_pin") == arc.related_pin and _text(timing, "when") == arc.when
             and (_text(timing, "timing_type") or "combinational") == arc.timing_type]
    if len(found) != 1:
        when = f" when {arc.when}" if arc.when else ""
        raise BenchError(f"{len(found)} {arc.timing_type} timing groups of {arc.related_pin}->{arc.pin}{when} "
                         "in the library, not one")
    return found[0]


def _first_point(timing, library, where):
    slews, loads = set(), set()
    for group in timing.groups():
        if group.type in DELAY_TABLES:
            table = Table.from_group(group, library)
            if table.index_1 is None or table.index_2 is None:
                raise BenchError(f"{where}: {group.type} is not a table of slew and load")
            slews.add(float(min(table.index_1)))
            loads.add(float(min(table.index_2)))
    if not slews:
        raise BenchError(f"{where}: no delay table in the library")
    if len(slews) > 1 or len(loads) > 1:
        raise BenchError(f"{where}: the delay tables start at different points {sorted(slews)} {sorted(loads)}")
    return slews.pop(), loads.pop()


def _latch_output(cell, output, levels, latched):
    """Level of an output whose function may name the latch state, with the latch holding latched."""
    function = cell.pins[output].function
    if not function:
        raise BenchError(f"{cell.name}: output {output} has no function")
    node = logic.parse(function)
    values = dict(levels)
    if cell.latch is not None:
        if latched is None:
            raise BenchError(f"{cell.name}: the latch holds no known value")
        values.update({cell.latch.state[0]: latched, cell.latch.state[1]: 1 - latched})
    return int(logic.evaluate(node, values))


def _edge_benches(cell, arc, slew, load):
    """Benches of a latch's enable, one per level of the data input: before the rise the latch stores
    the opposite of what the rise lets through, and before the fall it holds what the rise let through."""
    latch = cell.latch
    if latch is None or arc.related_pin != latch.enable:
        raise BenchError(f"arc of type {arc.timing_type} is benched only on the enable of a latch")
    if arc.when:
        raise BenchError(f"arc of type {arc.timing_type} with a when has no bench")
    others = [pin for pin in cell.inputs if pin not in (arc.related_pin, latch.data_in)]
    if others:
        raise BenchError(f"arc of type {arc.timing_type} with further inputs {others} has no bench")
    benches = []
    for level in (1, 0):
        through = _latch_output(cell, arc.pin, {latch.data_in: level}, level)
        benches.append(Bench(cell.name, arc.related_pin, arc.pin, ((latch.data_in, level),), slew, load,
                             (1 - through, through)))
    return benches


def plan_pins(library, described, names):
    """Benches of every input pin of the named cells: one per delay arc of which the pin is the related
    pin and per side state that the arc's when allows (for a latch's enable, per data level), at the
    arc's smallest slew and load. Constraint and pulse arcs have no bench."""
    plans = []
    for name in names:
        cell = described.get(name)
        try:
            cell_group = library.group("cell", name)
        except KeyError:
            cell_group = None
        library_inputs = [] if cell_group is None else [
            pin.names[0] for pin in cell_group.groups("pin")
            if pin.attribute("direction") is not None and pin.value("direction") == "input"]
        if cell is None:
            problem = f"{name}: no description in {CELLS_FILE.name}"
            plans += [PinPlan(name, pin, problem=problem) for pin in library_inputs or ["-"]]
            continue
        if cell_group is None:
            plans += [PinPlan(name, pin, problem=f"{name}: not in the library") for pin in cell.inputs]
            continue
        for pin in library_inputs:
            if pin not in cell.inputs:
                plans.append(PinPlan(name, pin, problem=f"{name}: input {pin} of the library is not described"))

        for pin in cell.inputs:
            plan = PinPlan(name, pin)
            plans.append(plan)
            try:
                pin_group = cell_group.group("pin", pin)
            except KeyError:
                plan.problem = f"{name}: input {pin} is not in the library"
                continue
            plan.library = _library_values(pin_group)
            arcs = [arc for arc in cell.arcs
                    if arc.related_pin == pin and arc.timing_type not in CONSTRAINT_TYPES + PULSE_TYPES]
            if not arcs:
                plan.problem = f"{name}: input {pin} is the related pin of no delay arc"
                continue
            try:
                for arc in arcs:
                    where = f"{name} {arc.related_pin}->{arc.pin}"
                    if arc.timing_type not in DELAY_ARCS:
                        raise BenchError(f"{where}: arc of type {arc.timing_type} has no bench")
                    slew, load = _first_point(_timing(cell_group.group("pin", arc.pin), arc), library, where)
                    if arc.timing_type == "rising_edge":
                        found = _edge_benches(cell, arc, slew, load)
                    else:
                        found = [Bench(name, pin, arc.pin, tuple((side, state[side]) for side in cell.inputs
                                                                  if side != pin), slew, load)
                                 for state in logic.side_states(cell.inputs, pin, arc.when)]
                    plan.benches += [bench for bench in found if bench not in plan.benches]
            except (BenchError, KeyError, ValueError) as error:
                plan.problem = f"{name} pin {pin}: {error}"
    return plans


def folder_names(benches):
    """CELL_PIN_STATE for each bench; a second bench of the same pin and state (another arc's grid) is numbered."""
    names = {}
    taken = set()
    for bench in benches:
        base = f"{bench.cell}_{bench.pin}_{bench.label('rise')}"
        name = base
        number = 2
        while name in taken:
            name = f"{base}_{number}"
            number += 1
        taken.add(name)
        names[bench] = name
    return names


# DECK

def _node(name):
    return name.lower()


def _prelude(cell, bench):
    """Start level of the pin and of each side input; a stored value starts with the latch open on the
    data level that gives it."""
    start = {side: level for side, level in bench.state}
    start[bench.pin] = 0
    if bench.stored is None:
        return start
    latch = cell.latch
    if latch is None or bench.pin != latch.enable or latch.data_in not in start:
        raise BenchError(f"{cell.name} pin {bench.pin}: a stored value is set only through the enable "
                         "of a latch with its data input as a side input")
    start[bench.pin] = 1
    found = [level for level in (0, 1)
             if _latch_output(cell, bench.output, dict(start, **{latch.data_in: level}), level) == bench.stored[0]]
    if len(found) != 1:
        raise BenchError(f"{cell.name}: no single data level stores {bench.output} = {bench.stored[0]}")
    start[latch.data_in] = found[0]
    return start


def expected_outputs(cell, header, bench):
    """Output level before the measured rise, at the end of the wait after it and after the fall."""
    low, high = rails(cell, header, bench.output)
    levels = dict(bench.state)
    latched = None
    if bench.stored is not None:
        latched = _prelude(cell, bench)[cell.latch.data_in]
    after = []
    for level in (0, 1, 0):
        levels[bench.pin] = level
        if cell.latch is not None and levels.get(cell.latch.enable) == 1:
            latched = levels[cell.latch.data_in]
        after.append(high if _latch_output(cell, bench.output, levels, latched) else low)
    return tuple(after)


def render_bench(template, bench, cell, header, corner, models, netlist):
    supplies = [f"v{_node(pg.name)} {_node(pg.name)} 0 {pg_voltage(cell, header, pg.name):g}"
                for pg in cell.pg_pins.values()]
    start = _prelude(cell, bench)
    sides = []
    for side, level in bench.state:
        levels = rails(cell, header, side)
        if start[side] == level:
            sides.append(f"v{_node(side)} {_node(side)} 0 {levels[level]:g}")
        else:
            sides.append(f"v{_node(side)} {_node(side)} 0 pwl(0 {levels[start[side]]:g} {{p3}} "
                         f"{levels[start[side]]:g} {{p4}} {levels[level]:g})")
    low, high = rails(cell, header, bench.pin)
    values = dict(
        cell=cell.name, pin=bench.pin, state=bench.state_label, corner=corner.name,
        models=models.include(corner.process), netlist=str(netlist), temp=f"{corner.temp:g}",
        slew=f"{bench.slew:.10g}", ramp_share=f"{one_ramp_share(header):.10g}", load=f"{bench.load:.10g}",
        supplies="\n".join(supplies), sides="\n".join(sides) or "* none",
        low=f"{low:g}", high=f"{high:g}", start=f"{(high if start[bench.pin] else low):g}",
        pin_node=_node(bench.pin), output=_node(bench.output),
        ports=" ".join(_node(port) for port in cell.ports),
    )
    try:
        return DeckTemplate(template).substitute(**values)
    except KeyError as error:
        raise CapacitanceError(f"the deck names placeholder {error} that the bench does not fill") from None


# RUN AND READ BACK

@dataclass(frozen=True)
class BenchResult:
    rise: float                   # pF, over the ramp
    fall: float
    settled_rise: float           # pF, until the end of the wait
    settled_fall: float


def read_bench_log(text, bench, source):
    """Measured values of one bench log; an error line, or a missing, repeated or garbled value, fails."""
    places = {edge: f"{bench.cell} pin {bench.pin} state {bench.label(edge)} {edge}" for edge in ("rise", "fall")}
    problems = []
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if ERROR_LINE.search(stripped):
            problems.append(f"{source}:{number}: ngspice: {stripped}")
            continue
        match = MEASURE_LINE.match(stripped)
        if not match or match.group(1) not in MEASURES:
            continue
        name, value_text, rest = match.groups()
        edge = MEASURES[name]
        try:
            value = float(value_text)
        except ValueError:
            problems.append(f"{source}:{number}: {places[edge]}: {name} {value_text!r} is not a number")
            continue
        # An integral whose window misses the transient comes back as 0 with a window from nan
        window = WINDOW.match(rest) if name.startswith("q_") else None
        if name.startswith("q_") and not (window and all(_finite(part) for part in window.groups())):
            problems.append(f"{source}:{number}: {places[edge]}: {name} has no finite window: {rest.strip()!r}")
        elif not math.isfinite(value):
            problems.append(f"{source}:{number}: {places[edge]}: {name} {value_text!r} is not finite")
        elif name in values:
            problems.append(f"{source}:{number}: {places[edge]}: {name} is given twice")
        else:
            values[name] = value
    for name, edge in MEASURES.items():
        if name not in values and not any(f" {edge}: {name} " in problem for problem in problems):
            problems.append(f"{source}: {places[edge]}: {name}: no value")
    if problems:
        raise BenchError("; ".join(problems))
    return values


def _finite(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def bench_result(values, bench, cell, header, source):
    places = {edge: f"{bench.cell} pin {bench.pin} state {bench.label(edge)} {edge}" for edge in ("rise", "fall")}
    low, high = rails(cell, header, bench.pin)
    swing = high - low
    if swing <= 0:
        raise BenchError(f"{places['rise']}: pin swing {swing:g} V is not positive")
    out_low, out_high = rails(cell, header, bench.output)
    before, after_rise, after_fall = expected_outputs(cell, header, bench)
    for edge, name, expected, moment in (("rise", "v_out_start", before, "before the edge"),
                                         ("rise", "v_out_rise", after_rise, "at the end of the wait"),
                                         ("fall", "v_out_fall", after_fall, "at the end of the wait")):
        if abs(values[name] - expected) > SETTLED_SHARE * (out_high - out_low):
            raise BenchError(f"{source}: {places[edge]}: output {bench.output} at {values[name]:.4g} V {moment}, "
                             f"not settled at {expected:g} V")
    # The ammeter's current is positive into the pin, so a falling edge returns negative charge
    result = BenchResult(values["q_ramp_rise"] / swing * 1e12, -values["q_ramp_fall"] / swing * 1e12,
                         values["q_settled_rise"] / swing * 1e12, -values["q_settled_fall"] / swing * 1e12)
    for edge, kind, value in (("rise", "ramp", result.rise), ("fall", "ramp", result.fall),
                              ("rise", "settled", result.settled_rise), ("fall", "settled", result.settled_fall)):
        if value <= 0:
            raise BenchError(f"{source}: {places[edge]}: {kind} charge gives {value:g} pF, "
                             "not a positive capacitance")
    return result


def run_bench(text, folder):
    folder = clear_folder(folder)
    deck = folder / "pincap.sp"
    deck.write_text(text)
    log_path = folder / "pincap.log"
    log_text = run_tool(["ngspice", "-b", deck.name], folder, log_path, BenchError)
    return log_text, log_path


# JUDGEMENT

def judge(plans, results):
    """Rows of the report, three for each pin: results maps each bench to a BenchResult or a failure text."""
    rows = []
    for plan in plans:
        problem = plan.problem
        picked = {}
        if problem is None and not plan.benches:
            problem = f"{plan.cell} pin {plan.pin}: no bench"
        if problem is None:
            failures = [results.get(bench, f"{bench.cell} pin {bench.pin} state {bench.label('rise')}: no result")
                        for bench in plan.benches]
            failures = [failure for failure in failures if not isinstance(failure, BenchResult)]
            if failures:
                problem = "; ".join(failures)
        if problem is None:
            found = [(bench, results[bench]) for bench in plan.benches]
            rise = largest([(bench.label("rise"), result.rise, result.settled_rise) for bench, result in found])
            fall = largest([(bench.label("fall"), result.fall, result.settled_fall) for bench, result in found])
            mean_state = rise[0] if rise[0] == fall[0] else f"{rise[0]} and {fall[0]}"
            picked = {"rise_capacitance": rise, "fall_capacitance": fall,
                      "capacitance": (mean_state, (rise[1] + fall[1]) / 2, (rise[2] + fall[2]) / 2)}
        for attribute in ATTRIBUTES:
            row = dict.fromkeys(COLUMNS, "")
            row.update(cell=plan.cell, pin=plan.pin, attribute=attribute, passed=False)
            library = plan.library.get(attribute)
            if isinstance(library, float):
                row["library_ff"] = f"{library * FF_PER_PF:.6g}"
            if problem is not None:
                row["note"] = problem
            else:
                state, bench, settled = picked[attribute]
                row.update(state=state, bench_ff=f"{bench * FF_PER_PF:.6g}",
                           settled_ff=f"{settled * FF_PER_PF:.6g}", bound_ff=f"{bound(bench) * FF_PER_PF:.6g}")
                if isinstance(library, float):
                    row["difference_ff"] = f"{(library - bench) * FF_PER_PF:.6g}"
                    row["passed"] = within_bound(library, bench)
                else:
                    row["note"] = library or f"the library gives no {attribute}"
            rows.append(row)
    return rows


def _line(row):
    status = "pass" if row["passed"] else "FAIL"
    head = f"{status} {row['cell']} {row['pin']} {row['attribute']}"
    if not row["bench_ff"] or not row["library_ff"]:
        shown = f", bench {row['bench_ff']} fF" if row["bench_ff"] else ""
        return f"{head}: {row['note']}{shown}"
    return (f"{head}: library {float(row['library_ff']):.4f} fF, bench {float(row['bench_ff']):.4f} fF, "
            f"settled {float(row['settled_ff']):.4f} fF, difference {float(row['difference_ff']):+.4f} fF, "
            f"bound {float(row['bound_ff']):.4f} fF, state {row['state']}")


def write_report(rows, path):
    write_csv(path, COLUMNS, rows)


# CHECK

def check_capacitance(library, corner, out_dir, report, session, deck=DECK, cells=None, jobs=MAX_JOBS, out=print):
    """Every input pin's capacitance in a written library against the pincap bench, on the netlists that
    the session recorded; 1 when any pin fails."""
    if not 1 <= jobs <= MAX_JOBS:
        raise CapacitanceError(f"jobs {jobs}: at most {MAX_JOBS} ngspice processes run at a time")
    corner = parse_corner(corner)
    parsed = parse_file(library)
    library_header = read_header(parsed, library)
    if (abs(library_header.temperature - corner.temp) > 1e-9
            or abs(library_header.voltage - corner.vdd) > 1e-9):
        raise CapacitanceError(f"{library}: nominal {library_header.voltage:g} V and "
                               f"{library_header.temperature:g} C are not corner {corner.name}")
    header, _ = read_kit(kit_liberty(corner.name), [])
    share = one_ramp_share(header)
    models = corner_models(corner)
    described = load_cells(CELLS_FILE)
    names = list(cells) if cells else [group.names[0] for group in parsed.groups("cell")]
    if not names:
        raise CapacitanceError(f"{library}: no cell to check")
    template = Path(deck).read_text()

    plans = plan_pins(parsed, described, names)
    benched = {plan.cell for plan in plans if plan.benches and plan.problem is None}
    netlists = recorded_netlists(session, [name for name in names if name in benched])
    recorded_models(session, models)
    benches = [bench for plan in plans if plan.problem is None for bench in plan.benches]
    folders = folder_names(benches)
    texts = {}
    results = {}
    for bench in benches:
        try:
            texts[bench] = render_bench(template, bench, described[bench.cell], header, corner, models,
                                        netlists[bench.cell].resolve())
        except BenchError as error:
            results[bench] = str(error)

    def run(bench):
        cell = described[bench.cell]
        try:
            text, log_path = run_bench(texts[bench], Path(out_dir) / folders[bench])
            values = read_bench_log(text, bench, str(log_path))
            return bench_result(values, bench, cell, header, str(log_path))
        except BenchError as error:
            return str(error)

    queue = [bench for bench in benches if bench in texts]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for bench, result in zip(queue, pool.map(run, queue)):
            results[bench] = result

    for bench in benches:
        result = results[bench]
        if isinstance(result, BenchResult):
            out(f"bench {bench.cell} {bench.pin}: rise {result.rise * FF_PER_PF:.4f} fF in state {bench.label('rise')}, "
                f"fall {result.fall * FF_PER_PF:.4f} fF in state {bench.label('fall')}")

    rows = judge(plans, results)
    write_report(rows, report)
    for row in rows:
        out(_line(row))
    failed = [row for row in rows if not row["passed"]]
    out(f"capacitance: {len(plans)} pins, {len(rows)} values, {len(failed)} failed; ramp share {share:.4g}, "
        f"report {report}")
    return 1 if failed else 0
