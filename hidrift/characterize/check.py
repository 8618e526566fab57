import csv
from pathlib import Path

from hidrift.characterize.points import allowed_error, misses
from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table, interpolate

POINT_COLUMNS = ["cell", "related_pin", "pin", "table", "origin", "slew_ns", "load_pf", "ngspice_ns"]
ORIGINS = ("midpoint", "unseen")


class CheckError(RuntimeError):
    pass


def library_table(library, cell, related_pin, pin, kind, cache):
    key = (cell, related_pin, pin, kind)
    if key in cache:
        return cache[key]
    try:
        pin_group = library.group("cell", cell).group("pin", pin)
    except KeyError as error:
        raise CheckError(str(error)) from None
    found = []
    for timing in pin_group.groups("timing"):
        if timing.value("related_pin") == related_pin:
            found += [group for group in timing.groups(kind)]
    if len(found) != 1:
        raise CheckError(f"{cell} {related_pin}->{pin}: {len(found)} {kind} tables in the library, not one")
    cache[key] = Table.from_group(found[0], library)
    return cache[key]


def check_points(library, rows):
    """Each point's interpolated table value against its direct ngspice run, within 5% or 2 ps."""
    if not rows:
        raise CheckError("no points to check")
    cache = {}
    results = []
    for number, row in enumerate(rows, start=2):
        try:
            cell, related, pin, kind, origin = (row[name] for name in POINT_COLUMNS[:5])
            slew, load, direct = (float(row[name]) for name in POINT_COLUMNS[5:])
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"line {number}: {error!r} in {row}") from None
        if origin not in ORIGINS:
            raise CheckError(f"line {number}: origin {origin!r} is not one of {ORIGINS}")
        table = library_table(library, cell, related, pin, kind, cache)
        estimate = interpolate(table, slew, load)
        share = abs(estimate - direct) / allowed_error(direct)
        results.append(dict(row, table_ns=f"{estimate:.6g}", error_of_bound=f"{share:.3f}",
                            passed=not misses(direct, estimate)))
    return results


def worst_unseen(results):
    """A line an arc: its unseen point of largest share of the bound, with the table and the values."""
    worst = {}
    for row in results:
        if row["origin"] != "unseen":
            continue
        arc = (row["cell"], row["related_pin"], row["pin"])
        if arc not in worst or float(row["error_of_bound"]) > float(worst[arc]["error_of_bound"]):
            worst[arc] = row
    return [f"worst unseen {cell} {related}->{pin}: {row['table']} at slew {row['slew_ns']} ns, load "
            f"{row['load_pf']} pF, table {row['table_ns']} ns, ngspice {row['ngspice_ns']} ns, "
            f"{row['error_of_bound']} of the bound" for (cell, related, pin), row in worst.items()]


def check_points_file(library_path, points_path, report_path, out=print):
    library = parse_file(library_path)
    try:
        with open(points_path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != POINT_COLUMNS:
                raise CheckError(f"{points_path}: columns {reader.fieldnames}, not {POINT_COLUMNS}")
            rows = list(reader)
    except OSError as error:
        raise CheckError(f"{points_path}: {error}") from None
    results = check_points(library, rows)

    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    with open(report_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=POINT_COLUMNS + ["table_ns", "error_of_bound", "passed"])
        writer.writeheader()
        writer.writerows(results)

    failed = [row for row in results if not row["passed"]]
    out(f"check points of {library_path} against {points_path}")
    for origin in ORIGINS:
        chosen = [row for row in results if row["origin"] == origin]
        worst = max((float(row["error_of_bound"]) for row in chosen), default=0.0)
        missed = sum(1 for row in chosen if not row["passed"])
        out(f"points {origin}: {len(chosen)} checked, {missed} missed 5% or 2 ps, worst {worst:.2f} of the bound")
    for line in worst_unseen(results):
        out(line)
    for row in failed:
        out(f"MISS {row['cell']} {row['related_pin']}->{row['pin']} {row['table']} {row['origin']} "
            f"slew {row['slew_ns']} load {row['load_pf']}: table {row['table_ns']} ns, "
            f"ngspice {row['ngspice_ns']} ns, {row['error_of_bound']} of the bound")
    for origin in ORIGINS:
        if not any(row["origin"] == origin for row in results):
            raise CheckError(f"{points_path}: no {origin} points")
    return 1 if failed else 0
