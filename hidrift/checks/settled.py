import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from hidrift.characterize.cells import CellError, check_ports, load_cells
from hidrift.characterize.corner import CornerError, corner_models, parse_corner
from hidrift.characterize.flow import CELLS_FILE, cell_netlists
from hidrift.characterize.header import HeaderError, one_ramp_share, pg_voltage, rails, read_header
from hidrift.characterize.logic import ExpressionError, side_states
from hidrift.characterize.session import render, spice_name
from hidrift.liberty.parser import LibertyError, parse_file
from hidrift.liberty.tables import Table, interpolate
from hidrift.liberty.writer import write_csv
from hidrift.spice.models import ModelsError
from hidrift.spice.results import ERROR_LINE
from hidrift.spice.run import clear_folder, run_tool

SETTLED_LIMIT = 0.01      # table against the direct run, relative to the direct run
LEVEL_SHARE = 0.02        # output start and end levels from their rails, as a share of the swing
KINDS = ("cell_rise", "cell_fall")
START_NS = 0.1            # input held at its start level before the ramp
WAIT_NS = 2.0
RESISTANCE_KOHM = 25.0    # times the load in pF, further wait in ns
STEP_NS = 0.001           # maximum time step
RESULT = "SETTLED"
QUANTITIES = ("t_input", "t_output", "t_slew_lower", "t_slew_upper", "v_start", "v_end")
REPORT_COLUMNS = ("cell", "arc", "kind", "slew_ns", "load_pf", "table_ps", "ngspice_ps", "error_pct", "verdict")


class SettledError(RuntimeError):
    pass


class Point(NamedTuple):
    cell: str
    related_pin: str
    pin: str
    kind: str
    slew_ns: float
    load_pf: float

    @property
    def label(self):
        return (f"{self.cell} {self.related_pin}->{self.pin} {self.kind} slew {self.slew_ns:g} ns "
                f"load {self.load_pf:g} pF")

    @property
    def folder_name(self):
        return f"{self.cell}_{self.related_pin}_{self.pin}_{self.kind}_{self.slew_ns:g}_{self.load_pf:g}"


@dataclass(frozen=True)
class Edge:
    input_edge: str         # rise or fall
    output_edge: str
    start: float            # output rail before the edge, V
    final: float            # output rail after it, V
    tstop_ns: float


def settled_passes(table_ns, direct_ns, limit=SETTLED_LIMIT):
    valid = math.isfinite(direct_ns) and direct_ns > 0 and math.isfinite(table_ns)
    return valid and abs(table_ns - direct_ns) <= limit * direct_ns


# POINTS

def checked_point(fields, shown=None):
    """A point from six fields (cell, related_pin, pin, kind, slew_ns, load_pf), refused when garbled."""
    shown = shown or repr(tuple(fields))
    if len(fields) != 6 or not all(isinstance(field, str) and field.strip() for field in fields[:4]):
        raise SettledError(f"point {shown} is not CELL:RELATED:PIN:KIND:SLEW:LOAD")
    cell, related_pin, pin, kind = (field.strip() for field in fields[:4])
    if kind not in KINDS:
        raise SettledError(f"point {shown}: kind {kind!r} is not one of {', '.join(KINDS)}")
    numbers = [_number(value) for value in fields[4:]]
    for name, value, number in zip(("slew", "load"), fields[4:], numbers):
        if not number > 0:
            raise SettledError(f"point {shown}: {name} {value!r} is not a positive number")
    return Point(cell, related_pin, pin, kind, *numbers)


def _number(text):
    try:
        number = float(text)
    except (TypeError, ValueError):
        return math.nan
    return number if math.isfinite(number) else math.nan


def parse_point(text):
    """A point from its command-line form CELL:RELATED:PIN:KIND:SLEW:LOAD (ns and pF)."""
    return checked_point(text.split(":"), repr(text))


# LIBRARY

def library_arc(library, point):
    """The timing_sense of the point's arc in the library and its table of the point's kind."""
    try:
        pin_group = library.group("cell", point.cell).group("pin", point.pin)
    except KeyError as error:
        raise SettledError(f"{point.label}: {error.args[0]}") from None
    found = [(timing, table) for timing in pin_group.groups("timing")
             if timing.attribute("related_pin") is not None and timing.value("related_pin") == point.related_pin
             for table in timing.groups(point.kind)]
    if len(found) != 1:
        raise SettledError(f"{point.label}: {len(found)} {point.kind} tables in the library, not one")
    timing, group = found[0]
    sense = timing.value("timing_sense") if timing.attribute("timing_sense") is not None else None
    try:
        return sense, Table.from_group(group, library)
    except ValueError as error:
        raise SettledError(f"{point.label}: {error}") from None


def edges(kind, sense, label):
    """Input and output edge of a delay table of an arc of the given timing_sense."""
    output = "rise" if kind == "cell_rise" else "fall"
    if sense == "positive_unate":
        return output, output
    if sense == "negative_unate":
        return ("fall" if output == "rise" else "rise"), output
    raise SettledError(f"{label}: timing_sense {sense!r}; only positive_unate and negative_unate arcs are checked")


# DECK

def settled_deck(point, cell, sense, header, corner, models, netlist):
    """The deck of one point and the edge it drives."""
    label = point.label
    arcs = [arc for arc in cell.arcs if arc.related_pin == point.related_pin and arc.pin == point.pin
            and arc.timing_type == "combinational"]
    if len(arcs) != 1:
        raise SettledError(f"{label}: {len(arcs)} combinational arcs of {cell.name} in {CELLS_FILE}, not one")
    arc = arcs[0]
    if arc.timing_sense != sense:
        raise SettledError(f"{label}: timing_sense {sense!r} in the library, {arc.timing_sense!r} in {CELLS_FILE}")
    input_edge, output_edge = edges(point.kind, sense, label)
    try:
        states = side_states(cell.inputs, point.related_pin, arc.when)
        levels = {pin: rails(cell, header, pin) for pin in cell.inputs + [point.pin]}
        supplies = [f"v_{spice_name(name)} {spice_name(name)} 0 {pg_voltage(cell, header, name):.9g}"
                    for name in cell.pg_pins]
        ramp_ns = point.slew_ns / one_ramp_share(header)
    except (ExpressionError, HeaderError) as error:
        raise SettledError(f"{label}: {error}") from None
    if len(states) != 1:
        raise SettledError(f"{label}: a point with {len(states)} side states is not checked yet")

    def volts(pin, share):
        bottom, top = levels[pin]
        return bottom + share * (top - bottom)

    tstop = START_NS + ramp_ns + WAIT_NS + RESISTANCE_KOHM * point.load_pf
    first, last = (volts(point.related_pin, level) for level in ((0, 1) if input_edge == "rise" else (1, 0)))
    node = spice_name(point.related_pin)
    inputs = [f"v_{node} {node} 0 pwl(0 {first:.9g} {START_NS:.9g}n {first:.9g} "
              f"{START_NS + ramp_ns:.9g}n {last:.9g})"]
    inputs += [f"v_{spice_name(pin)} {spice_name(pin)} 0 pwl(0 {volts(pin, level):.9g} {tstop + STEP_NS:.9g}n "
               f"{volts(pin, level):.9g})" for pin, level in states[0].items()]
    thresholds = {name: f"{volts(pin, header.share(f'{key}_{edge}')):.9g}" for name, pin, key, edge in (
        ("input_threshold", point.related_pin, "input_threshold_pct", input_edge),
        ("output_threshold", point.pin, "output_threshold_pct", output_edge),
        ("slew_lower", point.pin, "slew_lower_threshold_pct", output_edge),
        ("slew_upper", point.pin, "slew_upper_threshold_pct", output_edge))}
    text = render("settled_edge.sp", cell=cell.name, arc=f"{point.related_pin}->{point.pin}", kind=point.kind,
                  slew=f"{point.slew_ns:.9g}", load=f"{point.load_pf:.9g}", corner=corner.name,
                  models=models.include(corner.process), netlist=netlist, temp=f"{corner.temp:g}",
                  supplies="\n".join(supplies),
                  inputs="\n".join(inputs), output=spice_name(point.pin), input=node, input_edge=input_edge,
                  output_edge=output_edge, ports=" ".join(spice_name(port) for port in cell.ports),
                  t0=f"{START_NS:.9g}", ramp=f"{ramp_ns:.9g}", step=f"{STEP_NS:.9g}", tstop=f"{tstop:.9g}",
                  tend=f"{tstop + STEP_NS:.9g}", **thresholds)
    start, final = levels[point.pin] if output_edge == "rise" else levels[point.pin][::-1]
    return text, Edge(input_edge, output_edge, start, final, tstop)


# LOG

def read_log(log_text, label, source="settled.log"):
    """The measured quantities of one run; an error line, a failed measurement or a stray line fails the point."""
    values = {}
    named = set()
    problems = []
    for number, line in enumerate(log_text.splitlines(), start=1):
        stripped = line.strip()
        where = f"{source}:{number}"
        words = stripped.split()
        if words and words[0] == RESULT:
            named.update(words[1:2])
            if len(words) not in (2, 3) or words[1] not in QUANTITIES:
                problems.append(f"{where}: not '{RESULT} quantity value': {stripped!r}")
            elif len(words) == 2:
                problems.append(f"{where}: {words[1]}: no value (a failed measurement)")
            elif math.isnan(value := _number(words[2])):
                problems.append(f"{where}: {words[1]}: value {words[2]!r} is not a finite number")
            elif words[1] in values:
                problems.append(f"{where}: {words[1]} is given twice")
            else:
                values[words[1]] = value
            continue
        if ERROR_LINE.search(stripped):
            problems.append(f"{where}: ngspice: {stripped}")
    problems += [f"{source}: {name}: no result line" for name in QUANTITIES if name not in named]
    if problems:
        raise SettledError(f"{label}: {len(problems)} problems in the run:\n  " + "\n  ".join(problems))
    return values


def settled_delay(values, edge, label):
    """The delay in ns, once the output started and ended within LEVEL_SHARE of the swing from its rails."""
    swing = abs(edge.final - edge.start)
    for name, rail, when in (("v_start", edge.start, "before the edge"), ("v_end", edge.final, "at the end")):
        if not abs(values[name] - rail) <= LEVEL_SHARE * swing:
            raise SettledError(f"{label}: not settled, the output is at {values[name]:.4g} V {when}, more than "
                               f"{LEVEL_SHARE:.0%} of the swing from {rail:g} V (stop time {edge.tstop_ns:g} ns)")
    return (values["t_output"] - values["t_input"]) * 1e9


# CHECK

def check_settled(library_path, corner_name, points, out_folder, out=print):
    """Each point's table value against its run from the settled state: 0 when all are within the limit, else 1."""
    points = [point if isinstance(point, Point) else checked_point(tuple(point)) for point in points]
    if not points:
        raise SettledError("no points to check")
    doubled = [point for index, point in enumerate(points) if point in points[:index]]
    if doubled:
        raise SettledError(f"{doubled[0].label}: given twice")
    out_folder = Path(out_folder)
    report = out_folder / "report.csv"
    report.unlink(missing_ok=True)

    try:
        corner = parse_corner(corner_name)
        models = corner_models(corner)
        models.include(corner.process)
        cells = load_cells(CELLS_FILE)
        for point in points:
            if point.cell not in cells:
                raise SettledError(f"{point.label}: {CELLS_FILE} has no cell {point.cell}")
        check_ports({point.cell: cells[point.cell] for point in points})
        library = parse_file(library_path)
        header = read_header(library, library_path)
    except OSError as error:
        raise SettledError(f"{error.filename}: cannot read it ({error.strerror})") from None
    except (CornerError, CellError, LibertyError, HeaderError, ModelsError) as error:
        raise SettledError(str(error)) from None
    if not math.isclose(header.temperature, corner.temp, abs_tol=1e-9):
        raise SettledError(f"{library_path}: nom_temperature {header.temperature:g}, where corner {corner.name} "
                           f"is at {corner.temp:g} C")

    planned = []
    for point in points:
        cell = cells[point.cell]
        sense, table = library_arc(library, point)
        folder = (out_folder / point.folder_name).resolve()
        deck, edge = settled_deck(point, cell, sense, header, corner, models, folder / f"{cell.name}.sp")
        planned.append((point, cell, folder, deck, edge, interpolate(table, point.slew_ns, point.load_pf)))

    rows = []
    for point, cell, folder, deck, edge, table_ns in planned:
        clear_folder(folder)
        cell_netlists([cell], folder)
        (folder / "settled.sp").write_text(deck)
        try:
            output = run_tool(["ngspice", "-b", "settled.sp"], folder, folder / "settled.log", SettledError)
        except SettledError as error:
            raise SettledError(f"{point.label}: {error}") from None
        values = read_log(output, point.label, str(folder / "settled.log"))
        direct_ns = settled_delay(values, edge, point.label)
        error_pct = (table_ns - direct_ns) / direct_ns * 100 if direct_ns > 0 else math.nan
        verdict = "PASS" if settled_passes(table_ns, direct_ns) else "MISS"
        rows.append([point.cell, f"{point.related_pin}->{point.pin}", point.kind, f"{point.slew_ns:g}",
                     f"{point.load_pf:g}", f"{table_ns * 1000:.3f}", f"{direct_ns * 1000:.3f}", f"{error_pct:+.3f}",
                     verdict])

    write_csv(report, REPORT_COLUMNS, rows)
    for row in rows:
        out(f"{row[0]} {row[1]} {row[2]} slew {row[3]} ns load {row[4]} pF: table {row[5]} ps, "
            f"ngspice {row[6]} ps, error {row[7]}%, {row[8]}")
    return 1 if any(row[-1] == "MISS" for row in rows) else 0
