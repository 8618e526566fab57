import sys
from pathlib import Path

import pytest

from hidrift.report.histograms import (EDGES, MATPLOTLIB_MISSING, HistogramError, bin_labels, bin_of,
                                       group_errors, histograms, overall_median_abs, read_reference, summarise)

CASES = Path(__file__).parent / "cases" / "histograms"


def summary_of(name, cell, kind):
    return summarise(group_errors(read_reference(CASES / name))[cell][kind])


def counted(summary):
    return {label: count for label, count in zip(bin_labels(), summary.counts) if count}


def run_text_only(name, tmp_path):
    lines = []
    status = histograms(CASES / name, "test run", tmp_path / "out.md", None, out=lines.append)
    return status, lines


# BINS

def test_edges_are_every_five_percent():
    assert EDGES[0] == -50 and EDGES[-1] == 50 and len(EDGES) == 21
    assert len(bin_labels()) == 22


def test_value_on_an_edge_counts_in_the_bin_above():
    assert bin_labels()[bin_of(10.0)] == "10"
    assert bin_labels()[bin_of(9.99)] == "5"
    assert bin_labels()[bin_of(-50.0)] == "-50"
    assert bin_labels()[bin_of(-50.01)] == "< -50"
    assert bin_labels()[bin_of(50.0)] == ">= 50"
    assert bin_labels()[bin_of(49.99)] == "45"


def test_bin_counts_by_hand():
    # cell_rise errors: 10, 9.99, 50, 49.99, -50, -50.01, 0, 150 (kit 100 ps)
    rise = summary_of("bins.csv", "inv", "cell_rise")
    assert counted(rise) == {"< -50": 1, "-50": 1, "0": 1, "5": 1, "10": 1, "45": 1, ">= 50": 2}
    assert rise.rows == 8

    # cell_fall errors: -5, 15, 0 (kit 200 ps)
    fall = summary_of("bins.csv", "inv", "cell_fall")
    assert counted(fall) == {"-5": 1, "0": 1, "15": 1}
    assert fall.rows == 3


def test_markdown_row_holds_the_counts(tmp_path):
    run_text_only("bins.csv", tmp_path)
    text = (tmp_path / "out.md").read_text()
    counts = "1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2"
    assert f"| cell_rise | {counts} | 8 |" in text
    assert "### inv" in text and "Run: test run." in text


# MEDIANS

def test_medians_by_hand():
    rise = summary_of("bins.csv", "inv", "cell_rise")
    assert rise.median_pct == pytest.approx((9.99 + 10) / 2)
    assert rise.median_abs_pct == pytest.approx((49.99 + 50) / 2)

    fall = summary_of("bins.csv", "inv", "cell_fall")
    assert fall.median_pct == 0.0
    assert fall.median_abs_pct == 5.0


def test_overall_median_by_hand(tmp_path):
    # |error| of the 11 rows: 0, 0, 5, 9.99, 10, 15, 49.99, 50, 50, 50.01, 150; the sixth is 15
    assert overall_median_abs(read_reference(CASES / "bins.csv")) == pytest.approx(15.0)

    # |error| over both cells: 3, 12, 20, 4; the mean of 4 and 12 is 8
    status, lines = run_text_only("median.csv", tmp_path)
    assert status == 0
    assert any(line.startswith("median absolute error over all 4 delay and slew rows: 8.0000 %") for line in lines)
    assert "The median absolute error over all 4 delay and slew rows is 8.0000 %." in (tmp_path / "out.md").read_text()
    assert summary_of("median.csv", "inv", "cell_rise").median_pct == -4.5
    assert summary_of("median.csv", "buf", "cell_rise").median_pct == 8.0


# LARGEST

@pytest.mark.parametrize("name", ["largest_first.csv", "largest_last.csv"])
def test_largest_error_in_either_order(name):
    # cell_rise: -40 and +30; cell_fall: +40 and -30
    assert summary_of(name, "inv", "cell_rise").largest_abs_pct == 40.0
    assert summary_of(name, "inv", "cell_fall").largest_abs_pct == 40.0


# KINDS

def test_other_kind_is_its_own_row(tmp_path):
    status, lines = run_text_only("other_kind.csv", tmp_path)
    assert status == 0
    assert list(group_errors(read_reference(CASES / "other_kind.csv"))["inv"]) == ["cell_rise", "rise_power"]
    assert "table kinds shown as rows of their own: rise_power" in lines
    text = (tmp_path / "out.md").read_text()
    assert "| rise_power |" in text and "rows of their own: rise_power." in text


def test_smallest_positive_kit_is_read():
    assert summary_of("small_kit.csv", "inv", "cell_rise").median_pct == 0.0


# REFUSED INPUT

@pytest.mark.parametrize("name, message", [
    ("garbled.csv", "line 3: own_ps '1x0' is not a number"),
    ("not_finite.csv", "line 4: own_ps 'nan' is not a finite number"),
    ("short_row.csv", "line 3: 6 fields"),
    ("duplicate.csv", "line 4: the same entry as line 2"),
    ("missing_column.csv", "line 1: .*missing kit_ps"),
    ("zero_kit.csv", "line 3: kit_ps '0' of a cell_rise table is not above zero"),
    ("empty.csv", "line 1: the file is empty"),
    ("header_only.csv", "line 2: no delay or slew rows after the header"),
    ("constraints_only.csv", "line 4: no delay or slew rows after the header"),
])
def test_bad_input_fails_with_its_line_and_writes_nothing(name, message, tmp_path):
    with pytest.raises(HistogramError, match=message):
        histograms(CASES / name, "test run", tmp_path / "out.md", tmp_path / "out.png", out=lambda _: None)
    assert list(tmp_path.iterdir()) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        histograms(tmp_path / "none.csv", "test run", tmp_path / "out.md", None)


def test_empty_run_name_fails(tmp_path):
    with pytest.raises(HistogramError, match="run name is empty"):
        histograms(CASES / "bins.csv", "  ", tmp_path / "out.md", None)


def test_output_over_the_input_fails(tmp_path):
    with pytest.raises(HistogramError, match="different files"):
        histograms(CASES / "bins.csv", "test run", CASES / "bins.csv", None)


# PNG

def test_missing_matplotlib_fails_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    monkeypatch.setitem(sys.modules, "matplotlib.figure", None)
    with pytest.raises(RuntimeError) as caught:
        histograms(CASES / "median.csv", "test run", tmp_path / "out.md", tmp_path / "out.png", out=lambda _: None)
    assert str(caught.value) == MATPLOTLIB_MISSING
    assert list(tmp_path.iterdir()) == []


def test_png_is_written(tmp_path):
    from hidrift.report.histograms import render_figure

    figure = render_figure(read_reference(CASES / "median.csv"), "CI run of the test", CASES / "median.csv")
    assert len(figure.axes) == 2
    assert figure.get_suptitle().startswith("CI run of the test")

    lines = []
    status = histograms(CASES / "median.csv", "CI run of the test", tmp_path / "out.md", tmp_path / "png" / "out.png",
                        out=lines.append)
    assert status == 0
    assert (tmp_path / "png" / "out.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["out.md", "out.png", "png"]


# CONSTRAINTS

def test_constraints_are_differences_in_ps_apart_from_the_percent_bins(tmp_path):
    # setup rise: own - kit of 4.2, -10 and 2 ps around kit values through zero; hold fall: -60 ps
    entries = read_reference(CASES / "constraints.csv")
    assert list(group_errors(entries)["latch"]) == ["cell_rise"]
    assert overall_median_abs(entries) == pytest.approx(10.0)
    status, lines = run_text_only("constraints.csv", tmp_path)
    assert status == 0
    assert "latch setup_falling rise_constraint: 3 rows, own - kit from -10.00 to 4.20 ps" in lines
    text = (tmp_path / "out.md").read_text()
    assert "| latch | setup_falling | rise_constraint | 3 | 2.00 | -10.00 | 4.20 |" in text
    assert "| latch | hold_falling | fall_constraint | 1 | -60.00 | -60.00 | -60.00 |" in text
    assert "(2 delay and slew rows, 4 constraint rows)" in text
