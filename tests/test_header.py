from pathlib import Path

import pytest

from hidrift.characterize.corner import kit_liberty
from hidrift.characterize.header import HeaderError, read_header, read_kit
from hidrift.liberty.parser import parse_file

CASES = Path(__file__).parent / "cases" / "header"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


@pytest.mark.kit
def test_kit_header_and_grid():
    header, grids = read_kit(kit_liberty("tt_025C_1v80"), [INVERTER])
    assert header.ramp_share == pytest.approx(0.6)
    assert header.voltages["KAPWR"] == 1.8 and header.voltages["VGND"] == 0.0
    assert (header.temperature, header.voltage) == (25.0, 1.8)
    slews, loads = grids[INVERTER][("A", "Y")]
    assert len(slews) == 7 and len(loads) == 7 and slews[0] == 0.01
    assert not header.library.groups("cell")


def test_small_header_reads():
    header = read_header(parse_file(CASES / "base.lib"), "base.lib")
    assert header.share("slew_upper_threshold_pct_fall") == 0.8
    assert header.voltages == {"VPWR": 1.8, "VGND": 0.0}


@pytest.mark.parametrize("name, message", [
    ("no_derate", "slew_derate_from_library"), ("picoseconds", "not 1ns"),
    ("upside_down", "not ordered"), ("short_voltage_map", "voltage_map")])
def test_bad_headers_fail(name, message):
    with pytest.raises((HeaderError, KeyError), match=message):
        read_header(parse_file(CASES / f"{name}.lib"), f"{name}.lib")


@pytest.mark.kit
def test_cell_missing_from_the_kit_fails():
    with pytest.raises(HeaderError, match="no cell"):
        read_kit(kit_liberty("tt_025C_1v80"), ["sky130_fd_sc_hd__nokit_1"])


@pytest.mark.kit
def test_kit_constraint_grids_of_the_latch():
    from hidrift.characterize.header import read_kit_constraints

    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    _, delays, constraints = read_kit_constraints(kit_liberty("tt_025C_1v80"), [latch])
    assert set(delays[latch]) == {("D", "Q"), ("SLEEP_B", "Q")}
    assert set(constraints[latch]) == {("SLEEP_B", "D", "setup_falling"), ("SLEEP_B", "D", "hold_falling"),
                                       ("SLEEP_B", "SLEEP_B", "min_pulse_width")}
    assert constraints[latch][("SLEEP_B", "D", "setup_falling")] == ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    assert constraints[latch][("SLEEP_B", "SLEEP_B", "min_pulse_width")] == ((0.01, 0.5, 1.5), ())
