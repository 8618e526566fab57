import csv
import difflib
import math
import re
from dataclasses import dataclass
from pathlib import Path

from hidrift.characterize.corner import CornerError, corner_models, parse_corner
from hidrift.characterize.session import render
from hidrift.spice.aged import SHIFT_SOURCE, AgedNetlistError, aged_netlist, read_subcircuit, shifted_lines
from hidrift.spice.models import ModelsError
from hidrift.spice.netlist import NetlistError
from hidrift.spice.results import ERROR_LINE
from hidrift.liberty.writer import write_csv
from hidrift.spice.run import clear_folder, run_tool

SHIFT_LIMIT_MV = 1.0          # measured shift against requested, and the move an unshifted PMOS stays below
DRAIN_DROP = 0.05             # |Vds|, V
CURRENT_PER_SQUARE = 100e-9   # A, times W/L
KINDS = ("fresh", "aged")
PORTS = ("d", "g", "s", "b")
SUBCIRCUIT = "idvg_{kind}_{index}"

STRESS_COLUMNS = ("cell", "device", "gate", "model", "duty", "shift_mv", "nit_per_cm2")
NUMBER_COLUMNS = ("duty", "shift_mv", "nit_per_cm2")
REPORT_COLUMNS = ("cell", "device", "requested_mv", "fresh_vth_v", "aged_vth_v", "measured_mv", "error_mv",
                  "verdict")

_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
_INSTANCE = re.compile(r"\b(?:vg|vm)_(fresh|aged)_(\d+)\b", re.IGNORECASE)
RESULT = "IDVG"


class IdvgError(RuntimeError):
    pass


@dataclass(frozen=True)
class StressRow:
    cell: str
    device: str
    gate: str
    model: str
    duty: float
    shift_mv: float
    nit_per_cm2: float
    where: str      # file and line


@dataclass(frozen=True)
class Entry:
    cell: str
    device: object  # hidrift.spice.aged.Device, from the fresh netlist
    shift_mv: float

    @property
    def target_current(self):
        return CURRENT_PER_SQUARE * self.device.width / self.device.length


def shift_passes(requested_mv, measured_mv):
    if not math.isfinite(measured_mv):
        return False
    if requested_mv > 0:
        return abs(measured_mv - requested_mv) <= SHIFT_LIMIT_MV
    return abs(measured_mv) < SHIFT_LIMIT_MV


@dataclass(frozen=True)
class Row:
    cell: str
    device: str
    requested_mv: float
    fresh_vth: float    # |Vth|, V
    aged_vth: float

    @property
    def measured_mv(self):
        return (self.aged_vth - self.fresh_vth) * 1000

    @property
    def error_mv(self):
        return self.measured_mv - self.requested_mv

    @property
    def passes(self):
        return shift_passes(self.requested_mv, self.measured_mv)

    def fields(self):
        return (self.cell, self.device, f"{self.requested_mv:.4f}", f"{self.fresh_vth:.6f}", f"{self.aged_vth:.6f}",
                f"{self.measured_mv:.3f}", f"{self.error_mv:+.3f}", "pass" if self.passes else "FAIL")


# STRESS TABLE

def read_stress(path):
    """The rows of stress.csv by (cell, device)."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise IdvgError(f"{path}: cannot read the stress table ({error})") from None
    if not records:
        raise IdvgError(f"{path}: empty, no header")
    header = [name.strip() for name in records[0]]
    missing = [name for name in STRESS_COLUMNS if name not in header]
    if missing:
        raise IdvgError(f"{path}: no column {', '.join(missing)} (the header is {','.join(header)})")
    doubled = sorted({name for name in header if header.count(name) > 1})
    if doubled:
        raise IdvgError(f"{path}: column {', '.join(doubled)} given twice")
    column = {name: header.index(name) for name in STRESS_COLUMNS}

    rows = {}
    problems = []
    for number, record in enumerate(records[1:], start=2):
        if not any(field.strip() for field in record):
            continue
        where = f"{path}:{number}"
        if len(record) != len(header):
            problems.append(f"{where}: {len(record)} fields against {len(header)} columns: {','.join(record)}")
            continue
        values = {name: record[column[name]].strip() for name in STRESS_COLUMNS}
        cell, device = values["cell"], values["device"]
        if not cell or not device:
            problems.append(f"{where}: no cell or no device")
            continue
        numbers = {}
        for name in NUMBER_COLUMNS:
            text = values[name]
            value = float(text) if _NUMBER.match(text) else math.nan
            if not math.isfinite(value):
                problems.append(f"{where}: {cell} {device}: {name} {text!r} is not a number")
            numbers[name] = value
        if math.isnan(numbers["shift_mv"]):
            continue
        if numbers["shift_mv"] < 0:
            problems.append(f"{where}: {cell} {device}: shift_mv {values['shift_mv']} is negative")
            continue
        if (cell, device) in rows:
            problems.append(f"{where}: {cell} {device}: given twice, first at {rows[(cell, device)].where}")
            continue
        rows[(cell, device)] = StressRow(cell, device, values["gate"], values["model"], numbers["duty"],
                                         numbers["shift_mv"], numbers["nit_per_cm2"], where)
    if problems:
        raise IdvgError(f"{path}: {len(problems)} problems in the stress table:\n  " + "\n  ".join(problems))
    if not rows:
        raise IdvgError(f"{path}: no rows")
    return rows


# INPUTS

def _owner(line, circuit):
    """The device that a line of an aged netlist belongs to, or None."""
    words = line.split()
    if not words:
        return None
    if words[0] in circuit.devices:
        return words[0]
    for name in circuit.devices:
        if words[0].lower() == SHIFT_SOURCE.format(device=name).lower():
            return name
    return None


def aged_differences(expected, found, circuit, source):
    """What stands in found apart from expected, below the first line, naming the devices whose lines differ."""
    want = expected.partition("\n")[2]
    got = found.partition("\n")[2]
    if want == got:
        return []
    want_lines, got_lines = want.splitlines(), got.splitlines()
    problems = []
    matcher = difflib.SequenceMatcher(None, want_lines, got_lines, autojunk=False)
    for tag, first, last, found_first, found_last in matcher.get_opcodes():
        if tag == "equal":
            continue
        owners = [_owner(line, circuit) for line in want_lines[first:last] + got_lines[found_first:found_last]]
        devices = sorted({owner for owner in owners if owner}, key=list(circuit.devices).index)
        label = f"device {', '.join(devices)}" if devices else "line"
        wanted = " | ".join(want_lines[first:last]) or "nothing"
        stands = " | ".join(got_lines[found_first:found_last]) or "nothing"
        problems.append(f"{source}:{found_first + 2}: {circuit.name} {label}: {stands!r} where aged_netlist "
                        f"writes {wanted!r}")
    if not problems:
        problems.append(f"{source}: {circuit.name}: differs from what aged_netlist writes in its line ends")
    return problems


def check_inputs(stress_csv, fresh_folder, aged_folder):
    """The PMOS of every cell of stress.csv or of the aged folder, each with its requested shift, after the
    stress rows are matched to the fresh netlists and the aged netlists to what aged_netlist writes."""
    stress = read_stress(stress_csv)
    fresh_folder, aged_folder = Path(fresh_folder), Path(aged_folder)
    if not aged_folder.is_dir():
        raise IdvgError(f"{aged_folder}: the folder of aged netlists is missing")
    cells = sorted({cell for cell, _ in stress} | {path.stem for path in aged_folder.glob("*.sp")})

    entries = []
    problems = []
    for cell in cells:
        rows = {device: row for (name, device), row in stress.items() if name == cell}
        fresh_path = fresh_folder / f"{cell}.sp"
        try:
            fresh_text = fresh_path.read_text()
            circuit = read_subcircuit(fresh_text, cell, str(fresh_path))
        except (OSError, UnicodeDecodeError) as error:
            problems.append(f"{cell}: cannot read the fresh netlist {fresh_path} ({error})")
            continue
        except (AgedNetlistError, NetlistError) as error:
            problems.append(f"{cell}: {error}")
            continue

        # ROWS AGAINST THE NETLIST
        found = []
        for device, row in rows.items():
            held = circuit.devices.get(device)
            if held is None:
                found.append(f"{row.where}: {cell} {device}: the fresh netlist {fresh_path} holds no device {device}")
            elif not held.is_pmos:
                found.append(f"{row.where}: {cell} {device}: a {held.model}, not a PMOS")
            elif row.gate.lower() != held.gate.lower() or row.model.lower() != held.model.lower():
                found.append(f"{row.where}: {cell} {device}: gate {row.gate} and model {row.model}, where "
                             f"{fresh_path} has {held.gate} and {held.model}")
        for device in circuit.pmos():
            if device.name not in rows:
                found.append(f"{cell} {device.name}: a PMOS of {fresh_path} with no row in {stress_csv}")
        if found:
            problems.extend(found)
            continue

        # AGED NETLIST
        pmos = circuit.pmos()
        shifts = {device.name: rows[device.name].shift_mv / 1000 for device in pmos if rows[device.name].shift_mv > 0}
        aged_path = aged_folder / f"{cell}.sp"
        try:
            expected = aged_netlist(fresh_text, cell, shifts, cell, str(fresh_path))
        except AgedNetlistError as error:
            problems.append(f"{cell}: {error}")
            continue
        try:
            text = aged_path.read_bytes().decode()
        except FileNotFoundError:
            problems.append(f"{cell}: the aged netlist {aged_path} is missing, so PMOS "
                            f"{', '.join(device.name for device in pmos)} go unchecked")
            continue
        except (OSError, UnicodeDecodeError) as error:
            problems.append(f"{cell}: cannot read the aged netlist {aged_path} ({error})")
            continue
        differences = aged_differences(expected, text, circuit, str(aged_path))
        if differences:
            problems.extend(differences)
            continue
        entries.extend(Entry(cell, device, rows[device.name].shift_mv) for device in pmos)

    if problems:
        raise IdvgError(f"{len(problems)} problems in the inputs of the Id-Vg check:\n  " + "\n  ".join(problems))
    return entries


# DECK

def device_subcircuits(entries):
    """Each entry's fresh twin and aged device, as subcircuits on ports d g s b."""
    blocks = []
    for index, entry in enumerate(entries, start=1):
        lines = {"fresh": [entry.device.line(PORTS)],
                 "aged": shifted_lines(entry.device, entry.shift_mv / 1000, PORTS)}
        for kind in KINDS:
            blocks.append("\n".join([f".subckt {SUBCIRCUIT.format(kind=kind, index=index)} {' '.join(PORTS)}",
                                     *lines[kind], ".ends"]))
    return "\n".join(blocks)


def idvg_deck(entries, corner, subcircuits, models):
    instances = []
    measures = []
    for index, entry in enumerate(entries, start=1):
        for kind in KINDS:
            suffix = f"{kind}_{index}"
            instances.append(f"x_{suffix} d_{suffix} gate source source {SUBCIRCUIT.format(kind=kind, index=index)}")
            instances.append(f"vm_{suffix} d_{suffix} drain 0")
            measures.append(f"meas dc vg_{suffix} when i(vm_{suffix})={entry.target_current:.9g} rise=1")
            measures.append(f"echo {RESULT} {entry.cell} {entry.device.name} {kind} $&vg_{suffix}")
    return render("idvg.sp", corner=corner.name, models=models.include(corner.process), temp=f"{corner.temp:g}",
                  vdd=f"{corner.vdd:g}", drain=f"{corner.vdd - DRAIN_DROP:.9g}", subcircuits=subcircuits,
                  instances="\n".join(instances), measures="\n".join(measures))


# LOG

def read_log(log_text, entries, source="idvg.log"):
    """The gate voltage of each entry's fresh and aged instance, by (entry index, kind)."""
    expected = {}
    for index, entry in enumerate(entries, start=1):
        for kind in KINDS:
            expected[(entry.cell, entry.device.name, kind)] = index

    values = {}
    problems = []
    named = set()
    for number, line in enumerate(log_text.splitlines(), start=1):
        stripped = line.strip()
        where = f"{source}:{number}"
        words = stripped.split()
        if words and words[0] == RESULT:
            if len(words) not in (4, 5):
                problems.append(f"{where}: not '{RESULT} cell device fresh|aged value': {stripped!r}")
                continue
            key = tuple(words[1:4])
            if key not in expected:
                problems.append(f"{where}: unexpected result {stripped!r}")
                continue
            label = " ".join(key)
            named.add(key)
            if len(words) == 4:
                problems.append(f"{where}: {label}: no value (a failed measurement)")
                continue
            value = float(words[4]) if _NUMBER.match(words[4]) else math.nan
            if not math.isfinite(value):
                problems.append(f"{where}: {label}: value {words[4]!r} is not a finite number")
                continue
            if (expected[key], key[2]) in values:
                problems.append(f"{where}: {label}: given twice")
                continue
            values[(expected[key], key[2])] = value
            continue
        if ERROR_LINE.search(stripped):
            instance = _INSTANCE.search(stripped)
            if instance:
                kind, index = instance.group(1).lower(), int(instance.group(2))
                if 1 <= index <= len(entries):
                    entry = entries[index - 1]
                    named.add((entry.cell, entry.device.name, kind))
                    problems.append(f"{where}: {entry.cell} {entry.device.name} {kind}: ngspice: {stripped}")
                    continue
            problems.append(f"{where}: ngspice: {stripped}")

    for key, index in expected.items():
        if (index, key[2]) not in values and key not in named:
            problems.append(f"{source}: {' '.join(key)}: no result line")
    if problems:
        raise IdvgError(f"{source}: {len(problems)} problems in the Id-Vg results:\n  " + "\n  ".join(problems))
    return values


def measure(deck, entries, vdd, folder):
    """Run the deck in folder and return a row per entry."""
    folder = clear_folder(folder)
    (folder / "idvg.sp").write_text(deck)
    log = folder / "idvg.log"
    output = run_tool(["ngspice", "-b", "idvg.sp"], folder, log, IdvgError)
    gates = read_log(output, entries, str(log))
    return [Row(entry.cell, entry.device.name, entry.shift_mv, vdd - gates[(index, "fresh")],
                vdd - gates[(index, "aged")]) for index, entry in enumerate(entries, start=1)]


# REPORT

def report(rows, report_csv, out=print):
    if not rows:
        raise IdvgError("the Id-Vg check has no rows to judge")
    table = [REPORT_COLUMNS] + [row.fields() for row in rows]
    widths = [max(len(fields[column]) for fields in table) for column in range(len(REPORT_COLUMNS))]
    for fields in table:
        out("  ".join(field.ljust(width) for field, width in zip(fields, widths)).rstrip())

    write_csv(report_csv, REPORT_COLUMNS, table[1:])

    missed = [row for row in rows if not row.passes]
    worst = max(rows, key=lambda row: abs(row.error_mv))
    out(f"Id-Vg check: {len(rows) - len(missed)} of {len(rows)} PMOS within {SHIFT_LIMIT_MV:g} mV of the "
        f"requested shift, largest error {worst.error_mv:+.3f} mV at {worst.cell} {worst.device}")
    return 1 if missed else 0


def run_idvg(stress_csv, fresh_folder, aged_folder, corner_name, out_folder, report_csv, out=print):
    try:
        corner = parse_corner(corner_name)
        models = corner_models(corner)
    except CornerError as error:
        raise IdvgError(str(error)) from None
    entries = check_inputs(stress_csv, fresh_folder, aged_folder)
    try:
        deck = idvg_deck(entries, corner, device_subcircuits(entries), models)
    except ModelsError as error:
        raise IdvgError(str(error)) from None
    rows = measure(deck, entries, corner.vdd, out_folder)
    return report(rows, report_csv, out)
