import pytest

from hidrift.spice.results import Key, ResultError, read_session

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def expected():
    return [Key(CELL, "c0a0", "grid", "0.01", "0.0005", quantity) for quantity in ("rise_transition", "v_end")]


def log(*lines):
    return "\n".join(["Circuit: * hidrift session", "MARK source-start " + CELL,
                      "Total elapsed time (seconds) = 1.5", "MARK source-done " + CELL,
                      "Total elapsed time (seconds) = 8.25", "No. of Data Rows : 2014", *lines,
                      "MARK session-done", "Total elapsed time (seconds) = 9.0"])


GOOD = (f"RESULT {CELL} c0a0 grid 0.01 0.0005 rise_transition 1.23456E-11",
        f"RESULT {CELL} c0a0 grid 0.01 0.0005 v_end 1.8")


def test_clean_log_is_read():
    result = read_session(log(*GOOD), expected())
    assert result.values[expected()[0]] == pytest.approx(1.23456e-11)
    assert result.transients == 1
    assert [mark for mark, _, _ in result.marks] == ["source-start", "source-done", "session-done"]


def test_missing_line_names_the_point():
    with pytest.raises(ResultError, match="slew 0.01 load 0.0005 v_end: no result line"):
        read_session(log(GOOD[0]), expected())


def test_failed_measurement_fails():
    failed = (f"RESULT {CELL} c0a0 grid 0.01 0.0005 rise_transition ", GOOD[1])
    with pytest.raises(ResultError, match="rise_transition: no value"):
        read_session(log(*failed), expected())


def test_error_line_in_the_log_fails():
    noisy = GOOD + ("Error: measure  tr_rise  trig(TRIG) : out of interval",)
    with pytest.raises(ResultError, match="out of interval"):
        read_session(log(*noisy), expected())


def test_failed_meas_line_fails():
    noisy = GOOD + (" meas tran bad trig v(a) val=3 rise=1 targ v(y) val=0.9 fall=1 failed!",)
    with pytest.raises(ResultError, match="failed!"):
        read_session(log(*noisy), expected())


def test_garbled_value_fails():
    garbled = (f"RESULT {CELL} c0a0 grid 0.01 0.0005 rise_transition 1.2x3E-11", GOOD[1])
    with pytest.raises(ResultError, match="'1.2x3E-11' is not a number"):
        read_session(log(*garbled), expected())


def test_value_that_is_not_finite_fails():
    with pytest.raises(ResultError, match="not finite"):
        read_session(log(f"RESULT {CELL} c0a0 grid 0.01 0.0005 rise_transition nan", GOOD[1]), expected())


def test_unexpected_and_repeated_lines_fail():
    with pytest.raises(ResultError, match="unexpected result"):
        read_session(log(*GOOD, f"RESULT {CELL} c0a0 grid 0.02 0.0005 v_end 1.8"), expected())
    with pytest.raises(ResultError, match="given twice"):
        read_session(log(*GOOD, GOOD[1]), expected())


def test_cut_result_line_fails():
    with pytest.raises(ResultError, match="is not 'RESULT"):
        read_session(log(*GOOD, f"RESULT {CELL} c0a0 grid"), expected())


def test_warning_and_step_failure_lines_fail():
    for line in ("Warning: singular matrix:  check nodes y and y", "doAnalyses: TRAN:  Timestep too small"):
        with pytest.raises(ResultError):
            read_session(log(*GOOD, line), expected())


def test_mark_without_its_elapsed_time_fails():
    lines = log(*GOOD).splitlines()
    lines.remove("Total elapsed time (seconds) = 8.25")
    with pytest.raises(ResultError, match="mark source-done .* has no elapsed time"):
        read_session("\n".join(lines), expected())
