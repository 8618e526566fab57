import csv
import dataclasses
import os
import shutil
from pathlib import Path

import pytest

from hidrift.characterize.capacitance import (DECK, Bench, BenchError, BenchResult, CapacitanceError, _line,
                                              bench_result, bound, folder_names, judge, largest, plan_pins,
                                              read_bench_log, render_bench, within_bound, check_capacitance)
from hidrift.characterize.cells import load_cells
from hidrift.characterize.corner import corner_models, parse_corner
from hidrift.liberty.parser import parse_file
from tests.conftest import (MODELS_SPOILED, ROOT, SPOILED, models_refused_before_any_run, refused_before_any_run,
                            small_header, write_session)

CASES = ROOT / "tests" / "cases" / "capacitance"
LIBRARY = CASES / "clkinvkapwr_2.lib"
LATCH_LIBRARY = CASES / "inputisolatch_1.lib"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


@pytest.fixture(scope="module")
def cells():
    return load_cells(ROOT / "cells" / "lpflow.toml")


def inverter_bench():
    return Bench(INVERTER, "A", "Y", (), 0.01, 0.0005)


def data_bench():
    return Bench(LATCH, "D", "Q", (("SLEEP_B", 1),), 0.01, 0.0005)


def enable_bench(data):
    return Bench(LATCH, "SLEEP_B", "Q", (("D", data),), 0.01, 0.0005, (1 - data, data))


# PASS RULE

@pytest.mark.parametrize("library_ff, bench_ff, passed", [
    # 1 fF: 5% is 0.05 fF, so the 0.1 fF floor holds
    (1.0999, 1.0, True), (1.1001, 1.0, False), (0.9001, 1.0, True), (0.8999, 1.0, False),
    # 4 fF: 5% of the bench value is 0.2 fF
    (4.1999, 4.0, True), (4.2001, 4.0, False), (3.8001, 4.0, True), (3.7999, 4.0, False),
])
def test_pass_rule_just_inside_and_just_past_the_bound(library_ff, bench_ff, passed):
    assert within_bound(library_ff * 1e-3, bench_ff * 1e-3) is passed


def test_bound_is_the_larger_of_the_floor_and_five_percent_of_the_bench():
    assert bound(1e-3) == pytest.approx(1e-4)
    assert bound(4e-3) == pytest.approx(2e-4)
    assert bound(-4e-3) == pytest.approx(2e-4)


@pytest.mark.parametrize("library, bench", [(float("nan"), 4e-3), (4e-3, float("inf")), (4e-3, float("nan"))])
def test_pass_rule_refuses_values_that_are_not_finite(library, bench):
    assert within_bound(library, bench) is False


# LARGEST OVER SIDE STATES

def test_largest_in_both_orders():
    assert largest([("SLEEP0", 3.1e-3, 4.0e-3), ("SLEEP1", 3.4e-3, 3.9e-3)])[0] == "SLEEP1"
    assert largest([("SLEEP1", 3.4e-3, 3.9e-3), ("SLEEP0", 3.1e-3, 4.0e-3)])[0] == "SLEEP1"


def test_largest_refuses_an_empty_or_garbled_list():
    with pytest.raises(BenchError, match="no side state"):
        largest([])
    with pytest.raises(BenchError, match="SLEEP1"):
        largest([("SLEEP0", 3.1e-3, 4.0e-3), ("SLEEP1", float("nan"), 3.9e-3)])


@pytest.mark.parametrize("reverse", [False, True])
def test_rise_and_fall_pick_their_own_largest_state(reverse):
    low = Bench(ISOLATION, "A", "X", (("SLEEP", 0),), 0.01, 0.0005)
    high = Bench(ISOLATION, "A", "X", (("SLEEP", 1),), 0.01, 0.0005)
    results = {low: BenchResult(3.0e-3, 2.0e-3, 3.5e-3, 2.5e-3), high: BenchResult(2.5e-3, 2.6e-3, 2.9e-3, 3.1e-3)}
    plan = plan_for(ISOLATION, "A", [high, low] if reverse else [low, high])
    rows = {row["attribute"]: row for row in judge([plan], results)}
    assert (rows["rise_capacitance"]["state"], rows["rise_capacitance"]["bench_ff"]) == ("SLEEP0", "3")
    assert (rows["fall_capacitance"]["state"], rows["fall_capacitance"]["bench_ff"]) == ("SLEEP1", "2.6")
    assert rows["capacitance"]["bench_ff"] == "2.8"
    assert rows["rise_capacitance"]["settled_ff"] == "3.5" and rows["fall_capacitance"]["settled_ff"] == "3.1"


def plan_for(cell, pin, benches, rise=3.0e-3, fall=2.6e-3):
    from hidrift.characterize.capacitance import PinPlan
    return PinPlan(cell, pin, {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2},
                   list(benches))


# NGSPICE VALUES

def test_complete_log_gives_every_value(cells):
    values = read_bench_log((CASES / "complete.out").read_text(), inverter_bench(), "complete.out")
    result = bench_result(values, inverter_bench(), cells[INVERTER], small_header(), "complete.out")
    assert result.rise == pytest.approx(7.08289e-15 / 1.8 * 1e12)
    assert result.fall == pytest.approx(6.61134e-15 / 1.8 * 1e12)
    assert result.settled_rise == pytest.approx(8.09194e-15 / 1.8 * 1e12)


@pytest.mark.parametrize("name, message", [
    ("missing_fall.out", "pin A state none fall: q_ramp_fall: no value"),
    ("garbled_rise.out", "pin A state none rise: q_ramp_rise '7.08289e-1S' is not a number"),
    ("window_nan.out", "pin A state none fall: q_ramp_fall has no finite window"),
    ("measure_failed.out", "ngspice: Error: measure  v_out_fall"),
])
def test_missing_or_garbled_value_fails_and_names_pin_and_edge(name, message):
    with pytest.raises(BenchError) as caught:
        read_bench_log((CASES / name).read_text(), inverter_bench(), name)
    assert message in str(caught.value)


def test_value_that_is_not_finite_fails():
    text = (CASES / "complete.out").read_text().replace("8.09194e-15", "nan")
    with pytest.raises(BenchError, match="rise: q_settled_rise 'nan' is not finite"):
        read_bench_log(text, inverter_bench(), "nan.log")


def test_value_given_twice_fails():
    text = (CASES / "complete.out").read_text()
    with pytest.raises(BenchError, match="q_ramp_rise is given twice"):
        read_bench_log(text + text, inverter_bench(), "twice.log")


def test_output_that_has_not_settled_fails(cells):
    values = read_bench_log((CASES / "complete.out").read_text(), inverter_bench(), "complete.out")
    # 2% of 1.8 V is 36 mV: 35 mV off the rail passes, 37 mV fails
    bench_result(dict(values, v_out_rise=0.035), inverter_bench(), cells[INVERTER], small_header(), "log")
    with pytest.raises(BenchError, match="rise: output Y at 0.037 V"):
        bench_result(dict(values, v_out_rise=0.037), inverter_bench(), cells[INVERTER], small_header(), "log")


def test_charge_of_the_wrong_sign_fails(cells):
    values = read_bench_log((CASES / "complete.out").read_text(), inverter_bench(), "complete.out")
    with pytest.raises(BenchError, match="fall: ramp charge gives"):
        bench_result(dict(values, q_ramp_fall=6.6e-15), inverter_bench(), cells[INVERTER], small_header(), "log")


def test_run_without_a_value_fails_every_row_of_its_pin():
    bench = inverter_bench()
    rows = judge([plan_for(INVERTER, "A", [bench])], {bench: "pincap.log: pin A fall: q_ramp_fall: no value"})
    assert [row["passed"] for row in rows] == [False] * 3
    assert all("q_ramp_fall: no value" in row["note"] for row in rows)


# LIBRARY

def test_plan_of_the_inverter_starts_at_the_first_grid_point(cells):
    plans = plan_pins(parse_file(LIBRARY), cells, [INVERTER])
    assert len(plans) == 1 and plans[0].problem is None
    assert plans[0].benches == [inverter_bench()]
    assert plans[0].library["rise_capacitance"] == pytest.approx(0.003933622222)


def test_library_pin_without_capacitance_fails(cells):
    library = parse_file(LIBRARY)
    library.group("cell", INVERTER).group("pin", "A").remove("rise_capacitance")
    plans = plan_pins(library, cells, [INVERTER])
    bench = inverter_bench()
    rows = {row["attribute"]: row for row in judge(plans, {bench: BenchResult(3.93e-3, 3.67e-3, 4.5e-3, 4.5e-3)})}
    assert rows["rise_capacitance"]["passed"] is False
    assert rows["rise_capacitance"]["note"] == "the library gives no rise_capacitance"
    assert _line(rows["rise_capacitance"]).startswith(
        f"FAIL {INVERTER} A rise_capacitance: the library gives no rise_capacitance, bench 3.93 fF")
    assert rows["fall_capacitance"]["passed"] is True and rows["capacitance"]["passed"] is True


def test_cell_missing_from_the_cells_file_fails(cells):
    library = parse_file(LIBRARY)
    library.group("cell", INVERTER).names[0] = "sky130_fd_sc_hd__inv_1"
    plans = plan_pins(library, cells, ["sky130_fd_sc_hd__inv_1"])
    assert [(plan.pin, plan.problem) for plan in plans] == [("A", "sky130_fd_sc_hd__inv_1: no description in lpflow.toml")]
    assert all(not row["passed"] for row in judge(plans, {}))


def test_cell_missing_from_the_library_fails(cells):
    plans = plan_pins(parse_file(LIBRARY), cells, [ISOLATION])
    assert [(plan.pin, plan.problem) for plan in plans] == [("A", f"{ISOLATION}: not in the library"),
                                                            ("SLEEP", f"{ISOLATION}: not in the library")]
    assert len(judge(plans, {})) == 6


def test_folders_are_named_by_cell_pin_and_state():
    first = Bench(ISOLATION, "A", "X", (("SLEEP", 0),), 0.01, 0.0005)
    other_grid = Bench(ISOLATION, "A", "X", (("SLEEP", 0),), 0.02, 0.0005)
    names = folder_names([first, other_grid, inverter_bench()])
    assert list(names.values()) == [f"{ISOLATION}_A_SLEEP0", f"{ISOLATION}_A_SLEEP0_2", f"{INVERTER}_A_none"]


# LATCH

def test_plan_of_the_latch_gives_one_data_state_and_two_enable_states_for_each_edge(cells):
    plans = {plan.pin: plan for plan in plan_pins(parse_file(LATCH_LIBRARY), cells, [LATCH])}
    assert list(plans) == ["D", "SLEEP_B"] and all(plan.problem is None for plan in plans.values())
    assert plans["D"].benches == [data_bench()]
    assert plans["SLEEP_B"].benches == [enable_bench(1), enable_bench(0)]
    assert [bench.label("rise") for bench in plans["SLEEP_B"].benches] == ["D1_Q0", "D0_Q1"]
    assert [bench.label("fall") for bench in plans["SLEEP_B"].benches] == ["D1_Q1", "D0_Q0"]
    assert [bench.label(edge) for edge in ("rise", "fall") for bench in plans["D"].benches] == ["SLEEP_B1"] * 2


def test_latch_constraint_and_pulse_arcs_are_ignored(cells):
    latch = cells[LATCH]
    assert {arc.timing_type for arc in latch.arcs} >= {"setup_falling", "hold_falling", "min_pulse_width"}
    without_edge = dataclasses.replace(latch, arcs=tuple(arc for arc in latch.arcs if arc.timing_type != "rising_edge"))
    plans = plan_pins(parse_file(LATCH_LIBRARY), dict(cells, **{LATCH: without_edge}), [LATCH])
    assert [(plan.pin, plan.problem) for plan in plans] == [
        ("D", None), ("SLEEP_B", f"{LATCH}: input SLEEP_B is the related pin of no delay arc")]


def test_enable_arc_of_a_cell_without_latch_is_refused(cells):
    plans = plan_pins(parse_file(LATCH_LIBRARY), dict(cells, **{LATCH: dataclasses.replace(cells[LATCH], latch=None)}),
                      [LATCH])
    assert plans[1].pin == "SLEEP_B"
    assert plans[1].problem == (f"{LATCH} pin SLEEP_B: arc of type rising_edge is benched only on the enable "
                                "of a latch")


def test_latch_library_without_the_enable_arc_fails(cells):
    library = parse_file(LATCH_LIBRARY)
    output = library.group("cell", LATCH).group("pin", "Q")
    output.children = [child for child in output.children
                       if not (getattr(child, "type", None) == "timing" and child.value("timing_type") == "rising_edge")]
    plans = plan_pins(library, cells, [LATCH])
    assert plans[1].problem == (f"{LATCH} pin SLEEP_B: 0 rising_edge timing groups of SLEEP_B->Q "
                                "in the library, not one")
    rows = judge(plans, {data_bench(): BenchResult(1.1795e-3, 1.0857e-3, 1.2875e-3, 1.2742e-3)})
    assert [(row["pin"], row["passed"]) for row in rows] == [("D", True)] * 3 + [("SLEEP_B", False)] * 3


@pytest.mark.parametrize("reverse", [False, True])
def test_enable_picks_the_largest_state_of_each_edge_in_both_orders(reverse):
    benches = [enable_bench(1), enable_bench(0)]
    results = {enable_bench(1): BenchResult(1.0452e-3, 1.0021e-3, 1.2354e-3, 1.2350e-3),
               enable_bench(0): BenchResult(1.0444e-3, 1.0032e-3, 1.2360e-3, 1.2340e-3)}
    plan = plan_for(LATCH, "SLEEP_B", benches[::-1] if reverse else benches, rise=1.0452e-3, fall=1.0032e-3)
    rows = {row["attribute"]: row for row in judge([plan], results)}
    assert (rows["rise_capacitance"]["state"], rows["rise_capacitance"]["bench_ff"]) == ("D1_Q0", "1.0452")
    assert (rows["fall_capacitance"]["state"], rows["fall_capacitance"]["bench_ff"]) == ("D0_Q0", "1.0032")
    assert rows["capacitance"]["state"] == "D1_Q0 and D0_Q0"
    assert rows["rise_capacitance"]["settled_ff"] == "1.2354" and rows["fall_capacitance"]["settled_ff"] == "1.234"
    assert all(row["passed"] for row in rows.values())


def test_latch_log_gives_every_value_of_its_states(cells):
    values = read_bench_log((CASES / "latch_sleep_b_d1.out").read_text(), enable_bench(1), "latch_sleep_b_d1.out")
    result = bench_result(values, enable_bench(1), cells[LATCH], small_header(), "latch_sleep_b_d1.out")
    assert result.rise == pytest.approx(1.88134e-15 / 1.8 * 1e12)
    assert result.fall == pytest.approx(1.80382e-15 / 1.8 * 1e12)


def test_latch_log_missing_one_state_fails_and_names_it():
    with pytest.raises(BenchError) as caught:
        read_bench_log((CASES / "latch_sleep_b_d1_missing_fall.out").read_text(), enable_bench(1), "missing.out")
    assert "pin SLEEP_B state D1_Q1 fall: q_ramp_fall: no value" in str(caught.value)


def test_latch_state_without_a_result_fails_every_row_of_its_pin():
    plan = plan_for(LATCH, "SLEEP_B", [enable_bench(1), enable_bench(0)])
    rows = judge([plan], {enable_bench(1): BenchResult(1.0452e-3, 1.0021e-3, 1.2354e-3, 1.2350e-3)})
    assert [row["passed"] for row in rows] == [False] * 3
    assert all(row["note"] == f"{LATCH} pin SLEEP_B state D0_Q1: no result" for row in rows)


def test_pin_plan_without_a_bench_fails():
    rows = judge([plan_for(LATCH, "D", [])], {})
    assert [row["passed"] for row in rows] == [False] * 3
    assert all(row["note"] == f"{LATCH} pin D: no bench" for row in rows)


@pytest.mark.parametrize("data, name, volts, message", [
    # Q must sit at the stored value before the rise: 2% of 1.8 V is 36 mV
    (1, "v_out_start", 0.037, "state D1_Q0 rise: output Q at 0.037 V before the edge, not settled at 0 V"),
    (0, "v_out_start", 1.763, "state D0_Q1 rise: output Q at 1.763 V before the edge, not settled at 1.8 V"),
    (1, "v_out_fall", 1.763, "state D1_Q1 fall: output Q at 1.763 V at the end of the wait, not settled at 1.8 V"),
])
def test_latch_output_off_its_state_fails(cells, data, name, volts, message):
    values = read_bench_log((CASES / "latch_sleep_b_d1.out").read_text(), enable_bench(1), "log")
    if data == 0:
        values = dict(values, v_out_start=1.8, v_out_rise=0.0, v_out_fall=0.0)
    inside = volts + (-0.002 if volts < 0.9 else 0.002)
    bench_result(dict(values, **{name: inside}), enable_bench(data), cells[LATCH], small_header(), "log")
    with pytest.raises(BenchError) as caught:
        bench_result(dict(values, **{name: volts}), enable_bench(data), cells[LATCH], small_header(), "log")
    assert message in str(caught.value)


def test_latch_data_pin_expects_q_to_follow_d(cells):
    values = {"v_out_start": 0.0, "v_out_rise": 1.8, "v_out_fall": 0.0, "q_ramp_rise": 2.12e-15,
              "q_ramp_fall": -1.95e-15, "q_settled_rise": 2.3e-15, "q_settled_fall": -2.3e-15}
    bench_result(values, data_bench(), cells[LATCH], small_header(), "log")
    with pytest.raises(BenchError, match="state SLEEP_B1 rise: output Q at 0 V at the end of the wait"):
        bench_result(dict(values, v_out_rise=0.0), data_bench(), cells[LATCH], small_header(), "log")


def test_deck_of_the_enable_stores_the_opposite_value_before_the_rise(cells, case_models):
    for data, start, end in ((1, 0, 1.8), (0, 1.8, 0)):
        text = render_bench(DECK.read_text(), enable_bench(data), cells[LATCH], small_header(),
                            parse_corner("tt_025C_1v80"), case_models, "cell.sp")
        assert "vdrive drive 0 pwl(0 1.8 {p1} 1.8 {p2} 0 {t1} 0 {t2} 1.8 {t3} 1.8 {t4} 0)" in text
        assert f"vd d 0 pwl(0 {start:g} {{p3}} {start:g} {{p4}} {end:g})\n" in text
        assert "vmeter drive sleep_b 0\n" in text and "${" not in text


def test_deck_of_the_data_pin_holds_the_latch_open(cells, case_models):
    text = render_bench(DECK.read_text(), data_bench(), cells[LATCH], small_header(), parse_corner("tt_025C_1v80"),
                        case_models, "cell.sp")
    assert "vsleep_b sleep_b 0 1.8\n" in text
    assert "vdrive drive 0 pwl(0 0 {p1} 0 {p2} 0 {t1} 0 {t2} 1.8 {t3} 1.8 {t4} 0)" in text


def test_stored_value_on_a_cell_without_latch_is_refused(cells, case_models):
    bench = Bench(ISOLATION, "SLEEP", "X", (("A", 1),), 0.01, 0.0005, (0, 1))
    with pytest.raises(BenchError, match="a stored value is set only through the enable of a latch"):
        render_bench(DECK.read_text(), bench, cells[ISOLATION], small_header(), parse_corner("tt_025C_1v80"),
                     case_models, "cell.sp")


# DECK

def test_deck_holds_side_inputs_and_drives_the_pin_through_the_ammeter(cells, case_models):
    bench = Bench(ISOLATION, "A", "X", (("SLEEP", 1),), 0.01, 0.0005)
    text = render_bench(DECK.read_text(), bench, cells[ISOLATION], small_header(), parse_corner("tt_025C_1v80"),
                        case_models, "cell.sp")
    assert f'.include "{case_models.flat.resolve()}"\n' in text
    assert "vsleep sleep 0 1.8\n" in text
    assert "vdrive drive 0 pwl(0 0 {p1} 0 {p2} 0 {t1} 0 {t2} 1.8 {t3} 1.8 {t4} 0)" in text
    assert "vmeter drive a 0\n" in text
    assert "cload x 0 0.0005p" in text and ".param slew=0.01n ramp_share=0.6" in text
    assert "xdut a sleep vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_inputiso1p_1" in text
    assert "${" not in text


def test_deck_with_a_placeholder_the_bench_does_not_fill_is_refused(cells, case_models):
    with pytest.raises(CapacitanceError, match="window_end"):
        render_bench(DECK.read_text() + "* ${window_end}\n", inverter_bench(), cells[INVERTER], small_header(),
                     parse_corner("tt_025C_1v80"), case_models, "cell.sp")


# KIT: these run ngspice on the kit's models

def run_check(tmp_path, deck, library=LIBRARY):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; the capacitance bench needs the kit"
    assert shutil.which("ngspice"), "ngspice is not on the PATH; the capacitance bench needs it"
    lines = []
    report = tmp_path / "report.csv"
    session = write_session(tmp_path, [INVERTER, LATCH], corner_models(parse_corner("tt_025C_1v80")))
    status = check_capacitance(library, "tt_025C_1v80", tmp_path / "runs", report, session, deck=deck,
                               out=lines.append)
    with open(report, newline="") as handle:
        rows = list(csv.DictReader(handle))
    return status, rows, lines


@pytest.mark.kit
def test_unchanged_deck_passes_on_the_inverter(tmp_path):
    status, rows, lines = run_check(tmp_path, DECK)
    assert status == 0, "\n".join(lines)
    assert [row["attribute"] for row in rows] == ["rise_capacitance", "fall_capacitance", "capacitance"]
    assert (tmp_path / "runs" / f"{INVERTER}_A_none" / "pincap.log").is_file()


@pytest.mark.kit
def test_deck_that_integrates_until_the_output_settles_fails(tmp_path):
    text = DECK.read_text()
    patched = (text.replace("q_ramp_rise integ i(vmeter) from={t1} to={t2}", "q_ramp_rise integ i(vmeter) from={t1} to={t3}")
                   .replace("q_ramp_fall integ i(vmeter) from={t3} to={t4}", "q_ramp_fall integ i(vmeter) from={t3} to={tstop}"))
    assert patched.count("to={t3}") == 2 and patched.count("to={tstop}") == 2, "the deck's windows were not patched"
    _, rest = patched.split("\n", 1)
    patched = ("* deliberate test bug: the charge windows run on to the end of each wait, not the ramp's end\n"
               + rest)
    deck = tmp_path / "pincap.sp"
    deck.write_text(patched)
    status, rows, lines = run_check(tmp_path, deck)
    assert status == 1
    assert [row["passed"] for row in rows] == ["False"] * 3, "\n".join(lines)
    for row in rows:
        assert row["bench_ff"] == row["settled_ff"] and abs(float(row["difference_ff"])) > float(row["bound_ff"])


@pytest.mark.kit
def test_unchanged_deck_passes_on_the_latch(tmp_path):
    status, rows, lines = run_check(tmp_path, DECK, LATCH_LIBRARY)
    assert status == 0, "\n".join(lines)
    assert [(row["pin"], row["state"]) for row in rows] == [
        ("D", "SLEEP_B1"), ("D", "SLEEP_B1"), ("D", "SLEEP_B1"),
        ("SLEEP_B", "D1_Q0"), ("SLEEP_B", "D0_Q0"), ("SLEEP_B", "D1_Q0 and D0_Q0")]
    assert sum(line.startswith(f"bench {LATCH} SLEEP_B:") for line in lines) == 2


@pytest.mark.kit
def test_deck_that_closes_the_latch_after_the_data_moves_fails(tmp_path):
    text = DECK.read_text()
    patched = text.replace(".param p1=0.1n p2={p1 + tfull} p3={p2 + hold} p4={p3 + tfull}\n.param t1={p4 + settle}",
                           ".param p3=0.1n p4={p3 + tfull} p1={p4 + hold} p2={p1 + tfull}\n.param t1={p2 + settle}")
    assert patched.count("t1={p2 + settle}") == 1, "the deck's prelude was not patched"
    _, rest = patched.split("\n", 1)
    patched = "* deliberate test bug: the data input moves before the latch closes\n" + rest
    deck = tmp_path / "pincap.sp"
    deck.write_text(patched)
    status, rows, lines = run_check(tmp_path, deck, LATCH_LIBRARY)
    assert status == 1
    enable = [row for row in rows if row["pin"] == "SLEEP_B"]
    assert [row["passed"] for row in enable] == ["False"] * 3, "\n".join(lines)
    for state, level in (("D1_Q0", "0"), ("D0_Q1", "1.8")):
        assert all(f"state {state} rise: output Q at" in row["note"] and f"before the edge, not settled at {level} V"
                   in row["note"] for row in enable), "\n".join(lines)
    assert [row["passed"] for row in rows if row["pin"] == "D"] == ["True"] * 3



# SESSION RECORD

@pytest.mark.kit
@pytest.mark.parametrize("how", SPOILED)
def test_changed_or_missing_netlist_is_refused_before_any_run(tmp_path, monkeypatch, how):
    refused_before_any_run(monkeypatch, "hidrift.characterize.capacitance", tmp_path, [INVERTER], INVERTER, how,
                           lambda session: check_capacitance(LIBRARY, "tt_025C_1v80", tmp_path / "runs",
                                                             tmp_path / "report.csv", session, out=print))
    assert not (tmp_path / "runs").exists() and not (tmp_path / "report.csv").exists()


@pytest.mark.kit
@pytest.mark.parametrize("how", MODELS_SPOILED)
def test_session_without_models_or_with_other_model_digests_is_refused_before_any_run(tmp_path, monkeypatch, how):
    models_refused_before_any_run(monkeypatch, "hidrift.characterize.capacitance", tmp_path, [INVERTER], how,
                                  lambda session: check_capacitance(LIBRARY, "tt_025C_1v80", tmp_path / "runs",
                                                                    tmp_path / "report.csv", session, out=print))
    assert not (tmp_path / "runs").exists() and not (tmp_path / "report.csv").exists()
