import csv
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hidrift.characterize.cells import DELAY_TYPES, kit_view, lef_area, load_cells
from hidrift.characterize.check import POINT_COLUMNS
from hidrift.characterize.corner import corner_models, kit_liberty, kit_paths, parse_corner
from hidrift.characterize.grid import (MAX_POINTS_PER_AXIS, ArcStudy, flagged_intervals, read_entries, read_grids,
                                       split, study_entries, write_grids)
from hidrift.characterize.constraints import constraint_checks, constraint_tables
from hidrift.characterize.header import rails, read_kit_constraints
from hidrift.characterize.liberty_cell import LIBRARY_PREFIX, cell_group, library_header
from hidrift.characterize.measure import TABLE_KINDS, cell_result
from hidrift.characterize.points import session_midpoints, study_midpoints, unseen_points
from hidrift.characterize.provenance import provenance, provenance_text
from hidrift.characterize.recorded import netlist_record
from hidrift.characterize.session import CellPlan, SessionPlan, make_variants, run_session
from hidrift.liberty.operations import CELL_FILE_LIMIT, merge
from hidrift.liberty.tree import Group
from hidrift.liberty.writer import write_file
from hidrift.spice.cdl import convert_cdl
from hidrift.spice.netlist import subckt_text

ROOT = Path(__file__).resolve().parents[2]
CELLS_FILE = ROOT / "cells" / "lpflow.toml"
GRIDS_FILE = ROOT / "cells" / "grids.toml"
NETLIST_DIR = ROOT / "build" / "netlists"
DEFAULT_CORNER = "tt_025C_1v80"
BUILT_CELLS = (
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
    "sky130_fd_sc_hd__lpflow_inputisolatch_1",
)


class FlowError(RuntimeError):
    pass


class Inputs:
    """What a session of the named cells reads. Without a netlist folder, each cell's netlist is written from
    the kit into build/netlists; with one, the folder's CELL.sp files are simulated as they lie."""

    def __init__(self, corner_name, names, netlist_dir=NETLIST_DIR, netlists=None):
        self.corner = parse_corner(corner_name)
        self.names = list(names)
        self.paths = kit_paths()
        self.models = corner_models(self.corner)
        self.header, self.kit_grids, self.kit_constraints = read_kit_constraints(kit_liberty(corner_name),
                                                                                  self.names)
        if (abs(self.header.temperature - self.corner.temp) > 1e-9
                or abs(self.header.voltage - self.corner.vdd) > 1e-9):
            raise FlowError(f"corner {corner_name} is not the kit header's nominal "
                            f"{self.header.voltage:g} V and {self.header.temperature:g} C")
        cells = load_cells(CELLS_FILE)
        unknown = [name for name in self.names if name not in cells]
        if unknown:
            raise FlowError(f"{CELLS_FILE}: no description of {', '.join(unknown)}")
        self.cells = {name: cells[name] for name in self.names}
        if netlists is None:
            self.netlists = cell_netlists(self.cells.values(), netlist_dir)
        else:
            self.netlists = given_netlists(self.names, netlists)

    def session(self, grids, checks, step_cut=1, names=None, constraints=True, by_lib=False):
        """The session of the named cells; with constraints, a latch's setup, hold and pulse width too,
        with the smallest load of its delay grids on the output. by_lib loads the models with .lib on the
        kit's file, as the characterisation session does; else the benches include the flat copy."""
        plans = []
        loads = []
        for index, name in enumerate(names or self.names):
            plan = CellPlan(self.cells[name], name.lower(), self.netlists[name].read_text(), self.netlists[name])
            plan.variants = make_variants(self.cells[name], grids[name], checks[name], f"c{index}a")
            if constraints:
                plan.constraints = constraint_checks(self.cells[name], self.kit_constraints[name], self.header,
                                                     f"c{index}k")
            if plan.constraints:
                loads += [min(variant.loads) for variant in plan.variants]
            plans.append(plan)
        session = SessionPlan(self.corner, self.header, plans, self.models, step_cut, by_lib=by_lib)
        if loads:
            session.constraint_load = min(loads)
        return session


def cell_netlists(cells, folder):
    """The netlist file that the session and signoff simulate, for each cell: the kit's SPICE
    subcircuit as it stands, or the kit's CDL converted to ngspice syntax."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {}
    files = {}
    for cell in cells:
        source = kit_view(cell.netlist)
        if cell.netlist not in texts:
            texts[cell.netlist] = source.read_text()
        if cell.netlist == "cdl":
            text = (f"* {cell.name}: the kit's CDL ({source}) converted to ngspice syntax by hidrift\n"
                    + convert_cdl(texts["cdl"], cell.name, str(source)))
        else:
            text = f"* {cell.name}: the kit's SPICE netlist ({source}) as it stands\n" + subckt_text(
                texts[cell.netlist], cell.name, str(source))
        path = folder / f"{cell.name}.sp"
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
        files[cell.name] = path
    return files


def given_netlists(names, folder):
    """The CELL.sp file of each named cell in a folder, refused where one is missing."""
    files = {name: Path(folder) / f"{name}.sp" for name in names}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise FlowError(f"no netlist {', '.join(missing)}")
    return files


def aged_for(netlists, profile):
    """Refuse an aged netlist that its first line does not give as aged for the profile."""
    for name, path in netlists.items():
        with open(path) as handle:
            first = handle.readline()
        if f": aged by hidrift for profile {profile.name} (" not in first:
            raise FlowError(f"{path}: not an aged netlist of profile {profile.name} ({shown(profile.path)}); "
                            f"its first line is {first.strip()!r}")


def measure(inputs, session, folder, report=None):
    summary = run_session(session, folder, report)
    results = []
    for plan in session.cells:
        result = cell_result(summary.values, plan, inputs.header)
        if plan.constraints:
            vdd = rails(plan.cell, inputs.header, plan.cell.latch.data_in)[1]
            result.constraints = constraint_tables(plan.key, plan.constraints, summary.steps, vdd, plan.cell.name)
        results.append(result)
    return summary, results


def progress(name, log):
    """A session's progress lines, named by the session."""
    def report(text):
        log(f"session {name}: {text}")
    return report


def shown(path):
    """A path as the notes and file headers give it: from the repository's root where it lies inside, else its name."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


# GRID STUDY

def study_round(inputs, grids, groups, folder, jobs=1):
    """One round of the study: every grid point and study midpoint of each group of cells, a session a
    group, each group in a run folder of its own when there are several. Returns ((name, result) of
    every cell, transients, longest wall time)."""
    names = [name for group in groups for name in group]
    checks = {name: {key: study_midpoints(*grids[name][key]) for key in grids[name]} for name in names}

    def run(group):
        where = Path(folder) / group[0] if jobs > 1 else Path(folder)
        return measure(inputs, inputs.session(grids, checks, names=group, constraints=False), where)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(run, groups))
    results = [result for _, cell_results in runs for result in cell_results]
    transients = sum(summary.transients for summary, _ in runs)
    wall = max(summary.wall_seconds for summary, _ in runs)
    return list(zip(names, results)), transients, wall


def midpoint_errors(arc):
    direct = {kind: {(s, c): v for s, c, v in arc.checks[kind]} for kind in TABLE_KINDS}
    return flagged_intervals(arc.slews, arc.loads, arc.tables, direct)


def grid_study(corner_name, names, out_path, run_root, max_rounds=6, command="hidrift grid", log=print, jobs=1):
    """Grow each cell's grids round by round. With jobs over 1, every cell runs in a session of its own,
    that many at a time, each in its own run folder. Other cells' grids in out_path are kept as they stand."""
    inputs = Inputs(corner_name, names)
    grids = {name: {key: (list(s), list(c)) for key, (s, c) in inputs.kit_grids[name].items()}
             for name in names}
    studies = {name: {key: ArcStudy(*grids[name][key]) for key in grids[name]} for name in names}
    active = list(names)
    for round_number in range(1, max_rounds + 1):
        groups = [[name] for name in active] if jobs > 1 else [active]
        folder = Path(run_root) / f"grid-{corner_name}-{round_number}"
        results, transients, wall = study_round(inputs, grids, groups, folder, jobs)
        log(f"round {round_number}: {transients} transients, longest session {wall:.0f} s")
        grown = set()
        for name, result in results:
            for key, arc in result.arcs.items():
                split_1, split_2, worst, missed = midpoint_errors(arc)
                slews, loads = grids[name][key]
                studies[name][key].history.append((f"{len(slews)}x{len(loads)}", worst, missed))
                log(f"  {name} {key[0]}->{key[1]} {len(slews)}x{len(loads)}: worst midpoint "
                    f"{worst:.2f} of the bound, {missed} missed half the bound")
                if split_1 and len(slews) + len(split_1) <= MAX_POINTS_PER_AXIS:
                    slews = split(slews, split_1)
                    grown.add(name)
                if split_2 and len(loads) + len(split_2) <= MAX_POINTS_PER_AXIS:
                    loads = split(loads, split_2)
                    grown.add(name)
                grids[name][key] = (slews, loads)

        # A cell whose grids did not grow has its last round
        active = [name for name in active if name in grown]
        if not active:
            break
    kept = [entry for entry in read_entries(out_path)
            if not (entry["corner"] == corner_name and entry["cell"] in names)]
    write_grids(out_path, kept + study_entries(corner_name, grids, studies, command))
    return grids, studies


def file_grids(grids_path, corner_name, names):
    """The grids of the named cells as the grids file holds them; a cell without grids is refused."""
    grids = read_grids(grids_path, corner_name)
    missing = [name for name in names if name not in grids]
    if missing:
        raise FlowError(f"{grids_path}: no grids for {', '.join(missing)}; run hidrift grid")
    return {name: grids[name] for name in names}


def grid_recheck(corner_name, names, grids_path, run_root, log=print, jobs=1):
    """One study round on the grids as the grids file holds them; it writes no grid. Returns a row
    (cell, related_pin, pin, shape, worst share of the bound, midpoints over half the bound) an arc."""
    inputs = Inputs(corner_name, names)
    grids = file_grids(grids_path, corner_name, names)
    groups = [[name] for name in names] if jobs > 1 else [list(names)]
    folder = Path(run_root) / f"grid-recheck-{corner_name}"
    results, transients, wall = study_round(inputs, grids, groups, folder, jobs)
    log(f"recheck: {transients} transients, longest session {wall:.0f} s")
    rows = []
    for name, result in results:
        for key, arc in result.arcs.items():
            _, _, worst, missed = midpoint_errors(arc)
            shape = f"{len(arc.slews)}x{len(arc.loads)}"
            rows.append((name, key[0], key[1], shape, worst, missed))
            log(f"  {name} {key[0]}->{key[1]} {shape}: worst midpoint {worst:.2f} of the bound, "
                f"{missed} missed half the bound")
    return rows


# CHARACTERISATION

def check_cell_file(path, limit=CELL_FILE_LIMIT):
    """Refuse, and remove, a cell's file of the limit's size or more."""
    size = Path(path).stat().st_size
    if size >= limit:
        Path(path).unlink()
        raise FlowError(f"{path}: {size} bytes, at or over the limit of {limit} for one cell's file")
    return size


def kit_points_lost(kit_axes, axes):
    """The kit's index values that a grid leaves out (the reference comparison is exact on them)."""
    lost = []
    for kit_axis, axis in zip(kit_axes, axes):
        lost += [value for value in kit_axis if not any(abs(value - ours) <= 1e-9 * abs(value) for ours in axis)]
    return lost


def session_points(grids):
    """Check points of every arc, and the origin of each point: midpoint or unseen."""
    points, origins = {}, {}
    for name, arcs in grids.items():
        points[name], origins[name] = {}, {}
        for key, (slews, loads) in arcs.items():
            label = f"{name} {key[0]}->{key[1]}"
            chosen = {point: "midpoint" for point in session_midpoints(slews, loads)}
            for point in unseen_points(slews, loads, label):
                if point in chosen:
                    raise FlowError(f"{label}: unseen point {point} is also a midpoint")
                chosen[point] = "unseen"
            points[name][key] = list(chosen)
            origins[name][key] = chosen
    return points, origins


def characterize(corner_name, names, grids_path, lib_root, run_root, log=print, run_name=None, netlists=None,
                 profile=None, command=None):
    """The session of a corner on the kit's netlists, or with a netlist folder and its profile, on aged
    netlists. run_name (the corner's by default) names the run folder and the output folder under lib_root.
    command, the command line that ran the session, heads the library."""
    if (netlists is None) != (profile is None):
        raise FlowError("aged netlists and their profile are given together")
    run_name = run_name or corner_name
    inputs = Inputs(corner_name, names, netlists=netlists)
    if profile is not None:
        aged_for(inputs.netlists, profile)
    grids = file_grids(grids_path, corner_name, names)
    for name in names:
        delay_arcs = {(arc.related_pin, arc.pin) for arc in inputs.cells[name].arcs if arc.timing_type in DELAY_TYPES}
        if delay_arcs != set(grids[name]):
            raise FlowError(f"{grids_path}: the grids of {name} do not cover its arcs exactly")
        for key, axes in grids[name].items():
            lost = kit_points_lost(inputs.kit_grids[name][key], axes)
            if lost:
                raise FlowError(f"{grids_path}: {name} {key[0]}->{key[1]} lacks the kit's index points {lost}")
    checks, origins = session_points(grids)
    session = inputs.session(grids, checks, by_lib=True)
    folder = Path(run_root) / run_name

    made_from = provenance(corner_name, inputs.cells.values())

    # A failed run must leave no library of an earlier run behind for signoff to judge
    out = Path(lib_root) / run_name
    for stale in [*out.glob("*.lib"), *out.glob("cells/*.lib"), out / "checkpoints.csv", out / "session.json"]:
        stale.unlink(missing_ok=True)
    record = netlist_record(inputs.netlists)
    models = inputs.models.record()
    summary, results = measure(inputs, session, folder, progress(run_name, log))
    if netlist_record(inputs.netlists) != record:
        raise FlowError(f"a netlist of {', '.join(names)} changed while the session ran")
    if inputs.models.record() != models:
        raise FlowError(f"the kit's model files of section {inputs.models.section} changed while the session ran")
    if provenance(corner_name, inputs.cells.values()) != made_from:
        raise FlowError("the kit's Liberty, netlist or model entry file, or ngspice, changed while the session ran")
    (out / "cells").mkdir(parents=True, exist_ok=True)
    made = (f" Made by `{command}`." if command else "") + " " + provenance_text(made_from)
    if profile is None:
        header = library_header(inputs.header, inputs.corner, results, shown(folder), note=made)
    else:
        header = library_header(inputs.header, inputs.corner, results, shown(folder),
                                f"{LIBRARY_PREFIX}_{run_name}_{profile.name}_direct",
                                f" Aged session of profile {profile.name} ({shown(profile.path)}) on the aged "
                                f"netlists of {shown(netlists)}.{made}")

    cell_files = []
    try:
        for name, result in zip(names, results):
            group = cell_group(inputs.cells[name], result, lef_area(kit_view("lef"), name))
            single = Group(header.type, list(header.names), header.children + [group], header.line)
            single.preamble = header.preamble
            cell_files.append(write_file(single, out / "cells" / f"{name}.lib"))
            check_cell_file(cell_files[-1])
        library_path = merge(cell_files, out / f"{header.names[0]}.lib")
    except Exception:
        # Leave no part of a library behind
        for path in cell_files:
            path.unlink(missing_ok=True)
        raise

    rows = []
    for name, result in zip(names, results):
        for key, arc in result.arcs.items():
            for kind in TABLE_KINDS:
                for slew, load, value in arc.checks[kind]:
                    origin = origins[name][key][(slew, load)]
                    rows.append([name, key[0], key[1], kind, origin, f"{slew:.6g}", f"{load:.6g}", f"{value:.6g}"])
    with open(out / "checkpoints.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(POINT_COLUMNS)
        writer.writerows(rows)
    facts = {"corner": corner_name, "name": run_name, "cells": names, "wall_seconds": round(summary.wall_seconds, 1),
             "load_seconds": round(summary.load_seconds, 1), "source_seconds": summary.source_seconds,
             "transients": summary.transients, "input_offset": max(result.input_offset for result in results),
             "library": shown(library_path), "profile": shown(profile.path) if profile else None,
             "provenance": made_from, "netlists": record, "models": models}
    (out / "session.json").write_text(json.dumps(facts, indent=2) + "\n")
    log(f"session {run_name}: {summary.transients} transients, wall {summary.wall_seconds:.1f} s, "
        f"model load {summary.load_seconds:.1f} s, input crossings within {facts['input_offset']:.2g} of the ramp "
        "of their computed times")
    return library_path, summary
