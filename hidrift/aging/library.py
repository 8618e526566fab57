import json
from pathlib import Path

import numpy as np

from hidrift.aging.derates import ARC_KEYS, SCALE_KINDS, _text, read_tables
from hidrift.characterize.provenance import ProvenanceError, provenance_text, recorded_provenance
from hidrift.liberty.operations import CELL_FILE_LIMIT, OperationError, edit, merge, scale
from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table
from hidrift.liberty.tree import Comment
from hidrift.liberty.writer import write_file

CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
SAME_REL = 1e-9           # a scaled table against the session's own, written in ten significant digits


class AgedLibraryError(RuntimeError):
    pass


def _only_cell(library, path):
    cells = library.groups("cell")
    if len(cells) != 1:
        raise AgedLibraryError(f"{path}: a cell file holds one cell, not {len(cells)}")
    return cells[0]


def _is_input(pin):
    return pin.attribute("direction") is not None and pin.value("direction") == "input"


def _constraint_arcs(pin):
    """(position counted from 1, timing group) of each timing group of a pin that holds constraint tables."""
    return [(number, timing) for number, timing in enumerate(pin.groups("timing"), 1)
            if any(group.type in CONSTRAINT_TABLES for group in timing.groups())]


def _arc_name(timing):
    return tuple(_text(timing, key) for key in ARC_KEYS)


def _set_direct(library, cell_name, direct_cell, where):
    """The pin capacitances and the constraint tables of a cell, set to those of the aged session."""
    direct_pins = {pin.names[0]: pin for pin in direct_cell.groups("pin")}
    cell = _only_cell(library, where)
    for pin in cell.groups("pin"):
        name = pin.names[0]
        twin = direct_pins.get(name)
        if twin is None:
            raise AgedLibraryError(f"{where}: pin {name} of {cell_name} is not in the aged session's library")
        if _is_input(pin):
            for attribute in CAPACITANCES:
                found = twin.attribute(attribute)
                if found is None:
                    raise AgedLibraryError(f"{where}: {cell_name} pin {name} has no {attribute} in the aged session")
                edit(library, f"cell({cell_name})/pin({name})/{attribute}", found.values)

        twins = {_arc_name(timing): timing for _, timing in _constraint_arcs(twin)}
        for number, timing in _constraint_arcs(pin):
            direct_timing = twins.pop(_arc_name(timing), None)
            if direct_timing is None:
                raise AgedLibraryError(f"{where}: {cell_name} pin {name} {' '.join(_arc_name(timing))}: no aged "
                                       "constraint")
            for kind in CONSTRAINT_TABLES:
                ours, theirs = timing.groups(kind), direct_timing.groups(kind)
                if len(ours) != len(theirs):
                    raise AgedLibraryError(f"{where}: {cell_name} pin {name} {kind}: {len(ours)} fresh tables, "
                                           f"{len(theirs)} aged")
                for table, direct in zip(ours, theirs):
                    for index in ("index_1", "index_2"):
                        fresh_index, aged_index = table.attribute(index), direct.attribute(index)
                        if (fresh_index is None) != (aged_index is None) or (
                                fresh_index is not None and fresh_index.values != aged_index.values):
                            raise AgedLibraryError(f"{where}: {cell_name} pin {name} {kind}: {index} differs from "
                                                   "the aged session's")
                    edit(library, f"cell({cell_name})/pin({name})/timing[{number}]/{kind}/values",
                         direct.attribute("values").values)
        if twins:
            raise AgedLibraryError(f"{where}: {cell_name} pin {name}: aged constraints with no fresh twin")


def build(fresh_cells, derates, direct, out, library_name, note):
    """The aged library: each fresh cell file with its delay and slew tables multiplied by their derate
    tables, and its pin capacitances and constraints set to the aged session's own. Per-cell files go to
    out/cells/ and the joined library to out/; a refused cell leaves none of them written."""
    out = Path(out)
    by_cell = {}
    for derate in derates:
        by_cell.setdefault(derate.arc.cell, []).append(derate)
    direct_cells = {cell.names[0]: cell for cell in direct.groups("cell")}

    for stale in [*out.glob("*.lib"), *out.glob("cells/*.lib")]:
        stale.unlink()
    (out / "cells").mkdir(parents=True, exist_ok=True)
    written = []
    try:
        for path in fresh_cells:
            library = parse_file(path)
            name = _only_cell(library, path).names[0]
            if name not in direct_cells:
                raise AgedLibraryError(f"{path}: {name} is not in the aged session's library")
            for derate in by_cell.pop(name, []):
                arc = derate.arc
                try:
                    places = scale(library, SCALE_KINDS[arc.kind], derate.factor_table(), cell=name, pin=arc.pin,
                                   related_pin=arc.related_pin, table=arc.kind, timing_type=arc.timing_type,
                                   when=arc.when)
                except OperationError as error:
                    raise AgedLibraryError(f"{path}: {arc.label()}: {error}") from None
                if len(places) != 1:
                    raise AgedLibraryError(f"{path}: {arc.label()}: {len(places)} tables scaled, not one")
            try:
                _set_direct(library, name, direct_cells[name], path)
            except OperationError as error:
                raise AgedLibraryError(f"{path}: {error}") from None
            library.names = [library_name]
            library.preamble = [Comment(f"/* {note} */")]
            written.append(write_file(library, out / "cells" / f"{name}.lib"))
            size = written[-1].stat().st_size
            if size >= CELL_FILE_LIMIT:
                raise AgedLibraryError(f"{written[-1]}: {size} bytes, at or over the limit of {CELL_FILE_LIMIT} "
                                       "for one cell's file")
        if by_cell:
            raise AgedLibraryError(f"derates of {', '.join(sorted(by_cell))}, which no fresh cell file holds")
        joined = merge(written, out / f"{library_name}.lib")
        same_as_session(parse_file(joined), direct, joined)
    except BaseException:
        for path in [*written, out / f"{library_name}.lib"]:
            path.unlink(missing_ok=True)
        raise
    return joined


def same_as_session(aged, direct, where):
    """Every delay and slew table of the aged library against the aged session's own at its grid points, and
    every pin capacitance and constraint equal to the session's."""
    ours, theirs = read_tables(aged, str(where)), read_tables(direct, "the aged session's library")
    if set(ours) != set(theirs):
        alone = sorted(arc.label() for arc in set(ours) ^ set(theirs))
        raise AgedLibraryError(f"{where}: tables that only one of it and the aged session hold: {alone[0]}")
    for arc, table in ours.items():
        if not np.allclose(table.values, theirs[arc].values, rtol=SAME_REL, atol=0.0):
            raise AgedLibraryError(f"{where}: {arc.label()} is not the aged session's table")
    direct_cells = {cell.names[0]: cell for cell in direct.groups("cell")}
    for cell in aged.groups("cell"):
        twins = {pin.names[0]: pin for pin in direct_cells[cell.names[0]].groups("pin")}
        for pin in cell.groups("pin"):
            twin = twins[pin.names[0]]
            for attribute in CAPACITANCES if _is_input(pin) else ():
                found = pin.attribute(attribute)
                if found is None or float(found.text) != float(twin.value(attribute)):
                    raise AgedLibraryError(f"{where}: {cell.names[0]} pin {pin.names[0]} {attribute} is not the aged "
                                           "session's")
            arcs, direct_arcs = _constraint_arcs(pin), _constraint_arcs(twin)
            if len(arcs) != len(direct_arcs):
                raise AgedLibraryError(f"{where}: {cell.names[0]} pin {pin.names[0]} has {len(arcs)} constraint arcs, "
                                       f"the aged session {len(direct_arcs)}")
            named = {_arc_name(timing): timing for _, timing in direct_arcs}
            for _, timing in arcs:
                direct_timing = named.get(_arc_name(timing))
                if direct_timing is None:
                    raise AgedLibraryError(f"{where}: {cell.names[0]} pin {pin.names[0]} "
                                           f"{' '.join(_arc_name(timing))}: no constraint of the aged session")
                for kind in CONSTRAINT_TABLES:
                    if len(timing.groups(kind)) != len(direct_timing.groups(kind)):
                        raise AgedLibraryError(f"{where}: {cell.names[0]} pin {pin.names[0]} holds "
                                               f"{len(timing.groups(kind))} {kind} tables, the aged session "
                                               f"{len(direct_timing.groups(kind))}")
                    for table, direct_table in zip(timing.groups(kind), direct_timing.groups(kind)):
                        values = Table.from_group(table, aged).values
                        if not np.array_equal(values, Table.from_group(direct_table, direct).values):
                            raise AgedLibraryError(f"{where}: {cell.names[0]} pin {pin.names[0]} {kind} is not the "
                                                   "aged session's")


def session_facts(direct_folder, fresh_folder, profile_text, shown=str):
    """session.json of the aged library: the aged session's facts, its netlists among them, with the fresh
    library it was scaled from. The fresh and the aged session must have been simulated with the same
    ngspice on the same kit files."""
    path = Path(direct_folder) / "session.json"
    try:
        facts = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise AgedLibraryError(f"{path}: {error}") from None
    if not isinstance(facts, dict) or "netlists" not in facts:
        raise AgedLibraryError(f"{path}: no record of the session's netlists")
    try:
        aged, fresh = recorded_provenance(path), recorded_provenance(Path(fresh_folder) / "session.json")
    except ProvenanceError as error:
        raise AgedLibraryError(str(error)) from None
    if aged != fresh:
        raise AgedLibraryError(f"{path}: the aged session was simulated with {provenance_text(aged)} The fresh "
                               f"library {shown(fresh_folder)} was simulated with {provenance_text(fresh)}")
    facts.update(profile=profile_text, scaled_from=shown(fresh_folder))
    return facts
