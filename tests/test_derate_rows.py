import csv
import math
from pathlib import Path

import numpy as np
import pytest

from hidrift.aging.derates import SUMMARY_FLOOR_PS
from hidrift.checks.derate_rows import COLUMNS, FLOOR_PS, DerateRowError, check_derate_rows
from hidrift.cli import main
from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table

CASES = Path(__file__).parent / "cases" / "derates"
FRESH, AGED, ROWS = CASES / "rows_fresh.lib", CASES / "rows_aged.lib", CASES / "rows.csv"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _tables(path):
    library = parse_file(path)
    found = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                arc = [timing.value(name) if timing.attribute(name) else "" for name in
                       ("related_pin", "timing_type", "when")]
                for group in timing.groups():
                    if group.type in KINDS:
                        found[(cell.names[0], pin.names[0], *arc, group.type)] = Table.from_group(group, library)
    return found


def _formula_rows():
    """derates.csv of the case pair, worked out from the definition of each column."""
    fresh, aged = _tables(FRESH), _tables(AGED)
    factors = {key: aged[key].values / fresh[key].values for key in fresh}
    counted = {key: fresh[key].values * 1000 >= 20 for key in fresh}
    by_cell = {}
    for key in fresh:
        if key[5] in ("cell_rise", "cell_fall"):
            by_cell.setdefault(key[0], []).extend(factors[key][counted[key]])

    rows = []
    for key, before in fresh.items():
        after, kept = aged[key].values, factors[key][counted[key]]
        change = after - before.values
        i, j = np.unravel_index(np.argmax(np.abs(change)), change.shape)
        picked = [f"{np.median(kept):.6f}", f"{kept.min():.6f}", f"{kept.max():.6f}"] if kept.size else [""] * 3
        row = [*key, str(kept.size), str(counted[key].size - kept.size), *picked, f"{change[i, j] * 1000:.3f}",
               repr(float(before.index_1[i])), repr(float(before.index_2[j]))]
        if key[5] in ("cell_rise", "cell_fall"):
            # derates.tcl cuts early down and late up at six decimals
            early = math.floor(round(min(by_cell[key[0]]) * 1e6, 6)) / 1e6
            late = math.ceil(round(max(by_cell[key[0]]) * 1e6, 6)) / 1e6
            row += [f"{early:.6f}", f"{late:.6f}",
                    f"{max(0.0, np.max(early * before.values - after) * 1000):.3f}",
                    f"{max(0.0, np.max(after - late * before.values) * 1000):.3f}"]
        else:
            row += [""] * 4
        rows.append(row)
    return rows


def _case_rows():
    with open(ROWS, newline="") as handle:
        return list(csv.reader(handle))


def _find(rows, cell, related_pin, table):
    found = [row for row in rows if (row[0], row[2], row[5]) == (cell, related_pin, table)]
    assert len(found) == 1
    return found[0]


def _written(tmp_path, rows):
    path = tmp_path / "derates.csv"
    with open(path, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(rows)
    return path


def _edited(tmp_path, *edits):
    """The case CSV with (cell, related_pin, table, column, text) edits."""
    rows = _case_rows()
    for cell, related_pin, table, column, text in edits:
        _find(rows[1:], cell, related_pin, table)[COLUMNS.index(column)] = text
    return _written(tmp_path, rows)


def _check(path):
    lines = []
    status = check_derate_rows(FRESH, AGED, path, out=lines.append)
    return status, lines


# THE CASE

def test_the_case_csv_holds_the_formula():
    assert _case_rows() == [list(COLUMNS)] + _formula_rows()


@pytest.mark.parametrize("cell, related_pin, table, column, text", [
    ("nand2", "A", "cell_rise", "smallest", "1.030000"),       # 0.0309 / 0.030, the first point
    ("nand2", "A", "cell_rise", "largest", "1.070000"),        # 0.1605 / 0.150, the last
    ("nand2", "A", "cell_fall", "largest", "1.060000"),        # 0.0265 / 0.025, the first
    ("nand2", "A", "cell_fall", "smallest", "0.990000"),       # 0.1188 / 0.120, the last
    ("nand2", "B", "cell_rise", "counted", "3"),               # 20.000 ps counts, 19.999 ps does not
    ("nand2", "B", "cell_rise", "left_out", "1"),
    ("nand2", "B", "cell_rise", "largest", "1.050000"),        # 0.021 / 0.020
    ("nand2", "B", "cell_rise", "smallest", "1.030000"),       # not the 0.9 of the point left out
    ("nand2", "B", "cell_rise", "early", "0.990000"),
    ("nand2", "B", "cell_rise", "early_optimism_ps", "1.800"),  # (0.99 * 0.019999 - 0.0179991) * 1000
    ("buf", "A", "rise_transition", "median", ""),             # every point under 20 ps
])
def test_the_case_by_hand(cell, related_pin, table, column, text):
    assert _find(_case_rows(), cell, related_pin, table)[COLUMNS.index(column)] == text


def test_the_case_passes():
    assert _check(ROWS) == (0, [f"derate rows: 12 rows of {ROWS} agree with {FRESH} and {AGED}"])


def test_the_command_passes(capsys):
    assert main(["check", "derate-rows", "--fresh", str(FRESH), "--aged", str(AGED), "--csv", str(ROWS)]) == 0
    assert capsys.readouterr().out.startswith("derate rows: 12 rows")


def test_the_floor_is_the_floor_of_the_summaries():
    assert FLOOR_PS == SUMMARY_FLOOR_PS


# MISMATCHES

def test_a_row_given_to_the_other_edge_fails_naming_both(tmp_path):
    rows = _case_rows()
    rise, fall = _find(rows, "nand2", "A", "cell_rise"), _find(rows, "nand2", "A", "cell_fall")
    rise[5], fall[5] = "cell_fall", "cell_rise"
    status, lines = _check(_written(tmp_path, rows))
    assert status == 1
    assert any(line.startswith(f"{tmp_path / 'derates.csv'}:2: nand2 A->Y combinational cell_fall: median ")
               for line in lines)
    assert any(":4: nand2 A->Y combinational cell_rise: median " in line for line in lines)


@pytest.mark.parametrize("cell, related_pin, table, column, text, status", [
    ("nand2", "B", "cell_fall", "shift_ps", "4.500", 0),        # 4.50049 ps, 0.00049 away
    ("nand2", "B", "cell_fall", "shift_ps", "4.501", 1),        # 0.00051 away
    ("buf", "A", "cell_rise", "largest", "1.045000", 0),        # 1.04500049, 4.9e-7 away
    ("buf", "A", "cell_rise", "largest", "1.045001", 1),        # 5.1e-7 away
    ("buf", "A", "cell_rise", "late", "1.045000", 1),           # late is cut upward, to 1.045001
    ("buf", "A", "cell_rise", "largest", "1.045", 1),           # not six decimals
])
def test_half_a_unit_of_the_last_decimal(tmp_path, cell, related_pin, table, column, text, status):
    found, lines = _check(_edited(tmp_path, (cell, related_pin, table, column, text)))
    assert found == status
    if status:
        assert f"{column} {text} in the CSV" in lines[0]


@pytest.mark.parametrize("table, smallest, largest", [("cell_rise", "1.030000", "1.070000"),
                                                      ("cell_fall", "0.990000", "1.060000")])
def test_smallest_and_largest_swapped_fail(tmp_path, table, smallest, largest):
    status, lines = _check(_edited(tmp_path, ("nand2", "A", table, "smallest", largest),
                                   ("nand2", "A", table, "largest", smallest)))
    assert status == 1
    assert [line.split(": ")[2] for line in lines[:2]] == [f"smallest {largest} in the CSV, {smallest} recomputed",
                                                           f"largest {smallest} in the CSV, {largest} recomputed"]


@pytest.mark.parametrize("counted, left_out", [("4", "0"), ("2", "2")])
def test_the_point_of_19_999_ps_is_left_out_and_the_one_of_20_ps_counted(tmp_path, counted, left_out):
    status, lines = _check(_edited(tmp_path, ("nand2", "B", "cell_rise", "counted", counted),
                                   ("nand2", "B", "cell_rise", "left_out", left_out)))
    assert status == 1
    assert f"counted {counted} in the CSV, 3 recomputed" in lines[0]


def test_an_empty_value_where_a_number_is_due_fails(tmp_path):
    status, lines = _check(_edited(tmp_path, ("nand2", "A", "cell_rise", "early", "")))
    assert status == 1 and 'early "" in the CSV, 0.990000 recomputed' in lines[0]


def test_a_missing_row_and_an_extra_row_fail(tmp_path):
    rows = _case_rows()
    dropped = _find(rows, "buf", "A", "fall_transition")
    extra = list(dropped)
    extra[0] = "inv"
    rows[rows.index(dropped)] = extra
    status, lines = _check(_written(tmp_path, rows))
    assert status == 1
    assert lines[:2] == [f"{tmp_path / 'derates.csv'}:13: inv A->X combinational fall_transition: no such table in "
                         "the libraries",
                         f"{tmp_path / 'derates.csv'}: buf A->X combinational fall_transition: no row for this table"]


# REFUSED INPUTS

def _refused(tmp_path, rows, message):
    with pytest.raises(DerateRowError, match=message):
        _check(_written(tmp_path, rows))


def test_a_missing_column_is_refused(tmp_path):
    rows = [row[:-1] for row in _case_rows()]
    _refused(tmp_path, rows, r"derates.csv:1: columns .*; missing late_optimism_ps")


def test_a_garbled_number_is_refused(tmp_path):
    rows = _case_rows()
    _find(rows, "nand2", "B", "cell_fall")[COLUMNS.index("median")] = "1.03O000"
    _refused(tmp_path, rows, r"derates.csv:8: median '1.03O000' is not a number")


def test_a_duplicated_row_is_refused(tmp_path):
    rows = _case_rows()
    _refused(tmp_path, rows + [rows[3]], r"derates.csv:14: nand2 A->Y combinational cell_fall also at line 4")


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(DerateRowError, match=r"derates.csv: No such file"):
        _check(tmp_path / "derates.csv")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', r"rows_aged.lib: time_unit '1ps', not \"1ns\""),
    ('index_2("0.001, 0.05");\n                    values("0.0515', 'index_2("0.001, 0.06");\n                    '
     'values("0.0515', r"buf A->X combinational cell_rise: index_2 differs between .*rows_fresh.lib:\d+ and "
                       r".*rows_aged.lib:\d+"),
])
def test_a_refused_library_is_named(tmp_path, old, new, message):
    text = AGED.read_text()
    assert text.count(old) == 1
    aged = tmp_path / "rows_aged.lib"
    aged.write_text(text.replace(old, new))
    with pytest.raises(DerateRowError, match=message):
        check_derate_rows(FRESH, aged, ROWS, out=lambda _: None)
