import argparse
import json
import re
import shlex
import sys
from pathlib import Path

from hidrift.characterize import flow
from hidrift.characterize.capacitance import check_capacitance
from hidrift.characterize.check import check_points_file
from hidrift.characterize.constraint_bench import run_constraint_bench
from hidrift.characterize.corner import kit_paths
from hidrift.characterize.paths import beside_lines, run_paths
from hidrift.characterize.provenance import provenance_text
from hidrift.aging import derates as aging_derates
from hidrift.aging.library import build as build_aged_library, session_facts
from hidrift.aging.profile import load_profile
from hidrift.aging.report import age_report, read_paths as read_paths_report
from hidrift.aging.stress import age_stress
from hidrift.checks import idvg, rd_model, slack
from hidrift.checks.derate import check_derate
from hidrift.checks.derate_rows import check_derate_rows
from hidrift.checks.settled import SettledError, check_settled, parse_point
from hidrift.liberty.operations import (SCALE_KINDS, OperationError, edit, merge, read_factor_table, scale, split,
                                        subset, table_shifts)
from hidrift.liberty.parser import ITEM, parse_file
from hidrift.liberty import mapping, report_checks
from hidrift.liberty.roundtrip import library_files, round_trip_all
from hidrift.liberty.writer import write_csv, write_file
from hidrift.report.histograms import histograms
from hidrift.spice.models import MODELS_DIR, Models
from hidrift.spice.run import require_tools


def _settled_point(text):
    try:
        return parse_point(text)
    except SettledError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _cells(value):
    return [name.strip() for name in value.split(",") if name.strip()]


def command_grid(args):
    require_tools("ngspice")
    if args.recheck:
        rows = flow.grid_recheck(args.corner, args.cells, args.out, args.runs, jobs=args.jobs)
        missed = sorted({row[0] for row in rows if row[5]})
        if missed:
            print(f"midpoints over half the bound in {', '.join(missed)}; run hidrift grid --cells {','.join(missed)}")
            return 1
        print(f"every midpoint of the grids in {args.out} within half the bound")
        return 0
    flow.grid_study(args.corner, args.cells, args.out, args.runs, args.rounds,
                    command=f"hidrift grid --corner {args.corner} --cells {','.join(args.cells)}", jobs=args.jobs)
    print(f"grids written to {args.out}")


def command_characterize(args):
    require_tools("ngspice")
    profile = load_profile(args.profile) if args.profile else None
    library, _ = flow.characterize(args.corner, args.cells, args.grids, args.lib, args.runs, run_name=args.name,
                                   netlists=args.netlists, profile=profile, command=args.command_line)
    print(f"library written to {library}")


def command_models(args):
    models = Models(kit_paths()["models"], args.section, args.out)
    flat = models.write()
    print(f"section {args.section} of {flat.entry}: {len(flat.files)} files read, {len(flat.body)} lines written "
          f"to {models.flat}, its make rule to {models.flat.with_suffix('.d')}")


def command_roundtrip(args):
    files = library_files(args.files)
    _, failed = round_trip_all(files, args.out, args.jobs, args.report)
    return 1 if failed else 0


# LIBERTY OPERATIONS

_COMPLEX_VALUE = re.compile(rf"\(\s*({ITEM}(?:\s*,\s*{ITEM})*)\s*\)")


def _edit_set(text):
    depth = 0
    for position, char in enumerate(text):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == "=" and depth == 0:
            break
    else:
        raise argparse.ArgumentTypeError(f"{text!r} is not PATH=VALUE")
    path, value = text[:position], text[position + 1:].strip()

    if value.startswith("("):
        items = _COMPLEX_VALUE.fullmatch(value)
        if items is None:
            raise argparse.ArgumentTypeError(f"{value!r} is not a list of values such as (1.0, \"pf\")")
        value = re.findall(ITEM, items.group(1))
    return ("set", path, value)


def _edit_remove(text):
    return ("remove", text, None)


def _refuse_overwrite(out, inputs):
    out = Path(out)
    for source in inputs:
        if out.resolve() == Path(source).resolve() or (out.exists() and out.samefile(source)):
            raise OperationError(f"{out} is an input; give another output file")


def command_subset(args):
    _refuse_overwrite(args.output, [args.input])
    library = subset(parse_file(args.input), args.cells)
    write_file(library, args.output)
    print(f"{len(library.groups('cell'))} cells written to {args.output}")


def command_split(args):
    paths = split(parse_file(args.input), args.outdir)
    print(f"{len(paths) - 1} cell files and {paths[-1].name} written to {args.outdir}")


def command_merge(args):
    _refuse_overwrite(args.output, args.inputs)
    merge(args.inputs, args.output)
    print(f"{len(args.inputs)} files merged into {args.output}")


def command_scale(args):
    _refuse_overwrite(args.output, [args.input] + ([args.factor_table] if args.factor_table else []))
    factor = args.factor if args.factor_table is None else read_factor_table(args.factor_table)
    library = parse_file(args.input)
    places = scale(library, args.kind, factor, args.cell, args.pin, args.related_pin, args.table, args.timing_type,
                   args.when)
    write_file(library, args.output)
    print(f"{len(places)} {args.kind} tables scaled, written to {args.output}")


SHIFT_COLUMNS = ("table", "change", "index_1", "index_2", "before", "after")


def command_shifts(args):
    rows = table_shifts(parse_file(args.before), parse_file(args.after), args.kinds)
    if args.report:
        write_csv(args.report, SHIFT_COLUMNS, [["" if value is None else value for value in row] for row in rows])
    for place, change, index_1, index_2, before, after in rows:
        if change:
            at = ", ".join(f"{value:g}" for value in (index_1, index_2) if value is not None)
            print(f"{place}: {change:+.6g} at ({at}), {before:.6g} to {after:.6g}")
    print(f"{len(rows)} tables, {sum(1 for row in rows if row[1])} changed")


def command_edit(args):
    if not args.edits:
        raise OperationError("give at least one --set PATH=VALUE or --remove PATH")
    _refuse_overwrite(args.output, [args.input])
    library = parse_file(args.input)
    for action, path, value in args.edits:
        if action == "remove":
            edit(library, path, remove=True)
        else:
            edit(library, path, value)
    write_file(library, args.output)
    print(f"{len(args.edits)} edits written to {args.output}")


def command_check_points(args):
    return check_points_file(args.library, args.points, args.report)


SESSION_HELP = "the session whose recorded netlists the bench simulates; default session.json beside --library"


def _session(args):
    return args.session or args.library.parent / "session.json"


def command_check_capacitance(args):
    require_tools("ngspice")
    return check_capacitance(args.library, args.corner, args.out, args.report, _session(args))


def command_check_constraints(args):
    require_tools("ngspice")
    return run_constraint_bench(args.library, args.corner, args.out, _session(args))


def command_check_derate(args):
    require_tools("ngspice")
    return check_derate(args.corner, args.profile, args.out, args.report)


def command_check_settled(args):
    require_tools("ngspice")
    return check_settled(args.library, args.corner, args.points, args.out)


def command_check_paths(args):
    require_tools("ngspice", "sta")
    fresh = read_paths_report(args.beside) if args.beside else None
    rows = run_paths(args.library, args.corner, args.out, _session(args))
    if fresh is not None:
        print(f"path delays fresh ({args.beside}) and aged ({args.out / 'report.csv'}), aged/fresh in brackets:")
        for line in beside_lines(fresh, rows):
            print(f"  {line}")


def command_check_report_checks(args):
    require_tools("yosys", "sta")
    summary = report_checks.run(args.original, args.roundtrip, args.out)
    for line in summary.lines():
        print(line)
    print(f"report_checks identical for {args.original} and {args.roundtrip}")


def command_check_mapping(args):
    require_tools("yosys")
    counts = mapping.check_libraries(args.libraries, args.out)
    print(f"lpflow.v maps onto every library given ({len(counts)})")


def command_check_slack(args):
    require_tools("yosys", "sta")
    slack.run_slack(args.fresh, args.aged, args.derates, args.kit, args.out)


def command_rd_check(args):
    return rd_model.main(report_csv=args.report)


def command_age_stress(args):
    require_tools("ngspice")
    age_stress(args.corner, args.cells, args.profile, args.out, args.runs)


def command_age_derates(args):
    fresh, aged = parse_file(args.fresh), parse_file(args.aged)
    derates = aging_derates.derate_tables(fresh, aged, str(args.fresh), str(args.aged))
    aging_derates.write_points(derates, args.out)
    floor = aging_derates.SUMMARY_FLOOR_PS
    print(f"derates of {len(derates)} tables written to {args.out}; median, smallest and largest over points of "
          f"at least {floor:g} ps fresh, largest shift over every point")
    for derate in derates:
        row = aging_derates.summary(derate)
        arc = row.arc
        picked = (f"median {row.median:.4f} smallest {row.smallest:.4f} largest {row.largest:.4f}"
                  if row.counted else f"no point of {floor:g} ps or more")
        print(f"  {arc.cell.removeprefix('sky130_fd_sc_hd__')} {arc.related_pin}->{arc.pin} {arc.kind}: {picked}, "
              f"{row.left_out} left out, largest shift {row.shift_ps:+.2f} ps at {row.shift_at[0]:g} ns "
              f"{row.shift_at[1]:g} pF")


def command_age_views(args):
    if args.png and not args.run_name:
        raise ValueError("--png needs --run to name the run in the plot's title")
    aging_derates.write_views(args.fresh, args.aged, args.out, png=args.png, run=args.run_name, shown=flow.shown)


def command_age_report(args):
    sources = dict(profile=args.profile, stress=args.stress, idvg=args.idvg, rd=args.rd, derates=args.derates,
                   tcl=args.tcl, reference=args.reference, points=args.points, paths=args.paths, aged_paths=args.aged_paths,
                   slack=args.slack)
    return age_report(sources, args.run_name, args.out)


def command_age_library(args):
    profile = load_profile(args.profile)
    name = f"{flow.LIBRARY_PREFIX}_{args.corner}_aged_{profile.name}"
    fresh_cells = sorted((args.fresh / "cells").glob("*.lib"))
    if not fresh_cells:
        raise flow.FlowError(f"{args.fresh / 'cells'}: no fresh cell file")
    direct_files = sorted(args.direct.glob("*.lib"))
    if len(direct_files) != 1:
        raise flow.FlowError(f"{args.direct}: {len(direct_files)} library files of the aged session, not one")
    derates = aging_derates.read_points(args.derates)
    facts = session_facts(args.direct, args.fresh, flow.shown(profile.path), flow.shown)
    note = (f"Generated by hidrift: the fresh library {flow.shown(args.fresh)} scaled by the derates "
            f"{flow.shown(args.derates)} of the aged session {flow.shown(args.direct)}, with its pin capacitances "
            f"and constraints; do not edit. Corner {args.corner}, aged by profile {profile.name} "
            f"({flow.shown(profile.path)}). Made by `{args.command_line}`. "
            f"{provenance_text(facts['provenance'])}")
    (args.out / "session.json").unlink(missing_ok=True)
    library = build_aged_library(fresh_cells, derates, parse_file(direct_files[0]), args.out, name, note)
    facts["library"] = flow.shown(library)
    (args.out / "session.json").write_text(json.dumps(facts, indent=2) + "\n")
    print(f"aged library written to {library}")


def command_check_idvg(args):
    require_tools("ngspice")
    return idvg.run_idvg(args.stress, args.fresh, args.aged, args.corner, args.out, args.report)


def command_check_derate_rows(args):
    return check_derate_rows(args.fresh, args.aged, args.csv)


def command_report_histograms(args):
    return histograms(args.reference, args.run_name, args.text, args.png)


def main(argv=None):
    # Line by line, so that a session's progress shows in a make log as it runs
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(prog="hidrift", description="Liberty characterisation of sky130 lpflow cells")
    commands = parser.add_subparsers(dest="command", required=True)

    grid = commands.add_parser("grid", help="the grid study: add index points until midpoints interpolate")
    grid.add_argument("--corner", default=flow.DEFAULT_CORNER)
    grid.add_argument("--cells", type=_cells, default=list(flow.BUILT_CELLS))
    grid.add_argument("--out", type=Path, default=flow.GRIDS_FILE)
    grid.add_argument("--runs", type=Path, default=Path("build/runs"))
    grid.add_argument("--rounds", type=int, default=6)
    grid.add_argument("--jobs", type=int, default=1, help="sessions at a time, one cell each")
    grid.add_argument("--recheck", action="store_true",
                      help="one round on the grids of --out as they stand, which writes no grid")
    grid.set_defaults(run=command_grid)

    build = commands.add_parser("characterize", help="run the corner's session and write its Liberty")
    build.add_argument("--corner", default=flow.DEFAULT_CORNER)
    build.add_argument("--cells", type=_cells, default=list(flow.BUILT_CELLS))
    build.add_argument("--grids", type=Path, default=flow.GRIDS_FILE)
    build.add_argument("--lib", type=Path, default=Path("build/lib"))
    build.add_argument("--runs", type=Path, default=Path("build/runs"))
    build.add_argument("--name", help="the run folder's and the output folder's name; default the corner")
    build.add_argument("--netlists", type=Path, help="a folder of aged netlists CELL.sp, simulated as they lie")
    build.add_argument("--profile", type=Path, help="the profile that aged the netlists of --netlists")
    build.set_defaults(run=command_characterize)

    flat = commands.add_parser("models", help="a flat copy of a section of the kit's model file, which every deck "
                               "but the characterisation session includes")
    flat.add_argument("--section", required=True, help="the section of libs.tech/combined/sky130.lib.spice, "
                      "such as tt")
    flat.add_argument("--out", type=Path, default=MODELS_DIR, help="the folder of the copy")
    flat.set_defaults(run=command_models)

    roundtrip = commands.add_parser("roundtrip", help="parse, write, parse again and compare Liberty files")
    roundtrip.add_argument("files", nargs="+", type=Path, help="Liberty files, or folders standing for their .lib files")
    roundtrip.add_argument("--out", type=Path, default=Path("build/roundtrip"))
    roundtrip.add_argument("--jobs", type=int, default=2)
    roundtrip.add_argument("--report", type=Path, help="CSV of each file's times, peak memory and differences")
    roundtrip.set_defaults(run=command_roundtrip)

    cut = commands.add_parser("subset", help="keep the named cells and the whole header")
    cut.add_argument("input", type=Path)
    cut.add_argument("output", type=Path)
    cut.add_argument("--cells", type=_cells, required=True, help="cell names separated by commas")
    cut.set_defaults(run=command_subset)

    parts = commands.add_parser("split", help="one library file per cell, and the header alone")
    parts.add_argument("input", type=Path)
    parts.add_argument("outdir", type=Path, help="a folder that holds no .lib file yet")
    parts.set_defaults(run=command_split)

    join = commands.add_parser("merge", help="join per-cell library files with equal headers")
    join.add_argument("output", type=Path)
    join.add_argument("inputs", type=Path, nargs="+")
    join.set_defaults(run=command_merge)

    factor = commands.add_parser("scale", help="multiply the tables of one kind by a number or a factor table")
    factor.add_argument("input", type=Path)
    factor.add_argument("output", type=Path)
    factor.add_argument("--kind", choices=list(SCALE_KINDS), required=True)
    by = factor.add_mutually_exclusive_group(required=True)
    by.add_argument("--factor", type=float)
    by.add_argument("--factor-table", type=Path, help="Liberty file whose library holds one table group")
    factor.add_argument("--cell")
    factor.add_argument("--pin")
    factor.add_argument("--related-pin")
    factor.add_argument("--table", help="one table type of the kind, such as cell_rise")
    factor.add_argument("--timing-type")
    factor.add_argument("--when", help='the arc\'s when as written; "" for an arc without one')
    factor.set_defaults(run=command_scale)

    shifts = commands.add_parser("shifts", help="the largest change of each table between two libraries on the same grids")
    shifts.add_argument("before", type=Path)
    shifts.add_argument("after", type=Path)
    shifts.add_argument("--kinds", type=_cells, default=["delay", "slew", "constraint"],
                        help=f"kinds separated by commas, of {', '.join(SCALE_KINDS)}")
    shifts.add_argument("--report", type=Path, help="CSV of every table's largest change")
    shifts.set_defaults(run=command_shifts)

    change = commands.add_parser("edit", help="set or remove attributes by path, in the order given")
    change.add_argument("input", type=Path)
    change.add_argument("output", type=Path)
    change.add_argument("--set", dest="edits", action="append", type=_edit_set, metavar="PATH=VALUE",
                        help="VALUE is Liberty text as written, or (a, b) for a complex attribute")
    change.add_argument("--remove", dest="edits", action="append", type=_edit_remove, metavar="PATH")
    change.set_defaults(run=command_edit)

    check = commands.add_parser("check", help="our own checks of a written library")
    checks = check.add_subparsers(dest="check", required=True)
    points = checks.add_parser("points", help="midpoints and unseen points against the written tables")
    points.add_argument("--library", type=Path, required=True)
    points.add_argument("--points", type=Path, required=True)
    points.add_argument("--report", type=Path, required=True)
    points.set_defaults(run=command_check_points)
    capacitance = checks.add_parser("capacitance", help="input pin capacitance against a second ngspice bench")
    capacitance.add_argument("--library", type=Path, required=True)
    capacitance.add_argument("--corner", default=flow.DEFAULT_CORNER)
    capacitance.add_argument("--out", type=Path, default=Path("build/capacitance"))
    capacitance.add_argument("--report", type=Path, default=Path("build/capacitance/report.csv"))
    capacitance.add_argument("--session", type=Path, metavar="FILE", help=SESSION_HELP)
    capacitance.set_defaults(run=command_check_capacitance)
    constraints = checks.add_parser("constraints",
                                    help="latch setup, hold and pulse width against a second ngspice bench")
    constraints.add_argument("--library", type=Path, required=True)
    constraints.add_argument("--corner", default=flow.DEFAULT_CORNER)
    constraints.add_argument("--out", type=Path, default=Path("build/constraint_bench"))
    constraints.add_argument("--session", type=Path, metavar="FILE", help=SESSION_HELP)
    constraints.set_defaults(run=command_check_constraints)
    settled = checks.add_parser("settled", help="delays run again from the DC state in a deck of their own, within 1%%")
    settled.add_argument("--library", type=Path, required=True)
    settled.add_argument("--corner", default=flow.DEFAULT_CORNER)
    settled.add_argument("--point", dest="points", action="append", type=_settled_point, required=True,
                         metavar="CELL:RELATED:PIN:KIND:SLEW:LOAD", help="slew in ns, load in pF; KIND cell_rise or cell_fall")
    settled.add_argument("--out", type=Path, default=Path("build/settled"))
    settled.set_defaults(run=command_check_settled)
    derate = checks.add_parser("derate", help="the aged netlists' rise derate of two inverting arcs against an "
                                              "alpha-power estimate, with nothing built before it")
    derate.add_argument("--corner", default=flow.DEFAULT_CORNER)
    derate.add_argument("--profile", type=Path, default=Path("profiles/ten_years.toml"),
                        help="lifetime, temperatures and reference shift; the check states its own probabilities")
    derate.add_argument("--out", type=Path, default=Path("build/derate_check"))
    derate.add_argument("--report", type=Path, help="default OUT/report.csv")
    derate.set_defaults(run=command_check_derate)
    timed = checks.add_parser("paths", help="OpenSTA path delays against ngspice on the transistor netlists")
    timed.add_argument("--library", type=Path, required=True)
    timed.add_argument("--corner", default=flow.DEFAULT_CORNER)
    timed.add_argument("--out", type=Path, default=Path("build/paths"))
    timed.add_argument("--session", type=Path, metavar="FILE", help=SESSION_HELP)
    timed.add_argument("--beside", type=Path, metavar="CSV", help="the fresh library's report.csv, to print its "
                                                                   "path delays beside these")
    timed.set_defaults(run=command_check_paths)
    checks_text = checks.add_parser("report-checks",
                                    help="report_checks of a mapped design, original library against its round trip")
    checks_text.add_argument("--original", type=Path, required=True)
    checks_text.add_argument("--roundtrip", type=Path, required=True)
    checks_text.add_argument("--out", type=Path, default=Path("build/report_checks"))
    checks_text.set_defaults(run=command_check_report_checks)
    slacks = checks.add_parser("slack", help="setup and hold slack of paths.v and small.v with derates.tcl on the "
                                            "fresh library, no better than on the aged library")
    slacks.add_argument("--fresh", type=Path, required=True, help="the fresh library")
    slacks.add_argument("--aged", type=Path, required=True, help="the aged library")
    slacks.add_argument("--derates", type=Path, required=True, help="derates.tcl of `hidrift age views`")
    slacks.add_argument("--kit", type=Path, required=True, help="the kit's library of the corner, for small.v")
    slacks.add_argument("--out", type=Path, default=Path("build/slack"))
    slacks.set_defaults(run=command_check_slack)
    mapped = checks.add_parser("mapping", help="map synth/lpflow.v onto each library with Yosys")
    mapped.add_argument("libraries", nargs="*", type=Path, metavar="LIB")
    mapped.add_argument("--out", type=Path, default=Path("build/mapping"))
    mapped.set_defaults(run=command_check_mapping)

    idvg_check = checks.add_parser("idvg", help="each PMOS of the aged netlists against its fresh twin in an "
                                                "Id-Vg sweep; non-zero on any miss")
    idvg_check.add_argument("--stress", type=Path, default=Path("build/aging/stress.csv"))
    idvg_check.add_argument("--fresh", type=Path, default=flow.NETLIST_DIR, help="the fresh netlists")
    idvg_check.add_argument("--aged", type=Path, default=Path("build/aging/netlists"))
    idvg_check.add_argument("--corner", default=flow.DEFAULT_CORNER)
    idvg_check.add_argument("--out", type=Path, default=Path("build/runs/idvg"))
    idvg_check.add_argument("--report", type=Path, default=Path("build/aging/idvg.csv"))
    idvg_check.set_defaults(run=command_check_idvg)
    rows_check = checks.add_parser("derate-rows", help="every row of derates.csv worked out again from the two "
                                                       "written libraries; non-zero on any disagreement")
    rows_check.add_argument("--fresh", type=Path, required=True, help="the fresh library")
    rows_check.add_argument("--aged", type=Path, required=True, help="the aged library, on the same grids")
    rows_check.add_argument("--csv", type=Path, default=Path("build/aging/derates.csv"))
    rows_check.set_defaults(run=command_check_derate_rows)

    age = commands.add_parser("age", help="the NBTI ageing stage")
    age_commands = age.add_subparsers(dest="age", required=True)
    stress = age_commands.add_parser("stress", help="PMOS stress duties from the cell states, their threshold "
                                                    "shifts, and the aged netlists")
    stress.add_argument("--corner", default=flow.DEFAULT_CORNER)
    stress.add_argument("--cells", type=_cells, default=list(flow.BUILT_CELLS))
    stress.add_argument("--profile", type=Path, default=Path("profiles/ten_years.toml"))
    stress.add_argument("--out", type=Path, default=Path("build/aging"))
    stress.add_argument("--runs", type=Path, default=Path("build/runs"))
    stress.set_defaults(run=command_age_stress)
    derate = age_commands.add_parser("derates", help="aged over fresh at every grid point of every delay and "
                                                     "slew table, into a CSV of points")
    derate.add_argument("--fresh", type=Path, required=True, help="the fresh library")
    derate.add_argument("--aged", type=Path, required=True, help="the aged session's library, on the same grids")
    derate.add_argument("--out", type=Path, required=True)
    derate.set_defaults(run=command_age_derates)
    views = age_commands.add_parser("views", help="derates.csv, derates.tcl for OpenSTA on the fresh library, and "
                                                  "the plot of the delay derates, from the two written libraries")
    views.add_argument("--fresh", type=Path, required=True, help="the fresh library")
    views.add_argument("--aged", type=Path, required=True, help="the aged library, on the same grids")
    views.add_argument("--out", type=Path, default=Path("build/aging"))
    views.add_argument("--png", type=Path, help="the plot; needs the optional extra plots")
    views.add_argument("--run", dest="run_name", help="the run named in the plot's title; needed with --png")
    views.set_defaults(run=command_age_views)
    aged_library = age_commands.add_parser("library", help="the aged library: fresh tables scaled by their derates, "
                                                           "with the aged session's capacitances and constraints")
    aged_library.add_argument("--corner", default=flow.DEFAULT_CORNER)
    aged_library.add_argument("--fresh", type=Path, required=True, help="the fresh library's folder")
    aged_library.add_argument("--direct", type=Path, required=True, help="the aged session's folder")
    aged_library.add_argument("--derates", type=Path, required=True, help="the CSV of `hidrift age derates`")
    aged_library.add_argument("--profile", type=Path, required=True)
    aged_library.add_argument("--out", type=Path, required=True)
    aged_library.set_defaults(run=command_age_library)
    ageing = age_commands.add_parser("report", help="build/aging/report.md: the profile and its assumptions, the "
                                                    "stress, the checks, the derates and slack, and the caveats")
    ageing.add_argument("--profile", type=Path, required=True)
    ageing.add_argument("--stress", type=Path, required=True, help="stress.csv of `hidrift age stress`")
    ageing.add_argument("--idvg", type=Path, required=True, help="the report of `hidrift check idvg`")
    ageing.add_argument("--rd", type=Path, required=True, help="the report of `hidrift rd check`")
    ageing.add_argument("--derates", type=Path, required=True, help="derates.csv of `hidrift age views`")
    ageing.add_argument("--tcl", type=Path, required=True, help="derates.tcl of `hidrift age views`")
    ageing.add_argument("--reference", type=Path, required=True, help="the aged signoff's models/reference.CORNER.csv")
    ageing.add_argument("--points", type=Path, required=True, help="the aged library's checkpoints.report.csv")
    ageing.add_argument("--paths", type=Path, required=True, help="report.csv of the fresh library's timed paths")
    ageing.add_argument("--aged-paths", type=Path, required=True, help="report.csv of the aged library's timed paths")
    ageing.add_argument("--slack", type=Path, required=True, help="report.csv of `hidrift check slack`")
    ageing.add_argument("--run", dest="run_name", required=True,
                        help='names the run in the report, e.g. "CI run of commit abc1234"')
    ageing.add_argument("--out", type=Path, required=True)
    ageing.set_defaults(run=command_age_report)

    solver = commands.add_parser("rd", help="the reaction-diffusion solver of the ageing stage")
    solver_commands = solver.add_subparsers(dest="rd", required=True)
    model = solver_commands.add_parser("check", help="the solver against the model's known results, and the "
                                                     "cycled ratio against sqrt(S); non-zero on any miss")
    model.add_argument("--report", type=Path, default=rd_model.REPORT_CSV, metavar="CSV",
                       help="the judged rows and the cycled ratios by S and n, for `hidrift age report`")
    model.set_defaults(run=command_rd_check)

    report = commands.add_parser("report", help="figures for the notes, from what signoff left in build/")
    reports = report.add_subparsers(dest="report", required=True)
    spread = reports.add_parser("histograms", help="error of our tables against the kit's, per cell and table kind")
    spread.add_argument("--reference", type=Path, required=True, help="signoff's models/reference.CORNER.csv")
    spread.add_argument("--run", dest="run_name", required=True,
                        help='names the run in the titles, e.g. "CI run of commit abc1234 on 2026-12-20"')
    spread.add_argument("--text", type=Path, required=True, help="Markdown tables for doc/results.md")
    spread.add_argument("--png", type=Path, help="needs the plots extra (matplotlib)")
    spread.set_defaults(run=command_report_histograms)

    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    # The command line as given, which heads the libraries that it writes
    args.command_line = shlex.join(["hidrift", *argv])
    try:
        status = args.run(args)
    except (ValueError, RuntimeError, LookupError, OSError) as error:  # a refused input or a failed run; a bug keeps its traceback
        print(f"hidrift {args.command}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return int(status or 0)


if __name__ == "__main__":
    sys.exit(main())
