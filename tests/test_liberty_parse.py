from pathlib import Path

import pytest

from hidrift.liberty import Attribute, Comment, Define, Group, LibertyError, parse_file, parse_text

CASES = Path(__file__).parent / "cases" / "liberty"


# FAULTS IN CASE FILES

@pytest.mark.parametrize("name, line, message, text", [
    ("table_bad_digit.lib", 28, "bad number in values", "0.08x1"),
    ("table_missing_quote.lib", 30, "quoted string not closed on its line", '"0.2083'),
    ("table_missing_open_quote.lib", 30, "expected ',' or ')' in values", "0.2083"),
    ("table_cut.lib", 31, "the file ends inside a quoted string", '"0.4676, 0.4717, 0.48'),
    ("brace_extra.lib", 17, "braces do not balance", "}"),
    ("brace_missing.lib", 16, "a '}' is missing before it", 'pin ("Y") {'),
    ("attribute_no_colon.lib", 14, "expected ':' or '(' after direction", "direction input;"),
    ("attribute_bad_number.lib", 15, "bad number in capacitance", "0.00z4"),
])
def test_fault_names_its_line(name, line, message, text):
    path = CASES / name
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    error = caught.value
    assert error.filename == str(path)
    assert error.line == line
    assert message in error.message
    assert error.text.startswith(text)
    assert str(error).startswith(f"{path}:{line}: {error.message}: ")


@pytest.mark.parametrize("text, line, message", [
    ("", 1, "the file is empty"),
    ("  \n\n", 1, "no library group"),
    ('/* only */\n', 1, "no library group"),
    ('library ("x") {\n    a : 1;\n', 1, "not closed before the end of the file"),
    ('library ("x") {\n}\n}\n', 3, "closing brace with no open group"),
    ('a : 1;\nlibrary ("x") {\n}\n', 1, "attribute outside the library group"),
    ('library ("x") {\n}\nlibrary ("y") {\n}\n', 3, "group outside the library group"),
    ('library ("x") {\n    a : 1.5e;\n}\n', 2, "bad number in a"),
    ('library ("x") {\n    a(1, 2.x);\n}\n', 2, "bad number in a"),
    ('library ("x") {\n    index_1(1, 2);\n}\n', 2, "quoted lists of numbers"),
    ('library ("x") {\n    index_1("1,, 2");\n}\n', 2, "empty number in index_1"),
    ('library ("x") {\n    values();\n}\n', 2, "at least one quoted list"),
    ('library ("x") {\n    values("1, 2", \n        "3, 4");\n}\n', 2, "without a continuation backslash"),
    ('library ("x") {\n    a : "open;\n}\n', 2, "quoted string not closed"),
    ('library ("x") {\n    a : 1 2;\n}\n', 2, "expected ';' after the value of a"),
    ('library ("x") {\n    ; \n}\n', 2, "expected an attribute, a group or '}'"),
    ('library ("x") {\n    cell ("a")\n        area : 1;\n    }\n}\n', 2, "expected ';' or '{' after cell(...)"),
    ('library ("x") {\n    a : 1;\n    /* open\n}\n', 3, "comment is not closed"),
])
def test_fault_in_text(text, line, message):
    with pytest.raises(LibertyError) as caught:
        parse_text(text, "case.lib")
    assert caught.value.line == line
    assert message in caught.value.message
    assert caught.value.filename == "case.lib"


def test_bad_bytes_name_their_line(tmp_path):
    path = tmp_path / "latin.lib"
    path.write_bytes(b'library ("x") {\n    a : "\xe9";\n}\n')
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    assert caught.value.line == 2


# WELL-FORMED INPUT

def test_small_library_tree():
    library = parse_file(CASES / "small.lib")
    assert (library.type, library.names, library.line) == ("library", ["cases_small"], 2)
    assert [comment.text for comment in library.preamble] == ["/* Small library for the parser and writer tests */"]

    define = library.children[0]
    assert isinstance(define, Define)
    assert (define.names, define.line) == (["clk_width", "library", "string"], 3)

    assert library.attribute("technology").values == ['"cmos"']
    assert library.value("delay_model") == "table_lookup"
    assert library.value("default_wire_load_mode") == "top"  # no semicolon at the end of its line
    assert library.attribute("slew_upper_threshold_pct_rise").values == "80.00000000"
    assert library.attribute("capacitive_load_unit").values == ["1.0000000000", '"pf"']
    assert [a.values for a in library.attributes("voltage_map")] == [
        ['"VGND"', "0.0000000000"], ['"VPWR"', "1.8000000000"]]
    assert any(isinstance(child, Comment) and child.text == "// Templates" for child in library.children)

    cell = library.group("cell", "cases_latch_1")
    assert cell.group("latch", "IQ").names == ["IQ", "IQ_N"]
    pin = cell.group("pin", "Q")
    assert pin.value("sim_opt") == 'runlvl=5 accurate=1 \\"quoted\\" (nested)'
    timing = pin.groups("timing")[0]
    assert timing.names == []
    assert timing.value("when") == "(GATE&!SLEEP)"

    table = timing.group("cell_rise", "del_1_3_3")
    values = table.attribute("values")
    assert values.complex and values.line == 52
    assert values.values[1] == '"0.0595000000, 0.0867000000, 0.3348000000"'
    assert table.attribute("index_2").line == 51

    vector = timing.groups("output_current_rise")[0].group("vector", "ccs_template")
    assert vector.value("reference_time") == "0.0125000000"
    assert vector.attribute("index_3").values == ['"0.0150000000, 0.0210000000, 0.0330000000"']


def test_statements_in_other_forms():
    text = (
        'library(x){\n'
        '\tcell ( "a" )\n'
        '\t{\n'
        '\t\tarea:2.5 ;   /* trailing */\n'
        '\t\tfanout_length(1,\\\n'
        '\t\t\t2);\n'
        '\t\tnote : "x \\"y\\"" ;\n'
        '\t}\n'
        '} // end\n'
    )
    library = parse_text(text)
    assert library.names == ["x"]
    cell = library.groups("cell")[0]
    assert (cell.names, cell.line) == (["a"], 2)
    assert cell.attribute("area").values == "2.5"
    assert isinstance(cell.children[1], Comment) and cell.children[1].line == 4
    assert cell.attribute("fanout_length").values == ["1", "2"]
    assert cell.value("note") == 'x \\"y\\"'
    assert [comment.text for comment in library.trailer] == ["// end"]


# TREE HELPERS

def test_group_lookup_and_edit():
    library = parse_file(CASES / "small.lib")
    cell = library.group("cell", "cases_latch_1")
    assert [group.type for group in cell.groups()] == ["latch", "pin", "pin"]
    assert [pin.names[0] for pin in cell.groups("pin")] == ["D", "Q"]
    assert cell.attribute("missing") is None

    with pytest.raises(KeyError, match='no pin group named "Z"'):
        cell.group("pin", "Z")
    with pytest.raises(KeyError, match="no attribute leakage"):
        cell.value("leakage")
    with pytest.raises(ValueError, match="complex attribute"):
        library.value("capacitive_load_unit")

    cell.set("area", 14.0)
    assert cell.attribute("area").values == "14.0"
    cell.set("cell_footprint", "latch")
    assert cell.value("cell_footprint") == "latch"
    assert cell.children.index(cell.attribute("cell_footprint")) == 1
    cell.set("dont_use", "true", raw=True)
    assert cell.attribute("dont_use").values == "true"
    cell.set("pair", [1, "b"])
    assert cell.attribute("pair").values == ["1", '"b"'] and cell.attribute("pair").complex

    assert cell.remove("area") == 1
    assert cell.attribute("area") is None
    with pytest.raises(KeyError, match="no attribute area to remove"):
        cell.remove("area")
    with pytest.raises(ValueError, match="2 voltage_map attributes"):
        library.set("voltage_map", ["VPB", 1.8])
    with pytest.raises(ValueError, match="finite"):
        cell.set("area", float("nan"))
    with pytest.raises(TypeError):
        cell.set("area", None)


def test_new_group_is_empty():
    group = Group("cell", ["a"])
    assert group.children == [] and group.groups() == [] and group.attribute("x") is None
    group.children.append(Attribute("area", "1.0"))
    assert group.value("area") == "1.0"
    with pytest.raises(TypeError, match="takes a list"):
        Attribute("pair", "1, 2", complex=True)
