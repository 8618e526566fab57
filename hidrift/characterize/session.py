import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from hidrift.characterize.cells import CONSTRAINT_TYPES, PULSE_TYPES
from hidrift.characterize.constraints import DEGRADE_PCT, SETTLE_SHARE, constraint_plan, read_steps
from hidrift.characterize.logic import side_states
from hidrift.spice.results import Key, read_session
from hidrift.spice.run import clear_folder, run_tool

DECKS = Path(__file__).resolve().parents[2] / "decks"

SETTLING = ("v_before_rise", "v_after_rise", "v_before_fall", "v_after_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
DELAYS = {                         # the output edge from the active input's edge, by timing_sense
    "positive_unate": ("rise_from_rise", "fall_from_fall"),
    "negative_unate": ("rise_from_fall", "fall_from_rise"),
    "rising_edge": ("rise_from_rise", "fall_from_rise"),
}
CHARGE_WINDOWS = ("rise", "fall")
EDGE_CHARGE_WINDOWS = ("rise", "fall", "rise2", "fall2")   # opening with the data high and low, closing likewise
MODE_LOW, MODE_HIGH, MODE_ACTIVE, MODE_DATA = 0, 1, 2, 3
KIND_COMBINATIONAL, KIND_EDGE = 0, 1


class SessionError(RuntimeError):
    pass


class DeckTemplate(Template):
    # Only ${name} is a placeholder, because ngspice's own $name and $&name stand in the decks
    pattern = r"\$\{(?P<braced>[a-z_][a-z0-9_]*)\}|(?P<escaped>(?!))|(?P<named>(?!))|(?P<invalid>(?!))"


def render(deck, **values):
    return DeckTemplate((DECKS / deck).read_text()).substitute(**values)


@dataclass
class Variant:
    """One arc under one side state, as the session runs it."""
    key: str
    cell: str
    related_pin: str
    pin: str
    sense: str
    when: str | None
    state: dict
    slews: tuple
    loads: tuple
    checks: tuple = ()
    kind: str = "combinational"      # or "rising_edge": the enable opens the latch on the data pin's level
    data_pin: str | None = None

    def points(self):
        grid = [("grid", s, c) for s in self.slews for c in self.loads]
        return grid + [("check", s, c) for s, c in self.checks]

    def quantities(self, inputs):
        delays = DELAYS["rising_edge" if self.kind == "rising_edge" else self.sense]
        crossings = [f"input_{edge}_{how}" for edge in input_edges(self) for how in ("measured", "computed")]
        if self.kind == "rising_edge":
            charges = [f"charge_{window}_{spice_name(self.related_pin)}" for window in EDGE_CHARGE_WINDOWS]
        else:
            charges = [f"charge_{window}_{spice_name(pin)}" for pin in inputs for window in CHARGE_WINDOWS]
        return list(delays + TRANSITIONS + SETTLING) + crossings + charges


@dataclass
class CellPlan:
    cell: object
    key: str
    netlist_text: str
    netlist_file: Path | None = None  # included where it lies; else the text is written to the run folder
    variants: list = field(default_factory=list)
    constraints: list = field(default_factory=list)


@dataclass
class SessionPlan:
    corner: object
    header: object
    cells: list
    models: object                   # the corner's Models
    step_cut: int = 1
    constraint_load: float = 0.0005  # pF, the load on the output while constraints are searched
    by_lib: bool = False             # .lib on the kit's model file, as the characterisation session loads it

    def expected(self):
        keys = []
        for plan in self.cells:
            for variant in plan.variants:
                names = variant.quantities(plan.cell.inputs)
                for pointset, slew, load in variant.points():
                    for quantity in names:
                        keys.append(Key(plan.key, variant.key, pointset, number_text(slew), number_text(load),
                                        quantity))
        return keys


def input_edges(variant):
    """The edges of the active input whose threshold crossing a point measures: both, or of a latch's enable,
    its opening edge with the data high and with the data low."""
    return ("rise", "rise2") if variant.kind == "rising_edge" else ("rise", "fall")


def number_text(value):
    # Six significant digits, as ngspice's echo prints a vector
    return f"{float(value):.6g}"


def spice_name(text):
    return text.lower()


def make_variants(cell, grids, checks, prefix):
    """Variants of every delay arc of a cell: one per side state that its when allows."""
    variants = []
    for arc in cell.arcs:
        if arc.timing_type in CONSTRAINT_TYPES + PULSE_TYPES:
            continue
        try:
            slews, loads = grids[(arc.related_pin, arc.pin)]
        except KeyError:
            raise SessionError(f"{cell.name}: no grid for arc {arc.related_pin}->{arc.pin}") from None
        arc_checks = tuple(checks.get((arc.related_pin, arc.pin), ()))
        if arc.timing_type == "rising_edge":
            variants.append(edge_variant(cell, arc, f"{prefix}{len(variants)}", slews, loads, arc_checks))
            continue
        if arc.timing_type != "combinational":
            raise SessionError(f"{cell.name}: arc {arc.related_pin}->{arc.pin} of type {arc.timing_type} "
                               "is not characterised yet")
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise SessionError(f"{cell.name}: arc {arc.related_pin}->{arc.pin}: sense {arc.timing_sense}")
        for state in side_states(cell.inputs, arc.related_pin, arc.when):
            key = f"{prefix}{len(variants)}"
            variants.append(Variant(key, cell.name, arc.related_pin, arc.pin, arc.timing_sense, arc.when,
                                    state, tuple(slews), tuple(loads), arc_checks))
    return variants


def edge_variant(cell, arc, key, slews, loads, checks):
    """The enable-to-output arc of a latch: the output rises on the enable's rising edge with the data
    high and falls on the next with the data low, each from the opposite stored value."""
    latch = cell.latch
    if latch is None or arc.related_pin != latch.enable or latch.data_in not in cell.inputs:
        raise SessionError(f"{cell.name}: rising_edge arc {arc.related_pin}->{arc.pin} needs a latch "
                           "enabled by its related pin, with a data input")
    others = [pin for pin in cell.inputs if pin not in (latch.enable, latch.data_in)]
    if others:
        raise SessionError(f"{cell.name}: rising_edge arc with further inputs {others} is not characterised yet")
    if arc.when:
        raise SessionError(f"{cell.name}: rising_edge arc {arc.related_pin}->{arc.pin} with a when "
                           "is not characterised yet")
    return Variant(key, cell.name, arc.related_pin, arc.pin, arc.timing_sense, None, {}, tuple(slews),
                   tuple(loads), tuple(checks), "rising_edge", latch.data_in)


def _compose(name, values):
    # ngspice reads "values -1 -2" as one difference, so a negative value goes in parentheses
    return f"compose {name} values " + " ".join(f"({number_text(v)})" if v < 0 else number_text(v) for v in values)


def render_bench(plan, session, netlist_file):
    cell = plan.cell
    header = session.header
    corner = session.corner
    outputs = cell.outputs
    if len(outputs) != 1:
        raise SessionError(f"{cell.name}: the bench drives one output, the cell has {outputs}")
    output = outputs[0]

    supplies = []
    for pg in cell.pg_pins.values():
        if pg.voltage_name not in header.voltages:
            raise SessionError(f"{cell.name}: pg pin {pg.name}: no voltage_map {pg.voltage_name} in the header")
        supplies.append(f"v{spice_name(pg.name)} {spice_name(pg.name)} 0 {header.voltages[pg.voltage_name]:g}")

    def level(pin):
        power = cell.pins[pin].related_power_pin
        return header.voltages[cell.pg_pins[power].voltage_name]

    inputs = [f"v{spice_name(pin)} {spice_name(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    swing = level(output)
    lines = []
    for pin in cell.inputs:
        lines.append(_compose(f"vhigh_{spice_name(pin)}", [level(pin)]))
    share = header.share
    lines.append(_compose("out_rise_mid", [swing * share("output_threshold_pct_rise")]))
    lines.append(_compose("out_fall_mid", [swing * share("output_threshold_pct_fall")]))
    lines.append(_compose("out_rise_low", [swing * share("slew_lower_threshold_pct_rise")]))
    lines.append(_compose("out_rise_high", [swing * share("slew_upper_threshold_pct_rise")]))
    lines.append(_compose("out_fall_low", [swing * share("slew_lower_threshold_pct_fall")]))
    lines.append(_compose("out_fall_high", [swing * share("slew_upper_threshold_pct_fall")]))
    for variant in plan.variants:
        lines.append(_compose(f"slews_{variant.key}", variant.slews))
        lines.append(_compose(f"loads_{variant.key}", variant.loads))
        checks = variant.checks
        if not checks:
            raise SessionError(f"{cell.name}: arc {variant.related_pin}->{variant.pin} has no check points")
        lines.append(_compose(f"points_{variant.key}", range(len(checks))))
        # ngspice will not index a one-element vector, so a spare entry ends each list
        lines.append(_compose(f"check_slews_{variant.key}", [s for s, _ in checks] + [0]))
        lines.append(_compose(f"check_loads_{variant.key}", [c for _, c in checks] + [0]))
        kind = KIND_EDGE if variant.kind == "rising_edge" else KIND_COMBINATIONAL
        lines.append(_compose(f"kind_{variant.key}", [kind]))
        if kind == KIND_COMBINATIONAL:
            lines.append(_compose(f"sense_{variant.key}", [int(variant.sense == "positive_unate")]))
        for pin in cell.inputs:
            if pin == variant.related_pin:
                mode = MODE_ACTIVE
            elif pin == variant.data_pin:
                mode = MODE_DATA
            else:
                mode = MODE_HIGH if variant.state[pin] else MODE_LOW
            lines.append(_compose(f"mode_{variant.key}_{spice_name(pin)}", [mode]))
    lines += constraint_plan(plan)

    return render("bench.sp",
        cell=cell.name, corner=corner.name, models=model_line(session),
        netlist=netlist_file, temp=f"{corner.temp:g}", options=OPTIONS,
        supplies="\n".join(supplies), inputs="\n".join(inputs), output=spice_name(output),
        ports=" ".join(spice_name(port) for port in cell.ports),
        pins=" ".join(spice_name(pin) for pin in cell.inputs),
        arcs=" ".join(variant.key for variant in plan.variants),
        constraints=" ".join(check.key for check in plan.constraints),
        plan="\n".join(lines),
    )


OPTIONS = "reltol=1e-4"


def model_line(session):
    models = session.models
    if session.by_lib:
        return f'.lib "{models.entry}" {models.section}'
    return f'.include "{models.include(session.corner.process)}"'


def render_session(session):
    header = session.header
    shares = dict(
        ramp_share=repr(header.ramp_share),
        in_rise_share=repr(header.share("input_threshold_pct_rise")),
        in_fall_share=repr(header.share("input_threshold_pct_fall")),
        step_cut=str(session.step_cut),
    )
    point = render("char_point.sp", slew_derate=repr(header.slew_derate), **shares)
    edge_point = render("char_edge.sp", slew_derate=repr(header.slew_derate), **shares)
    constraint = render("char_constraint.sp", load=number_text(session.constraint_load),
                        settle_share=repr(SETTLE_SHARE), degrade_share=repr(DEGRADE_PCT / 100), **shares)
    return render("char_session.sp",
        corner=session.corner.name,
        temp=f"{session.corner.temp:g}",
        cells=" ".join(plan.key for plan in session.cells),
        point=_indent(point, 10),
        edge_point=_indent(edge_point, 10),
        constraint=_indent(constraint, 6),
    )


def _indent(text, width):
    return "\n".join(" " * width + line if line else line for line in text.splitlines())


def write_run(session, folder):
    folder = clear_folder(folder)
    for plan in session.cells:
        if plan.netlist_file is not None:
            netlist = str(Path(plan.netlist_file).resolve())
        else:
            netlist = f"{plan.key}.subckt.sp"
            (folder / netlist).write_text(f"* {plan.cell.name} from the kit's {plan.cell.netlist} netlist\n"
                                          + plan.netlist_text)
        (folder / f"bench_{plan.key}.sp").write_text(render_bench(plan, session, netlist))
    (folder / "session.sp").write_text(render_session(session))
    return folder / "session.sp"


@dataclass
class RunSummary:
    folder: Path
    wall_seconds: float
    source_seconds: dict    # cell -> seconds its bench took to source
    transients: int
    values: dict
    steps: dict             # constraint steps by (cell key, check key, point index)

    @property
    def load_seconds(self):
        return sum(self.source_seconds.values())


class Progress:
    """Counts the points of a running session from the lines it prints, and reports each time another
    share of them is done."""

    def __init__(self, session, report, step_pct=5):
        self.report = report
        self.step_pct = step_pct
        self.total = sum(len(variant.points()) for plan in session.cells for variant in plan.variants)
        self.total += sum(len(check.points) for plan in session.cells for check in plan.constraints)
        self.done = set()
        self.cell = None
        self.next_pct = step_pct

    def line(self, text):
        words = text.split()
        if not words:
            return
        if words[0] == "RESULT" and len(words) >= 6:
            self.done.add(tuple(words[:6]))
        elif words[0] == "CSTEP" and len(words) >= 4:
            self.done.add(tuple(words[:4]))
        elif words[0] == "MARK" and len(words) == 3 and words[1] == "source-start":
            self.cell = words[2]
        else:
            return
        while self.total and len(self.done) * 100 >= self.next_pct * self.total:
            self.report(f"{len(self.done)} of {self.total} points ({self.next_pct}%), cell {self.cell}")
            self.next_pct += self.step_pct


def run_session(session, folder, report=None):
    deck = write_run(session, folder)
    log_path = deck.parent / "session.log"
    counter = Progress(session, report) if report else None
    start = time.monotonic()
    text = run_tool(["ngspice", "-b", deck.name], deck.parent, log_path, SessionError,
                    on_line=counter.line if counter else None)
    wall = time.monotonic() - start
    result = read_session(text, session.expected(), str(log_path))
    if not any(mark == "session-done" for mark, _, _ in result.marks):
        raise SessionError(f"{log_path}: the session did not reach its end")
    steps = read_steps(text, session.cells, str(log_path))
    return RunSummary(deck.parent, wall, source_seconds(result.marks), result.transients, result.values, steps)


def source_seconds(marks):
    """The time each cell's bench took to source, from the marks around each source."""
    seconds = {}
    started = {}
    for mark, argument, elapsed in marks:
        if mark == "source-start":
            started[argument] = elapsed
        elif mark == "source-done":
            if argument not in started:
                raise SessionError(f"source of {argument} ended without a start mark")
            seconds[argument] = round(elapsed - started.pop(argument), 1)
    if started:
        raise SessionError(f"source of {', '.join(started)} has no end mark")
    return seconds
