import re

import pytest

from hidrift.characterize.session import SessionError, load_seconds, render_bench, render_session
from tests.conftest import inverter_session


def test_bench_for_tt_025C_1v80_sets_temp_25():
    session = inverter_session("tt_025C_1v80")
    text = render_bench(session.cells[0], session, "cell.sp")
    assert text.splitlines()[0].startswith("* hidrift bench sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
    assert re.search(r"^\.temp 25$", text, re.MULTILINE)
    assert '.lib "' in text and text.rstrip().endswith(".end")


def test_bench_temperature_follows_the_corner():
    session = inverter_session("ss_n40C_1v60")
    assert re.search(r"^\.temp -40$", render_bench(session.cells[0], session, "cell.sp"), re.MULTILINE)


def test_bench_drives_every_supply_and_input():
    session = inverter_session()
    text = render_bench(session.cells[0], session, "cell.sp")
    for line in ("vkapwr kapwr 0 1.8", "vvpwr vpwr 0 1.8", "vvgnd vgnd 0 0", "vvnb vnb 0 0", "vvpb vpb 0 1.8"):
        assert line in text
    assert "xdut a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2" in text
    assert "compose mode_c0a0_a values 2" in text


def test_session_sources_each_bench_and_removes_it():
    text = render_session(inverter_session())
    assert text.splitlines()[0] == "* hidrift characterisation session tt_025C_1v80"
    assert re.search(r"^\.temp 25$", text, re.MULTILINE)
    assert "set num_threads=1" in text
    source = text.index("source bench_{$cell}.sp")
    assert source < text.index("remcirc")
    assert "foreach cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2" in text
    assert "foreach slew $&arc_slews" in text and "foreach load $&arc_loads" in text
    assert "alter cload = $&cval" in text and "alter @v{$pin}[pwl]" in text
    assert "${" not in text


def test_load_time_comes_from_the_source_marks():
    marks = [("source-start", "a", 1.0), ("source-done", "a", 7.5), ("source-start", "b", 20.0),
             ("source-done", "b", 26.0), ("session-done", None, 90.0)]
    assert load_seconds(marks) == 12.5
    with pytest.raises(SessionError, match="without a start"):
        load_seconds([("source-done", "a", 7.5)])
    with pytest.raises(SessionError, match="no end mark"):
        load_seconds([("source-start", "a", 1.0), ("session-done", None, 9.0)])
