import os
import re
from pathlib import Path

import pytest

from hidrift.liberty import Attribute, Comment, Group, compare_trees, parse_file, parse_text, write_file, write_text
from hidrift.liberty.writer import write_csv

CASES = Path(__file__).parent / "cases" / "liberty"
TT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def small():
    return parse_file(CASES / "small.lib")


# ROUND TRIP

def test_small_library_round_trip():
    library = small()
    text = write_text(library)
    assert compare_trees(library, parse_text(text)) == []
    assert write_text(parse_text(text)) == text


def test_writer_layout():
    text = write_text(small())
    lines = text.splitlines()
    assert lines[1] == 'library ("cases_small") {'
    assert "    delay_model : table_lookup;" in lines
    assert "    define(clk_width,library,string);" in lines
    assert '        latch ("IQ", "IQ_N") {' in lines
    assert "            timing () {" in lines
    start = lines.index('                    values(" 0.0412000000, 0.0651000000, 0.3120000000", \\')
    assert lines[start + 1] == '                        "0.0595000000, 0.0867000000, 0.3348000000", \\'
    assert lines[start + 2] == '                        "0.1702000000, 0.2213000000, 0.4790000000");'
    assert lines[-1] == "}"


@pytest.mark.parametrize("width, lines", [(120, 1), (121, 2)])
def test_long_complex_attribute_is_split(width, lines):
    first = '"' + "a" * 50 + '"'
    second = '"' + "b" * (width - len("    pair(") - len(first) - len(", ") - len(");") - 2) + '"'
    library = Group("library", ["x"], [Attribute("pair", [first, second], complex=True)])
    text = write_text(library)
    assert text.count("\n") == 2 + lines
    assert max(len(line) for line in text.splitlines()) <= 120
    assert compare_trees(library, parse_text(text)) == []


def test_write_file_round_trip(tmp_path):
    library = small()
    path = write_file(library, tmp_path / "small.lib", header_comment="Written by the round-trip test\nsecond line")
    assert path == tmp_path / "small.lib"
    assert os.listdir(tmp_path) == ["small.lib"]
    assert path.read_text().startswith("/*\n * Written by the round-trip test\n * second line\n */\n")
    again = parse_file(path)
    assert [comment.text for comment in again.preamble][0].startswith("/*\n * Written")
    again.preamble = library.preamble
    assert compare_trees(library, again) == []


@pytest.mark.parametrize("spoil, message", [
    (lambda cell: cell.children.append(Attribute("area", None)), "area holds None"),
    (lambda cell: cell.children.append(Attribute("bad name", "1")), "is not a Liberty name"),
    (lambda cell: setattr(cell.attribute("function"), "complex", True), "not a list"),
    (lambda cell: cell.children.append(Comment("no delimiters")), "is not a /* */ or // comment"),
    (lambda cell: cell.children.append(Group("pin", ['A"B'])), "cannot be quoted"),
    (lambda cell: cell.children.append(None), "is not a Liberty node"),
])
def test_unwritable_tree_leaves_nothing(tmp_path, spoil, message):
    library = small()
    pin = library.group("cell", "cases_latch_1").group("pin", "Q")
    spoil(pin)
    path = tmp_path / "out.lib"

    with pytest.raises(ValueError, match=re.escape(message)) as caught:
        write_file(library, path)
    assert 'cell("cases_latch_1")/pin("Q")' in str(caught.value)
    assert os.listdir(tmp_path) == []

    path.write_text("previous\n")
    with pytest.raises(ValueError):
        write_file(library, path)
    assert path.read_text() == "previous\n"
    assert os.listdir(tmp_path) == ["out.lib"]


def test_write_refuses_a_header_that_closes_the_comment(tmp_path):
    with pytest.raises(ValueError, match="cannot hold"):
        write_file(small(), tmp_path / "out.lib", header_comment="a */ b")
    assert os.listdir(tmp_path) == []


# COMPARISON

def test_compare_reports_a_changed_number():
    a, b = small(), small()
    values = b.group("cell", "cases_latch_1").group("pin", "Q").groups("timing")[0].group("cell_rise", "del_1_3_3")
    values.attribute("values").values[2] = '"0.1702000000, 0.2213000001, 0.4790000000"'
    assert compare_trees(a, b) == [
        'library("cases_small")/cell("cases_latch_1")/pin("Q")/timing()/cell_rise("del_1_3_3")/values[3]: '
        "number 2: 0.2213 in a, 0.2213000001 in b"]
    assert len(compare_trees(b, a)) == 1


def test_compare_takes_numbers_as_floats():
    a, b = small(), small()
    b.attribute("nom_voltage").values = "1.80"
    b.attribute("voltage_map").values = ['"VGND"', "0.0"]
    b.group("lu_table_template", "del_1_3_3").attribute("index_1").values = ['"1.0,2, 3e0"']
    assert compare_trees(a, b) == []


def test_compare_reports_a_changed_string():
    a, b = small(), small()
    b.group("cell", "cases_latch_1").group("pin", "D").set("direction", "output")
    assert compare_trees(a, b) == [
        'library("cases_small")/cell("cases_latch_1")/pin("D")/direction: "input" in a, "output" in b']
    b = small()
    b.attribute("delay_model").values = '"table_lookup"'
    assert compare_trees(a, b) == ['library("cases_small")/delay_model: table_lookup in a, "table_lookup" in b']


def test_compare_reports_a_reordered_child():
    a, b = small(), small()
    cell = b.group("cell", "cases_latch_1")
    cell.children[2], cell.children[3] = cell.children[3], cell.children[2]
    expected = [
        'library("cases_small")/cell("cases_latch_1"): child 3 is pin("D") in a, pin("Q") in b',
        'library("cases_small")/cell("cases_latch_1"): child 4 is pin("Q") in a, pin("D") in b',
    ]
    assert compare_trees(a, b) == expected
    assert compare_trees(b, a) == [
        'library("cases_small")/cell("cases_latch_1"): child 3 is pin("Q") in a, pin("D") in b',
        'library("cases_small")/cell("cases_latch_1"): child 4 is pin("D") in a, pin("Q") in b',
    ]


def test_compare_reports_missing_children_and_stops_at_limit():
    a, b = small(), small()
    b.remove("nom_voltage")
    found = compare_trees(a, b)
    assert found[0] == 'library("cases_small"): 18 children in a, 17 in b'
    assert len(compare_trees(a, b, limit=2)) == 2
    b = small()
    b.children.append(Comment("/* extra */"))
    assert compare_trees(a, b)[-1] == 'library("cases_small"): child 19 only in b: comment'


# SHIPPED LIBRARY

@pytest.mark.kit
def test_shipped_tt_corner_round_trip(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; the round trip of the shipped tt corner needs the kit"
    shipped = Path(pdk_root) / TT_LIBRARY
    assert shipped.is_file(), f"{shipped} is missing"

    library = parse_file(shipped)
    copy = write_file(library, tmp_path / shipped.name)
    assert compare_trees(library, parse_file(copy)) == []
    assert len(library.groups("cell")) > 400


def test_reports_are_written_as_csv_from_lists_or_dicts(tmp_path):
    write_csv(tmp_path / "deep" / "lists.csv", ["a", "b"], [[1, "x"], [2, "y"]])
    write_csv(tmp_path / "dicts.csv", ["a", "b"], [{"a": 1, "b": "x"}, {"a": 2, "b": "y"}])
    assert (tmp_path / "deep" / "lists.csv").read_bytes() == (tmp_path / "dicts.csv").read_bytes() \
        == b"a,b\r\n1,x\r\n2,y\r\n"
    with pytest.raises(ValueError):
        write_csv(tmp_path / "bad.csv", ["a"], [{"a": 1, "c": 2}])
    assert not (tmp_path / "bad.csv").exists()
