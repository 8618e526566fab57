import csv
from pathlib import Path

import pytest

from hidrift.characterize.check import POINT_COLUMNS, CheckError, check_points_file, worst_unseen

LIBRARY = Path(__file__).parent / "cases" / "check" / "small.lib"


def write_points(path, rows, columns=POINT_COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def row(direct, origin="unseen", slew="0.3", load="0.03", kind="cell_rise"):
    return ["inv", "A", "Y", kind, origin, slew, load, direct]


# at (0.3, 0.03) the table gives 0.5*0.5*(0.100 + 0.300 + 0.140 + 0.360) = 0.225 ns; 5% of 0.225 is 11.25 ps


def test_points_within_the_bound_pass(tmp_path):
    points = write_points(tmp_path / "points.csv", [row("0.2145"), row("0.225", "midpoint")])
    assert check_points_file(LIBRARY, points, tmp_path / "report.csv", out=lambda _: None) == 0
    assert (tmp_path / "report.csv").read_text().count("True") == 2


def test_point_just_past_the_bound_fails(tmp_path):
    # 0.2140 is 11.0 ps under 0.225: 0.225 is 5.14% above it, past 5% of the direct value
    lines = []
    points = write_points(tmp_path / "points.csv", [row("0.2140"), row("0.225", "midpoint")])
    assert check_points_file(LIBRARY, points, tmp_path / "report.csv", out=lines.append) == 1
    assert any(line.startswith("MISS inv A->Y cell_rise unseen") for line in lines)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(CheckError):
        check_points_file(LIBRARY, tmp_path / "none.csv", tmp_path / "report.csv")


def test_wrong_columns_fail(tmp_path):
    points = write_points(tmp_path / "points.csv", [row("0.225")[:-1]], POINT_COLUMNS[:-1])
    with pytest.raises(CheckError, match="columns"):
        check_points_file(LIBRARY, points, tmp_path / "report.csv")


def test_garbled_value_fails(tmp_path):
    points = write_points(tmp_path / "points.csv", [row("0.2x5")])
    with pytest.raises(CheckError, match="line 2"):
        check_points_file(LIBRARY, points, tmp_path / "report.csv")


def test_table_missing_from_the_library_fails(tmp_path):
    points = write_points(tmp_path / "points.csv", [row("0.225", kind="cell_fall")])
    with pytest.raises(CheckError, match="0 cell_fall tables"):
        check_points_file(LIBRARY, points, tmp_path / "report.csv")


def test_no_unseen_point_fails(tmp_path):
    points = write_points(tmp_path / "points.csv", [row("0.225", "midpoint")])
    with pytest.raises(CheckError, match="no unseen points"):
        check_points_file(LIBRARY, points, tmp_path / "report.csv", out=lambda _: None)


def test_no_midpoint_fails(tmp_path):
    points = write_points(tmp_path / "points.csv", [row("0.225")])
    with pytest.raises(CheckError, match="no midpoint points"):
        check_points_file(LIBRARY, points, tmp_path / "report.csv", out=lambda _: None)


def test_no_points_fail(tmp_path):
    points = write_points(tmp_path / "points.csv", [])
    with pytest.raises(CheckError, match="no points"):
        check_points_file(LIBRARY, points, tmp_path / "report.csv")


def test_the_worst_unseen_point_of_an_arc_is_picked_from_unequal_shares_in_both_orders():
    smaller = {"cell": "inv", "related_pin": "A", "pin": "Y", "table": "cell_rise", "origin": "unseen",
               "slew_ns": "0.3", "load_pf": "0.03", "ngspice_ns": "0.2", "table_ns": "0.201", "error_of_bound": "0.100"}
    larger = dict(smaller, table="cell_fall", error_of_bound="0.700")
    midpoint = dict(smaller, origin="midpoint", error_of_bound="0.900")
    for rows in ([smaller, larger, midpoint], [midpoint, larger, smaller]):
        lines = worst_unseen(rows)
        assert len(lines) == 1 and lines[0].startswith("worst unseen inv A->Y: cell_fall at slew 0.3 ns")
        assert lines[0].endswith("0.700 of the bound")
