import argparse
import sys
from pathlib import Path

from hidrift.characterize import flow
from hidrift.characterize.check import check_points_file


def _cells(value):
    return [name.strip() for name in value.split(",") if name.strip()]


def command_grid(args):
    flow.grid_study(args.corner, args.cells, args.out, args.runs, args.rounds,
                    command=f"hidrift grid --corner {args.corner}")
    print(f"grids written to {args.out}")


def command_characterize(args):
    library, _ = flow.characterize(args.corner, args.cells, args.grids, args.lib, args.runs)
    print(f"library written to {library}")


def command_check_points(args):
    return check_points_file(args.library, args.points, args.report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hidrift", description="Liberty characterisation of sky130 lpflow cells")
    commands = parser.add_subparsers(dest="command", required=True)

    grid = commands.add_parser("grid", help="the grid study: add index points until midpoints interpolate")
    grid.add_argument("--corner", default=flow.DEFAULT_CORNER)
    grid.add_argument("--cells", type=_cells, default=list(flow.BUILT_CELLS))
    grid.add_argument("--out", type=Path, default=flow.GRIDS_FILE)
    grid.add_argument("--runs", type=Path, default=Path("build/runs"))
    grid.add_argument("--rounds", type=int, default=6)
    grid.set_defaults(run=command_grid)

    build = commands.add_parser("characterize", help="run the corner's session and write its Liberty")
    build.add_argument("--corner", default=flow.DEFAULT_CORNER)
    build.add_argument("--cells", type=_cells, default=list(flow.BUILT_CELLS))
    build.add_argument("--grids", type=Path, default=flow.GRIDS_FILE)
    build.add_argument("--lib", type=Path, default=Path("build/lib"))
    build.add_argument("--runs", type=Path, default=Path("build/runs"))
    build.set_defaults(run=command_characterize)

    check = commands.add_parser("check", help="our own checks of a written library")
    checks = check.add_subparsers(dest="check", required=True)
    points = checks.add_parser("points", help="midpoints and unseen points against the written tables")
    points.add_argument("--library", type=Path, required=True)
    points.add_argument("--points", type=Path, required=True)
    points.add_argument("--report", type=Path, required=True)
    points.set_defaults(run=command_check_points)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except Exception as error:  # every failure ends the command with its message and a non-zero status
        print(f"hidrift {args.command}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return int(status or 0)


if __name__ == "__main__":
    sys.exit(main())
