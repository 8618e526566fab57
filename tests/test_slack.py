import os
import re
import subprocess
from decimal import Decimal
from pathlib import Path

import numpy as np
import pytest

from hidrift.aging.derates import ArcTable, Uncovered
from hidrift.checks.slack import Row, SlackError, compare, listed_misses, read_report, through

CASES = Path("tests/cases/slack")
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def case(name):
    return (CASES / name).read_text()


def _with_slack(text, old, new):
    assert text.count(old) == 1
    return read_report(text.replace(old, new))


def _gap(cell, related_pin, pin, timing_type, kind, sense):
    return Uncovered(ArcTable(cell, pin, related_pin, timing_type, "A" if cell == ISOBUF else "", kind), sense, 1.0,
                     (1.5, 0.0005))


SLEEP_FALL = _gap(ISOBUF, "SLEEP", "X", "combinational", "cell_fall", "early")


# READING

def test_each_endpoint_has_its_slack_in_steps_of_the_last_decimal():
    paths = read_report(case("derated.rpt"))
    assert set(paths) == {("less", "min"), ("keeper/D", "max")}
    assert paths[("less", "min")].slack == 219458
    assert paths[("keeper/D", "max")].slack == 461494
    assert paths[("less", "min")].check == "hold" and paths[("keeper/D", "max")].check == "setup"


def test_stages_carry_the_output_edge_and_the_sense_of_their_section():
    paths = read_report(case("derated.rpt"))
    stages = {(stage.cell, stage.related_pin, stage.pin, stage.edge, stage.sense) for stage in paths[("less", "min")].stages}
    assert stages == {(ISOBUF, "SLEEP", "X", "v", "early")}
    latch = paths[("keeper/D", "max")].stages
    assert ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "A", "X", "^", "late") in \
        {(stage.cell, stage.related_pin, stage.pin, stage.edge, stage.sense) for stage in latch}
    assert ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "A", "Y", "^", "early") in \
        {(stage.cell, stage.related_pin, stage.pin, stage.edge, stage.sense) for stage in latch}


@pytest.mark.parametrize("old, new, message", [
    ("Path Type: min", "Path Type: typ", "path type 'typ' is neither max nor min"),
    ("Endpoint: less (output port clocked by clk)\n", "", "expected 'Endpoint:'"),
    ("   0.20000    0.20000 ^ input external delay", "   0.20000    0.20000 ^ input externl delay", "unparsed line"),
    ("              2.19458   slack (MET)", "              2.1945   slack (MET)", "line 26: unparsed line"),
    ("  -0.00542    0.19458 v clamp/X", "  -0.0054x    0.19458 v clamp/X", "unparsed line"),
    ("max time borrow                         4.76368", "max time borrow", "in time borrowing"),
])
def test_a_garbled_report_fails_at_its_line(old, new, message):
    text = case("derated.rpt")
    assert old in text
    with pytest.raises(SlackError, match=re.escape(message)):
        read_report(text.replace(old, new, 1), "derated.rpt")


def test_a_path_cut_before_its_slack_fails():
    block = case("derated.rpt").split("\n\n\n")[0]
    with pytest.raises(SlackError, match="the path to less ends before its slack line"):
        read_report(block.replace("              2.19458   slack (MET)", ""))


def test_an_empty_report_and_a_second_path_to_one_endpoint_fail():
    with pytest.raises(SlackError, match="no path"):
        read_report("\n\n")
    block = case("derated.rpt").split("\n\n\n")[0]
    with pytest.raises(SlackError, match="a second min path to less"):
        read_report(block + "\n\n\n" + block)


# COMPARISON

def test_one_step_better_with_derates_fails_and_one_step_worse_passes():
    aged = read_report(case("derated.rpt"))
    better = _with_slack(case("derated.rpt"), "2.19458   slack", "2.19459   slack")
    worse = _with_slack(case("derated.rpt"), "2.19458   slack", "2.19457   slack")
    rows = {row.endpoint: row for row in compare("small", better, aged, [])}
    assert rows["less"].verdict == "fail" and rows["less"].optimism_ps == Decimal("0.01")
    assert rows["keeper/D"].verdict == "pass"
    rows = {row.endpoint: row for row in compare("small", worse, aged, [])}
    assert rows["less"].verdict == "pass" and rows["less"].optimism_ps == Decimal("-0.01")


def test_equal_slack_passes():
    paths = read_report(case("derated.rpt"))
    assert {row.verdict for row in compare("small", paths, paths, [])} == {"pass"}


def test_an_endpoint_missing_from_either_report_fails():
    whole = read_report(case("derated.rpt"))
    cut = read_report(case("derated.rpt").split("\n\n\n")[0])
    with pytest.raises(SlackError, match="aged report: no max path to keeper/D"):
        compare("small", whole, cut, [])
    with pytest.raises(SlackError, match="derated report: no max path to keeper/D"):
        compare("small", cut, whole, [])


def test_the_measured_pair_of_runs_names_the_sleep_arc():
    rows = {row.endpoint: row for row in compare("small", read_report(case("derated.rpt")),
                                                  read_report(case("aged.rpt")), [SLEEP_FALL])}
    assert rows["less"].optimism_ps == Decimal("9.00")
    assert rows["less"].through == [f"{ISOBUF} SLEEP->X combinational cell_fall early"]
    assert rows["keeper/D"].through == [] and rows["keeper/D"].verdict == "pass"


# THROUGH

def test_a_table_counts_only_on_its_own_edge_and_sense():
    path = read_report(case("derated.rpt"))[("less", "min")]
    assert through(path, [SLEEP_FALL]) == [SLEEP_FALL]
    assert through(path, [_gap(ISOBUF, "SLEEP", "X", "combinational", "cell_rise", "early")]) == []
    assert through(path, [_gap(ISOBUF, "SLEEP", "X", "combinational", "cell_fall", "late")]) == []
    assert through(path, [_gap(ISOBUF, "A", "X", "combinational", "cell_fall", "early")]) == []


def test_a_hold_table_counts_at_the_latch_hold_check_of_its_data_edge():
    text = case("derated.rpt").split("\n\n\n")[1]
    hold = (text.replace("Path Type: max", "Path Type: min")
            .replace("   0.00000    5.18798   time borrowed from endpoint", "  -0.02427    5.16371   library hold time")
            .split("\n\nTime Borrowing")[0])
    path = read_report(hold)[("keeper/D", "min")]
    assert path.constraint.role == "hold" and path.constraint.edge == "v"
    fall = _gap(LATCH, "SLEEP_B", "D", "hold_falling", "fall_constraint", "early")
    rise = _gap(LATCH, "SLEEP_B", "D", "hold_falling", "rise_constraint", "early")
    setup = _gap(LATCH, "SLEEP_B", "D", "setup_falling", "fall_constraint", "late")
    assert through(path, [fall, rise, setup]) == [fall]


# PENDING LIST

def _row(optimism_steps, listed):
    return Row("small", "less", "hold", 100 + optimism_steps, 100, [], None if listed is None else Decimal(listed))


def test_a_listed_miss_holds_up_to_its_listed_optimism():
    assert _row(900, "9.00").verdict == "miss"
    assert _row(901, "9.00").verdict == "fail"
    assert _row(900, None).verdict == "fail"
    assert _row(0, None).verdict == "pass"


def test_the_pending_list_gives_each_slack_miss_its_optimism(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("hidrift:miss:slack:small:less:hold   9.00 ps optimistic with derates.tcl\n"
                       "hidrift:miss:*                     a test case that fails\n")
    assert listed_misses(pending) == {"hidrift:miss:slack:small:less:hold": Decimal("9.00")}


@pytest.mark.parametrize("text, message", [
    ("hidrift:miss:slack:small:less:hold   optimistic by 9 ps\n", "must give its optimism"),
    ("hidrift:miss:slack:small:less:hold   9.00 ps optimistic\n" * 2, "listed twice"),
])
def test_a_garbled_or_doubled_pending_row_fails(tmp_path, text, message):
    pending = tmp_path / "pending"
    pending.write_text(text)
    with pytest.raises(SlackError, match=message):
        listed_misses(pending)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(SlackError, match="No such file"):
        listed_misses(tmp_path / "absent")


def test_the_committed_pending_list_reads():
    assert all(value > 0 for value in listed_misses().values())
    assert np.all([name.count(":") == 5 for name in listed_misses()])


# OPENSTA'S CELL_CHECK DERATES

@pytest.mark.kit
def test_opensta_scales_setup_by_the_late_and_hold_by_the_early_cell_check_derate():
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "cell_check.tcl")],
                          env=dict(os.environ, LIBERTY=str(liberty)), capture_output=True, text=True, check=True)
    margins = {}
    for line in done.stdout.splitlines():
        label, path_type, margin = line.split()
        margins[(label, path_type)] = Decimal(margin)
    step = Decimal("0.00001")                                   # the last printed decimal, each side rounded
    assert len(margins) == 6 and margins[("plain", "min")] != 0 and margins[("plain", "max")] != 0
    assert abs(margins[("early", "min")] - 2 * margins[("plain", "min")]) <= step        # hold, with -early
    assert margins[("early", "max")] == margins[("plain", "max")]
    assert abs(margins[("late", "max")] - 2 * margins[("plain", "max")]) <= step         # setup, with -late
    assert margins[("late", "min")] == margins[("plain", "min")]
