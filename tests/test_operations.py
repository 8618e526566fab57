import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from hidrift.cli import main
from hidrift.liberty import operations
from hidrift.liberty.compare import compare_trees
from hidrift.liberty.operations import (CELL_FILE_LIMIT, HEADER_FILE, OperationError, edit, merge, read_factor_table,
                                        scale, split, subset)
from hidrift.liberty.parser import LibertyError, parse_file
from hidrift.liberty.tables import Table
from hidrift.liberty.tree import Comment, Group

CASES = Path(__file__).parent / "cases" / "operations"
GRID = ([0.01, 0.5], [0.001, 0.01, 0.1])


def small():
    return parse_file(CASES / "small.lib")


def cell_names(library):
    return [cell.names[0] for cell in library.groups("cell")]


def table(library, cell, pin, arc, number, kind):
    group = library.group("cell", cell).group("pin", pin).groups(arc)[number - 1]
    found = group.groups(kind)
    return found[0], Table.from_group(found[0], library)


def _walk(group):
    for child in group.children:
        yield child
        if isinstance(child, Group):
            yield from _walk(child)


def as_written(values):
    return np.vectorize(lambda value: float("%.10g" % value))(values)


def snapshot(library):
    return [(type(node).__name__, repr(getattr(node, "values", None))) for node in _walk(library)]


# SUBSET

def test_subset_keeps_named_cells_in_file_order_and_the_whole_header():
    library = small()
    kept = subset(library, ["dfxtp", "inv"])
    assert cell_names(kept) == ["inv", "dfxtp"]
    header = [child for child in library.children if not (isinstance(child, Group) and child.type == "cell")]
    assert [child for child in kept.children if not (isinstance(child, Group) and child.type == "cell")] == header
    assert kept.preamble == library.preamble
    assert cell_names(library) == ["inv", "nand2", "dfxtp"]


@pytest.mark.parametrize("names, message", [([], "at least one cell"),
                                            (["inv", "nor2", "xor2"], "has no cell nor2, xor2"),
                                            (["Inv"], "has no cell Inv")])
def test_subset_refuses_an_empty_list_and_unknown_cells(names, message):
    with pytest.raises(OperationError, match=message):
        subset(small(), names)


def test_subset_refuses_a_bare_string():
    with pytest.raises(TypeError):
        subset(small(), "inv")


# SPLIT

def test_split_writes_each_cell_and_the_header_as_whole_libraries(tmp_path):
    library = small()
    paths = split(library, tmp_path / "cells")
    assert [path.name for path in paths] == ["inv.lib", "nand2.lib", "dfxtp.lib", HEADER_FILE]
    for path, name in zip(paths, ["inv", "nand2", "dfxtp"]):
        assert cell_names(parse_file(path)) == [name]
    header = parse_file(paths[-1])
    assert header.groups("cell") == []
    assert header.value("nom_voltage") == "1.8000000000"

    merged = parse_file(merge(paths[:-1], tmp_path / "merged.lib"))
    assert compare_trees(library, merged) == []


def _padded(extra):
    """The inv cell with a comment that makes its cell file `extra` bytes longer than the bare one."""
    library = subset(small(), ["inv", "nand2"])
    cell = library.group("cell", "inv")
    # a comment inside a cell is written on its own line, two indents deep
    cell.children.insert(0, Comment("/*" + "x" * (extra - len("        /**/\n")) + "*/"))
    return library


def _bare_inv_size(tmp_path):
    paths = split(subset(small(), ["inv", "nand2"]), tmp_path / "bare")
    return paths[0].stat().st_size


@pytest.mark.parametrize("size", [CELL_FILE_LIMIT - 1, CELL_FILE_LIMIT])
def test_split_limit_is_a_cell_file_of_50000_bytes(tmp_path, size):
    bare = _bare_inv_size(tmp_path)
    assert bare < 5000
    library = _padded(size - bare)
    out = tmp_path / "cells"
    if size < CELL_FILE_LIMIT:
        paths = split(library, out)
        assert paths[0].name == "inv.lib" and paths[0].stat().st_size == CELL_FILE_LIMIT - 1
        assert len(paths[0].read_bytes()) == 49_999
    else:
        with pytest.raises(OperationError, match=r"inv \(50000 bytes\)") as error:
            split(library, out)
        assert "nand2" not in str(error.value)
        assert not out.exists()


def test_split_limit_names_every_cell_over_it_and_writes_nothing(tmp_path):
    library = _padded(CELL_FILE_LIMIT)
    nand2 = library.group("cell", "nand2")
    nand2.children.insert(0, Comment("/*" + "y" * CELL_FILE_LIMIT + "*/"))
    out = tmp_path / "cells"
    out.mkdir()
    with pytest.raises(OperationError, match="2 of 2 cell files") as error:
        split(library, out)
    assert "inv (" in str(error.value) and "nand2 (" in str(error.value)
    assert os.listdir(out) == []


def test_split_refuses_a_folder_that_holds_lib_files(tmp_path):
    out = tmp_path / "cells"
    out.mkdir()
    (out / "other_cell.lib").write_text("library (x) { }\n")
    with pytest.raises(OperationError, match="already holds .lib files"):
        split(small(), out)
    assert os.listdir(out) == ["other_cell.lib"]


def test_split_refuses_a_file_as_folder(tmp_path):
    target = tmp_path / "cells"
    target.write_text("")
    with pytest.raises(OperationError, match="is not a folder"):
        split(small(), target)


def test_split_removes_what_it_wrote_when_a_write_fails(tmp_path, monkeypatch):
    real = operations.write_file
    calls = []

    def failing(group, path, *args):
        calls.append(path)
        if len(calls) == 3:
            raise OSError("disk full")
        return real(group, path, *args)

    monkeypatch.setattr(operations, "write_file", failing)
    out = tmp_path / "cells"
    with pytest.raises(OSError, match="disk full"):
        split(small(), out)
    assert len(calls) == 3
    assert not out.exists()


def test_split_refuses_a_library_without_cells(tmp_path):
    with pytest.raises(OperationError, match="no cell to split"):
        split(operations.header_of(small()), tmp_path / "cells")
    assert not (tmp_path / "cells").exists()


@pytest.mark.parametrize("name, message", [("inv", "given twice"), ("a/b", "cannot name a file"),
                                           ("", "cannot name a file"), ("x.y", "cannot name a file")])
def test_split_refuses_cell_names_that_cannot_be_files(tmp_path, name, message):
    library = small()
    library.group("cell", "nand2").names = [name]
    with pytest.raises(OperationError, match=message):
        split(library, tmp_path / "cells")
    assert not (tmp_path / "cells").exists()


# SCALE

def test_scale_by_a_number_changes_only_values_of_the_kind():
    library = small()
    before = small()
    places = scale(library, "delay", 2.0)
    assert len(places) == 7
    assert places[0].startswith("cell(inv)/pin(Y)/timing[1]/cell_fall")

    for (group, scaled), (_, original) in zip(
            [table(library, "nand2", "Y", "timing", 1, kind) for kind in ("cell_fall", "cell_rise")],
            [table(before, "nand2", "Y", "timing", 1, kind) for kind in ("cell_fall", "cell_rise")]):
        np.testing.assert_array_equal(scaled.values, as_written(original.values * 2.0))
        assert group.names == ["del_2_3"]
        assert group.attribute("index_1").values == ['"1.0e-2, 0.5"']
        assert group.attribute("index_2").values == ['"0.001, 0.01, 0.1"']
        assert len(group.attribute("values").values) == 2

    for kind in ("rise_transition", "fall_transition"):
        np.testing.assert_array_equal(table(library, "inv", "Y", "timing", 1, kind)[1].values,
                                      table(before, "inv", "Y", "timing", 1, kind)[1].values)


def test_scale_by_a_factor_table_checks_every_point_and_keeps_a_template_index():
    library = small()
    before = small()
    factor = read_factor_table(CASES / "factor_del.lib")
    assert len(set(factor.values.reshape(-1))) == 6 and factor.values.min() < 0
    places = scale(library, "delay", factor, cell="inv")
    assert len(places) == 2

    for kind in ("cell_fall", "cell_rise"):
        group, scaled = table(library, "inv", "Y", "timing", 1, kind)
        _, original = table(before, "inv", "Y", "timing", 1, kind)
        for i in range(2):
            for j in range(3):
                assert scaled.values[i, j] == as_written(original.values[i, j] * factor.values[i, j])
    rise, _ = table(library, "inv", "Y", "timing", 1, "cell_rise")
    assert rise.attribute("index_1") is None and rise.attribute("index_2") is None
    assert table(library, "inv", "Y", "timing", 1, "cell_fall")[1].values[1, 1] == pytest.approx(-0.055)


def test_scale_selects_pin_and_related_pin():
    library = small()
    before = small()
    places = scale(library, "delay", 3.0, cell="nand2", pin="Y", related_pin="B")
    assert places == ["cell(nand2)/pin(Y)/timing[2]/cell_fall (line 129)",
                      "cell(nand2)/pin(Y)/timing[2]/cell_rise (line 135)"]
    np.testing.assert_array_equal(table(library, "nand2", "Y", "timing", 1, "cell_rise")[1].values,
                                  table(before, "nand2", "Y", "timing", 1, "cell_rise")[1].values)
    np.testing.assert_array_equal(table(library, "nand2", "Y", "timing", 2, "cell_rise")[1].values,
                                  as_written(table(before, "nand2", "Y", "timing", 2, "cell_rise")[1].values * 3.0))


def test_scale_narrows_to_one_table_type_timing_type_and_when():
    library = small()
    before = small()
    places = scale(library, "delay", 2.0, cell="nand2", related_pin="B", table="cell_rise")
    assert places == ["cell(nand2)/pin(Y)/timing[2]/cell_rise (line 135)"]
    np.testing.assert_array_equal(table(library, "nand2", "Y", "timing", 2, "cell_fall")[1].values,
                                  table(before, "nand2", "Y", "timing", 2, "cell_fall")[1].values)
    assert len(scale(small(), "delay", 2.0, cell="inv", timing_type="combinational", when="")) == 2
    with pytest.raises(OperationError, match="no delay table .* in cell inv, timing_type rising_edge"):
        scale(small(), "delay", 2.0, cell="inv", timing_type="rising_edge")
    with pytest.raises(OperationError, match="no delay table .* in cell inv, when 'A'"):
        scale(small(), "delay", 2.0, cell="inv", when="A")
    with pytest.raises(OperationError, match="table 'rise_transition' is not of kind delay"):
        scale(small(), "delay", 2.0, table="rise_transition")


def test_scale_of_constraints_and_power_with_a_negative_number():
    library = small()
    assert len(scale(library, "constraint", -1.5, cell="dfxtp")) == 4
    assert table(library, "dfxtp", "D", "timing", 1, "rise_constraint")[1].values[1, 1] == pytest.approx(0.03)
    assert len(scale(library, "power", 0.5, cell="inv")) == 4
    assert table(library, "inv", "Y", "internal_power", 1, "rise_power")[1].values == 0.0


def test_scale_refuses_a_factor_table_off_the_grid_and_changes_nothing():
    library = small()
    before = snapshot(library)
    factor = read_factor_table(CASES / "factor_off_grid.lib")
    with pytest.raises(OperationError, match=r"index_2 point 2 is 0.0100000001 in the factor table and 0.01"):
        scale(library, "delay", factor, cell="inv")
    assert snapshot(library) == before


def test_scale_refuses_a_mismatch_after_tables_that_matched_and_changes_nothing():
    library = small()
    before = snapshot(library)
    with pytest.raises(OperationError, match=r"cell\(dfxtp\)/pin\(Q\)/timing\[1\]/cell_rise .*index_2 point 3"):
        scale(library, "delay", read_factor_table(CASES / "factor_del.lib"))
    assert snapshot(library) == before


def test_scale_refuses_a_factor_table_of_another_shape():
    with pytest.raises(OperationError, match=r"shape \(2, 3\) is not the table's \(\)"):
        scale(small(), "power", read_factor_table(CASES / "factor_del.lib"), cell="inv", pin="Y")


@pytest.mark.parametrize("factor", [math.nan, math.inf, -math.inf])
def test_scale_refuses_a_factor_that_is_not_finite(factor):
    with pytest.raises(OperationError, match="not finite"):
        scale(small(), "delay", factor)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_scale_refuses_a_factor_table_with_an_entry_that_is_not_finite(value):
    factor = read_factor_table(CASES / "factor_del.lib")
    factor.values[1, 2] = value
    library = small()
    before = snapshot(library)
    with pytest.raises(OperationError, match="values holds a value that is not finite"):
        scale(library, "delay", factor, cell="inv")
    assert snapshot(library) == before


def test_factor_table_constructor_refuses_nan():
    with pytest.raises(ValueError, match="not finite"):
        Table("factor", None, *GRID, [[1, 1, 1], [1, math.nan, 1]])


def test_scale_refuses_a_product_that_overflows():
    library = small()
    scale(library, "delay", 1e308, cell="inv")
    with pytest.raises(OperationError, match="scaled value is not finite"):
        scale(library, "delay", 10.0, cell="inv")


@pytest.mark.parametrize("arguments, message", [
    (dict(kind="delays"), "unknown kind 'delays'"),
    (dict(kind="constraint", cell="inv"), r"no constraint table \(rise_constraint or fall_constraint\) in cell inv"),
    (dict(kind="delay", cell="nand2", pin="A"), "no delay table .* in cell nand2, pin A"),
    (dict(kind="delay", cell="nand2", related_pin="C"), "in cell nand2, related_pin C"),
    (dict(kind="delay", cell="nokit_cell"), "has no cell nokit_cell"),
])
def test_scale_refuses_an_empty_selection(arguments, message):
    kind = arguments.pop("kind")
    with pytest.raises(OperationError, match=message):
        scale(small(), kind, 1.1, **arguments)


@pytest.mark.parametrize("factor", [True, "1.1", None])
def test_scale_refuses_a_factor_that_is_not_a_number(factor):
    with pytest.raises(OperationError, match="a factor is a number or a Table"):
        scale(small(), "delay", factor)


@pytest.mark.parametrize("name, error, message", [
    ("factor_two_tables.lib", OperationError, "exactly one table group"),
    ("factor_short.lib", OperationError, "5 values for a grid of"),
    ("factor_garbled.lib", LibertyError, "bad number in values"),
    ("missing.lib", FileNotFoundError, "missing.lib"),
])
def test_factor_file_that_is_garbled_or_missing_fails(name, error, message):
    with pytest.raises(error, match=message):
        read_factor_table(CASES / name)


# EDIT

def test_edit_sets_an_existing_attribute():
    library = small()
    edit(library, "cell(nand2)/pin(Y)/timing[2]/timing_sense", "positive_unate")
    second = library.group("cell", "nand2").group("pin", "Y").groups("timing")[1]
    assert second.value("timing_sense") == "positive_unate"
    edit(library, "cell(inv)/area", 4.5)
    assert library.group("cell", "inv").value("area") == "4.5"
    edit(library, "cell(dfxtp)/ff(IQ_N)/next_state", '"!D"')
    assert library.group("cell", "dfxtp").groups("ff")[0].attribute("next_state").values == '"!D"'
    edit(library, "nom_temperature", "27.0")
    assert library.value("nom_temperature") == "27.0"


def test_edit_adds_an_attribute_and_sets_a_complex_one(tmp_path):
    library = small()
    edit(library, 'cell(inv)/pin("A")/max_transition', "1.5")
    edit(library, "capacitive_load_unit", ["1.0", '"ff"'])
    path = operations.write_file(library, tmp_path / "edited.lib")
    again = parse_file(path)
    assert again.group("cell", "inv").group("pin", "A").value("max_transition") == "1.5"
    assert again.attribute("capacitive_load_unit").values == ["1.0", '"ff"']


def test_edit_removes_an_attribute():
    library = small()
    assert edit(library, "cell(inv)/pin(Y)/timing/timing_type", remove=True) == 1
    assert library.group("cell", "inv").group("pin", "Y").groups("timing")[0].attribute("timing_type") is None


@pytest.mark.parametrize("path, message", [
    ("cell(nor2)/area", r"^cell\(nor2\): .* has no cell group named \"nor2\""),
    ("cell(inv)/pin(Z)/direction", r"^cell\(inv\)/pin\(Z\): .* has no pin group named \"Z\""),
    ("cell(inv)/pin(A)/timing/timing_sense", r"^cell\(inv\)/pin\(A\)/timing: .* has no timing group"),
    ("cell/area", r"^cell: .* holds 3 such cell groups"),
    ("cell(nand2)/pin(Y)/timing/timing_sense", r"^cell\(nand2\)/pin\(Y\)/timing: .* holds 2 such timing"),
    ("cell(nand2)/pin(Y)/timing[3]/timing_sense", r"^cell\(nand2\)/pin\(Y\)/timing\[3\]: .* holds 2 timing"),
    ("cell(nand2)/pin(Y)/timing[0]/timing_sense", r"^cell\(nand2\)/pin\(Y\)/timing\[0\]: groups are counted from 1"),
    ("cell(nand2)/pin(Y)/timing()/timing_sense", r"^cell\(nand2\)/pin\(Y\)/timing\(\): an unnamed group"),
    ("cell(nand2/area", r"^cell\(nand2: 'cell\(nand2' is not a step"),
    ("cell(inv)//area", "an empty step"),
    ("cell(inv)/", "an empty step"),
    ("cell(inv)/pin(A)", r"the last step 'pin\(A\)' is not an attribute name"),
    ("define", "the last step 'define' is not an attribute name"),
    ("", "non-empty string"),
])
def test_edit_refuses_a_path_that_names_nothing(path, message):
    library = small()
    before = snapshot(library)
    with pytest.raises(OperationError, match=message):
        edit(library, path, "1.0")
    assert snapshot(library) == before


def test_edit_refuses_to_remove_a_missing_attribute():
    with pytest.raises(OperationError, match=r"cell\(inv\)/pin\(A\)/max_transition: .* no attribute max_transition"):
        edit(small(), "cell(inv)/pin(A)/max_transition", remove=True)


@pytest.mark.parametrize("path, value, message", [
    ("cell(inv)/area", "1.2.3", "bad number"),
    ("cell(inv)/area", '"open', "neither a quoted string nor a bare word"),
    ("cell(inv)/area", "1; b : 2", "neither a quoted string nor a bare word"),
    ("cell(inv)/area", "", "neither a quoted string nor a bare word"),
    ("cell(inv)/area", math.nan, "must be finite"),
    ("cell(inv)/area", True, "cannot be a bool"),
    ("cell(inv)/area", ["1.0"], "area is a simple attribute and the value given is complex"),
    ("capacitive_load_unit", "1.0", "is a complex attribute and the value given is simple"),
    ("capacitive_load_unit", [], "needs at least one value"),
])
def test_edit_refuses_a_garbled_value(path, value, message):
    library = small()
    before = snapshot(library)
    with pytest.raises(OperationError, match=message):
        edit(library, path, value)
    assert snapshot(library) == before


def test_edit_needs_exactly_one_of_value_and_remove():
    with pytest.raises(OperationError, match="not both"):
        edit(small(), "cell(inv)/area", "1.0", remove=True)
    with pytest.raises(OperationError, match="give a value, or remove"):
        edit(small(), "cell(inv)/area")


# COMMAND LINE

def test_cli_subset(tmp_path, capsys):
    out = tmp_path / "two.lib"
    assert main(["subset", str(CASES / "small.lib"), str(out), "--cells", "dfxtp,inv"]) == 0
    assert cell_names(parse_file(out)) == ["inv", "dfxtp"]
    assert main(["subset", str(CASES / "small.lib"), str(tmp_path / "none.lib"), "--cells", "nor2"]) == 1
    assert "has no cell nor2" in capsys.readouterr().err
    assert not (tmp_path / "none.lib").exists()


def test_cli_subset_refuses_to_overwrite_its_input(tmp_path):
    source = tmp_path / "small.lib"
    source.write_bytes((CASES / "small.lib").read_bytes())
    assert main(["subset", str(source), str(source), "--cells", "inv"]) == 1
    assert source.read_bytes() == (CASES / "small.lib").read_bytes()


def test_cli_split(tmp_path):
    assert main(["split", str(CASES / "small.lib"), str(tmp_path / "cells")]) == 0
    assert sorted(os.listdir(tmp_path / "cells")) == sorted(["inv.lib", "nand2.lib", "dfxtp.lib", HEADER_FILE])
    assert main(["split", str(CASES / "small.lib"), str(tmp_path / "cells")]) == 1
    assert len(os.listdir(tmp_path / "cells")) == 4


def test_cli_merge(tmp_path):
    split(small(), tmp_path / "cells")
    parts = [str(tmp_path / "cells" / f"{name}.lib") for name in ("inv", "dfxtp")]
    assert main(["merge", str(tmp_path / "joined.lib")] + parts) == 0
    assert cell_names(parse_file(tmp_path / "joined.lib")) == ["inv", "dfxtp"]
    assert main(["merge", parts[0]] + parts) == 1
    assert cell_names(parse_file(parts[0])) == ["inv"]


def test_cli_scale(tmp_path):
    out = tmp_path / "scaled.lib"
    assert main(["scale", str(CASES / "small.lib"), str(out), "--kind", "delay",
                 "--factor-table", str(CASES / "factor_del.lib"), "--cell", "nand2", "--related-pin", "B"]) == 0
    _, scaled = table(parse_file(out), "nand2", "Y", "timing", 2, "cell_fall")
    assert scaled.values[1, 1] == pytest.approx(0.135 * -0.5)
    assert main(["scale", str(CASES / "small.lib"), str(out), "--kind", "slew", "--factor", "1.1"]) == 0
    assert main(["scale", str(CASES / "small.lib"), str(tmp_path / "nan.lib"), "--kind", "delay",
                 "--factor", "nan"]) == 1
    assert not (tmp_path / "nan.lib").exists()


def test_cli_edit(tmp_path):
    out = tmp_path / "edited.lib"
    assert main(["edit", str(CASES / "small.lib"), str(out),
                 "--set", "cell(inv)/pin(Y)/timing[1]/timing_sense=positive_unate",
                 "--set", 'capacitive_load_unit=(1.0, "ff")',
                 "--remove", "cell(inv)/area",
                 "--set", "cell(inv)/area=4.0"]) == 0
    library = parse_file(out)
    assert library.group("cell", "inv").group("pin", "Y").groups("timing")[0].value("timing_sense") == "positive_unate"
    assert library.attribute("capacitive_load_unit").values == ["1.0", '"ff"']
    assert library.group("cell", "inv").value("area") == "4.0"

    assert main(["edit", str(CASES / "small.lib"), str(tmp_path / "bad.lib"),
                 "--set", "cell(inv)/area=5.0", "--remove", "cell(inv)/pin(Z)/direction"]) == 1
    assert not (tmp_path / "bad.lib").exists()
    assert main(["edit", str(CASES / "small.lib"), str(tmp_path / "bad.lib")]) == 1
    assert not (tmp_path / "bad.lib").exists()


def test_cli_edit_refuses_a_garbled_set(tmp_path):
    out = tmp_path / "out.lib"
    with pytest.raises(SystemExit):
        main(["edit", str(CASES / "small.lib"), str(out), "--set", "cell(inv)/area"])
    with pytest.raises(SystemExit):
        main(["edit", str(CASES / "small.lib"), str(out), "--set", "capacitive_load_unit=(1.0, "])
    assert not out.exists()


# SHIFTS

INV_RISE = "cell(inv)/pin(Y)/timing(related_pin A, timing_type combinational)/cell_rise"

def shifted(changes):
    """small.lib with the inv cell_rise table changed by {(i, j): change}."""
    library = small()
    group, values = table(library, "inv", "Y", "timing", 1, "cell_rise")
    new = values.values.copy()
    for at, change in changes.items():
        new[at] += change
    rows = Table(values.kind, values.template, values.index_1, values.index_2, new).to_group()
    group.attribute("values").values = rows.attribute("values").values
    return library


def test_shifts_of_equal_libraries_are_zero():
    rows = operations.table_shifts(small(), small())
    assert len(rows) == 13     # 7 delay, 2 slew and 4 constraint tables
    assert all(row[1] == 0 for row in rows)


@pytest.mark.parametrize("changes, expected", [({(0, 1): 0.003, (1, 2): -0.005}, (-0.005, 0.5, 0.1)),
                                               ({(0, 1): -0.005, (1, 2): 0.003}, (-0.005, 0.01, 0.01)),
                                               ({(0, 1): 0.005, (1, 2): -0.003}, (0.005, 0.01, 0.01))])
def test_shift_is_the_largest_change_in_size_with_its_place(changes, expected):
    rows = {row[0]: row for row in operations.table_shifts(small(), shifted(changes), kinds=("delay",))}
    place, change, slew, load, before, after = rows[INV_RISE]
    assert (change, slew, load) == pytest.approx(expected)
    assert after - before == pytest.approx(change)
    assert all(row[1] == 0 for key, row in rows.items() if key != place)


def test_shifts_pair_arcs_by_related_pin_not_by_position():
    library = small()
    pin = library.group("cell", "nand2").group("pin", "Y")
    timings = [child for child in pin.children if getattr(child, "type", None) == "timing"]
    first, second = (pin.children.index(group) for group in timings)
    pin.children[first], pin.children[second] = timings[1], timings[0]
    assert all(row[1] == 0 for row in operations.table_shifts(small(), library))


def test_shifts_refuse_an_arc_given_twice():
    library = small()
    timing = library.group("cell", "nand2").group("pin", "Y").groups("timing")[1]
    timing.attribute("related_pin").values = '"A"'
    with pytest.raises(OperationError, match="related_pin A, timing_type combinational\\)/cell_fall is given twice"):
        operations.table_shifts(library, small(), kinds=("delay",))


def test_shifts_refuse_a_table_in_one_library_only():
    library = small()
    timing = library.group("cell", "inv").group("pin", "Y").groups("timing")[0]
    timing.children = [child for child in timing.children if getattr(child, "type", None) != "cell_rise"]
    with pytest.raises(OperationError, match=re.escape(f"{INV_RISE} is only in the library before")):
        operations.table_shifts(small(), library, kinds=("delay",))
    with pytest.raises(OperationError, match="only in the library after"):
        operations.table_shifts(library, small(), kinds=("delay",))


def test_shifts_refuse_other_grids_and_unknown_kinds():
    library = small()
    group, _ = table(library, "nand2", "Y", "timing", 1, "cell_rise")
    group.attribute("index_1").values = ['"1.0e-2, 0.6"']
    with pytest.raises(OperationError, match="index_1 differs"):
        operations.table_shifts(small(), library, kinds=("delay",))
    with pytest.raises(OperationError, match="unknown kind 'delays'"):
        operations.table_shifts(small(), small(), kinds=("delays",))


def test_shifts_refuse_a_garbled_table():
    library = small()
    group, _ = table(library, "inv", "Y", "timing", 1, "cell_rise")
    group.attribute("values").values = ['"0.1, nan, 0.3"', '"0.4, 0.5, 0.6"']
    with pytest.raises(OperationError, match="cell_rise"):
        operations.table_shifts(small(), library, kinds=("delay",))


def test_cli_shifts(tmp_path, capsys):
    from hidrift.liberty.writer import write_file

    after = tmp_path / "after.lib"
    write_file(shifted({(1, 0): 0.004}), after)
    report = tmp_path / "shifts.csv"
    assert main(["shifts", str(CASES / "small.lib"), str(after), "--kinds", "delay", "--report", str(report)]) == 0
    printed = capsys.readouterr().out
    assert f"{INV_RISE}: +0.004 at (0.5, 0.001)" in printed
    assert printed.rstrip().endswith("7 tables, 1 changed")
    lines = report.read_text().splitlines()
    assert lines[0] == "table,change,index_1,index_2,before,after" and len(lines) == 8
    assert main(["shifts", str(CASES / "small.lib"), str(tmp_path / "none.lib")]) == 1
