import dataclasses
import math
import re
from pathlib import Path

import pytest

from hidrift.characterize.cells import load_cells
from hidrift.characterize.corner import parse_corner
from hidrift.checks.settled import (SETTLED_LIMIT, Edge, Point, SettledError, check_settled, edges, parse_point,
                                    read_log, settled_deck, settled_delay, settled_passes)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "settled"
LIBRARY = CASES / "small.lib"
ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SLEEP_RISE = Point(ISOBUFSRC, "SLEEP", "X", "cell_rise", 0.122474, 0.00141285)
CORNER = "tt_025C_1v80"
RISE_EDGE = Edge("fall", "rise", 0.0, 1.8, 2.34)

# isobufsrc_4_rise.log: t_input 2.02062e-10 s and t_output 2.89882e-10 s, so 87.82 ps; small.lib holds 85.4 ps


def quiet(_):
    pass


@pytest.fixture
def cells():
    return load_cells(ROOT / "cells" / "lpflow.toml")


def clean_log():
    return (CASES / "isobufsrc_4_rise.log").read_text()


def deck(point, cells, header, sense, models):
    text, edge = settled_deck(point, cells[point.cell], sense, header, parse_corner(CORNER), models, "cell.sp")
    return text, edge


def source_line(text, node):
    return next(line for line in text.splitlines() if line.startswith(f"v_{node} "))


def fake_ngspice(tmp_path, monkeypatch, log):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{log}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/bin')}:{Path('/usr/bin')}")


# LIMIT

@pytest.mark.parametrize("table, direct, passes", [
    (0.10099, 0.1, True), (0.10101, 0.1, False),     # table above the direct run
    (0.09901, 0.1, True), (0.09899, 0.1, False),     # table below it
])
def test_limit_just_inside_and_just_past_one_percent(table, direct, passes):
    assert SETTLED_LIMIT == 0.01
    assert settled_passes(table, direct) is passes


@pytest.mark.parametrize("direct", [math.nan, math.inf, 0.0, -0.0878])
def test_direct_value_not_finite_or_not_positive_fails(direct):
    assert not settled_passes(0.0878, direct)


# POINTS

def test_point_text_is_read():
    assert parse_point(f"{ISOBUFSRC}:SLEEP:X:cell_rise:0.122474:0.00141285") == SLEEP_RISE


@pytest.mark.parametrize("text, message", [
    (f"{ISOBUFSRC}:SLEEP:X:cell_rise:0.122474", "is not CELL:RELATED:PIN:KIND:SLEW:LOAD"),
    (f"{ISOBUFSRC}:SLEEP::cell_rise:0.122474:0.00141285", "is not CELL:RELATED:PIN:KIND:SLEW:LOAD"),
    (f"{ISOBUFSRC}:SLEEP:X:cell_rise:0.12x:0.00141285", "slew '0.12x' is not a positive number"),
    (f"{ISOBUFSRC}:SLEEP:X:cell_rise:0.122474:nan", "load 'nan' is not a positive number"),
    (f"{ISOBUFSRC}:SLEEP:X:cell_rise:0.122474:0", "load '0' is not a positive number"),
    (f"{ISOBUFSRC}:SLEEP:X:rise_transition:0.122474:0.00141285", "kind 'rise_transition' is not one of"),
])
def test_garbled_point_text_fails(text, message):
    with pytest.raises(SettledError, match=re.escape(message)):
        parse_point(text)


def test_kind_that_is_not_a_delay_fails(tmp_path):
    with pytest.raises(SettledError, match="kind 'fall_transition'"):
        check_settled(LIBRARY, CORNER, [(ISOBUFSRC, "SLEEP", "X", "fall_transition", 0.122474, 0.00141285)],
                      tmp_path, quiet)


@pytest.mark.kit
def test_cell_not_in_the_cell_file_fails(tmp_path):
    point = SLEEP_RISE._replace(cell="sky130_fd_sc_hd__lpflow_nocell_1")
    with pytest.raises(SettledError, match="lpflow.toml has no cell sky130_fd_sc_hd__lpflow_nocell_1"):
        check_settled(LIBRARY, CORNER, [point], tmp_path, quiet)


@pytest.mark.kit
def test_table_missing_from_the_library_fails(tmp_path):
    with pytest.raises(SettledError, match="0 cell_fall tables in the library"):
        check_settled(LIBRARY, CORNER, [SLEEP_RISE._replace(kind="cell_fall")], tmp_path, quiet)


@pytest.mark.kit
def test_missing_library_fails_naming_it(tmp_path):
    with pytest.raises(SettledError, match="none.lib: cannot read it"):
        check_settled(tmp_path / "none.lib", CORNER, [SLEEP_RISE], tmp_path, quiet)


def test_wrong_corner_name_fails(tmp_path):
    with pytest.raises(SettledError, match="nokit"):
        check_settled(LIBRARY, "nokit", [SLEEP_RISE], tmp_path, quiet)


def test_point_given_twice_fails(tmp_path):
    with pytest.raises(SettledError, match="given twice"):
        check_settled(LIBRARY, CORNER, [SLEEP_RISE, SLEEP_RISE], tmp_path, quiet)


# EDGES AND DECK

def test_input_edge_follows_the_table_and_the_sense():
    assert edges("cell_rise", "positive_unate", "arc") == ("rise", "rise")
    assert edges("cell_fall", "positive_unate", "arc") == ("fall", "fall")
    assert edges("cell_rise", "negative_unate", "arc") == ("fall", "rise")
    assert edges("cell_fall", "negative_unate", "arc") == ("rise", "fall")
    with pytest.raises(SettledError, match="timing_sense 'non_unate'"):
        edges("cell_rise", "non_unate", "arc")


def test_negative_unate_deck_starts_the_input_high_with_the_side_input_high(cells, header, case_models):
    text, edge = deck(SLEEP_RISE, cells, header, "negative_unate", case_models)
    assert text.startswith("* hidrift settled edge")
    assert source_line(text, "sleep").startswith("v_sleep sleep 0 pwl(0 1.8 0.1n 1.8 ")
    assert source_line(text, "sleep").endswith(" 0)")
    assert source_line(text, "a").startswith("v_a a 0 pwl(0 1.8 ")
    assert "uic" not in text.lower()
    assert "meas tran t_input when v(sleep)=0.9 fall=1" in text
    assert "meas tran t_output when v(x)=0.9 rise=1" in text
    assert "meas tran t_slew_upper when v(x)=1.44 rise=1" in text
    assert "set num_threads=1" in text
    assert (edge.start, edge.final) == (0.0, 1.8)


def test_positive_unate_deck_starts_the_input_low_with_the_side_input_low(cells, header, case_models):
    point = Point(INPUTISO, "A", "X", "cell_rise", 0.122474, 0.00131413)
    text, edge = deck(point, cells, header, "positive_unate", case_models)
    assert source_line(text, "a").startswith("v_a a 0 pwl(0 0 0.1n 0 ")
    assert source_line(text, "a").endswith(" 1.8)")
    assert source_line(text, "sleep").startswith("v_sleep sleep 0 pwl(0 0 ")
    assert "uic" not in text.lower()
    assert "meas tran t_input when v(a)=0.9 rise=1" in text
    assert (edge.input_edge, edge.output_edge) == ("rise", "rise")


def test_ramp_and_time_step(cells, header, case_models):
    text, _ = deck(SLEEP_RISE, cells, header, "negative_unate", case_models)
    # 0.122474 ns over 60% of the swing is 0.2041233 ns rail to rail
    assert "pwl(0 1.8 0.1n 1.8 0.304123333n 0)" in text
    step = re.search(r"^tran (\S+)n (\S+)n 0 (\S+)n$", text, re.MULTILINE)
    assert float(step.group(3)) <= 0.001


def test_sense_that_differs_from_the_cell_file_fails(cells, header, case_models):
    with pytest.raises(SettledError, match="'positive_unate' in the library, 'negative_unate' in"):
        deck(SLEEP_RISE, cells, header, "positive_unate", case_models)


def test_arc_with_two_side_states_fails(cells, header, case_models):
    cell = cells[ISOBUFSRC]
    arcs = tuple(dataclasses.replace(arc, when=None) for arc in cell.arcs)
    cells[ISOBUFSRC] = dataclasses.replace(cell, arcs=arcs)
    with pytest.raises(SettledError, match="a point with 2 side states is not checked yet"):
        deck(SLEEP_RISE, cells, header, "negative_unate", case_models)


# LOG

def test_clean_log_is_read():
    values = read_log(clean_log(), "point")
    assert values["t_input"] == 2.02062e-10 and values["t_output"] == 2.89882e-10
    assert settled_delay(values, RISE_EDGE, "point") == pytest.approx(0.08782)


def test_failed_measurement_fails():
    text = clean_log().replace("SETTLED t_output 2.89882E-10", "SETTLED t_output")
    with pytest.raises(SettledError, match="t_output: no value"):
        read_log(text, "point")


def test_error_line_fails():
    text = clean_log().replace("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows")
    with pytest.raises(SettledError, match=r"point: 1 problems(.|\n)*ngspice: doAnalyses: TRAN:  Timestep too small"):
        read_log(text, "point")


@pytest.mark.parametrize("line", ["SETTLED t_output 2.89882E-10 s", "SETTLED t_delay 8.8E-11",
                                  "SETTLED t_output 2.8x9E-10"])
def test_result_line_that_does_not_parse_fails(line):
    text = clean_log().replace("SETTLED t_output 2.89882E-10", line)
    with pytest.raises(SettledError, match="problems in the run"):
        read_log(text, "point")


def test_missing_result_line_fails():
    text = clean_log().replace("SETTLED v_end 1.8\n", "")
    with pytest.raises(SettledError, match="v_end: no result line"):
        read_log(text, "point")


@pytest.mark.parametrize("name, value, settled", [
    ("v_end", 1.8 - 0.035, True), ("v_end", 1.8 - 0.037, False),
    ("v_start", 0.035, True), ("v_start", 0.037, False),
])
def test_output_level_within_two_percent_of_its_rail(name, value, settled):
    values = dict(read_log(clean_log(), "point"), **{name: value})
    if settled:
        assert settled_delay(values, RISE_EDGE, "point") > 0
    else:
        with pytest.raises(SettledError, match="not settled"):
            settled_delay(values, RISE_EDGE, "point")


def test_falling_output_levels_are_judged_against_their_own_rails():
    values = read_log((CASES / "inputiso1p_1_fall.log").read_text(), "point")
    assert settled_delay(values, Edge("fall", "fall", 1.8, 0.0, 2.34), "point") == pytest.approx(0.185779)
    with pytest.raises(SettledError, match="not settled"):
        settled_delay(values, Edge("rise", "rise", 0.0, 1.8, 2.34), "point")


# RUNS

@pytest.mark.kit
def test_no_ngspice_on_the_path_fails_and_writes_no_report(tmp_path, monkeypatch):
    (tmp_path / "report.csv").write_text("stale")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SettledError, match="ngspice is not on the path"):
        check_settled(LIBRARY, CORNER, [SLEEP_RISE], tmp_path, quiet)
    assert not (tmp_path / "report.csv").exists()
    written = (tmp_path / SLEEP_RISE.folder_name / "settled.sp").read_text()
    assert "uic" not in written.lower()
    assert (tmp_path / SLEEP_RISE.folder_name / f"{ISOBUFSRC}.sp").is_file()


@pytest.mark.kit
def test_table_under_the_run_misses(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CASES / "isobufsrc_4_rise.log")
    lines = []
    assert check_settled(LIBRARY, CORNER, [SLEEP_RISE], tmp_path / "out", lines.append) == 1
    assert lines == [f"{ISOBUFSRC} SLEEP->X cell_rise slew 0.122474 ns load 0.00141285 pF: table 85.400 ps, "
                     f"ngspice 87.820 ps, error -2.756%, MISS"]
    report = (tmp_path / "out" / "report.csv").read_text().splitlines()
    assert report[0] == "cell,arc,kind,slew_ns,load_pf,table_ps,ngspice_ps,error_pct,verdict"
    assert report[1].endswith(",85.400,87.820,-2.756,MISS")


@pytest.mark.kit
def test_table_within_the_limit_passes(tmp_path, monkeypatch):
    library = tmp_path / "close.lib"
    library.write_text(LIBRARY.read_text().replace("0.0854,", "0.0880,"))
    fake_ngspice(tmp_path, monkeypatch, CASES / "isobufsrc_4_rise.log")
    assert check_settled(library, CORNER, [SLEEP_RISE], tmp_path / "out", quiet) == 0
    assert (tmp_path / "out" / "report.csv").read_text().splitlines()[1].endswith(",88.000,87.820,+0.205,PASS")
