import math
from dataclasses import dataclass, field

import numpy as np

from hidrift.liberty.operations import header_of
from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table
from hidrift.liberty.tree import Attribute, Group


class HeaderError(ValueError):
    pass


THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


@dataclass
class Header:
    source: str
    library: Group                   # the library group without its cells
    thresholds: dict = field(default_factory=dict)
    slew_derate: float = 1.0
    voltages: dict = field(default_factory=dict)
    temperature: float = 0.0
    voltage: float = 0.0
    time_unit: str = ""
    capacitance_unit: tuple = ()

    def share(self, key):
        return self.thresholds[key] / 100.0

    @property
    def ramp_share(self):
        # Share of the full swing that one library slew spans, as the "ramp" driver waveform has it
        return self.slew_derate * (self.share("slew_upper_threshold_pct_rise")
                                   - self.share("slew_lower_threshold_pct_rise"))


def one_ramp_share(header):
    """The ramp share of a header whose slew thresholds span the same share on both edges, as a bench
    that drives one ramp length needs."""
    spans = {edge: header.share(f"slew_upper_threshold_pct_{edge}") - header.share(f"slew_lower_threshold_pct_{edge}")
             for edge in ("rise", "fall")}
    if not math.isclose(spans["rise"], spans["fall"], rel_tol=1e-9):
        raise HeaderError(f"{header.source}: slew thresholds span {spans['rise']:g} rising and "
                          f"{spans['fall']:g} falling; a bench drives one ramp length")
    return header.ramp_share


def pg_voltage(cell, header, pg_name):
    pg = cell.pg_pins.get(pg_name)
    if pg is None:
        raise HeaderError(f"{cell.name}: no pg pin {pg_name}")
    if pg.voltage_name not in header.voltages:
        raise HeaderError(f"{cell.name}: pg pin {pg_name}: no voltage_map {pg.voltage_name} in {header.source}")
    return header.voltages[pg.voltage_name]


def rails(cell, header, pin):
    """Low and high level of a signal pin: its related ground and power voltages."""
    described = cell.pins[pin]
    return pg_voltage(cell, header, described.related_ground_pin), pg_voltage(cell, header, described.related_power_pin)


def _number(group, name, source):
    text = group.value(name)
    try:
        return float(text)
    except (TypeError, ValueError):
        raise HeaderError(f"{source}: {name} is not a number: {text!r}") from None


def read_header(library, source):
    """Header facts of a parsed library: thresholds, derate, voltage maps, PVT, units."""
    header = Header(source=str(source), library=header_of(library))
    for key in THRESHOLDS:
        header.thresholds[key] = _number(library, key, source)
    header.slew_derate = _number(library, "slew_derate_from_library", source)
    for edge in ("rise", "fall"):
        if header.thresholds[f"slew_upper_threshold_pct_{edge}"] <= header.thresholds[f"slew_lower_threshold_pct_{edge}"]:
            raise HeaderError(f"{source}: slew thresholds of {edge} are not ordered")
    for child in library.children:
        if isinstance(child, Attribute) and child.name == "voltage_map":
            if len(child.values) != 2:
                raise HeaderError(f"{source}:{child.line}: voltage_map wants a name and a voltage")
            name = child.values[0].strip().strip('"')
            try:
                header.voltages[name] = float(child.values[1])
            except ValueError:
                raise HeaderError(f"{source}:{child.line}: voltage_map {name} is not a number") from None
    if not header.voltages:
        raise HeaderError(f"{source}: no voltage_map")
    header.temperature = _number(library, "nom_temperature", source)
    header.voltage = _number(library, "nom_voltage", source)
    header.time_unit = library.value("time_unit")
    unit = library.attribute("capacitive_load_unit")
    if unit is None:
        raise HeaderError(f"{source}: no capacitive_load_unit")
    header.capacitance_unit = tuple(value.strip().strip('"') for value in unit.values)
    if header.time_unit != "1ns" or header.capacitance_unit[1].lower() != "pf" or float(header.capacitance_unit[0]) != 1.0:
        raise HeaderError(f"{source}: units {header.time_unit} and {header.capacitance_unit} are not 1ns and 1pf")
    return header


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _arc_grids(library, cells, kinds, key_of):
    grids = {}
    for name in cells:
        try:
            cell = library.group("cell", name)
        except KeyError:
            raise HeaderError(f"the kit's library has no cell {name}") from None
        arcs = {}
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                key = key_of(timing, pin.names[0])
                for table_group in timing.groups():
                    if table_group.type not in kinds:
                        continue
                    table = Table.from_group(table_group)
                    second = () if table.index_2 is None else tuple(np.round(table.index_2, 12))
                    grid = (tuple(np.round(table.index_1, 12)), second)
                    if key in arcs and arcs[key] != grid:
                        raise HeaderError(f"{name} {' '.join(key)}: tables of one arc differ in grid")
                    arcs[key] = grid
        grids[name] = arcs
    return grids


def kit_grids(library, cells):
    """Index grids of each delay arc of the named cells: {cell: {(related_pin, pin): (index_1, index_2)}}."""
    return _arc_grids(library, cells, DELAY_TABLES, lambda timing, pin: (timing.value("related_pin"), pin))


def kit_constraint_grids(library, cells):
    """Index grids of each constraint and pulse-width arc of the named cells:
    {cell: {(related_pin, pin, timing_type): (index_1, index_2 or ())}}."""
    return _arc_grids(library, cells, CONSTRAINT_TABLES,
                      lambda timing, pin: (timing.value("related_pin"), pin, timing.value("timing_type")))


def read_kit(path, cells):
    library = parse_file(path)
    return read_header(library, path), kit_grids(library, cells)


def read_kit_constraints(path, cells):
    library = parse_file(path)
    return read_header(library, path), kit_grids(library, cells), kit_constraint_grids(library, cells)
