import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hidrift.characterize import logic


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input or output
    related_power_pin: str
    related_ground_pin: str
    function: str | None = None  # outputs only
    power_down_function: str | None = None  # outputs only
    clock: bool = False


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass(frozen=True)
class Arc:
    pin: str  # the pin whose timing group holds the arc
    related_pin: str
    timing_type: str
    timing_sense: str | None = None  # delay arcs only
    when: str | None = None
    related_output_pin: str | None = None  # min_pulse_width only


@dataclass(frozen=True)
class Latch:
    state: tuple[str, str]  # IQ and IQ_N
    data_in: str
    enable: str


@dataclass
class Cell:
    name: str
    netlist: str  # spice or cdl
    ports: tuple[str, ...]
    pins: dict[str, Pin]
    pg_pins: dict[str, PgPin]
    arcs: tuple[Arc, ...]
    latch: Latch | None = None
    always_on: bool = False
    is_isolation_cell: bool = False
    isolation_cell_enable_pin: str | None = None
    isolation_cell_data_pin: str | None = None
    is_level_shifter: bool = False
    level_shifter_type: str | None = None
    level_shifter_data_pin: str | None = None
    input_signal_level: str | None = None

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins.values() if p.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.pins.values() if p.direction == "output"]


# VOCABULARY

NETLISTS = ("spice", "cdl")
DIRECTIONS = ("input", "output")
POWER_TYPES = ("primary_power", "backup_power", "internal_power")
GROUND_TYPES = ("primary_ground", "backup_ground", "internal_ground")
BIAS_TYPES = ("nwell", "pwell", "deepnwell", "deeppwell")
PG_TYPES = POWER_TYPES + GROUND_TYPES + BIAS_TYPES
PHYSICAL_CONNECTIONS = ("device_layer", "routing_pin")
LEVEL_SHIFTER_TYPES = ("LH", "HL", "HL_LH")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
PULSE_TYPES = ("min_pulse_width",)

# KEYS

# Every key that the loader reads, by level; a level refuses any other key. The role keys are keys of
# the cell level, kept apart because each belongs to one role. doc/cells.md describes each key.
FILE_KEYS = ("cell",)
CELL_KEYS = ("name", "netlist", "ports", "latch", "pin", "pg_pin", "arc")
ROLE_KEYS = (
    "always_on", "is_isolation_cell", "isolation_cell_enable_pin", "isolation_cell_data_pin",
    "is_level_shifter", "level_shifter_type", "level_shifter_data_pin", "input_signal_level",
)
LATCH_KEYS = ("state", "data_in", "enable")
PIN_KEYS = ("name", "direction", "related_power_pin", "related_ground_pin", "function", "power_down_function",
            "clock")
PG_PIN_KEYS = ("name", "pg_type", "voltage_name", "related_bias_pin", "physical_connection")
ARC_KEYS = ("pin", "related_pin", "timing_type", "timing_sense", "when", "related_output_pin")
KEYS = {"file": FILE_KEYS, "cell": CELL_KEYS, "role": ROLE_KEYS, "latch": LATCH_KEYS, "pin": PIN_KEYS,
        "pg_pin": PG_PIN_KEYS, "arc": ARC_KEYS}

KIT_VIEWS = {
    "spice": "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "cdl": "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl",
    "lef": "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
}


# BOOLEAN EXPRESSIONS

def expression_names(text: str) -> set[str]:
    """Names in a Liberty boolean expression; ValueError if it does not parse."""
    return logic.names(logic.parse(text))


# LOADER

class _Table:
    """One TOML table read key by key against the keys of its level, so that leftovers can be refused."""

    def __init__(self, data, where: str, keys):
        if not isinstance(data, dict):
            raise CellError(f"{where}: expected a table")
        self.data = dict(data)
        self.where = where
        self.keys = keys
        self.read = set()

    def take(self, key, kind, required=True, default=None):
        # A key outside its level's list is a fault of the loader, not of the cells file
        if key not in self.keys:
            raise RuntimeError(f"the loader reads key '{key}', which its level's list does not hold")
        self.read.add(key)
        if key not in self.data:
            if required:
                raise CellError(f"{self.where}: missing key '{key}'")
            return default
        value = self.data.pop(key)
        if kind is str and not (isinstance(value, str) and value.strip()):
            raise CellError(f"{self.where}: key '{key}' must be a non-empty string")
        if kind is bool and not isinstance(value, bool):
            raise CellError(f"{self.where}: key '{key}' must be true or false")
        if kind is list and not (isinstance(value, list) and all(isinstance(v, str) and v for v in value)):
            raise CellError(f"{self.where}: key '{key}' must be a list of names")
        if kind is dict and not isinstance(value, dict):
            raise CellError(f"{self.where}: key '{key}' must be a table")
        if kind == "tables" and not (isinstance(value, list) and all(isinstance(v, dict) for v in value)):
            raise CellError(f"{self.where}: key '{key}' must be an array of tables ([[...]])")
        return value

    def choice(self, key, allowed, required=True):
        value = self.take(key, str, required)
        if value is not None and value not in allowed:
            raise CellError(f"{self.where}: key '{key}' is {value!r}, expected one of {', '.join(allowed)}")
        return value

    def done(self):
        unread = [key for key in self.keys if key not in self.read]
        if unread:
            raise RuntimeError(f"the loader never reads key {', '.join(repr(key) for key in unread)} of its "
                               f"level's list")
        if self.data:
            keys = ", ".join(f"'{k}'" for k in self.data)
            raise CellError(f"{self.where}: unknown key {keys}")


def load_cells(path="cells/lpflow.toml") -> dict[str, Cell]:
    """Cells by name from a cells file: an array [[cell]], each with [[cell.pin]],
    [[cell.pg_pin]], [[cell.arc]] and an optional [cell.latch]."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as e:
        raise CellError(f"{path}: cannot read cells file ({e.strerror})") from None
    except tomllib.TOMLDecodeError as e:
        raise CellError(f"{path}: not valid TOML: {e}") from None

    top = _Table(data, str(path), FILE_KEYS)
    entries = top.take("cell", "tables")
    top.done()
    if not entries:
        raise CellError(f"{path}: no [[cell]] entries")

    cells = {}
    for index, entry in enumerate(entries):
        name = entry.get("name")
        label = name if isinstance(name, str) and name else f"entry {index + 1}"
        cell = _read_cell(entry, f"{path}: cell {label}")
        if cell.name in cells:
            raise CellError(f"{path}: cell {cell.name}: given twice")
        cells[cell.name] = cell
    return cells


def _read_cell(entry, where) -> Cell:
    t = _Table(entry, where, CELL_KEYS + ROLE_KEYS)
    name = t.take("name", str)
    netlist = t.choice("netlist", NETLISTS)
    ports = t.take("ports", list)

    always_on = t.take("always_on", bool, False, False)
    is_isolation_cell = t.take("is_isolation_cell", bool, False, False)
    enable_pin = t.take("isolation_cell_enable_pin", str, is_isolation_cell)
    data_pin = t.take("isolation_cell_data_pin", str, is_isolation_cell)
    is_level_shifter = t.take("is_level_shifter", bool, False, False)
    shifter_type = t.choice("level_shifter_type", LEVEL_SHIFTER_TYPES, is_level_shifter)
    shifter_data_pin = t.take("level_shifter_data_pin", str, is_level_shifter)
    signal_level = t.take("input_signal_level", str, is_level_shifter)
    for key, value, role in (
        ("isolation_cell_enable_pin", enable_pin, is_isolation_cell),
        ("isolation_cell_data_pin", data_pin, is_isolation_cell),
        ("level_shifter_type", shifter_type, is_level_shifter),
        ("level_shifter_data_pin", shifter_data_pin, is_level_shifter),
        ("input_signal_level", signal_level, is_level_shifter),
    ):
        if value is not None and not role:
            raise CellError(f"{where}: key '{key}' given but the cell is not marked with its role")

    latch_data = t.take("latch", dict, False)
    pin_entries = t.take("pin", "tables")
    pg_entries = t.take("pg_pin", "tables")
    arc_entries = t.take("arc", "tables")
    t.done()

    # PG PINS
    pg_pins = {}
    for i, e in enumerate(pg_entries):
        p = _Table(e, f"{where}: pg_pin {e.get('name', i + 1)}", PG_PIN_KEYS)
        pg = PgPin(
            name=p.take("name", str),
            pg_type=p.choice("pg_type", PG_TYPES),
            voltage_name=p.take("voltage_name", str),
            related_bias_pin=p.take("related_bias_pin", str, False),
            physical_connection=p.choice("physical_connection", PHYSICAL_CONNECTIONS, False),
        )
        p.done()
        if pg.name in pg_pins:
            raise CellError(f"{where}: pg_pin {pg.name} given twice")
        pg_pins[pg.name] = pg
    for pg in pg_pins.values():
        bias = pg.related_bias_pin
        if bias is not None and (bias not in pg_pins or pg_pins[bias].pg_type not in BIAS_TYPES):
            raise CellError(f"{where}: pg_pin {pg.name}: key 'related_bias_pin' names {bias!r}, not a bias pg_pin of the cell")

    # SIGNAL PINS
    pins = {}
    for i, e in enumerate(pin_entries):
        pwhere = f"{where}: pin {e.get('name', i + 1)}"
        p = _Table(e, pwhere, PIN_KEYS)
        pin_name = p.take("name", str)
        direction = p.choice("direction", DIRECTIONS)
        output = direction == "output"
        pin = Pin(
            name=pin_name,
            direction=direction,
            related_power_pin=p.take("related_power_pin", str),
            related_ground_pin=p.take("related_ground_pin", str),
            function=p.take("function", str, output),
            power_down_function=p.take("power_down_function", str, output),
            clock=p.take("clock", bool, False, False),
        )
        p.done()
        if not output:
            for key in ("function", "power_down_function"):
                if getattr(pin, key) is not None:
                    raise CellError(f"{pwhere}: key '{key}' is for outputs only")
        elif pin.clock:
            raise CellError(f"{pwhere}: key 'clock' is for inputs only")
        if pin.name in pins or pin.name in pg_pins:
            raise CellError(f"{where}: pin {pin.name} given twice")
        _check_pg(pwhere, "related_power_pin", pin.related_power_pin, pg_pins, POWER_TYPES)
        _check_pg(pwhere, "related_ground_pin", pin.related_ground_pin, pg_pins, GROUND_TYPES)
        pins[pin.name] = pin

    inputs = {n for n, p in pins.items() if p.direction == "input"}
    outputs = {n for n, p in pins.items() if p.direction == "output"}
    if not inputs or not outputs:
        raise CellError(f"{where}: key 'pin' must hold at least one input and one output")

    # LATCH
    latch = None
    if latch_data is not None:
        lt = _Table(latch_data, f"{where}: latch", LATCH_KEYS)
        state = lt.take("state", list)
        latch = Latch(tuple(state), lt.take("data_in", str), lt.take("enable", str))
        lt.done()
        if len(state) != 2 or state[0] == state[1] or set(state) & (set(pins) | set(pg_pins)):
            raise CellError(f"{where}: latch: key 'state' must give two new names (true and inverted state)")
        _expression(f"{where}: latch", "data_in", latch.data_in, inputs)
        _expression(f"{where}: latch", "enable", latch.enable, inputs)
    states = set(latch.state) if latch else set()

    # FUNCTIONS
    for pin in pins.values():
        if pin.direction == "output":
            pwhere = f"{where}: pin {pin.name}"
            _expression(pwhere, "function", pin.function, inputs | states)
            _expression(pwhere, "power_down_function", pin.power_down_function, set(pg_pins))

    # ROLES
    for key, value in (("isolation_cell_enable_pin", enable_pin), ("isolation_cell_data_pin", data_pin),
                       ("level_shifter_data_pin", shifter_data_pin)):
        if value is not None and value not in inputs:
            raise CellError(f"{where}: key '{key}' names {value!r}, not an input of the cell")
    if enable_pin is not None and enable_pin == data_pin:
        raise CellError(f"{where}: keys 'isolation_cell_enable_pin' and 'isolation_cell_data_pin' name the same pin")
    if signal_level is not None:
        _check_pg(where, "input_signal_level", signal_level, pg_pins, POWER_TYPES)

    # ARCS
    arcs = []
    for i, e in enumerate(arc_entries):
        arc = _read_arc(e, f"{where}: arc {i + 1}", pins, inputs, outputs)
        if any((a.pin, a.related_pin, a.timing_type, a.when) == (arc.pin, arc.related_pin, arc.timing_type, arc.when)
               for a in arcs):
            raise CellError(f"{where}: arc {i + 1}: {arc.related_pin}->{arc.pin} {arc.timing_type} given twice")
        arcs.append(arc)
    for out in sorted(outputs):
        if not any(a.pin == out and a.timing_type in DELAY_TYPES for a in arcs):
            raise CellError(f"{where}: key 'arc' holds no delay arc to output {out}")

    # PORTS
    if len(set(ports)) != len(ports):
        raise CellError(f"{where}: key 'ports' names a port twice")
    declared = set(pins) | set(pg_pins)
    if set(ports) != declared:
        missing = sorted(declared - set(ports))
        unknown = sorted(set(ports) - declared)
        raise CellError(f"{where}: key 'ports' does not match the pins "
                        f"(not in ports: {missing or 'none'}, not a pin: {unknown or 'none'})")

    return Cell(
        name=name, netlist=netlist, ports=tuple(ports), pins=pins, pg_pins=pg_pins, arcs=tuple(arcs),
        latch=latch, always_on=always_on, is_isolation_cell=is_isolation_cell,
        isolation_cell_enable_pin=enable_pin, isolation_cell_data_pin=data_pin,
        is_level_shifter=is_level_shifter, level_shifter_type=shifter_type,
        level_shifter_data_pin=shifter_data_pin, input_signal_level=signal_level,
    )


def _read_arc(entry, where, pins, inputs, outputs) -> Arc:
    t = _Table(entry, where, ARC_KEYS)
    kinds = DELAY_TYPES + CONSTRAINT_TYPES + PULSE_TYPES
    arc = Arc(
        pin=t.take("pin", str),
        related_pin=t.take("related_pin", str),
        timing_type=t.choice("timing_type", kinds),
        timing_sense=t.choice("timing_sense", TIMING_SENSES, False),
        when=t.take("when", str, False),
        related_output_pin=t.take("related_output_pin", str, False),
    )
    t.done()

    for key in ("pin", "related_pin", "related_output_pin"):
        value = getattr(arc, key)
        if value is not None and value not in pins:
            raise CellError(f"{where}: key '{key}' names {value!r}, not a pin of the cell")
    if arc.timing_type in DELAY_TYPES:
        if arc.pin not in outputs or arc.related_pin not in inputs:
            raise CellError(f"{where}: {arc.timing_type} arc must run from an input to an output")
        if arc.timing_sense is None:
            raise CellError(f"{where}: missing key 'timing_sense'")
    elif arc.timing_sense is not None:
        raise CellError(f"{where}: key 'timing_sense' is for delay arcs only")
    if arc.timing_type in CONSTRAINT_TYPES + PULSE_TYPES and (arc.pin not in inputs or arc.related_pin not in inputs):
        raise CellError(f"{where}: {arc.timing_type} arc must name inputs in 'pin' and 'related_pin'")
    if arc.timing_type in CONSTRAINT_TYPES and arc.pin == arc.related_pin:
        raise CellError(f"{where}: {arc.timing_type} arc needs two different pins")
    if arc.timing_type in PULSE_TYPES and arc.pin != arc.related_pin:
        raise CellError(f"{where}: min_pulse_width arc must name the same pin in 'pin' and 'related_pin'")
    if arc.related_output_pin is not None:
        if arc.timing_type not in PULSE_TYPES or arc.related_output_pin not in outputs:
            raise CellError(f"{where}: key 'related_output_pin' must name an output on a min_pulse_width arc")
    if arc.timing_type in ("rising_edge", "falling_edge") + CONSTRAINT_TYPES + PULSE_TYPES:
        if not pins[arc.related_pin].clock:
            raise CellError(f"{where}: {arc.timing_type} arc needs a clock pin in 'related_pin'")
    if arc.when is not None:
        names = _expression(where, "when", arc.when, inputs)
        if arc.related_pin in names:
            raise CellError(f"{where}: key 'when' names the arc's own related_pin {arc.related_pin!r}")
    return arc


def _expression(where, key, text, allowed) -> set[str]:
    try:
        names = expression_names(text)
    except ValueError as e:
        raise CellError(f"{where}: key '{key}' does not parse ({text!r}: {e})") from None
    unknown = sorted(names - allowed)
    if unknown:
        raise CellError(f"{where}: key '{key}' names {', '.join(unknown)}, not allowed here ({text!r})")
    return names


def _check_pg(where, key, value, pg_pins, types):
    if value not in pg_pins:
        raise CellError(f"{where}: key '{key}' names {value!r}, not a pg_pin of the cell")
    if pg_pins[value].pg_type not in types:
        raise CellError(f"{where}: key '{key}' names {value!r} of pg_type {pg_pins[value].pg_type}")


# KIT VIEWS

def kit_view(view: str, pdk_root=None) -> Path:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set, so the kit's views cannot be found")
    path = Path(root) / KIT_VIEWS[view]
    if not path.is_file():
        raise CellError(f"kit view missing: {path}")
    return path


def lef_area(lef_path, cell) -> float:
    """Area in um^2 of the cell's MACRO, from its SIZE w BY h."""
    name = cell.name if isinstance(cell, Cell) else cell
    try:
        with open(lef_path) as stream:
            lines = stream.readlines()
    except OSError as e:
        raise CellError(f"{lef_path}: cannot read LEF ({e.strerror})") from None

    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if not inside:
            inside = words[:2] == ["MACRO", name] and len(words) == 2
            continue
        if words[0] == "END" and words[1:] == [name]:
            break
        if words[0] == "SIZE":
            m = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                width, height = float(m.group(1)), float(m.group(2))
            except (AttributeError, ValueError):
                raise CellError(f"{lef_path}:{number}: MACRO {name}: SIZE does not parse: {line.strip()!r}") from None
            if not (width > 0 and height > 0):
                raise CellError(f"{lef_path}:{number}: MACRO {name}: SIZE is not positive: {line.strip()!r}")
            return width * height
    if not inside:
        raise CellError(f"{lef_path}: no MACRO {name}")
    raise CellError(f"{lef_path}: MACRO {name} has no SIZE")


def subckt_ports(netlist_text: str, cell) -> list[str]:
    """Port order of .subckt CELL in a SPICE or CDL text."""
    name = cell.name if isinstance(cell, Cell) else cell
    lines = netlist_text.splitlines()
    found = []
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != name.lower():
            continue

        # Join continuations, skipping comment lines in between
        text = line.split("$", 1)[0]
        for follow in lines[i + 1:]:
            stripped = follow.strip()
            if stripped.startswith("+"):
                text += " " + stripped[1:].split("$", 1)[0]
            elif stripped.startswith("*") or not stripped:
                continue
            else:
                break

        ports = []
        for word in text.split()[2:]:
            if word.lower() == "params:" or "=" in word:
                break
            ports.append(word)
        found.append(ports)
    if not found:
        raise CellError(f"no subcircuit {name} in the netlist")
    if len(found) > 1:
        raise CellError(f"subcircuit {name} is defined {len(found)} times in the netlist")
    return found[0]


def check_ports(cells: dict[str, Cell], pdk_root=None) -> None:
    """Every cell's port list equals the subckt port order of its kit netlist."""
    texts = {}
    problems = []
    for cell in cells.values():
        if cell.netlist not in texts:
            texts[cell.netlist] = kit_view(cell.netlist, pdk_root).read_text()
        kit = subckt_ports(texts[cell.netlist], cell.name)
        if list(cell.ports) != kit:
            problems.append(f"{cell.name}: ports {' '.join(cell.ports)} but the kit's {cell.netlist} "
                            f"netlist gives {' '.join(kit)}")
    if problems:
        raise CellError("port order differs from the kit netlist:\n  " + "\n  ".join(problems))
