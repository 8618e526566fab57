import math
import re
from dataclasses import dataclass
from pathlib import Path

from hidrift.characterize import logic
from hidrift.characterize.cells import load_cells, subckt_ports
from hidrift.characterize.corner import corner_models, parse_corner
from hidrift.characterize.flow import CELLS_FILE
from hidrift.characterize.header import one_ramp_share, pg_voltage, rails, read_header
from hidrift.characterize.recorded import recorded_models, recorded_netlists
from hidrift.characterize.session import OPTIONS, DeckTemplate
from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table
from hidrift.liberty.writer import write_csv
from hidrift.spice.results import ERROR_LINE
from hidrift.spice.run import clear_folder, run_tool

ROOT = Path(__file__).resolve().parents[2]
VERILOG = ROOT / "synth" / "paths.v"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
DECK = ROOT / "decks" / "path.sp"

INPUT_PORT = "in"
OUTPUT_PORT = "out"
TRANSITION_NS = 0.05          # inside the slew grid of every arc on the paths
LOAD_PF = 0.01                # inside the load grid of every arc on the paths
BOUND_SHARE = 0.10
HOLD_NS = 2.0                 # wait after each input edge, many times the slowest path
SETTLED_SHARE = 0.02          # every net within 2% of its swing of the expected rail at the end of a wait
DIGITS = 5                    # decimals of report_checks, 0.01 ps
CAP_RESOLUTION_PF = 0.5e-5    # half the last printed digit of a report_checks capacitance

EDGES = ("rise", "fall")
SYMBOLS = {"^": "rise", "v": "fall"}
COLUMNS = ["path", "cells", "input_edge", "output_edge", "sta_ns", "spice_ns", "error_pct", "bound_pct", "passed"]
STAGE_COLUMNS = ["path", "input_edge", "instance", "cell", "related_pin", "pin", "stage_input_edge",
                 "stage_output_edge", "sta_slew_ns", "sta_load_pf", "sta_ns", "spice_ns"]
DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}


class PathsError(RuntimeError):
    pass


# COMPARE RULE

def within_bound(sta, spice, share=BOUND_SHARE):
    """|sta - spice| <= share * spice, for a positive, finite ngspice delay."""
    if not (math.isfinite(sta) and math.isfinite(spice)) or spice <= 0:
        return False
    return abs(sta - spice) <= share * spice


def error_pct(sta, spice):
    return 100.0 * (sta - spice) / spice


def worst(rows):
    """The row of largest error in magnitude."""
    if not rows:
        raise PathsError("no row to pick the worst from")
    found = None
    for row in rows:
        if not math.isfinite(row.error_pct):
            raise PathsError(f"{row.path} input {row.input_edge}: error {row.error_pct} is not finite")
        if found is None or abs(row.error_pct) > abs(found.error_pct):
            found = row
    return found


# PATH NETLIST

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    connections: tuple        # (pin, net) in the order written
    line: int


@dataclass
class Module:
    name: str
    ports: tuple              # (direction, name)
    wires: tuple
    instances: tuple
    text: str
    line: int

    @property
    def inputs(self):
        return [name for direction, name in self.ports if direction == "input"]

    @property
    def outputs(self):
        return [name for direction, name in self.ports if direction == "output"]

    @property
    def cells(self):
        """Cell names in the order of first use."""
        return list(dict.fromkeys(instance.cell for instance in self.instances))


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    related_pin: str
    pin: str
    input_net: str
    output_net: str
    sides: tuple              # (pin, enable net), each held at 0
    inverting: bool


@dataclass
class PathDesign:
    name: str
    module: Module
    stages: tuple
    enables: tuple

    @property
    def nets(self):
        return [INPUT_PORT] + [stage.output_net for stage in self.stages]

    @property
    def cells(self):
        return self.module.cells

    def label(self):
        return " > ".join(_short(stage.cell) for stage in self.stages)


def _short(cell):
    return cell.split("__", 1)[-1]


_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_BLANK = re.compile(r"(?:\s+|//[^\n]*)*")
_MODULE = re.compile(rf"module\s+({_NAME})\s*\(([^;]*)\)\s*;")
_PORT = re.compile(rf"\s*(input|output)\s+wire\s+({_NAME})\s*")
_WIRE = re.compile(rf"wire\s+({_NAME}(?:\s*,\s*{_NAME})*)\s*;")
_INSTANCE = re.compile(rf"({_NAME})\s+({_NAME})\s*\(([^;]*)\)\s*;")
_CONNECTION = re.compile(rf"\s*\.({_NAME})\s*\(\s*({_NAME})\s*\)\s*")
_END = re.compile(r"endmodule\b")


def _line(text, position):
    return text.count("\n", 0, position) + 1


def _fail(source, text, position, message):
    shown = text[position:].split("\n", 1)[0].strip()
    raise PathsError(f"{source}:{_line(text, position)}: {message}: {shown!r}")


def read_modules(text, source="paths.v"):
    """Modules of a structural Verilog text: ANSI ports, wires and named connections, nothing else."""
    modules = []
    position = _BLANK.match(text, 0).end()
    while position < len(text):
        start = position
        match = _MODULE.match(text, position)
        if not match:
            _fail(source, text, position, "expected a module")
        name = match.group(1)
        ports = []
        for part in match.group(2).split(","):
            port = _PORT.fullmatch(part)
            if not port:
                _fail(source, text, position, f"module {name}: a port is not 'input wire NAME' or 'output wire NAME'")
            ports.append((port.group(1), port.group(2)))
        position = _BLANK.match(text, match.end()).end()

        wires = []
        instances = []
        while True:
            if position >= len(text):
                raise PathsError(f"{source}: module {name} has no endmodule")
            if _END.match(text, position):
                end = position + len("endmodule")
                position = _BLANK.match(text, end).end()
                break
            wire = _WIRE.match(text, position)
            instance = _INSTANCE.match(text, position)
            if wire:
                wires += [piece.strip() for piece in wire.group(1).split(",")]
                position = wire.end()
            elif instance and instance.group(1) not in ("module", "wire", "input", "output"):
                connections = []
                for part in instance.group(3).split(","):
                    connection = _CONNECTION.fullmatch(part)
                    if not connection:
                        _fail(source, text, position, f"instance {instance.group(2)}: a connection is not .PIN(net)")
                    connections.append((connection.group(1), connection.group(2)))
                instances.append(Instance(instance.group(2), instance.group(1), tuple(connections),
                                          _line(text, position)))
                position = instance.end()
            else:
                _fail(source, text, position, f"module {name}: expected a wire, an instance or endmodule")
            position = _BLANK.match(text, position).end()

        modules.append(Module(name, tuple(ports), tuple(wires), tuple(instances), text[start:end] + "\n",
                              _line(text, start)))
    if not modules:
        raise PathsError(f"{source}: no module")
    names = [module.name for module in modules]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PathsError(f"{source}: module {', '.join(twice)} is given twice")
    return modules


def _function(cell, pin):
    text = cell.pins[pin].function
    if not text:
        raise PathsError(f"{cell.name}: output {pin} has no function")
    return logic.parse(text)


def trace(module, described, source="paths.v"):
    """The chain of a path module from port in to port out, every other input held at 0."""
    where = f"{source}: module {module.name}"
    if module.inputs.count(INPUT_PORT) != 1 or module.outputs != [OUTPUT_PORT]:
        raise PathsError(f"{where}: a path has one input {INPUT_PORT}, enables and one output {OUTPUT_PORT}")
    if not module.instances:
        raise PathsError(f"{where}: no instance")
    enables = tuple(name for name in module.inputs if name != INPUT_PORT)
    declared = [name for _, name in module.ports] + list(module.wires)
    twice = sorted({name for name in declared if declared.count(name) > 1})
    if twice:
        raise PathsError(f"{where}: net {', '.join(twice)} is declared twice")
    lowered = [name.lower() for name in declared]
    if len(set(lowered)) != len(lowered):
        raise PathsError(f"{where}: two nets differ only in case, and ngspice would join them")

    names = [instance.name for instance in module.instances]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PathsError(f"{where}: instance {', '.join(twice)} is given twice")

    readers = {}
    drivers = {}
    for instance in module.instances:
        cell = described.get(instance.cell)
        if cell is None:
            raise PathsError(f"{source}:{instance.line}: cell {instance.cell} has no description in {CELLS_FILE.name}")
        pins = [pin for pin, _ in instance.connections]
        if sorted(pins) != sorted(cell.pins):
            raise PathsError(f"{source}:{instance.line}: {instance.name} connects {', '.join(pins)}, "
                             f"{instance.cell} has {', '.join(cell.pins)}")
        for pin, net in instance.connections:
            if net not in declared:
                raise PathsError(f"{source}:{instance.line}: {instance.name}.{pin}: net {net} is not declared")
            if cell.pins[pin].direction == "output":
                if net in drivers or net in module.inputs:
                    raise PathsError(f"{source}:{instance.line}: net {net} has a second driver")
                drivers[net] = (instance, pin)
            else:
                readers.setdefault(net, []).append((instance, pin))

    stages = []
    net = INPUT_PORT
    used = set()
    while net != OUTPUT_PORT:
        loads = readers.get(net, [])
        if len(loads) != 1:
            raise PathsError(f"{where}: net {net} drives {len(loads)} pins; a path net drives exactly one")
        instance, pin = loads[0]
        if instance.name in used:
            raise PathsError(f"{where}: the path comes back to {instance.name}")
        used.add(instance.name)
        cell = described[instance.cell]
        outputs = [(p, n) for p, n in instance.connections if cell.pins[p].direction == "output"]
        if len(outputs) != 1:
            raise PathsError(f"{where}: {instance.name} has {len(outputs)} outputs; a stage has one")
        output_pin, output_net = outputs[0]
        sides = tuple((p, n) for p, n in instance.connections
                      if cell.pins[p].direction == "input" and p != pin)
        for side, side_net in sides:
            if side_net not in enables:
                raise PathsError(f"{where}: {instance.name}.{side} is on net {side_net}, not on an enable")
        levels = {side: 0 for side, _ in sides}
        function = _function(cell, output_pin)
        after = []
        for level in (0, 1):
            levels[pin] = level
            after.append(logic.evaluate(function, levels))
        if after[0] == after[1]:
            raise PathsError(f"{where}: with its enables at 0, {instance.name}.{pin} does not move {output_pin}")
        arcs = [arc for arc in cell.arcs if arc.related_pin == pin and arc.pin == output_pin
                and arc.timing_type == "combinational"]
        state = {side: 0 for side, _ in sides}
        if not arcs or not any(arc.when is None or logic.evaluate(logic.parse(arc.when), state) for arc in arcs):
            raise PathsError(f"{where}: {instance.cell} has no delay arc {pin}->{output_pin} with its enables at 0")
        stages.append(Stage(instance.name, instance.cell, pin, output_pin, net, output_net, sides, after[0]))
        net = output_net
    unused = [instance.name for instance in module.instances if instance.name not in used]
    if unused:
        raise PathsError(f"{where}: off the path from {INPUT_PORT} to {OUTPUT_PORT}: {', '.join(unused)}")
    if OUTPUT_PORT in readers:
        raise PathsError(f"{where}: {OUTPUT_PORT} drives a pin besides the stated load")
    for enable in enables:
        if enable not in readers:
            raise PathsError(f"{where}: enable {enable} reaches no pin")
    return PathDesign(module.name, module, tuple(stages), enables)


def read_paths(path=VERILOG, described=None):
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"{path}: the path netlist is missing")
    described = described if described is not None else load_cells(CELLS_FILE)
    return [trace(module, described, str(path)) for module in read_modules(path.read_text(), str(path))]


def edges_along(design, input_edge):
    """Edge of every net of the path, from in to out, for one input edge."""
    edges = [input_edge]
    for stage in design.stages:
        edge = edges[-1]
        edges.append(("fall" if edge == "rise" else "rise") if stage.inverting else edge)
    return edges


# LEFT OUT

def plan_paths(designs, library_cells):
    """Paths whose cells are all in the library, and the others with the cells they lack."""
    timed = []
    left_out = []
    for design in designs:
        missing = [cell for cell in design.cells if cell not in library_cells]
        if missing:
            left_out.append((design, missing))
        else:
            timed.append(design)
    return timed, left_out


def left_out_line(design, missing, library):
    return (f"left out: {design.name} ({design.label()}), the library {library} lacks "
            f"{', '.join(_short(cell) for cell in missing)}")


# LIBRARY FACTS

def _cell_group(library, cell):
    try:
        return library.group("cell", cell)
    except KeyError:
        raise PathsError(f"the library has no cell {cell}") from None


def pin_capacitance(library, cell, pin, edge):
    """Capacitance that OpenSTA loads a net of this edge with: the edge's own value, else capacitance."""
    try:
        group = _cell_group(library, cell).group("pin", pin)
    except KeyError:
        raise PathsError(f"{cell} has no pin {pin} in the library") from None
    for name in (f"{edge}_capacitance", "capacitance"):
        found = group.attributes(name)
        if len(found) > 1:
            raise PathsError(f"{cell} pin {pin} gives {name} {len(found)} times")
        if found:
            try:
                value = float(found[0].text)
            except ValueError:
                raise PathsError(f"{cell} pin {pin}: {name} {found[0].text!r} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise PathsError(f"{cell} pin {pin}: {name} {value} is not a positive capacitance")
            return value
    raise PathsError(f"{cell} pin {pin} has no capacitance")


def arc_table(library, stage, edge, kind=None):
    """The delay table of a stage's arc for its output edge, in the timing group that its enables allow."""
    try:
        pin_group = _cell_group(library, stage.cell).group("pin", stage.pin)
    except KeyError:
        raise PathsError(f"{stage.cell} has no pin {stage.pin} in the library") from None
    state = {side: 0 for side, _ in stage.sides}
    found = []
    for timing in pin_group.groups("timing"):
        related = timing.attribute("related_pin")
        if related is None or related.text != stage.related_pin:
            continue
        when = timing.attribute("when")
        if when is None or logic.evaluate(logic.parse(when.text), state):
            found.append(timing)
    where = f"{stage.cell} {stage.related_pin}->{stage.pin}"
    if len(found) != 1:
        raise PathsError(f"{where}: {len(found)} timing groups hold with the enables at 0, not one")
    kind = kind or DELAY_TABLES[edge]
    tables = found[0].groups(kind)
    if len(tables) != 1:
        raise PathsError(f"{where}: {len(tables)} {kind} tables, not one")
    return Table.from_group(tables[0], library)


# DECK

def net_rails(design, described, header):
    """Low and high level of every net: the input at its first pin's rails, the rest at their driver's."""
    first = design.stages[0]
    found = {INPUT_PORT: rails(described[first.cell], header, first.related_pin)}
    for stage in design.stages:
        found[stage.output_net] = rails(described[stage.cell], header, stage.pin)
    return found


def level_at(levels, share):
    low, high = levels
    return low + (high - low) * share


def crossing_share(header, net, edge):
    kind = "input" if net == INPUT_PORT else "output"
    return header.share(f"{kind}_threshold_pct_{edge}")


def expected_levels(design, described, header):
    """Level of every net at the end of the rise wait and of the fall wait."""
    levels = {}
    found = net_rails(design, described, header)
    for window, settled in (("rise", 1), ("fall", 0)):
        level = settled
        for net, stage in zip(design.nets, (None,) + design.stages):
            if stage is not None and stage.inverting:
                level = 1 - level
            levels[(net, window)] = found[net][level]
    return levels


def render_deck(design, described, header, corner, models, netlists, slew=TRANSITION_NS, load=LOAD_PF,
                template=None):
    template = template if template is not None else DECK.read_text()
    cells = [described[name] for name in design.cells]
    share = one_ramp_share(header)
    found = net_rails(design, described, header)

    supplies = {}
    for cell in cells:
        for pg in cell.pg_pins.values():
            volts = pg_voltage(cell, header, pg.name)
            if supplies.setdefault(pg.name.lower(), volts) != volts:
                raise PathsError(f"{design.name}: supply {pg.name} is at two voltages")
    nets = {name.lower() for _, name in design.module.ports} | {name.lower() for name in design.module.wires}
    clash = sorted(set(supplies) & nets)
    if clash:
        raise PathsError(f"{design.name}: net {', '.join(clash)} has the name of a supply node")

    enables = []
    for enable in design.enables:
        grounds = {rails(described[stage.cell], header, side)[0] for stage in design.stages
                   for side, net in stage.sides if net == enable}
        if len(grounds) != 1:
            raise PathsError(f"{design.name}: enable {enable} reaches pins of different grounds")
        enables.append(f"v{enable.lower()} {enable.lower()} 0 {grounds.pop():g}")

    instances = []
    for instance in design.module.instances:
        cell = described[instance.cell]
        connected = dict(instance.connections)
        if set(cell.ports) != set(connected) | set(cell.pg_pins):
            raise PathsError(f"{cell.name}: ports {' '.join(cell.ports)} are not its pins and pg pins")
        nodes = [connected[port].lower() if port in connected else port.lower() for port in cell.ports]
        instances.append(f"x{instance.name.lower()} {' '.join(nodes)} {cell.name}")

    ramp = {}
    for edge in EDGES:
        for bound in ("lower", "upper"):
            level = level_at(found[INPUT_PORT], header.share(f"slew_{bound}_threshold_pct_{edge}"))
            ramp[f"in_{edge}_{bound}"] = f"{level:.10g}"

    crossings = []
    levels = []
    for window in EDGES:
        start = "t1" if window == "rise" else "t3"
        end = "t3" if window == "rise" else "tstop"
        for net, edge in zip(design.nets, edges_along(design, window)):
            middle = level_at(found[net], crossing_share(header, net, edge))
            crossings.append(f".meas tran cross_{net.lower()}_{window} when v({net.lower()})={middle:.10g} "
                             f"{edge}=1 td={{{start}}}")
            levels.append(f".meas tran level_{net.lower()}_{window} find v({net.lower()}) at={{{end}}}")

    low, high = found[INPUT_PORT]
    values = dict(
        path=design.name, corner=corner.name, cells=design.label(), models=models.include(corner.process),
        includes="\n".join(f'.include "{Path(netlists[cell.name]).resolve()}"' for cell in cells),
        temp=f"{corner.temp:g}", options=OPTIONS, slew=f"{slew:.10g}", ramp_share=f"{share:.10g}",
        hold=f"{HOLD_NS:g}",
        supplies="\n".join(f"v{node} {node} 0 {volts:g}" for node, volts in sorted(supplies.items())),
        enables="\n".join(enables) or "* none", low=f"{low:g}", high=f"{high:g}", load=f"{load:.10g}",
        instances="\n".join(instances), crossings="\n".join(crossings), levels="\n".join(levels),
        **ramp,
    )
    try:
        return DeckTemplate(template).substitute(**values)
    except KeyError as error:
        raise PathsError(f"the deck names placeholder {error} that the path does not fill") from None


# NGSPICE

_MEASURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)(?:\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$")


def measure_names(design):
    names = [f"slew_in_{window}" for window in EDGES]
    for window in EDGES:
        names += [f"cross_{net.lower()}_{window}" for net in design.nets]
        names += [f"level_{net.lower()}_{window}" for net in design.nets]
    return names


def read_deck_log(text, names, source):
    """The named measurements of an ngspice log; an error line, or a missing, repeated or garbled value, fails."""
    wanted = set(names)
    values = {}
    problems = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if ERROR_LINE.search(stripped):
            problems.append(f"{source}:{number}: ngspice: {stripped}")
            continue
        match = _MEASURE.match(stripped)
        if not match or match.group(1) not in wanted:
            continue
        name, value_text = match.groups()
        try:
            value = float(value_text)
        except ValueError:
            problems.append(f"{source}:{number}: {name} {value_text!r} is not a number")
            continue
        if not math.isfinite(value):
            problems.append(f"{source}:{number}: {name} {value_text!r} is not finite")
        elif name in values:
            problems.append(f"{source}:{number}: {name} is given twice")
        else:
            values[name] = value
    for name in names:
        if name not in values and not any(f" {name} " in problem for problem in problems):
            problems.append(f"{source}: {name}: no value")
    if problems:
        raise PathsError("; ".join(problems))
    return values


@dataclass
class SpicePath:
    delays: dict              # input edge -> path delay, ns
    stages: dict              # input edge -> stage delays, ns


def spice_path(values, design, described, header, slew, source):
    where = f"{source}: {design.name}"
    found = net_rails(design, described, header)
    for window in EDGES:
        measured = values[f"slew_in_{window}"] * 1e9 * header.slew_derate
        if abs(measured - slew) > 1e-3 * slew:
            raise PathsError(f"{where}: the input {window} transition is {measured:.6g} ns, not the {slew:g} ns "
                             "given to OpenSTA")
    for (net, window), level in expected_levels(design, described, header).items():
        low, high = found[net]
        value = values[f"level_{net.lower()}_{window}"]
        if abs(value - level) > SETTLED_SHARE * (high - low):
            raise PathsError(f"{where}: net {net} at {value:.4g} V at the end of the {window} wait, "
                             f"not settled at {level:g} V")
    delays = {}
    stages = {}
    for window in EDGES:
        times = [values[f"cross_{net.lower()}_{window}"] * 1e9 for net in design.nets]
        delays[window] = times[-1] - times[0]
        stages[window] = [after - before for before, after in zip(times, times[1:])]
    return SpicePath(delays, stages)


def run_deck(text, folder):
    deck = folder / "path.sp"
    deck.write_text(text)
    log_path = folder / "path.log"
    log_text = run_tool(["ngspice", "-b", deck.name], folder, log_path, PathsError)
    return log_text, log_path


# OPENSTA

@dataclass(frozen=True)
class Point:
    pin: str
    kind: str                 # the cell, or in and out for a port
    edge: str
    cap: float | None         # pF on the net, on a driving pin only
    slew: float
    delay: float
    time: float


@dataclass
class StaPath:
    input_edge: str
    startpoint: str
    endpoint: str
    path_type: str
    points: list
    arrival: float


_MARKER = re.compile(r"Input edge: (\S+)")
_NUMBER = re.compile(r"-?\d+\.\d+")
_PIN = re.compile(r"(\S+) \(([^()]+)\)")
_ROW_REST = re.compile(r"\s+(?:([\^v])\s+)?(\S.*)")
_SLACK_LINE = re.compile(r"\s+-?\d+\.\d+\s+slack \((?:MET|VIOLATED)\)")
_RULE_LINE = re.compile(r"-+")
COLUMN_NAMES = ("Cap", "Slew", "Delay", "Time", "Description")


def _columns(line, source, number):
    if tuple(line.split()) != COLUMN_NAMES:
        raise PathsError(f"{source} line {number}: expected the columns {' '.join(COLUMN_NAMES)}, found {line!r}")
    ends = []
    position = 0
    for name in COLUMN_NAMES[:-1]:
        position = line.index(name, position) + len(name)
        ends.append(position)
    return ends


def _row(line, ends, source, number):
    """(cap, slew, delay, time, edge, description) of a table row; a field that is not a number fails."""
    fields = []
    start = 0
    for end in ends:
        text = line[start:end].strip()
        if text and not _NUMBER.fullmatch(text):
            raise PathsError(f"{source} line {number}: {text!r} is not a number in {line!r}")
        fields.append(float(text) if text else None)
        start = end
    rest = _ROW_REST.fullmatch(line[start:])
    if not rest:
        raise PathsError(f"{source} line {number}: no description in {line!r}")
    return (*fields, SYMBOLS.get(rest.group(1)) if rest.group(1) else None, rest.group(2))


def _header_value(line, key, source, number):
    if not line.startswith(f"{key}: "):
        raise PathsError(f"{source} line {number}: expected '{key}:', found {line!r}")
    return line[len(key) + 2:].strip()


def read_sta_report(text, source="report"):
    """The path of each input edge in the report of sta/paths.tcl; a line out of place, a missing section,
    a second section of one edge or a path without its arrival and slack fails."""
    lines = text.splitlines()
    paths = {}
    index = 0
    while True:
        while index < len(lines) and not lines[index].strip():
            index += 1
        if index >= len(lines):
            break
        marker = _MARKER.fullmatch(lines[index])
        if not marker or marker.group(1) not in EDGES:
            raise PathsError(f"{source} line {index + 1}: expected 'Input edge: rise' or 'fall', "
                             f"found {lines[index]!r}")
        edge = marker.group(1)
        if edge in paths:
            raise PathsError(f"{source} line {index + 1}: a second section for input edge {edge}")
        index += 1
        if index < len(lines) and lines[index].strip() == "No paths found.":
            raise PathsError(f"{source} line {index + 1}: OpenSTA found no path for input edge {edge}")
        if index + 4 > len(lines):
            raise PathsError(f"{source}: the report ends inside the path header of input edge {edge}")
        heads = [_header_value(lines[index + k], key, source, index + k + 1)
                 for k, key in enumerate(("Startpoint", "Endpoint", "Path Group", "Path Type"))]
        index += 4
        while index < len(lines) and not lines[index].strip():
            index += 1
        if index + 1 >= len(lines):
            raise PathsError(f"{source}: input edge {edge}: the report ends before the path table")
        ends = _columns(lines[index], source, index + 1)
        if not _RULE_LINE.fullmatch(lines[index + 1]):
            raise PathsError(f"{source} line {index + 2}: expected a rule, found {lines[index + 1]!r}")
        index += 2

        points = []
        arrival = None
        while arrival is None:
            if index >= len(lines) or not lines[index].strip():
                raise PathsError(f"{source}: input edge {edge}: the path has no data arrival time")
            cap, slew, delay, time, point_edge, description = _row(lines[index], ends, source, index + 1)
            pin = _PIN.fullmatch(description)
            if description == "data arrival time":
                if time is None or any(value is not None for value in (cap, slew, delay)) or point_edge:
                    raise PathsError(f"{source} line {index + 1}: a garbled arrival line {lines[index]!r}")
                arrival = time
            elif point_edge and pin:
                if slew is None or delay is None or time is None:
                    raise PathsError(f"{source} line {index + 1}: a point without slew, delay and time")
                points.append(Point(pin.group(1), pin.group(2), point_edge, cap, slew, delay, time))
            index += 1

        while True:
            if index >= len(lines):
                raise PathsError(f"{source}: input edge {edge}: the path has no slack line")
            line = lines[index]
            index += 1
            if _SLACK_LINE.fullmatch(line):
                break
            if line.strip() and not _RULE_LINE.fullmatch(line):
                _row(line, ends, source, index)
        paths[edge] = StaPath(edge, heads[0].split(" ", 1)[0], heads[1].split(" ", 1)[0], heads[3], points, arrival)

    missing = [edge for edge in EDGES if edge not in paths]
    if missing:
        raise PathsError(f"{source}: no section for input edge {', '.join(missing)}")
    return paths


@dataclass(frozen=True)
class StaStage:
    slew: float               # ns at the stage's input pin
    load: float               # pF on the stage's output net
    delay: float              # ns


def sta_stages(path, design, library, load, source):
    """Stage figures of one OpenSTA path, once the path is exactly the chain of paths.v with the expected edges,
    no wire delay, and nets that carry only the next pin or the stated load."""
    where = f"{source}: {design.name} input {path.input_edge}"
    if (path.startpoint, path.endpoint, path.path_type) != (INPUT_PORT, OUTPUT_PORT, "max"):
        raise PathsError(f"{where}: a {path.path_type} path from {path.startpoint} to {path.endpoint}, "
                         f"not the max path from {INPUT_PORT} to {OUTPUT_PORT}")
    edges = edges_along(design, path.input_edge)
    expected = [(INPUT_PORT, "in", edges[0])]
    for stage, before, after in zip(design.stages, edges, edges[1:]):
        expected.append((f"{stage.instance}/{stage.related_pin}", stage.cell, before))
        expected.append((f"{stage.instance}/{stage.pin}", stage.cell, after))
    expected.append((OUTPUT_PORT, "out", edges[-1]))
    found = [(point.pin, point.kind, point.edge) for point in path.points]
    if found != expected:
        shown = ", ".join(f"{pin} ({kind}) {edge}" for pin, kind, edge in found)
        raise PathsError(f"{where}: the report's points are {shown}; paths.v and the cells' functions give "
                         + ", ".join(f"{pin} ({kind}) {edge}" for pin, kind, edge in expected))
    if abs(path.arrival - path.points[-1].time) > 1e-9:
        raise PathsError(f"{where}: arrival {path.arrival} is not the time {path.points[-1].time} at {OUTPUT_PORT}")

    # points: in, then the input and output pin of every stage, then out
    for point in path.points[1::2]:
        if point.delay != 0:
            raise PathsError(f"{where}: {point.pin} has a wire delay of {point.delay} ns")
    for number, point in enumerate([path.points[0]] + path.points[2::2]):
        if number < len(design.stages):
            following = design.stages[number]
            carried = pin_capacitance(library, following.cell, following.related_pin, edges[number])
        else:
            carried = load
        if point.cap is None or abs(point.cap - carried) > CAP_RESOLUTION_PF + 1e-12:
            raise PathsError(f"{where}: the net at {point.pin} carries {point.cap} pF in the report, "
                             f"not the {carried:.6g} pF of the pin or load on it")
    stages = [StaStage(path.points[2 * k + 1].slew, path.points[2 * k + 2].cap, path.points[2 * k + 2].delay)
              for k in range(len(design.stages))]
    return path.arrival - path.points[0].time, stages


def run_sta(design, liberty, folder, slew, load):
    netlist = folder / "path.v"
    netlist.write_text(design.module.text)
    report = folder / "sta.report.txt"
    log_path = folder / "sta.out"
    environment = dict(LIBERTY=str(Path(liberty).resolve()), NETLIST=str(netlist.resolve()),
                       MODULE=design.name, ENABLES=" ".join(design.enables), TRANSITION=f"{slew:.10g}",
                       LOAD=f"{load:.10g}", DIGITS=str(DIGITS), REPORT=str(report.resolve()))
    command = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)]
    output = run_tool(command, folder, log_path, PathsError, environment=environment)

    # A warning (a Liberty complaint, an unlinked cell, an unconstrained endpoint) fails the run.
    if output.strip():
        shown = "\n".join(output.splitlines()[:20])
        raise PathsError(f"sta on {liberty} printed, where it must print nothing ({log_path}):\n{shown}")
    if not report.is_file() or not report.read_text().strip():
        raise PathsError(f"{report}: sta wrote no report")
    return report.read_text(), report


# JUDGEMENT

@dataclass(frozen=True)
class StageFigure:
    instance: str
    cell: str
    related_pin: str
    pin: str
    input_edge: str
    output_edge: str
    sta_slew_ns: float
    sta_load_pf: float
    sta_ns: float
    spice_ns: float


@dataclass
class Row:
    path: str
    cells: str
    input_edge: str
    output_edge: str
    sta_ns: float
    spice_ns: float
    error_pct: float
    bound_pct: float
    passed: bool
    stages: tuple = ()

    def line(self):
        status = "pass" if self.passed else "FAIL"
        return (f"{status} {self.path} input {self.input_edge}, output {self.output_edge}: sta {self.sta_ns:.5f} ns, "
                f"spice {self.spice_ns:.5f} ns, error {self.error_pct:+.2f}%, bound {self.bound_pct:g}%")


def inside_grid(library, design, figures, source):
    """Every stage's input slew and output load lie inside its arc's grid, so no table is extrapolated."""
    for stage, figure in zip(design.stages, figures):
        table = arc_table(library, stage, figure.output_edge)
        for value, axis, what in ((figure.sta_slew_ns, table.index_1, "input slew"),
                                  (figure.sta_load_pf, table.index_2, "load")):
            if axis is None or not axis[0] <= value <= axis[-1]:
                raise PathsError(f"{source}: {design.name} {stage.instance} ({_short(stage.cell)}) {what} {value:g} "
                                 f"lies outside its {table.kind} grid")


def judge(design, sta_paths, spice, library, load, source):
    rows = []
    for edge in EDGES:
        sta_delay, sta_figures = sta_stages(sta_paths[edge], design, library, load, source)
        edges = edges_along(design, edge)
        figures = tuple(StageFigure(stage.instance, stage.cell, stage.related_pin, stage.pin, before, after,
                                    figure.slew, figure.load, figure.delay, spice_delay)
                        for stage, before, after, figure, spice_delay
                        in zip(design.stages, edges, edges[1:], sta_figures, spice.stages[edge]))
        inside_grid(library, design, figures, source)
        spice_delay = spice.delays[edge]
        if not (math.isfinite(spice_delay) and spice_delay > 0):
            raise PathsError(f"{source}: {design.name} input {edge}: ngspice path delay {spice_delay} ns")
        rows.append(Row(design.name, design.label(), edge, edges[-1], sta_delay, spice_delay,
                        error_pct(sta_delay, spice_delay), 100 * BOUND_SHARE, within_bound(sta_delay, spice_delay),
                        figures))
    return rows


def write_reports(rows, out):
    write_csv(out / "report.csv", COLUMNS,
               [[row.path, row.cells, row.input_edge, row.output_edge, f"{row.sta_ns:.5f}", f"{row.spice_ns:.5f}",
                 f"{row.error_pct:.2f}", f"{row.bound_pct:g}", row.passed] for row in rows])
    write_csv(out / "stages.csv", STAGE_COLUMNS,
               [[row.path, row.input_edge, figure.instance, figure.cell, figure.related_pin, figure.pin,
                 figure.input_edge, figure.output_edge, f"{figure.sta_slew_ns:.5f}", f"{figure.sta_load_pf:.5f}",
                 f"{figure.sta_ns:.5f}", f"{figure.spice_ns:.5f}"] for row in rows for figure in row.stages])


# CHECK

def check_ports(cells, files):
    for cell in cells:
        ports = subckt_ports(files[cell.name].read_text(), cell)
        if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
            raise PathsError(f"{files[cell.name]}: ports {' '.join(ports)}, not {' '.join(cell.ports)}")


def run_paths(library, corner, out, session, verilog=VERILOG, slew=TRANSITION_NS, load=LOAD_PF, log=print):
    """Time every path of paths.v whose cells are all in the library, in OpenSTA and in ngspice on the netlists
    that the session recorded, and compare.
    Returns the rows; raises when no path can be timed, a run fails or a path delay misses the bound."""
    library = Path(library)
    out = Path(out)
    if not library.is_file():
        raise PathsError(f"{library}: the library is missing")
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("report.csv", "stages.csv"):
        (out / stale).unlink(missing_ok=True)

    corner = parse_corner(corner)
    parsed = parse_file(library)
    header = read_header(parsed, library)
    if abs(header.temperature - corner.temp) > 1e-9 or abs(header.voltage - corner.vdd) > 1e-9:
        raise PathsError(f"{library}: nominal {header.voltage:g} V and {header.temperature:g} C "
                         f"are not corner {corner.name}")
    described = load_cells(CELLS_FILE)
    designs = read_paths(verilog, described)
    library_cells = {group.names[0] for group in parsed.groups("cell")}
    timed, left_out = plan_paths(designs, library_cells)
    for design in timed:
        log(f"timed: {design.name} ({design.label()})")
    for design, missing in left_out:
        log(left_out_line(design, missing, library))
    if not timed:
        raise PathsError(f"{library}: no path can be timed; "
                         + "; ".join(f"{design.name} lacks {', '.join(_short(cell) for cell in missing)}"
                                     for design, missing in left_out))

    cells = [described[name] for name in dict.fromkeys(cell for design in timed for cell in design.cells)]
    netlists = recorded_netlists(session, [cell.name for cell in cells])
    check_ports(cells, netlists)
    models = corner_models(corner)
    recorded_models(session, models)
    template = DECK.read_text()
    rows = []
    for design in timed:
        folder = out / design.name
        clear_folder(folder)
        text = render_deck(design, described, header, corner, models, netlists, slew, load, template)
        log_text, log_path = run_deck(text, folder)
        values = read_deck_log(log_text, measure_names(design), str(log_path))
        spice = spice_path(values, design, described, header, slew, str(log_path))
        report_text, report = run_sta(design, library, folder, slew, load)
        sta_paths = read_sta_report(report_text, str(report))
        rows += judge(design, sta_paths, spice, parsed, load, str(report))

    write_reports(rows, out)
    for row in rows:
        log(row.line())
    failed = [row for row in rows if not row.passed]
    largest = worst(rows)
    log(f"paths: {len(timed)} timed, {len(left_out)} left out, {len(rows)} delays, {len(failed)} failed; worst "
        f"{largest.path} input {largest.input_edge} at {largest.error_pct:+.2f}%; input transition {slew:g} ns, "
        f"load {load:g} pF; report {out / 'report.csv'}")
    if failed:
        raise PathsError(f"{len(failed)} path delays miss the {100 * BOUND_SHARE:g}% bound: "
                         + "; ".join(f"{row.path} input {row.input_edge} {row.error_pct:+.2f}%" for row in failed))
    return rows


# FRESH BESIDE AGED

def beside_lines(fresh, rows):
    """Each aged path delay beside the fresh one of the same path and input edge, in OpenSTA and in ngspice;
    fresh holds the rows of the fresh report by path and input edge."""
    lines = []
    for row in rows:
        key = (row.path, row.input_edge)
        if key not in fresh:
            raise PathsError(f"{row.path} input {row.input_edge}: no fresh delay to set beside the aged one")
        sta, spice = fresh[key].sta_ns, fresh[key].spice_ns
        lines.append(f"{row.path} input {row.input_edge}: sta {sta:.5f} ns fresh, {row.sta_ns:.5f} ns aged "
                     f"({row.sta_ns / sta:.4f}); spice {spice:.5f} ns fresh, {row.spice_ns:.5f} ns aged "
                     f"({row.spice_ns / spice:.4f})")
    return lines
