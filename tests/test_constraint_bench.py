import csv
import dataclasses
import os
import shutil

import numpy as np
import pytest

from hidrift.characterize.cells import load_cells
from hidrift.characterize.constraint_bench import (CELL, DECK, ConstraintBenchError, Job, LibraryConstraints,
                                                   Trial, difference_ps, excursion_of, judge, larger, plan_jobs,
                                                   read_constraints, read_log, render_deck, run_deck,
                                                   run_constraint_bench, smallest_index, trial_passes, widest_gap,
                                                   within_step, write_report)
from hidrift.characterize.corner import corner_models, parse_corner
from hidrift.characterize.flow import cell_netlists
from hidrift.liberty.parser import LibertyError, parse_file
from hidrift.liberty.tables import Table
from tests.conftest import (MODELS_SPOILED, ROOT, SPOILED, models_refused_before_any_run, refused_before_any_run,
                            small_header)

CASES = ROOT / "tests" / "cases" / "constraint_bench"
LIBRARY = CASES / "latch.lib"
AXIS = (0.01, 0.5, 1.5)
# RESULT lines of complete.out, the bench's run on latch.lib, in ps
MEASURED = {"setup_rise": -2.21202, "setup_fall": 459.585, "hold_rise": 338.875, "hold_fall": 49.4401,
            "pulse_d1": 56.3395, "pulse_d0": 166.996}


def case_plan(path=LIBRARY):
    return plan_jobs(read_constraints(parse_file(path), path), small_header().ramp_share, 1.8)


def table(kind, values):
    values = np.asarray(values, dtype=float)
    second = AXIS if values.ndim == 2 else None
    return Table(kind, "hidrift_constraint_3x3", AXIS, second, values)


# COMPARE RULE

@pytest.mark.parametrize("library, bench, passed", [
    (0.265, 0.265999, True), (0.265, 0.266001, False),
    (0.265, 0.264001, True), (0.265, 0.263999, False),
    (-0.050, -0.049001, True), (-0.050, -0.048999, False),
    (-0.050, -0.050999, True), (-0.050, -0.051001, False),
])
def test_compare_rule_just_inside_and_just_past_one_ps(library, bench, passed):
    assert within_step(library, bench) is passed


def test_compare_rule_holds_exactly_one_ps_written_as_ns():
    assert difference_ps(0.265, 0.266) == 1.0
    assert within_step(0.265, 0.266) and within_step(0.266, 0.265)


@pytest.mark.parametrize("library, bench", [(float("nan"), 0.1), (0.1, float("inf"))])
def test_compare_rule_refuses_values_that_are_not_finite(library, bench):
    with pytest.raises(ConstraintBenchError, match="finite"):
        within_step(library, bench)


# POINT CHOICE

def test_widest_gap_in_both_orders():
    rise = [[0.10, 0.20, 0.30], [0.10, 0.20, 0.30], [0.10, 0.20, 0.30]]
    early = [[0.10, 0.20, 0.45], [0.10, 0.22, 0.30], [0.10, 0.20, 0.31]]
    late = [[0.10, 0.20, 0.31], [0.10, 0.22, 0.30], [0.25, 0.20, 0.30]]
    assert widest_gap(table("rise_constraint", rise), table("fall_constraint", early)) == (0, 2)
    assert widest_gap(table("rise_constraint", rise), table("fall_constraint", late)) == (2, 0)
    assert widest_gap(table("rise_constraint", early), table("fall_constraint", rise)) == (0, 2)
    assert widest_gap(table("rise_constraint", late), table("fall_constraint", rise)) == (2, 0)


def test_widest_gap_counts_a_negative_gap_by_its_size():
    rise = np.zeros((3, 3))
    fall = np.zeros((3, 3))
    fall[0, 1] = 0.02
    fall[2, 2] = -0.03
    assert widest_gap(table("rise_constraint", rise), table("fall_constraint", fall)) == (2, 2)
    fall[0, 1] = 0.04
    assert widest_gap(table("rise_constraint", rise), table("fall_constraint", fall)) == (0, 1)


def test_widest_gap_keeps_the_first_of_a_tie():
    fall = np.zeros((3, 3))
    fall[1, 0] = 0.02
    fall[2, 2] = -0.02
    assert widest_gap(table("rise_constraint", np.zeros((3, 3))), table("fall_constraint", fall)) == (1, 0)


def test_smallest_index_in_both_orders():
    assert smallest_index([0.01, 0.5, 1.5]) == 0
    assert smallest_index([1.5, 0.5, 0.01]) == 2


def test_larger_in_both_orders():
    assert larger([("D=1", 56.3), ("D=0", 167.0)])[0] == "D=0"
    assert larger([("D=0", 167.0), ("D=1", 56.3)])[0] == "D=0"
    assert larger([("D=1", 167.0), ("D=0", 56.3)])[0] == "D=1"


def test_larger_refuses_an_empty_or_garbled_list():
    with pytest.raises(ConstraintBenchError, match="no value"):
        larger([])
    with pytest.raises(ConstraintBenchError, match="D=0"):
        larger([("D=1", 56.3), ("D=0", float("nan"))])


# LIBERTY

def test_case_library_gives_both_edges_of_both_tables_and_the_pulse_width():
    constraints = read_constraints(parse_file(LIBRARY), LIBRARY)
    assert constraints.setup["rise_constraint"].values[1, 2] == 0.265
    assert constraints.setup["fall_constraint"].values[1, 2] == 0.411
    assert constraints.hold["rise_constraint"].values[2, 0] == 0.095
    assert constraints.hold["fall_constraint"].values[2, 0] == 0.210
    assert constraints.pulse.values.tolist() == [0.092, 0.833, 2.5]
    assert constraints.setup["rise_constraint"].index_1.tolist() == list(AXIS)


def test_case_library_plan_takes_the_widest_gap_and_the_fastest_enable():
    plan = case_plan()
    assert plan.points == {"setup_falling": (1, 2), "hold_falling": (2, 0), "min_pulse_width": (0,)}
    assert [(job.name, job.edge, job.new, job.enable_slew, job.data_slew) for job in plan.jobs] == [
        ("setup_rise", "rise_constraint", 1, 0.5, 1.5), ("setup_fall", "fall_constraint", 0, 0.5, 1.5),
        ("hold_rise", "rise_constraint", 1, 1.5, 0.01), ("hold_fall", "fall_constraint", 0, 1.5, 0.01),
        ("pulse_d1", "rise_constraint", 1, 0.01, 0.01), ("pulse_d0", "rise_constraint", 0, 0.01, 0.01)]


def test_garbled_library_fails_with_its_line():
    path = CASES / "garbled.lib"
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    assert caught.value.line == 42


def test_library_without_a_fall_constraint_fails():
    path = CASES / "missing_fall.lib"
    with pytest.raises(ConstraintBenchError, match="setup_falling: 0 fall_constraint groups, not one"):
        read_constraints(parse_file(path), path)


@pytest.mark.parametrize("old, new, message", [
    ('timing_type : "hold_falling";', 'timing_type : "hold_rising";', "0 timing groups of type hold_falling"),
    ('timing_type : "min_pulse_width";\n                violation_delay_degrade_pct : 10.000000000;',
     'timing_type : "min_pulse_width";\n                violation_delay_degrade_pct : 20;',
     "violation_delay_degrade_pct is 20, the bench measures at 10"),
    ('related_output_pin : "Q";', "", "related_output_pin is not Q"),
    ('values("0.092, 0.833, 2.500");', 'values("0.092, 0.833");', "2 values for a grid of"),
    ('pin ("SLEEP_B") {', 'pin ("SLEEP") {', 'no pin group named "SLEEP_B"'),
])
def test_library_with_a_wrong_or_missing_part_fails(tmp_path, old, new, message):
    text = LIBRARY.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(ConstraintBenchError, match=message):
        read_constraints(parse_file(path), path)


# PLAN AND DECK

def test_brackets_and_step_counts_end_under_the_bench_step():
    job = Job("setup_rise", "setup_falling", "rise_constraint", 1, 0.5, 1.5, 0.6, 1.8)
    wide, narrow = job.bracket_ps()
    assert wide == pytest.approx(2500 + 833.333333 + 1500)
    assert narrow == pytest.approx(-(2500 + 833.333333) / 2 - 100)
    hold = dataclasses.replace(job, name="hold_rise", table="hold_falling")
    assert hold.bracket_ps() == pytest.approx((-narrow, -wide))
    pulse = Job("pulse_d1", "min_pulse_width", "rise_constraint", 1, 0.01, 0.01, 0.6, 1.8)
    assert pulse.bracket_ps() == pytest.approx((2016.666667, 16.666667))
    for each in (job, hold, pulse):
        width = each.bracket_ps()[0] - each.bracket_ps()[1]
        assert width / 2 ** each.steps() <= 0.1 < width / 2 ** (each.steps() - 1)


def test_deck_carries_the_plan_models_and_settings(case_models):
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[CELL]
    text = render_deck(DECK.read_text(), case_plan().jobs, cell, small_header(), parse_corner("tt_025C_1v80"),
                       case_models, "cell.sp")
    assert "${" not in text
    for line in (f'.include "{case_models.flat.resolve()}"', '.include "cell.sp"', ".temp 25", ".option reltol=1e-4",
                 "set num_threads=1", "cq q 0 0.0005p", "xdut d sleep_b vgnd vnb vpb vpwr q " + CELL,
                 "vvpwr vpwr 0 1.8", "vvgnd vgnd 0 0", "let steps_setup_rise = 17", "let kind_hold_fall = 1",
                 "let new_pulse_d0 = 0", "let degrade = 1 + 10 / 100",
                 "foreach job setup_rise setup_fall hold_rise hold_fall pulse_d1 pulse_d0"):
        assert line in text.splitlines(), line


def test_deck_with_a_placeholder_the_bench_does_not_fill_is_refused(case_models):
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[CELL]
    with pytest.raises(ConstraintBenchError, match="window"):
        render_deck(DECK.read_text() + "* ${window}\n", case_plan().jobs, cell, small_header(),
                    parse_corner("tt_025C_1v80"), case_models, "cell.sp")


def test_header_with_unequal_rise_and_fall_thresholds_is_refused(case_models):
    header = small_header()
    header.thresholds["input_threshold_pct_fall"] = 40.0
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[CELL]
    with pytest.raises(ConstraintBenchError, match="input_threshold_pct"):
        render_deck(DECK.read_text(), case_plan().jobs, cell, header, parse_corner("tt_025C_1v80"),
                    case_models, "cell.sp")


def test_time_step_is_a_fortieth_of_the_shorter_ramp_in_both_orders():
    job = Job("setup_rise", "setup_falling", "rise_constraint", 1, 0.01, 0.05, 0.6, 1.8)
    assert job.max_step_ps() == pytest.approx(0.01 * 1e3 / 0.6 / 40)
    assert dataclasses.replace(job, enable_slew=0.05, data_slew=0.01).max_step_ps() == pytest.approx(0.416667, abs=1e-6)
    assert dataclasses.replace(job, enable_slew=0.05, data_slew=0.02).max_step_ps() == pytest.approx(0.833333, abs=1e-6)
    assert dataclasses.replace(job, enable_slew=1.5, data_slew=0.5).max_step_ps() == 4.0


def test_deck_refuses_jobs_planned_on_another_rail(case_models):
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[CELL]
    jobs = [dataclasses.replace(job, vhigh=1.6) for job in case_plan().jobs]
    with pytest.raises(ConstraintBenchError, match="planned on a 1.6 V rail, the kit header gives 1.8 V"):
        render_deck(DECK.read_text(), jobs, cell, small_header(), parse_corner("tt_025C_1v80"), case_models,
                    "cell.sp")


# PASS RULE OF ONE TRIAL

def test_excursion_takes_the_larger_side_in_both_orders():
    assert excursion_of(0.0, 0.15, -0.02) == pytest.approx(0.15)
    assert excursion_of(0.0, 0.02, -0.15) == pytest.approx(0.15)
    assert excursion_of(1.8, 1.82, 1.65) == pytest.approx(0.15)
    assert excursion_of(1.8, 1.95, 1.78) == pytest.approx(0.15)


def setup_trial(**changes):
    trial = Trial(3, 100.0, 0.0, 1.8, -0.18, True, delay_ps=260.0, degrade_margin_ps=-13.0)
    return dataclasses.replace(trial, **changes)


@pytest.mark.parametrize("changes, passed", [
    ({}, True), ({"end_margin": 0.0}, True), ({"end_margin": 1e-6}, False),
    ({"degrade_margin_ps": 0.0}, True), ({"degrade_margin_ps": 1e-6}, False),
    ({"delay_ps": None, "degrade_margin_ps": None}, False),
])
def test_setup_and_pulse_trials_pass_only_inside_both_margins(changes, passed):
    job = case_plan().jobs[0]
    assert trial_passes(job, setup_trial(**changes)) is passed
    pulse = case_plan().jobs[4]
    assert trial_passes(pulse, setup_trial(**changes)) is passed


@pytest.mark.parametrize("margin, passed", [(-1e-6, True), (0.0, False), (1e-6, False)])
def test_hold_trials_pass_only_under_the_excursion_band(margin, passed):
    job = case_plan().jobs[2]
    trial = Trial(3, 100.0, 0.0, 0.0, -0.18, passed, excursion=0.18 + margin, excursion_margin=margin)
    assert trial_passes(job, trial) is passed


# LOG

def test_complete_log_gives_every_bisection():
    plan = case_plan()
    bisections = read_log((CASES / "complete.out").read_text(), plan.jobs, "complete.out")
    assert list(bisections) == list(MEASURED)
    for name, value in MEASURED.items():
        assert bisections[name].value_ps == pytest.approx(value, abs=0.01)
    assert len(bisections["setup_rise"].trials) == 19
    assert bisections["setup_rise"].reference_ps == pytest.approx(248.496)
    assert bisections["hold_rise"].reference_ps is None


@pytest.mark.parametrize("name, message", [
    ("truncated.out", "did not reach its end mark"),
    ("measure_failed.out", "ngspice: Error: measure  q_mid"),
])
def test_truncated_or_error_bearing_log_fails(name, message):
    with pytest.raises(ConstraintBenchError, match=message):
        read_log((CASES / name).read_text(), case_plan().jobs, name)


def changed_log(old, new):
    text = (CASES / "complete.out").read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    # a verdict that its own margins do not give
    ("TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 0", "TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 1",
     "setup_falling fall_constraint D=0 .* trial 5: the deck's verdict True does not follow"),
    # measured offset just past half the bench step
    ("TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 0", "TRIAL setup_fall 5 295.833 0.0501 1.8 1.62 0",
     "trial 5: the measured inputs stand 0.0501 ps from the offset placed"),
    # a trial away from the bisection's midpoint
    ("TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 0", "TRIAL setup_fall 5 295.9 0.00166667 1.8 1.62 0",
     "trial 5 ran at 295.9 ps, the bisection puts it at 295.8333 ps"),
    ("TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 0", "TRIAL setup_fall 5 295.833 0.00166667 1.8 1.6x2 0",
     "'1.6x2' is not a number"),
    ("TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 0", "TRIAL setup_fall 5 295.833 0.00166667 1.8 nan 0",
     "'nan' is not finite"),
    ("TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 0", "TRIAL setup_fall 5 295.833 0.00166667 1.8 0",
     "5 fields where 6 belong"),
    ("DELAY setup_fall 4 605.664 -60.7941", "DELAY setup_fall 4 605.664 -60.5",
     "trial 4: degrade margin -60.5 ps is not delay less 1.1 times the reference"),
    ("DELAY setup_fall 4 605.664 -60.7941", "", "trial 4: the deck's verdict True does not follow"),
    ("RESULT pulse_d0 166.996", "RESULT pulse_d0 167.996", "RESULT 167.996 ps, the trials give 166.99"),
    ("RESULT pulse_d0 166.996", "RESULT pulse_d0 166.996\nRESULT pulse_d0 166.996", "a second result of pulse_d0"),
    ("RESULT pulse_d0 166.996", "RESULT pulse_dx 166.996", "RESULT of no planned bisection"),
    ("BENCH DONE", "BENCH DONE\nBENCH DONE", "the end mark is given twice"),
    ("STEP hold_rise 0.416667", "", "hold_falling rise_constraint D=1 .* no STEP record"),
    ("STEP hold_rise 0.416667", "STEP hold_rise 0.42", "time step 0.42 ps, the plan wants 0.416667 ps"),
    ("STEP hold_rise 0.416667", "STEP hold_rise 0.416667\nSTEP hold_rise 0.416667", "a second time step of hold_rise"),
    # the excursion of a hold that rises is the high side, of one that falls the low side
    ("EXCURSION hold_rise 13 0.194185 -0.0337016 0.194185 0.0141851",
     "EXCURSION hold_rise 13 0.194185 -0.0337016 0.0337016 -0.1462984",
     "trial 13: excursion 0.0337016 V and margin -0.146298 V do not follow"),
    ("EXCURSION hold_fall 4 1.80471 1.79809 0.004707 -0.175293",
     "EXCURSION hold_fall 4 1.80471 1.79809 0.00191 -0.17809",
     "trial 4: excursion 0.00191 V and margin -0.17809 V do not follow"),
    ("EXCURSION hold_fall 4 1.80471 1.79809 0.004707 -0.175293",
     "EXCURSION hold_fall 4 1.80471 1.79809 0.004707", "4 fields where 5 belong"),
    ("TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 0", "TRIAL setup_fall 5 295.833 0.00166667 1.8 -0.18 0",
     "trial 5: end margin -0.18 V is not the distance of Q"),
])
def test_garbled_or_inconsistent_record_fails(old, new, message):
    with pytest.raises(ConstraintBenchError, match=message):
        read_log(changed_log(old, new), case_plan().jobs, "complete.out")


def test_offset_just_inside_half_the_bench_step_is_read():
    text = changed_log("TRIAL setup_fall 5 295.833 0.00166667 1.8 1.62 0",
                       "TRIAL setup_fall 5 295.833 -0.0499 1.8 1.62 0")
    assert read_log(text, case_plan().jobs, "complete.out")["setup_fall"].value_ps == pytest.approx(459.585, abs=0.01)


def test_missing_trial_fails_and_names_the_bisection():
    lines = (CASES / "complete.out").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("TRIAL hold_fall 7 ")]
    assert len(kept) == len(lines) - 1
    with pytest.raises(ConstraintBenchError, match="hold_falling fall_constraint D=0 .* trials .* are not 0 to"):
        read_log("\n".join(kept), case_plan().jobs, "complete.out")


def test_unbracketed_bisection_fails_and_names_its_point():
    job = case_plan().jobs[3]
    text = "\n".join([
        "STEP hold_fall 0.416667",
        "No. of Data Rows : 1200",
        "EXCURSION hold_fall 0 1.8 0.01 1.79 1.61",
        "TRIAL hold_fall 0 1358.33 0.001 0.01 1.61 0",
        "UNBRACKETED hold_fall 1",
        "BENCH DONE",
    ])
    with pytest.raises(ConstraintBenchError,
                       match=r"hold_falling fall_constraint D=0 at SLEEP_B=1.5ns D=0.01ns: the wide end 1358.33 ps fails"):
        read_log(text, [job], "short.out")


# JUDGEMENT

def bench_constraints(plan, bisections, swap=False):
    """The case library with the bench's own values at the chosen points, rise and fall swapped if asked."""
    constraints = plan.constraints
    tables = {}
    for table_name, pair in (("setup_falling", constraints.setup), ("hold_falling", constraints.hold)):
        i, j = plan.points[table_name]
        short = table_name.split("_")[0]
        changed = {}
        for edge, other in (("rise_constraint", "fall_constraint"), ("fall_constraint", "rise_constraint")):
            values = pair[edge].values.copy()
            source = other if swap else edge
            values[i, j] = round(bisections[f"{short}_{source.split('_')[0]}"].value_ps / 1e3, 6)
            changed[edge] = Table(edge, pair[edge].template, pair[edge].index_1, pair[edge].index_2, values)
        tables[table_name] = changed
    pulse = constraints.pulse.values.copy()
    pulse[0] = round(bisections["pulse_d0"].value_ps / 1e3, 6)
    pulse_table = Table("rise_constraint", "hidrift_pulse_3", constraints.pulse.index_1, None, pulse)
    return LibraryConstraints("bench", tables["setup_falling"], tables["hold_falling"], pulse_table)


def test_library_holding_the_bench_values_passes_and_a_swap_would_be_caught():
    plan = case_plan()
    bisections = read_log((CASES / "complete.out").read_text(), plan.jobs, "complete.out")
    plan.constraints = bench_constraints(plan, bisections)
    rows = judge(plan, bisections)
    assert [(row["table"], row["edge"], row["passed"], row["swap_caught"]) for row in rows] == [
        ("setup_falling", "rise_constraint", True, True), ("setup_falling", "fall_constraint", True, True),
        ("hold_falling", "rise_constraint", True, True), ("hold_falling", "fall_constraint", True, True),
        ("min_pulse_width", "rise_constraint", True, "")]
    assert float(rows[0]["swapped_difference_ps"]) == pytest.approx(-2.212 - 459.585, abs=0.01)
    assert rows[4]["note"] == "larger of D=1 0.056340 ns, D=0 0.166996 ns"


def test_library_with_swapped_edges_fails_both_edges_of_both_tables():
    plan = case_plan()
    bisections = read_log((CASES / "complete.out").read_text(), plan.jobs, "complete.out")
    plan.constraints = bench_constraints(plan, bisections, swap=True)
    rows = judge(plan, bisections)
    assert [row["passed"] for row in rows] == [False, False, False, False, True]
    assert float(rows[0]["difference_ps"]) == pytest.approx(-2.212 - 459.585, abs=0.01)


def test_pulse_width_keeps_the_larger_level_in_both_orders():
    plan = case_plan()
    bisections = read_log((CASES / "complete.out").read_text(), plan.jobs, "complete.out")
    plan.constraints = bench_constraints(plan, bisections)
    plan.jobs = plan.jobs[:4] + plan.jobs[4:][::-1]
    assert judge(plan, bisections)[4]["bench_ns"] == "0.166996"
    low, high = bisections["pulse_d0"], bisections["pulse_d1"]
    bisections["pulse_d0"] = dataclasses.replace(low, value_ps=high.value_ps)
    bisections["pulse_d1"] = dataclasses.replace(high, value_ps=low.value_ps)
    assert judge(plan, bisections)[4]["bench_ns"] == "0.166996"


def test_report_holds_every_column_of_every_row(tmp_path):
    plan = case_plan()
    bisections = read_log((CASES / "complete.out").read_text(), plan.jobs, "complete.out")
    rows = judge(plan, bisections)
    path = tmp_path / "report.csv"
    write_report(rows, path)
    with open(path, newline="") as handle:
        read = list(csv.DictReader(handle))
    assert [row["passed"] for row in read] == ["False"] * 5
    assert read[1]["difference_ps"] == "48.585" and read[1]["bound_ps"] == "1"
    assert list(tmp_path.iterdir()) == [path]


# KIT: these run ngspice on the kit's models

def run_single(tmp_path, job, deck_text=None):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; the constraint bench needs the kit"
    assert shutil.which("ngspice"), "ngspice is not on the PATH; the constraint bench needs it"
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[CELL]
    netlist = cell_netlists([cell], tmp_path / "netlists")[CELL]
    corner = parse_corner("tt_025C_1v80")
    text = render_deck(deck_text or DECK.read_text(), [job], cell, small_header(), corner, corner_models(corner),
                       netlist)
    log_text, log_path = run_deck(text, tmp_path / "run")
    return read_log(log_text, [job], str(log_path))[job.name]


@pytest.mark.kit
def test_one_bisection_alone_repeats_its_value_of_the_whole_run(tmp_path):
    job = case_plan().jobs[3]
    bisection = run_single(tmp_path, job)
    assert bisection.value_ps == pytest.approx(MEASURED["hold_fall"], abs=0.01)
    assert len(bisection.trials) == job.steps() + 2


@pytest.mark.kit
def test_deck_that_runs_the_opposite_d_edge_fails_its_bracket(tmp_path):
    text = DECK.read_text()
    patched = text.replace("  let vold = vhigh * (1 - new)\n  let vnew = vhigh * new\n",
                           "  let vold = vhigh * new\n  let vnew = vhigh * (1 - new)\n")
    assert patched != text, "the deck's levels were not patched"
    _, rest = patched.split("\n", 1)
    patched = "* deliberate test bug: D runs the opposite edge, from the new level to the old one\n" + rest
    job = case_plan().jobs[1]
    with pytest.raises(ConstraintBenchError, match="setup_falling fall_constraint D=0 .* the wide end .* fails"):
        run_single(tmp_path, job, patched)


# SESSION RECORD

@pytest.mark.kit
@pytest.mark.parametrize("how", SPOILED)
def test_changed_or_missing_netlist_is_refused_before_any_run(tmp_path, monkeypatch, how):
    refused_before_any_run(monkeypatch, "hidrift.characterize.constraint_bench", tmp_path, [CELL], CELL, how,
                           lambda session: run_constraint_bench(LIBRARY, "tt_025C_1v80", tmp_path / "out", session))
    assert not (tmp_path / "out").exists()


@pytest.mark.kit
@pytest.mark.parametrize("how", MODELS_SPOILED)
def test_session_without_models_or_with_other_model_digests_is_refused_before_any_run(tmp_path, monkeypatch, how):
    models_refused_before_any_run(monkeypatch, "hidrift.characterize.constraint_bench", tmp_path, [CELL], how,
                                  lambda session: run_constraint_bench(LIBRARY, "tt_025C_1v80", tmp_path / "out",
                                                                       session))
    assert not (tmp_path / "out").exists()
