import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from hidrift.aging.derates import cell_derates, check_pairs, derate_tables, uncovered
from hidrift.characterize.paths import read_modules
from hidrift.liberty.operations import subset
from hidrift.liberty.parser import parse_file
from hidrift.liberty.report_checks import BORROW_ROW, BORROW_TITLE, ReportChecksError, _run, _tool, synthesize
from hidrift.liberty.writer import write_csv, write_file

ROOT = Path(__file__).resolve().parents[2]
STA_SCRIPT = ROOT / "sta" / "derate_slack.tcl"
PATHS_VERILOG = ROOT / "synth" / "paths.v"
PATHS_SDC = ROOT / "sta" / "paths.sdc"
SMALL_SDC = ROOT / "sta" / "small.sdc"
PENDING = ROOT / "signoff" / "pending"

DIGITS = 5                    # decimals of report_checks in ns, so the smallest step is 0.01 ps
PS_PER_STEP = Decimal(10) ** (3 - DIGITS)
MODES = ("derated", "aged")
CHECKS = {"max": "setup", "min": "hold"}
SENSES = {"max": "late", "min": "early"}
OTHER = {"late": "early", "early": "late"}
EDGE_KINDS = {"^": "cell_rise", "v": "cell_fall"}
CONSTRAINT_KINDS = {"^": "rise_constraint", "v": "fall_constraint"}
COLUMNS = ("design", "endpoint", "check", "derated_ns", "aged_ns", "optimism_ps", "through", "verdict")
MISS_PREFIX = "hidrift:miss:slack"


class SlackError(RuntimeError):
    pass


# REPORT

@dataclass(frozen=True)
class Stage:
    cell: str
    related_pin: str
    pin: str
    edge: str                 # of the stage's output
    sense: str                # the delay OpenSTA takes: early or late


@dataclass(frozen=True)
class Constraint:
    cell: str
    related_pin: str          # the clock pin
    pin: str                  # the data pin
    role: str                 # setup or hold
    edge: str                 # of the data


@dataclass
class EndpointPath:
    endpoint: str
    path_type: str
    slack: int                # in steps of the last printed decimal
    stages: list
    constraint: Constraint | None
    line: int

    @property
    def check(self):
        return CHECKS[self.path_type]


_HEAD_KEYS = ("Startpoint", "Endpoint", "Path Group", "Path Type")
_NUMBER = rf"-?\d+\.\d{{{DIGITS}}}"
_ROW = re.compile(rf"\s*({_NUMBER})\s+({_NUMBER}) ([\^v ]) (\S.*)")
_TOTAL = re.compile(rf"\s+({_NUMBER})   (data arrival time|data required time)")
_SLACK = re.compile(rf"\s+({_NUMBER})   slack \((?:MET|VIOLATED)\)")
_PIN = re.compile(r"(\S+) \((\S+)\)")
_RULE = re.compile(r"-+")
_COLUMNS = ("Delay", "Time", "Description")
_TEXTS = re.compile(r"clock \S+ \((?:rise|fall) edge\)|clock source latency|clock network delay \((?:ideal|propagated)\)"
                    r"|clock reconvergence pessimism|clock uncertainty|(?:input|output) external delay"
                    r"|library (setup|hold|recovery|removal) time|time borrowed from endpoint"
                    r"|time given to startpoint")


def _steps(text):
    try:
        return int(Decimal(text).scaleb(DIGITS))
    except InvalidOperation:
        raise SlackError(f"{text!r} is not a number") from None


def _stages(rows, sense):
    """The cell arcs of one section: an input pin row followed by an output pin row of the same instance."""
    stages = []
    for (pin, cell, _), (next_pin, next_cell, edge) in zip(rows, rows[1:]):
        if "/" in pin and "/" in next_pin and cell == next_cell:
            instance, related = pin.rsplit("/", 1)
            other, output = next_pin.rsplit("/", 1)
            if instance == other and related != output:
                stages.append(Stage(cell, related, output, edge, sense))
    return stages


def read_report(text, source="report"):
    """The worst path of every endpoint and path type in a report of sta/derate_slack.tcl. A line that is not
    part of a path, a path without its slack, or an endpoint given twice fails with its line."""
    lines = text.splitlines()
    found = {}
    index = 0

    def fail(message, number=None):
        where = f" line {number + 1}" if number is not None else ""
        raise SlackError(f"{source}{where}: {message}")

    while True:
        while index < len(lines) and not lines[index].strip():
            index += 1
        if index >= len(lines):
            break
        start = index
        heads = []
        for key in _HEAD_KEYS:
            if index >= len(lines) or not lines[index].startswith(f"{key}: "):
                fail(f"expected '{key}:', found {lines[index] if index < len(lines) else 'the end'!r}", index)
            heads.append(lines[index][len(key) + 2:].strip())
            index += 1
        path_type = heads[3]
        if path_type not in CHECKS:
            fail(f"path type {path_type!r} is neither max nor min", index - 1)
        while index < len(lines) and not lines[index].strip():
            index += 1
        if index + 1 >= len(lines) or tuple(lines[index].split()) != _COLUMNS or not _RULE.fullmatch(lines[index + 1]):
            fail("expected the columns Delay Time Description and a rule", index)
        index += 2

        sections = {"arrival": [], "required": []}
        texts = []
        section = "arrival"
        slack = None
        while slack is None:
            if index >= len(lines):
                fail(f"the path to {heads[1].split(' ', 1)[0]} ends before its slack line", start)
            line = lines[index]
            row = _ROW.fullmatch(line)
            if row:
                description = row.group(4)
                pin = _PIN.fullmatch(description)
                if row.group(3) != " " and pin:
                    sections[section].append((pin.group(1), pin.group(2), row.group(3)))
                elif _TEXTS.fullmatch(description):
                    texts.append(description)
                else:
                    fail(f"unparsed line {line!r}", index)
            elif _TOTAL.fullmatch(line):
                if _TOTAL.fullmatch(line).group(2) == "data arrival time" and section == "arrival":
                    section = "required"
            elif _SLACK.fullmatch(line):
                slack = _steps(_SLACK.fullmatch(line).group(1))
            elif line.strip() and not _RULE.fullmatch(line):
                fail(f"unparsed line {line!r}", index)
            index += 1

        while index < len(lines) and not lines[index].strip():
            index += 1
        if index < len(lines) and lines[index] == BORROW_TITLE:
            index += 1
            while index < len(lines) and lines[index].strip():
                if not (_RULE.fullmatch(lines[index]) or BORROW_ROW.fullmatch(lines[index])):
                    fail(f"unparsed line {lines[index]!r} in time borrowing", index)
                index += 1

        arrival, required = sections["arrival"], sections["required"]
        if not arrival:
            fail(f"the path to {heads[1].split(' ', 1)[0]} has no pin before its arrival time", start)
        endpoint, cell, data_edge = arrival[-1]
        constraint = None
        roles = [match.group(1) for match in map(_TEXTS.fullmatch, texts) if match and match.group(1)]
        if roles and roles[-1] in ("setup", "hold"):
            if not required:
                fail(f"the path to {endpoint} has a library {roles[-1]} time but no clock pin", start)
            clock_pin = required[-1][0]
            constraint = Constraint(cell, clock_pin.rsplit("/", 1)[-1], endpoint.rsplit("/", 1)[-1], roles[-1],
                                    data_edge)
        sense = SENSES[path_type]
        stages = _stages(arrival, sense) + _stages(required, OTHER[sense])
        key = (endpoint, path_type)
        if key in found:
            fail(f"a second {path_type} path to {endpoint}", start)
        found[key] = EndpointPath(endpoint, path_type, slack, stages, constraint, start + 1)
    if not found:
        raise SlackError(f"{source}: no path")
    return found


# UNCOVERED TABLES

def through(path, gaps):
    """The tables of an endpoint's path that derates.tcl names as optimistic, in the sense the path uses them."""
    named = []
    for gap in gaps:
        arc = gap.arc
        for stage in path.stages:
            if (stage.cell, stage.related_pin, stage.pin, EDGE_KINDS[stage.edge], stage.sense) == \
                    (arc.cell, arc.related_pin, arc.pin, arc.kind, gap.sense):
                named.append(gap)
        constraint = path.constraint
        if constraint and (constraint.cell, constraint.related_pin, constraint.pin,
                           CONSTRAINT_KINDS[constraint.edge]) == (arc.cell, arc.related_pin, arc.pin, arc.kind) \
                and arc.timing_type.startswith(constraint.role):
            named.append(gap)
    return named


def _label(gap):
    arc = gap.arc
    return f"{arc.cell} {arc.related_pin}->{arc.pin} {arc.timing_type} {arc.kind} {gap.sense}"


# COMPARISON

@dataclass
class Row:
    design: str
    endpoint: str
    check: str
    derated: int
    aged: int
    through: list
    listed: Decimal | None = None      # the optimism in ps that signoff/pending gives for this endpoint

    @property
    def name(self):
        return f"{MISS_PREFIX}:{self.design}:{self.endpoint}:{self.check}"

    @property
    def optimism_ps(self):
        return (self.derated - self.aged) * PS_PER_STEP

    @property
    def verdict(self):
        if self.derated <= self.aged:
            return "pass"
        return "miss" if self.listed is not None and self.optimism_ps <= self.listed else "fail"

    def fields(self):
        return [self.design, self.endpoint, self.check, _ns(self.derated), _ns(self.aged), f"{self.optimism_ps:.2f}",
                "; ".join(self.through), self.verdict]

    def line(self):
        named = (f", through {'; '.join(self.through)}" if self.through
                 else ", through no table that derates.tcl names")
        listed = f", listed at {self.listed} ps" if self.listed is not None else ", not listed"
        return (f"{self.verdict} {self.design} {self.endpoint} {self.check}: slack {_ns(self.derated)} ns with "
                f"derates.tcl, {_ns(self.aged)} ns on the aged library, optimism {self.optimism_ps:+.2f} ps"
                f"{named}{listed}")


def _ns(steps):
    return f"{Decimal(steps).scaleb(-DIGITS):.{DIGITS}f}"


def compare(design, derated, aged, gaps, derated_source="derated report", aged_source="aged report"):
    """A row for every endpoint and path type. Both reports must hold the same ones."""
    for ours, theirs, name in ((derated, aged, aged_source), (aged, derated, derated_source)):
        missing = sorted(set(ours) - set(theirs))
        if missing:
            endpoint, path_type = missing[0]
            raise SlackError(f"{name}: no {path_type} path to {endpoint} ({len(missing)} endpoints missing)")
    rows = []
    for key in sorted(derated):
        named = dict.fromkeys(_label(gap) for path in (derated[key], aged[key]) for gap in through(path, gaps))
        rows.append(Row(design, key[0], derated[key].check, derated[key].slack, aged[key].slack, list(named)))
    return rows


_LISTED = re.compile(r"(\S+)\s+(\d+\.\d{2}) ps optimistic\b.*")


def listed_misses(path=PENDING):
    """The optimism in ps of each slack miss that the pending list names; every such row must start its reason
    with that figure."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SlackError(f"{path}: {error}") from None
    listed = {}
    for number, line in enumerate(lines, start=1):
        if not line.startswith(f"{MISS_PREFIX}:"):
            continue
        match = _LISTED.fullmatch(line)
        if not match:
            raise SlackError(f"{path} line {number}: a slack miss must give its optimism as 'N.NN ps optimistic', "
                             f"found {line!r}")
        if match.group(1) in listed:
            raise SlackError(f"{path} line {number}: {match.group(1)} is listed twice")
        listed[match.group(1)] = Decimal(match.group(2))
    return listed


# RUNS

@dataclass(frozen=True)
class Design:
    name: str
    netlist: Path
    module: str
    sdc: Path
    libraries: tuple          # read before the lpflow library


def run_sta(design, liberty, derates, out, mode):
    sta = _tool("sta")
    report = out / f"{design.name}.{mode}.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, LIBERTIES=" ".join(str(path) for path in (*design.libraries, liberty)),
                       DERATES=str(derates or ""), NETLIST=str(design.netlist), MODULE=design.module,
                       SDC=str(design.sdc), DIGITS=str(DIGITS), REPORT=str(report))
    command = [sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)]
    try:
        _, output = _run(command, environment, out / f"{design.name}.{mode}.log", f"sta on {design.name} {mode}")
    except ReportChecksError as error:
        raise SlackError(str(error)) from None
    if output.strip():
        shown = "\n".join(output.splitlines()[:20])
        raise SlackError(f"sta on {design.name} {mode} printed, where it must print nothing:\n{shown}")
    if not report.is_file():
        raise SlackError(f"{report}: sta wrote no report")
    return read_report(report.read_text(), str(report))


def designs(kit_library, fresh_cells, out, log):
    """The two modules of paths.v on the lpflow library alone, and small.v mapped on the kit with the kit's
    cells that the lpflow library lacks."""
    try:
        netlist, mapped, _ = synthesize(kit_library, out)
    except ReportChecksError as error:
        raise SlackError(str(error)) from None
    kit_cells = sorted(name for name in mapped if name not in fresh_cells)
    kit_part = out / "kit_cells.lib"
    write_file(subset(parse_file(kit_library), kit_cells), kit_part,
               f"Generated by `hidrift check slack`: the cells of {kit_library.name} that small.v maps onto and the "
               f"lpflow library lacks.")
    log(f"small.v mapped on {kit_library.name}: {sum(mapped.values())} cells, "
        f"{len(mapped) - len(kit_cells)} lpflow types from the library under test")
    found = [Design(module.name, PATHS_VERILOG, module.name, PATHS_SDC, ())
             for module in read_modules(PATHS_VERILOG.read_text(), str(PATHS_VERILOG))]
    return found + [Design("small", netlist, "small", SMALL_SDC, (kit_part,))]


def run_slack(fresh_library, aged_library, derates, kit_library, out, pending=PENDING, log=print):
    """Setup and hold slack of every endpoint with derates.tcl on the fresh library against the aged library.
    Returns the rows; raises when a run fails or an endpoint is better with derates.tcl by more than the
    pending list gives for it."""
    fresh_library, aged_library, derates, kit_library = map(Path, (fresh_library, aged_library, derates, kit_library))
    for path in (fresh_library, aged_library, derates, kit_library):
        if not path.is_file():
            raise SlackError(f"{path}: the file is missing")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.csv").unlink(missing_ok=True)

    fresh, aged = parse_file(fresh_library), parse_file(aged_library)
    delays = derate_tables(fresh, aged, str(fresh_library), str(aged_library))
    checks = check_pairs(fresh, aged, str(fresh_library), str(aged_library))
    gaps = uncovered(delays, checks, cell_derates(delays, checks))
    fresh_cells = {cell.names[0] for cell in fresh.groups("cell")}

    rows = []
    for design in designs(kit_library, fresh_cells, out, log):
        derated = run_sta(design, fresh_library, derates, out, "derated")
        aged_paths = run_sta(design, aged_library, None, out, "aged")
        rows += compare(design.name, derated, aged_paths, gaps, f"{design.name} with derates.tcl",
                        f"{design.name} on the aged library")
    listed = listed_misses(pending)
    for row in rows:
        row.listed = listed.get(row.name)
    write_csv(out / "report.csv", COLUMNS, [row.fields() for row in rows])

    for row in rows:
        if row.verdict != "pass":
            log(row.line())
    misses = [row for row in rows if row.verdict == "miss"]
    failed = [row for row in rows if row.verdict == "fail"]
    worst = max(rows, key=lambda row: row.optimism_ps)
    log(f"slack: {len(rows)} endpoint checks, {len(rows) - len(misses) - len(failed)} no better with derates.tcl, "
        f"{len(misses)} listed misses, {len(failed)} failed; largest optimism {worst.optimism_ps:+.2f} ps at "
        f"{worst.design} {worst.endpoint} {worst.check}; report {out / 'report.csv'}")
    for name in sorted(set(listed) - {row.name for row in misses}):
        log(f"note: {name} is on {pending} but no longer a miss")
    if failed:
        raise SlackError(f"{len(failed)} endpoint checks are better with derates.tcl than on the aged library and "
                         f"not listed at that optimism on {pending}: "
                         + "; ".join(f"{row.name} {row.optimism_ps:.2f} ps" for row in failed))
    return rows
