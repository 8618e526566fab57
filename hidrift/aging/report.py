import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from hidrift.aging.derates import VIEW_COLUMNS, DerateError, read_optimistic
from hidrift.aging.profile import MODEL_TEMPERATURE_C, PROBABILITY, ProfileError, load_profile
from hidrift.characterize import check as checkpoints
from hidrift.characterize import paths as timed_paths
from hidrift.checks import idvg, rd_model, slack
from hidrift.liberty.writer import write_atomic
from hidrift.report.histograms import HistogramError, group_errors, overall_median_abs, read_reference, summarise

COMMAND = "hidrift age report"
PREFIX = "sky130_fd_sc_hd__"

# The kit gives no NBTI data, so profiles/ten_years.toml states these two without a measurement behind them
ASSUMED = ("reference_shift_mv", "activation_energy_ev")
PROCESS_KEYS = ("reference_shift_mv", "reference_years", "reference_temperature_c", "activation_energy_ev")
MISSION_KEYS = ("lifetime_years", "temperature_c", f"{PROBABILITY}.default", f"{PROBABILITY}.pins")
MEANINGS = {
    "lifetime_years": "t_life",
    "reference_shift_mv": "ΔVth,ref, the DC shift after t_ref at T_ref and VDD",
    "reference_years": "t_ref",
    "reference_temperature_c": "T_ref",
    "temperature_c": "stress temperature T",
    "activation_energy_ev": "Ea",
    f"{PROBABILITY}.default": "P(pin = 1) of every input pin",
    f"{PROBABILITY}.pins": "P(pin = 1) by pin name, over the default",
}

FEW_CYCLES = 10          # an isolation enable set tens of times in the lifetime
FEW_DUTY = 0.5

DERATE_COLUMNS = VIEW_COLUMNS
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
CHECKPOINT_COLUMNS = (*checkpoints.POINT_COLUMNS, "table_ns", "error_of_bound", "passed")
SLACK_COLUMNS = slack.COLUMNS
SLACK_VERDICTS = ("pass", "miss", "fail")
FLAGS = {"True": True, "False": False}

_CORNER = re.compile(r"reference\.(\w+)\.csv")


class ReportError(RuntimeError):
    pass


# READING

@dataclass(frozen=True)
class Record:
    where: str      # file:line
    fields: dict

    def text(self, name):
        return self.fields[name]

    def number(self, name, blank=False):
        text = self.fields[name]
        if blank and text == "":
            return None
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{self.where}: {name} {text!r} is not a finite number")
        return value

    def count(self, name):
        text = self.fields[name]
        if not text.isdigit():
            raise ReportError(f"{self.where}: {name} {text!r} is not a count")
        return int(text)

    def choice(self, name, allowed):
        text = self.fields[name]
        if text not in allowed:
            raise ReportError(f"{self.where}: {name} {text!r} is not one of {', '.join(allowed)}")
        return text

    def flag(self, name):
        return FLAGS[self.choice(name, tuple(FLAGS))]


def read_records(path, columns):
    """The rows of a CSV with the named columns, each field stripped, blank lines skipped."""
    path = Path(path)
    records = []
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.reader(handle, strict=True)
            header = [name.strip() for name in next(reader, [])]
            if not header:
                raise ReportError(f"{path}:1: empty, no header")
            missing = [name for name in columns if name not in header]
            if missing:
                raise ReportError(f"{path}:1: no column {', '.join(missing)} (the header is {','.join(header)})")
            doubled = sorted({name for name in header if header.count(name) > 1})
            if doubled:
                raise ReportError(f"{path}:1: column {', '.join(doubled)} given twice")
            for fields in reader:
                where = f"{path}:{reader.line_num}"
                if not any(field.strip() for field in fields):
                    continue
                if len(fields) != len(header):
                    raise ReportError(f"{where}: {len(fields)} fields against {len(header)} columns")
                row = dict(zip(header, (field.strip() for field in fields)))
                records.append(Record(where, {name: row[name] for name in columns}))
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from None
    except csv.Error as error:
        raise ReportError(f"{path}:{reader.line_num}: {error}") from None
    if not records:
        raise ReportError(f"{path}: no rows below the header")
    return records


def short(cell):
    return cell.removeprefix(PREFIX)


def arc_label(related_pin, pin, timing_type="", when=""):
    label = f"{related_pin}→{pin}"
    if timing_type and timing_type != "combinational":
        label += f" {timing_type}"
    if when:
        label += f" when {when}"
    return label


# INPUTS

@dataclass(frozen=True)
class Cycled:
    duties: dict            # S -> {n: ratio}
    extrapolated: dict      # S -> (value, target, error, bound, verdict)
    judged: int
    missed: list            # figures of the judged rows that fail
    few: float              # the ratio at FEW_CYCLES and FEW_DUTY


def read_rd_check(path):
    duties, extrapolated, missed, judged = {}, {}, [], 0
    for record in read_records(path, rd_model.REPORT_COLUMNS):
        part = record.text("part")
        value, target = record.number("value"), record.number("target")
        if part == rd_model.RATIO_PART:
            duty, cycles = record.number("duty"), record.count("cycles")
            ratios = duties.setdefault(duty, {})
            if cycles in ratios:
                raise ReportError(f"{record.where}: the ratio at S = {duty:g} and n = {cycles} is given twice")
            ratios[cycles] = value
            continue
        judged += 1
        verdict = record.choice("verdict", ("pass", "FAIL"))
        error, bound = record.number("error"), record.number("bound")
        if verdict == "FAIL":
            missed.append(record.text("figure"))
        if part == "cycled":
            extrapolated[record.number("duty")] = (value, target, error, bound, verdict)
    if not extrapolated:
        raise ReportError(f"{path}: no cycled row, so r(S) = √S has no check")
    for duty in duties:
        if duty not in extrapolated:
            raise ReportError(f"{path}: cycled ratios at S = {duty:g} with no extrapolated row")
    few = duties.get(FEW_DUTY, {}).get(FEW_CYCLES)
    if few is None:
        raise ReportError(f"{path}: no cycled ratio at S = {FEW_DUTY:g} and n = {FEW_CYCLES}")
    return Cycled(duties, extrapolated, judged, missed, few)


@dataclass(frozen=True)
class IdvgRow:
    cell: str
    device: str
    requested_mv: float
    measured_mv: float
    error_mv: float
    passed: bool


def read_idvg(path):
    rows = []
    for record in read_records(path, idvg.REPORT_COLUMNS):
        numbers = [record.number(name) for name in ("requested_mv", "fresh_vth_v", "aged_vth_v", "measured_mv",
                                                    "error_mv")]
        rows.append(IdvgRow(record.text("cell"), record.text("device"), numbers[0], numbers[3], numbers[4],
                            record.choice("verdict", ("pass", "FAIL")) == "pass"))
    return rows


@dataclass(frozen=True)
class DerateRow:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    table: str
    counted: int
    left_out: int
    median: float | None
    smallest: float | None
    largest: float | None
    shift_ps: float
    shift_slew_ns: float
    shift_load_pf: float
    early: float | None
    late: float | None
    early_optimism_ps: float | None
    late_optimism_ps: float | None

    def label(self):
        return f"{short(self.cell)} {arc_label(self.related_pin, self.pin, self.timing_type, self.when)} {self.table}"


def read_derates(path):
    rows, seen = [], {}
    for record in read_records(path, DERATE_COLUMNS):
        table = record.choice("table", DELAY_TABLES + SLEW_TABLES)
        delay = table in DELAY_TABLES
        counted = record.count("counted")
        summary = [record.number(name, blank=True) for name in ("median", "smallest", "largest")]
        if counted and None in summary:
            raise ReportError(f"{record.where}: {counted} points counted, but median, smallest or largest is empty")
        if not counted and summary != [None] * 3:
            raise ReportError(f"{record.where}: no point counted, but median, smallest and largest are not empty")
        derates = [record.number(name, blank=not delay) for name in ("early", "late")]
        if not delay and derates != [None, None]:
            raise ReportError(f"{record.where}: early and late are given on a {table} row")
        optimism = [record.number(name, blank=not delay) for name in ("early_optimism_ps", "late_optimism_ps")]
        for name, value in zip(("early_optimism_ps", "late_optimism_ps"), optimism):
            if value is not None and value < 0:
                raise ReportError(f"{record.where}: {name} {value:g} is negative")
        row = DerateRow(*(record.text(name) for name in DERATE_COLUMNS[:5]), table, counted, record.count("left_out"),
                        *summary, *(record.number(name) for name in ("shift_ps", "shift_slew_ns", "shift_load_pf")),
                        *derates, *optimism)
        key = DERATE_COLUMNS[:6]
        arc = tuple(record.text(name) for name in key)
        if arc in seen:
            raise ReportError(f"{record.where}: {row.label()} is given twice, first at {seen[arc]}")
        seen[arc] = record.where
        rows.append(row)
    return rows


@dataclass(frozen=True)
class PointRow:
    cell: str
    related_pin: str
    pin: str
    table: str
    origin: str
    slew_ns: float
    load_pf: float
    error_of_bound: float
    passed: bool


def read_points(path):
    rows = []
    for record in read_records(path, CHECKPOINT_COLUMNS):
        for name in ("ngspice_ns", "table_ns"):
            record.number(name)
        rows.append(PointRow(*(record.text(name) for name in ("cell", "related_pin", "pin", "table")),
                             record.choice("origin", checkpoints.ORIGINS), record.number("slew_ns"),
                             record.number("load_pf"), record.number("error_of_bound"), record.flag("passed")))
    for origin in checkpoints.ORIGINS:
        if not any(row.origin == origin for row in rows):
            raise ReportError(f"{path}: no {origin} point")
    return rows


@dataclass(frozen=True)
class PathRow:
    path: str
    input_edge: str
    output_edge: str
    sta_ns: float
    spice_ns: float
    passed: bool
    where: str


def read_paths(path):
    rows = {}
    for record in read_records(path, timed_paths.COLUMNS):
        row = PathRow(record.text("path"), record.choice("input_edge", timed_paths.EDGES),
                      record.choice("output_edge", timed_paths.EDGES), record.number("sta_ns"),
                      record.number("spice_ns"), record.flag("passed"), record.where)
        for name in ("error_pct", "bound_pct"):
            record.number(name)
        for name, value in (("sta_ns", row.sta_ns), ("spice_ns", row.spice_ns)):
            if value <= 0:
                raise ReportError(f"{record.where}: {name} {value:g} is not a delay above zero")
        key = (row.path, row.input_edge)
        if key in rows:
            raise ReportError(f"{record.where}: {row.path} input {row.input_edge} is given twice, first at "
                              f"{rows[key].where}")
        rows[key] = row
    return rows


@dataclass(frozen=True)
class SlackRow:
    design: str
    endpoint: str
    check: str
    optimism_ps: float
    through: tuple
    verdict: str


def read_slack(path):
    rows = []
    for record in read_records(path, SLACK_COLUMNS):
        for name in ("derated_ns", "aged_ns"):
            record.number(name)
        through = tuple(arc.strip() for arc in record.text("through").split(";") if arc.strip())
        rows.append(SlackRow(record.text("design"), record.text("endpoint"), record.choice("check", ("setup", "hold")),
                             record.number("optimism_ps"), through, record.choice("verdict", SLACK_VERDICTS)))
    return rows


def read_kit(path):
    try:
        entries = read_reference(path)
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from None
    except HistogramError as error:
        raise ReportError(str(error)) from None
    return entries


@dataclass(frozen=True)
class Inputs:
    profile: object
    stress: list
    idvg: list
    cycled: Cycled
    derates: list
    named: list             # (cell, table, sense, optimism ps) that derates.tcl names
    kit: list
    points: list
    paths: dict
    aged_paths: dict
    slack: list
    sources: dict           # input name -> path as given


def read_named(path):
    try:
        return read_optimistic(path)
    except DerateError as error:
        raise ReportError(str(error)) from None


def read_inputs(sources):
    try:
        profile = load_profile(sources["profile"])
    except ProfileError as error:
        raise ReportError(str(error)) from None
    try:
        stress = list(idvg.read_stress(sources["stress"]).values())
    except idvg.IdvgError as error:
        raise ReportError(str(error)) from None
    fresh, aged = read_paths(sources["paths"]), read_paths(sources["aged_paths"])
    for ours, theirs, one, other in ((fresh, aged, "paths", "aged_paths"), (aged, fresh, "aged_paths", "paths")):
        for key, row in ours.items():
            if key not in theirs:
                raise ReportError(f"{row.where}: {row.path} input {row.input_edge} has no row in {sources[other]}")
    return Inputs(profile, stress, read_idvg(sources["idvg"]), read_rd_check(sources["rd"]),
                  read_derates(sources["derates"]), read_named(sources["tcl"]), read_kit(sources["reference"]),
                  read_points(sources["points"]),
                  fresh, aged, read_slack(sources["slack"]), dict(sources))


# TEXT

def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _table(header, rows, numeric=()):
    lines = [_row(header), _row(["---:" if index in numeric else "---" for index in range(len(header))])]
    return lines + [_row(row) for row in rows]


def _source(run, *paths):
    files = " and ".join(f"`{path}`" for path in paths)
    return f"Source: {files}. Run: {run}."


def _value(value, digits=4):
    return "" if value is None else f"{value:.{digits}f}"


def extrapolation_flag(profile):
    return (f"The stress temperature of this profile, {profile.temperature_c:g} C, is above "
            f"{MODEL_TEMPERATURE_C:g} C, the hottest corner of the kit's models, so every shift in this report "
            "extrapolates the models.")


def render_profile(inputs, run):
    profile = inputs.profile
    values = {key: f"{getattr(profile, key):g}" for key in MEANINGS if "." not in key}
    values[f"{PROBABILITY}.default"] = f"{profile.default_probability:g}"
    values[f"{PROBABILITY}.pins"] = ", ".join(f"{pin} = {value:g}" for pin, value in profile.pins.items()) or "none"
    rows = []
    for key in PROCESS_KEYS + MISSION_KEYS:
        status = "assumption" if key in ASSUMED else "stated"
        if key == "temperature_c" and profile.extrapolated:
            status = f"above {MODEL_TEMPERATURE_C:g} C, extrapolated"
        rows.append([key, values[key], MEANINGS[key], "process" if key in PROCESS_KEYS else "mission", status])

    lines = ["## Profile", "", _source(run, inputs.sources["profile"]), "",
             *_table(["key", "value", "meaning", "supplied for", "status"], rows), "",
             "The kit gives no NBTI data, so the keys marked as assumptions are not measured values of sky130. "
             "Every figure of this report follows from them."]
    if profile.extrapolated:
        lines += ["", extrapolation_flag(profile)]
    else:
        lines += ["", f"The stress temperature of this profile, {profile.temperature_c:g} C, lies within the kit's "
                      f"models, whose hottest corner is {MODEL_TEMPERATURE_C:g} C."]
    lines += ["", "A user of another process or mission must supply these figures:", "",
              f"- for the process, from NBTI measurements of their own devices: "
              f"{', '.join(PROCESS_KEYS)},",
              f"- for the mission, from their own design and use: {', '.join(MISSION_KEYS)}."]
    return lines


def render_stress(inputs, run):
    groups = {}
    for row in inputs.stress:
        key = (row.cell, row.gate, row.duty, row.shift_mv, row.nit_per_cm2)
        groups.setdefault(key, []).append(row.device)
    rows = [[short(cell), ", ".join(devices), gate, f"{duty:.4g}", f"{shift:.3f}", f"{nit:.3e}"]
            for (cell, gate, duty, shift, nit), devices in groups.items()]
    cells = len({row.cell for row in inputs.stress})
    unshifted = [f"{short(row.cell)} {row.device}" for row in inputs.stress if row.shift_mv == 0]
    lines = ["## Stress and threshold shift", "", _source(run, inputs.sources["stress"]), "",
             f"{len(inputs.stress)} PMOS in {cells} cells. PMOS of one cell with the same gate net, duty and shift "
             f"share a row. Cells are named without the prefix {PREFIX}.", "",
             *_table(["cell", "PMOS", "gate", "S", "ΔVth (mV)", "Nit (cm⁻²)"], rows, numeric=(3, 4, 5))]
    if unshifted:
        lines += ["", f"PMOS never stressed in any state, so left unshifted: {', '.join(unshifted)}."]
    return lines


def render_ratio(inputs, run):
    cycled = inputs.cycled
    counts = sorted({n for ratios in cycled.duties.values() for n in ratios})
    rows = []
    bound = None
    for duty in sorted(cycled.extrapolated):
        value, target, error, bound, verdict = cycled.extrapolated[duty]
        ratios = cycled.duties.get(duty, {})
        rows.append([f"{duty:g}", *(f"{ratios[n]:.5f}" if n in ratios else "" for n in counts), f"{value:.5f}",
                     f"{target:.5f}", f"{100 * error:+.3f}%", verdict])
    header = ["S", *(f"n = {n}" for n in counts), "n → ∞", "√S", "error", "verdict"]
    lines = ["## Stress ratio r(S)", "", _source(run, inputs.sources["rd"]), "",
             "Lifetime shifts use r(S) = √S, the ratio of Nit under a periodic stress of duty S to DC Nit over "
             "many cycles. The cycled solve of `hidrift rd check` supports it. Its ratio at the end of the last "
             "stress phase after n cycles is extrapolated to n → ∞ against 1/√n and must give √S within "
             f"{100 * bound:g}%.", "",
             *_table(header, rows, numeric=tuple(range(1, len(header) - 1))), ""]
    if cycled.missed:
        lines.append(f"The R-D model check failed {len(cycled.missed)} of its {cycled.judged} rows in this run: "
                     f"{'; '.join(cycled.missed)}.")
    else:
        lines.append(f"Every one of the {cycled.judged} rows of the R-D model check passed in this run.")
    return lines


def render_idvg(inputs, run):
    rows = inputs.idvg
    cells = {}
    for row in rows:
        cells.setdefault(row.cell, []).append(row)
    table = []
    for cell, members in cells.items():
        worst = max(members, key=lambda row: abs(row.error_mv))
        table.append([short(cell), str(len(members)), str(sum(row.passed for row in members)), worst.device,
                      f"{worst.error_mv:+.3f}"])
    worst = max(rows, key=lambda row: abs(row.error_mv))
    passed = sum(row.passed for row in rows)
    lines = ["## Id-Vg check", "", _source(run, inputs.sources["idvg"]), "",
             f"{passed} of {len(rows)} PMOS came within {idvg.SHIFT_LIMIT_MV:g} mV of the requested shift. The "
             f"largest error is {worst.error_mv:+.3f} mV at {short(worst.cell)} {worst.device}.", "",
             *_table(["cell", "PMOS", "passed", "worst PMOS", "its error (mV)"], table, numeric=(1, 2, 4))]
    missed = [row for row in rows if not row.passed]
    if missed:
        lines += ["", "PMOS that missed:", ""]
        lines += [f"- {short(row.cell)} {row.device}: requested {row.requested_mv:.3f} mV, measured "
                  f"{row.measured_mv:.3f} mV" for row in missed]
    return lines


def render_derates(inputs, run):
    rows = []
    for row in inputs.derates:
        rows.append([short(row.cell), arc_label(row.related_pin, row.pin, row.timing_type, row.when), row.table,
                     str(row.counted), str(row.left_out), _value(row.median), _value(row.smallest),
                     _value(row.largest), f"{row.shift_ps:+.2f}", f"{row.shift_slew_ns:g}", f"{row.shift_load_pf:g}",
                     _value(row.early, 6), _value(row.late, 6)])
    header = ["cell", "arc", "table", "counted", "left out", "median", "smallest", "largest", "shift (ps)",
              "at slew (ns)", "at load (pF)", "early", "late"]
    lines = ["## Derates", "", _source(run, inputs.sources["derates"], inputs.sources["tcl"]), "",
             "Each row is one table of one arc. The median, smallest and largest aged/fresh are taken over the "
             "counted points, whose fresh value is at least 20 ps, and are empty where no point counts. The "
             "shift is aged − fresh at the point of its largest size. Early and late are the cell's derates in "
             "derates.tcl.", "",
             *_table(header, rows, numeric=tuple(range(3, 13)))]

    lines += ["", "### Tables that no cell-wide derate follows", ""]
    for sense, check in (("early", "Hold"), ("late", "Setup")):
        named = [entry for entry in inputs.named if entry[2] == sense]
        if not named:
            lines += [f"derates.tcl names no table that its {sense} derates leave optimistic.", ""]
            continue
        lines += [f"derates.tcl names these tables, whose aged values its {sense} derates do not follow, with the "
                  f"largest optimism that they leave. {check} timing through them must be done on the aged "
                  f"library, not with derates.tcl.", ""]
        lines += [f"- {short(cell)} {table}, {optimism:.2f} ps" for cell, table, _, optimism in named] + [""]
    lines.append("derates.tcl scales delays only. A cell driven by an aged cell sees its fresh output transition, "
                 "so setup or hold through a cell whose aged output transition grows can be optimistic too, as the "
                 "slack check below measures.")
    return lines


def render_kit(inputs, run):
    path = Path(inputs.sources["reference"])
    corner = _CORNER.fullmatch(path.name)
    figure = f"kit_median_error_{corner.group(1)}_plain_pct" if corner else "kit_median_error_<corner>_plain_pct"
    timing = [entry for entry in inputs.kit if not entry.constraint]
    rows = []
    for cell, kinds in group_errors(inputs.kit).items():
        whole = summarise([error for errors in kinds.values() for error in errors])
        rows.append([short(cell), str(whole.rows), f"{whole.median_abs_pct:.2f}", f"{whole.largest_abs_pct:.2f}"])
    return ["## Aged library against the kit", "", _source(run, inputs.sources["reference"]), "",
            f"The median absolute error of the aged library's {len(timing)} delay and slew rows against the kit's "
            f"tables is {overall_median_abs(inputs.kit):.4f} %, the aged kit median (signoff's {figure}). "
            "Constraint rows are left out of it.", "",
            *_table(["cell", "rows", "median abs %", "largest abs %"], rows, numeric=(1, 2, 3))]


def render_points(inputs, run):
    rows = []
    for origin in checkpoints.ORIGINS:
        members = [row for row in inputs.points if row.origin == origin]
        worst = max(members, key=lambda row: row.error_of_bound)
        rows.append([origin, str(len(members)), str(sum(row.passed for row in members)),
                     f"{worst.error_of_bound:.3f}", short(worst.cell), arc_label(worst.related_pin, worst.pin),
                     worst.table, f"{worst.slew_ns:g}", f"{worst.load_pf:g}"])
    return ["## Midpoints and unseen points", "", _source(run, inputs.sources["points"]), "",
            "The aged library's interpolated tables against the aged session's direct runs. The error is given as "
            "a share of the bound, so a point passes at 1 or less.", "",
            *_table(["origin", "points", "passed", "worst error of bound", "cell", "arc", "table", "slew (ns)",
                     "load (pF)"], rows, numeric=(1, 2, 3, 7, 8))]


def render_paths(inputs, run):
    rows = []
    for key, fresh in inputs.paths.items():
        aged = inputs.aged_paths[key]
        rows.append([fresh.path, fresh.input_edge, fresh.output_edge, f"{fresh.sta_ns:.5f}", f"{aged.sta_ns:.5f}",
                     f"{aged.sta_ns / fresh.sta_ns:.4f}", f"{fresh.spice_ns:.5f}", f"{aged.spice_ns:.5f}",
                     f"{aged.spice_ns / fresh.spice_ns:.4f}",
                     " / ".join("pass" if row.passed else "FAIL" for row in (fresh, aged))])
    header = ["path", "input edge", "output edge", "OpenSTA fresh (ns)", "OpenSTA aged (ns)", "aged/fresh",
              "ngspice fresh (ns)", "ngspice aged (ns)", "aged/fresh", "verdict fresh / aged"]
    return ["## Timed paths", "", _source(run, inputs.sources["paths"], inputs.sources["aged_paths"]), "",
            "Path delays of the fresh library and of the aged library, each in OpenSTA and in ngspice on its "
            "own netlists. The last column gives each library's verdict against its ngspice path.", "",
            *_table(header, rows, numeric=tuple(range(3, 9)))]


def render_slack(inputs, run):
    rows = inputs.slack
    endpoints = {(row.design, row.endpoint) for row in rows}
    checks = {check: sum(row.check == check for row in rows) for check in ("setup", "hold")}
    worst = max(rows, key=lambda row: row.optimism_ps)
    lines = ["## Slack with derates.tcl against the aged library", "", _source(run, inputs.sources["slack"]), "",
             f"{len(rows)} checks ({checks['setup']} setup, {checks['hold']} hold) at {len(endpoints)} endpoints "
             "were compared. The optimism of a check is the slack with derates.tcl on the fresh library less "
             f"the slack on the aged library. The worst is {worst.optimism_ps:.2f} ps, at {worst.design} "
             f"{worst.endpoint} ({worst.check})."]
    for verdict, text in (("miss", "better with derates.tcl than on the aged library and listed by name on "
                                   "signoff/pending with their optimism, so they do not fail CI. The through column "
                                   "names the table of derates.tcl that leaves the path optimistic. Where it is "
                                   "empty, the path runs through no named table and the optimism comes from an aged "
                                   "output transition, which set_timing_derate cannot carry."),
                          ("fail", "better with derates.tcl and not listed at that optimism on signoff/pending, so "
                                   "they fail the slack check.")):
        listed = [row for row in rows if row.verdict == verdict]
        lines.append("")
        if not listed:
            lines.append(f"No endpoint is listed as a {verdict}.")
            continue
        lines += [f"These endpoints are {text}", "",
                  *_table(["design", "endpoint", "check", "optimism (ps)", "through"],
                          [[row.design, row.endpoint, row.check, f"{row.optimism_ps:.2f}", "; ".join(row.through)]
                           for row in listed], numeric=(3,))]
    return lines


def render_caveats(inputs, run):
    cycled = inputs.cycled
    root = math.sqrt(FEW_DUTY)
    profile = inputs.profile
    temperature = (extrapolation_flag(profile) if profile.extrapolated else
                   f"This profile's {profile.temperature_c:g} C lies within them.")
    return ["## Caveats", "",
            "- Recovery in the R-D model is contested by fast-measurement data (Reaction-diffusion model of NBTI, "
            "section \"Relation to other models\"; Entner, section 6.4). Every shift of this report rests on the "
            "model's recovery through r(S).",
            f"- Stress temperatures above {MODEL_TEMPERATURE_C:g} C, the hottest corner of the kit's models, "
            f"extrapolate the models. {temperature}",
            f"- r(S) = √S holds for inputs that toggle many times in the lifetime. An input switched only a few "
            f"times ages more, such as an isolation enable set tens of times. After {FEW_CYCLES} cycles at "
            f"S = {FEW_DUTY:g} the cycled solve gives {cycled.few:.4f} instead of {root:.4f} "
            f"(`{inputs.sources['rd']}`, run {run}), so such a PMOS shifts {100 * (cycled.few / root - 1):.1f}% "
            "more than this report gives."]


SECTIONS = (render_profile, render_stress, render_ratio, render_idvg, render_derates, render_kit, render_points,
            render_paths, render_slack, render_caveats)


def render(inputs, run):
    profile = inputs.profile
    lines = [f"Generated by `{COMMAND}`. Run: {run}. Do not edit.", "",
             f"# Ageing report, profile {profile.name}", "",
             f"This report gives the NBTI ageing of {len({row.cell for row in inputs.stress})} cells on profile "
             f"{profile.name} ({profile.lifetime_years:g} years at {profile.temperature_c:g} C), from the stress "
             "of each PMOS through the aged library to setup and hold slack. Each table names the file it was "
             "read from and the run that wrote it."]
    for section in SECTIONS:
        lines += ["", *section(inputs, run)]
    return "\n".join(lines) + "\n"


# COMMAND

INPUTS = ("profile", "stress", "idvg", "rd", "derates", "tcl", "reference", "points", "paths", "aged_paths",
          "slack")


def age_report(sources, run, out, log=print):
    """Read every input, render the report and write it in one step. A refused input leaves no report, and
    an earlier one is removed first so that it cannot pass for this run's."""
    run = (run or "").strip()
    if not run:
        raise ReportError("the run name is empty; give one such as the CI run and its commit")
    missing = [name for name in INPUTS if name not in sources]
    if missing:
        raise ReportError(f"no input {', '.join(missing)}")
    out = Path(out)
    for name in INPUTS:
        if Path(sources[name]).resolve() == out.resolve():
            raise ReportError(f"{out} is the input {name}; give another output file")

    out.unlink(missing_ok=True)
    inputs = read_inputs(sources)
    text = render(inputs, run)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(out, [text])
    log(f"ageing report of profile {inputs.profile.name} written to {out}")
    return 0
