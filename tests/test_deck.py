import dataclasses
import re

import pytest

from hidrift.characterize.corner import parse_corner
from hidrift.characterize.session import (Progress, SessionError, SessionPlan, Variant, CellPlan, source_seconds,
                                          render_bench, render_session)
from tests.conftest import case_inverter_session, deck_models


def test_bench_for_tt_025C_1v80_sets_temp_25(tmp_path):
    session = case_inverter_session(tmp_path, "tt_025C_1v80")
    text = render_bench(session.cells[0], session, "cell.sp")
    assert text.splitlines()[0].startswith("* hidrift bench sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
    assert re.search(r"^\.temp 25$", text, re.MULTILINE)
    assert '.include "' in text and text.rstrip().endswith(".end")


def test_session_bench_loads_the_section_by_lib_and_the_grid_study_bench_includes_its_flat_copy(case_models, tmp_path):
    session = dataclasses.replace(case_inverter_session(tmp_path / "deck"), models=case_models, by_lib=True)
    lines = render_bench(session.cells[0], session, "cell.sp").splitlines()
    assert f'.lib "{case_models.entry}" tt' in lines and not case_models.flat.exists()

    study = dataclasses.replace(session, by_lib=False)
    lines = render_bench(study.cells[0], study, "cell.sp").splitlines()
    assert f'.include "{case_models.flat.resolve()}"' in lines and not any(line.startswith(".lib") for line in lines)


def test_bench_temperature_follows_the_corner(tmp_path):
    session = case_inverter_session(tmp_path, "ss_n40C_1v60")
    assert re.search(r"^\.temp -40$", render_bench(session.cells[0], session, "cell.sp"), re.MULTILINE)


def test_bench_drives_every_supply_and_input(tmp_path):
    session = case_inverter_session(tmp_path)
    text = render_bench(session.cells[0], session, "cell.sp")
    for line in ("vkapwr kapwr 0 1.8", "vvpwr vpwr 0 1.8", "vvgnd vgnd 0 0", "vvnb vnb 0 0", "vvpb vpb 0 1.8"):
        assert line in text
    assert "xdut a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2" in text
    assert "compose mode_c0a0_a values 2" in text


def test_session_sources_each_bench_and_removes_it(tmp_path):
    text = render_session(case_inverter_session(tmp_path))
    assert text.splitlines()[0] == "* hidrift characterisation session tt_025C_1v80"
    assert re.search(r"^\.temp 25$", text, re.MULTILINE)
    assert "set num_threads=1" in text
    source = text.index("source bench_{$cell}.sp")
    assert source < text.index("remcirc")
    # sourcepath is saved before the loop and set back before every source, so it cannot grow from cell to cell
    saved = text.index("set start_sourcepath = ( $sourcepath )")
    restored = text.index("set sourcepath = ( $start_sourcepath )")
    assert saved < text.index("foreach cell") < restored < source
    assert text.count("source bench_") == 1 and text.count("set sourcepath") == 1
    assert "foreach cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2" in text
    assert "foreach slew $&arc_slews" in text and "foreach load $&arc_loads" in text
    assert "alter cload = $&cval" in text and "alter @v{$pin}[pwl]" in text
    assert "${" not in text


def test_source_times_come_from_the_source_marks():
    marks = [("source-start", "a", 1.0), ("source-done", "a", 7.5), ("source-start", "b", 20.0),
             ("source-done", "b", 26.0), ("session-done", None, 90.0)]
    assert source_seconds(marks) == {"a": 6.5, "b": 6.0}
    with pytest.raises(SessionError, match="without a start"):
        source_seconds([("source-done", "a", 7.5)])
    with pytest.raises(SessionError, match="no end mark"):
        source_seconds([("source-start", "a", 1.0), ("session-done", None, 9.0)])


def _progress_session(models):
    variant = Variant("c0a0", "inv", "A", "Y", "negative_unate", None, {}, (0.1, 0.2), (0.001, 0.002),
                      ((0.15, 0.0015),))
    return SessionPlan(parse_corner("tt_025C_1v80"), None, [CellPlan(None, "inv", "", variants=[variant])], models)


def test_progress_reports_each_share_of_the_points_once(case_models):
    reports = []
    progress = Progress(_progress_session(case_models), reports.append, step_pct=20)
    assert progress.total == 5
    progress.line("MARK source-start inv")
    for slew, load in ((0.1, 0.001), (0.1, 0.002), (0.2, 0.001)):
        for quantity in ("fall_from_rise", "rise_from_fall"):
            progress.line(f"RESULT inv c0a0 grid {slew} {load} {quantity} 1e-11")
    progress.line("No. of Data Rows : 2047")
    assert reports == ["1 of 5 points (20%), cell inv", "2 of 5 points (40%), cell inv",
                       "3 of 5 points (60%), cell inv"]
    progress.line("RESULT inv c0a0 grid 0.2 0.002 fall_from_rise 1e-11")
    progress.line("RESULT inv c0a0 check 0.15 0.0015 fall_from_rise 1e-11")
    assert reports[-2:] == ["4 of 5 points (80%), cell inv", "5 of 5 points (100%), cell inv"]


# LATCH

def latch_session(folder):
    from hidrift.characterize.cells import load_cells
    from hidrift.characterize.constraints import constraint_checks
    from hidrift.characterize.session import make_variants
    from tests.conftest import ROOT, small_header

    name = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[name]
    grids = {("D", "Q"): ((0.01, 0.5), (0.0005, 0.01)), ("SLEEP_B", "Q"): ((0.01, 0.5), (0.0005, 0.01))}
    checks = {key: [(0.1, 0.001)] for key in grids}
    header = small_header()
    plan = CellPlan(cell, "latch", "* netlist\n")
    plan.variants = make_variants(cell, grids, checks, "c0a")
    kit = {("SLEEP_B", "D", "setup_falling"): ((0.01, 1.5), (0.01, 1.5)),
           ("SLEEP_B", "D", "hold_falling"): ((0.01, 1.5), (0.01, 1.5)),
           ("SLEEP_B", "SLEEP_B", "min_pulse_width"): ((0.01, 1.5), ())}
    plan.constraints = constraint_checks(cell, kit, header, "c0k")
    return SessionPlan(parse_corner("tt_025C_1v80"), header, [plan], deck_models("tt_025C_1v80", folder))


def test_latch_enable_arc_drives_the_data_pin_with_its_own_waveform(tmp_path):
    session = latch_session(tmp_path)
    plan = session.cells[0]
    kinds = [(v.related_pin, v.kind) for v in plan.variants]
    assert kinds == [("D", "combinational"), ("SLEEP_B", "rising_edge")]
    bench = render_bench(plan, session, "latch.subckt.sp")
    assert "compose kind_c0a1 values 1" in bench
    assert "compose mode_c0a1_d values 3" in bench
    assert "compose mode_c0a1_sleep_b values 2" in bench
    assert "compose mode_c0a0_sleep_b values 1" in bench


def test_latch_bench_declares_six_constraint_searches(tmp_path):
    session = latch_session(tmp_path)
    bench = render_bench(session.cells[0], session, "latch.subckt.sp")
    assert "set constraints = ( c0k0 c0k1 c0k2 c0k3 c0k4 c0k5 )" in bench
    assert "set constraint_clock = sleep_b" in bench
    assert "set constraint_data = d" in bench
    assert "compose ckind_c0k4 values 2" in bench
    assert "compose cedge_c0k1 values 0" in bench


def test_session_deck_holds_the_enable_point_and_the_constraint_search(tmp_path):
    text = render_session(latch_session(tmp_path))
    assert "if arc_kind eq 1" in text
    assert "echo CSTEP $cell $check $index" in text
    assert "${" not in text


def test_cells_without_constraints_declare_an_empty_list(tmp_path):
    session = case_inverter_session(tmp_path)
    bench = render_bench(session.cells[0], session, "inverter.subckt.sp")
    assert "set constraints = (  )" in bench


def test_negative_search_ends_are_declared_in_parentheses(tmp_path):
    bench = render_bench(latch_session(tmp_path).cells[0], latch_session(tmp_path), "latch.subckt.sp")
    line = next(text for text in bench.splitlines() if text.startswith("compose clow_c0k0 "))
    assert line.split("values ")[1].split()[0] == "(-1.16667e-10)"
