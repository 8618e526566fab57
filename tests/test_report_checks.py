import os
import re
from pathlib import Path

import pytest

from hidrift.liberty import parse_file, write_file
from hidrift.liberty.report_checks import (
    ReportChecksError, TimingPath, compare_reports, count_paths, mapped_cells, read_report, read_report_file, run)

CASES = Path(__file__).parent / "cases" / "report_checks"
LIBERTY_CASES = Path(__file__).parent / "cases" / "liberty"
TT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ORIGINAL_Q = "   0.0131    0.1419    0.3932    0.3932 ^ r1/Q (sky130_fd_sc_hd__dfxtp_1)"
CHANGED_Q = "   0.0131    0.1419    0.4325    0.3932 ^ r1/Q (sky130_fd_sc_hd__dfxtp_1)"


def case(name):
    return (CASES / name).read_text()


def shipped_tt():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; report_checks on the shipped tt corner needs the kit"
    shipped = Path(pdk_root) / TT_LIBRARY
    assert shipped.is_file(), f"{shipped} is missing"
    return shipped


def figures(counts):
    return {path_type: (found.paths, found.endpoints, found.latch_paths) for path_type, found in counts.items()}


def path(path_type, endpoint, latch=False):
    return TimingPath("r1", endpoint, "clk", path_type, latch)


# COMPARISON

def test_identical_reports_pass():
    text = case("four_endpoints.rpt")
    assert figures(compare_reports(text, text)) == {"max": (4, 4, 2), "min": (4, 4, 2)}


@pytest.mark.parametrize("first, second, removed, added", [
    ("four_endpoints.rpt", "changed_number.rpt", ORIGINAL_Q, CHANGED_Q),
    ("changed_number.rpt", "four_endpoints.rpt", CHANGED_Q, ORIGINAL_Q),
])
def test_changed_number_fails_and_the_diff_names_it(first, second, removed, added):
    with pytest.raises(ReportChecksError, match="differ in 2 lines") as caught:
        compare_reports(case(first), case(second), first, second)
    diff = str(caught.value).splitlines()
    assert f"--- {first}" in diff and f"+++ {second}" in diff
    assert f"-{removed}" in diff and f"+{added}" in diff


def test_identical_reports_with_only_max_paths_fail():
    text = case("max_only.rpt")
    with pytest.raises(ReportChecksError, match="no min path"):
        compare_reports(text, text)


def test_empty_report_fails():
    with pytest.raises(ReportChecksError, match="is empty"):
        read_report_file(CASES / "empty.rpt")
    with pytest.raises(ReportChecksError, match="no max path"):
        compare_reports("", "")


def test_missing_report_fails():
    with pytest.raises(ReportChecksError, match="is missing"):
        read_report_file(CASES / "absent.rpt")


@pytest.mark.parametrize("name, message", [
    ("three_min_endpoints.rpt", "3 min endpoints, fewer than the 4 required"),
    ("three_max_endpoints.rpt", "3 max endpoints, fewer than the 4 required"),
])
def test_report_just_under_the_endpoint_count_fails(name, message):
    with pytest.raises(ReportChecksError, match=re.escape(message)):
        compare_reports(case("four_endpoints.rpt"), case(name))
    with pytest.raises(ReportChecksError, match=re.escape(message)):
        compare_reports(case(name), case("four_endpoints.rpt"))


def test_endpoint_count_limit():
    paths = read_report(case("four_endpoints.rpt"))
    assert figures(count_paths(paths, endpoints_required=4))["max"] == (4, 4, 2)
    with pytest.raises(ReportChecksError, match="4 max endpoints, fewer than the 5 required"):
        count_paths(paths, endpoints_required=5)


def test_repeated_endpoint_counts_once():
    paths = [path("max", name) for name in ("r1", "r2", "r3", "r3")] + [path("min", name) for name in "abcd"]
    paths[0] = path("max", "r1", latch=True)
    paths[4] = path("min", "a", latch=True)
    with pytest.raises(ReportChecksError, match="3 max endpoints"):
        count_paths(paths)


@pytest.mark.parametrize("max_latch, min_latch, message", [
    (1, 0, "0 min paths through a latch"),
    (0, 1, "0 max paths through a latch"),
])
def test_both_path_types_need_a_latch_path(max_latch, min_latch, message):
    paths = [path("max", name, latch=index < max_latch) for index, name in enumerate("abcd")]
    paths += [path("min", name, latch=index < min_latch) for index, name in enumerate("abcd")]
    with pytest.raises(ReportChecksError, match=message):
        count_paths(paths)
    assert figures(count_paths(paths, latch_paths_required=0))


# GARBLED REPORTS

def test_cut_report_fails():
    with pytest.raises(ReportChecksError, match="from r1 to l1 has no slack line"):
        read_report(case("cut.rpt"))


@pytest.mark.parametrize("old, new, message", [
    ("Path Type: max", "Path Type: typ", "path type 'typ' is neither max nor min"),
    ("\n\nStartpoint: a", "\n\nNo paths found.\nStartpoint: a", "unexpected line 'No paths found.' between paths"),
    ("Endpoint: q (output port clocked by clk)", "Endpoint: q", "expected 'Endpoint: name (kind)'"),
    ("Path Group: clk\nPath Type: min", "Path Type: min", "expected 'Path Group:'"),
    ("                                 0.3695   data arrival time",
     "Warning: a line out of place", "unexpected line 'Warning: a line out of place' in a path"),
    ("\n                                 0.4747   slack (MET)", "", "ends before its slack line"),
    ("max time borrow                         4.8757", "max time borrow", "in time borrowing"),
])
def test_garbled_report_fails(old, new, message):
    text = case("four_endpoints.rpt")
    assert old in text
    with pytest.raises(ReportChecksError, match=re.escape(message)):
        read_report(text.replace(old, new, 1))


# MAPPED CELLS

def test_mapped_cells_are_kit_cells():
    assert mapped_cells(CASES / "stat_mapped.json") == {
        "sky130_fd_sc_hd__buf_1": 1, "sky130_fd_sc_hd__dfxtp_1": 2, "sky130_fd_sc_hd__dlxtn_1": 1}


@pytest.mark.parametrize("name, message", [
    ("stat_unmapped.json", "not kit cells: $_DLATCH_N_"),
    ("stat_no_cells.json", "holds no cells"),
    ("stat_garbled.json", "no cell counts of small"),
    ("absent.json", "no cell counts of small"),
])
def test_bad_cell_counts_fail(name, message):
    with pytest.raises(ReportChecksError, match=re.escape(message)):
        mapped_cells(CASES / name)


# TOOL RUNS

def test_missing_library_fails(tmp_path):
    with pytest.raises(ReportChecksError, match="the library is missing"):
        run(LIBERTY_CASES / "small.lib", tmp_path / "absent.lib", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReportChecksError, match="yosys is not on the path"):
        run(LIBERTY_CASES / "small.lib", LIBERTY_CASES / "small.lib", tmp_path / "out")


@pytest.mark.kit
def test_garbled_roundtrip_library_fails(tmp_path):
    with pytest.raises(ReportChecksError, match="sta on .*brace_missing.lib exited with 1"):
        run(shipped_tt(), LIBERTY_CASES / "brace_missing.lib", tmp_path)
    assert (tmp_path / "original.report.txt").is_file()
    assert not (tmp_path / "roundtrip.report.txt").exists()


# SHIPPED LIBRARY

@pytest.mark.kit
def test_shipped_tt_report_checks_identical(tmp_path):
    shipped = shipped_tt()
    copy = write_file(parse_file(shipped), tmp_path / shipped.name)

    summary = run(shipped, copy, tmp_path / "out")
    assert all(name.startswith("sky130_fd_sc_hd__") for name in summary.cells)
    assert any("__dlx" in name for name in summary.cells)
    assert any("__df" in name for name in summary.cells)
    for found in summary.counts.values():
        assert found.endpoints >= 4 and found.latch_paths >= 1
    assert summary.files["original"].read_text() == summary.files["roundtrip"].read_text()


def test_a_borrowing_row_may_lead_with_a_derived_clock_name():
    text = case("four_endpoints.rpt")
    row = "clk pulse width                         5.0000"
    assert row in text
    paths = read_report(text.replace(row, "clk' nominal pulse width                5.0000", 1))
    assert paths == read_report(text)
