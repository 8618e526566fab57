import math
from pathlib import Path

import pytest

from hidrift.aging import stress
from hidrift.aging.profile import load_profile
from hidrift.aging.stress import (DeviceStress, State, StressError, StressResult, cell_states, check_profile_pins,
                                  check_settled, duties, read_states, run_stress, stressed, write_outputs)
from hidrift.characterize.cells import load_cells
from hidrift.characterize.corner import corner_models, parse_corner
from hidrift.characterize.flow import cell_netlists
from hidrift.spice.aged import Device, read_subcircuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
CELLS = load_cells(ROOT / "cells" / "lpflow.toml")
PREFIX = "sky130_fd_sc_hd__lpflow_"
CORNER = parse_corner("tt_025C_1v80")


def hand_shift_mv(duty):
    # 40 mV reference after 10 years at 125 C, 3 years at 85 C, Ea 0.13 eV, k in eV/K
    k = 8.617333262e-5
    return 40 * math.sqrt(duty) * (3 / 10) ** 0.25 * math.exp(-(0.13 / k) * (1 / 358.15 - 1 / 398.15))


def pmos(gate="g", drain="d", source="s"):
    return Device("X0", drain, gate, source, "b", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15,
                  ("X0", drain, gate, source, "b", "sky130_fd_pr__pfet_01v8_hvt", "w=1", "l=0.15"))


# STATES AND PROBABILITIES

def test_states_of_an_inverter_take_the_pin_probability():
    profile = load_profile(CASES / "hand.toml")
    states = cell_states(CELLS[PREFIX + "clkinvkapwr_2"], profile)
    assert [(state.label(), state.expected) for state in states] == [("A=0", 1), ("A=1", 0)]
    assert [state.probability for state in states] == pytest.approx([0.1, 0.9])


def test_latch_states_store_as_often_as_the_data_is_high():
    profile = load_profile(CASES / "hand.toml")
    states = cell_states(CELLS[PREFIX + "inputisolatch_1"], profile)
    assert len(states) == 8
    assert sum(state.probability for state in states) == pytest.approx(1.0)
    by_label = {state.label(): state for state in states}

    # D is not overridden, so P(D = 1) = P(IQ = 1) = 0.5 and every state is 1/8
    assert by_label["D=1 SLEEP_B=0 IQ=0"].probability == pytest.approx(0.125)
    assert by_label["D=1 SLEEP_B=0 IQ=0"].expected == 0
    assert by_label["D=0 SLEEP_B=0 IQ=1"].expected == 1
    assert by_label["D=1 SLEEP_B=1 IQ=0"].expected == 1
    assert by_label["D=0 SLEEP_B=1 IQ=1"].expected == 0


def test_a_profile_pin_that_no_cell_has_is_refused(tmp_path):
    text = (CASES / "hand.toml").read_text().replace("SLEEP = 0.2", "SLEPE = 0.2")
    (tmp_path / "typo.toml").write_text(text)
    with pytest.raises(StressError, match="typo.toml: signal_probability.pins names SLEPE"):
        check_profile_pins(load_profile(tmp_path / "typo.toml"), CELLS)
    check_profile_pins(load_profile(CASES / "hand.toml"), CELLS)


# THE STRESS RULE

def test_stress_needs_the_gate_more_than_half_the_supply_below_the_source():
    device = pmos()
    assert stressed(device, {"g": 0.0, "d": 0.0, "s": 0.9001}, 1.8)
    assert not stressed(device, {"g": 0.0, "d": 0.0, "s": 0.8999}, 1.8)


def test_the_higher_terminal_is_the_source_in_either_order():
    device = pmos()
    assert stressed(device, {"g": 0.0, "d": 1.8, "s": 0.0}, 1.8)
    assert stressed(device, {"g": 0.0, "d": 0.0, "s": 1.8}, 1.8)
    assert not stressed(device, {"g": 1.8, "d": 1.8, "s": 0.0}, 1.8)
    assert not stressed(device, {"g": 1.8, "d": 0.0, "s": 1.8}, 1.8)


class _Circuit:
    def __init__(self, devices):
        self.devices = devices

    def pmos(self):
        return self.devices


def _state(cell, probability, volts, index=0):
    state = State(cell, {"A": 0}, None, probability, 1, index)
    state.volts = volts
    return state


def test_duty_adds_the_probability_of_each_stressed_state():
    cell = CELLS[PREFIX + "clkinvkapwr_2"]
    states = [_state(cell, 0.1, {"g": 0.0, "d": 1.8, "s": 1.8}, 0), _state(cell, 0.9, {"g": 1.8, "d": 0.0, "s": 1.8}, 1)]
    found, stressed_in = duties(states, {cell.name: _Circuit([pmos()])}, 1.8)
    assert found == {(cell.name, "X0"): pytest.approx(0.1)}
    assert stressed_in == {0: ["X0"]}


def test_a_duty_over_1_is_refused():
    cell = CELLS[PREFIX + "clkinvkapwr_2"]
    states = [_state(cell, 0.6, {"g": 0.0, "d": 1.8, "s": 1.8}, 0), _state(cell, 0.6, {"g": 0.0, "d": 1.8, "s": 1.8}, 1)]
    with pytest.raises(StressError, match="X0: duty 1.2 is over 1"):
        duties(states, {cell.name: _Circuit([pmos()])}, 1.8)


# READING THE RUN

INVERTER_LOG = """\
READ s0 Y 1.8
READ s0 A 0
READ s0 KAPWR 1.8
MARK op-done
MARK stress-done
"""


def _inverter_states():
    cell = CELLS[PREFIX + "clkinvkapwr_2"]
    text = (CASES / "fighting_inverter.sp").read_text().replace("stress_fighting_inverter", cell.name)
    circuit = read_subcircuit(text.replace("X1 Y KAPWR", "X1 Y A"), cell.name)
    return [State(cell, {"A": 0}, None, 1.0, 1, 0)], {cell.name: circuit}


def test_the_reads_of_a_clean_run_fill_the_state():
    states, circuits = _inverter_states()
    read_states(INVERTER_LOG, states, circuits, "stress.log")
    assert states[0].volts == {"y": 1.8, "a": 0.0, "kapwr": 1.8}


@pytest.mark.parametrize("log, message", [
    (INVERTER_LOG.replace("READ s0 A 0\n", ""), "A=0: no value for net A"),
    (INVERTER_LOG.replace("READ s0 A 0", "READ s0 A 0..1"), r"A=0: A reads '0\.\.1'"),
    (INVERTER_LOG.replace("READ s0 A 0", "READ s0 A"), "unparsed line 'READ s0 A'"),
    (INVERTER_LOG + "READ s0 A 0\n", "A=0: net A is read twice"),
    (INVERTER_LOG.replace("MARK stress-done\n", ""), "did not reach stress-done"),
    (INVERTER_LOG + "Error: no such vector r0_1\n", "ngspice: Error: no such vector"),
])
def test_a_missing_or_garbled_read_fails_with_the_state_named(log, message):
    states, circuits = _inverter_states()
    with pytest.raises(StressError, match=message):
        read_states(log, states, circuits, "stress.log")


def test_an_output_just_inside_its_margin_settles_and_just_past_it_does_not(header):
    cell = CELLS[PREFIX + "clkinvkapwr_2"]
    margin = stress.OUTPUT_MARGIN * 1.8
    check_settled([_state(cell, 1.0, {"y": 1.8 - margin + 1e-6})], {}, header)
    with pytest.raises(StressError, match=r"clkinvkapwr_2 state A=0: Y settles at 1\.62 V, not at its level 1\.8 V"):
        check_settled([_state(cell, 1.0, {"y": 1.8 - margin - 1e-6})], {}, header)


def test_a_latch_output_that_still_moves_does_not_settle(header):
    cell = CELLS[PREFIX + "inputisolatch_1"]
    state = State(cell, {"D": 1, "SLEEP_B": 0}, 1, 1.0, 1, 3)
    state.volts = {"q": 1.8}
    check_settled([state], {"s3": 1.8 - 0.9e-3}, header)
    with pytest.raises(StressError, match="IQ=1: Q still moves 1.1 mV"):
        check_settled([state], {"s3": 1.8 - 1.1e-3}, header)


# OUTPUTS

@pytest.mark.kit
def test_a_device_that_the_netlist_does_not_hold_writes_nothing(tmp_path):
    netlists = cell_netlists([CELLS[PREFIX + "clkinvkapwr_2"]], tmp_path / "netlists")
    name = PREFIX + "clkinvkapwr_2"
    rows = [DeviceStress(name, "X9", "A", "sky130_fd_pr__pfet_01v8_hvt", 0.5, "20.000000", 1e11)]
    profile = load_profile(CASES / "hand.toml")
    (tmp_path / "aging").mkdir()
    (tmp_path / "aging" / "stress.csv").write_text("an earlier run\n")
    with pytest.raises(ValueError, match="holds no device X9"):
        write_outputs(StressResult(rows, [], {}), profile, netlists, tmp_path / "aging")
    assert list((tmp_path / "aging").iterdir()) == []


# RUNS OF NGSPICE

@pytest.mark.kit
def test_hand_calculations_of_duty_and_shift(tmp_path, header):
    names = [PREFIX + "clkinvkapwr_2", PREFIX + "clkbufkapwr_8", PREFIX + "isobufsrc_4"]
    cells = {name: CELLS[name] for name in names}
    netlists = cell_netlists(cells.values(), tmp_path / "netlists")
    profile = load_profile(CASES / "hand.toml")
    result = run_stress(CORNER, header, cells, netlists, corner_models(CORNER), profile, tmp_path / "run")
    found = {(row.cell.removeprefix(PREFIX), row.gate): [] for row in result.rows}
    for row in result.rows:
        found[(row.cell.removeprefix(PREFIX), row.gate)].append(row)

    # P(A) = 0.9, P(SLEEP) = 0.2; the series PMOS of isobufsrc_4 conduct only below an open SLEEP pair
    expected = {
        ("clkinvkapwr_2", "A"): (3, 0.1),
        ("clkbufkapwr_8", "A"): (2, 0.1),
        ("clkbufkapwr_8", "a_110_47#"): (8, 0.9),
        ("isobufsrc_4", "A"): (1, 0.1),
        ("isobufsrc_4", "SLEEP"): (4, 0.8),
        ("isobufsrc_4", "a_419_21#"): (4, 0.9 * 0.8),
    }
    assert set(found) == set(expected)
    for key, (count, duty) in expected.items():
        assert len(found[key]) == count, key
        for row in found[key]:
            assert row.duty == pytest.approx(duty, abs=1e-12), key
            assert float(row.shift_text) == pytest.approx(hand_shift_mv(duty), abs=1e-6), key
    assert hand_shift_mv(0.1) == pytest.approx(6.13, abs=0.01)


@pytest.mark.kit
@pytest.mark.parametrize("name, netlist, message", [
    ("stress_broken_inverter", "broken_inverter.sp",
     "stress_broken_inverter state A=0 fails on its own: Fatal: Number of finger = 0"),
    ("stress_fighting_inverter", "fighting_inverter.sp", "stress_fighting_inverter state A=0: Y settles at"),
])
def test_a_failed_operating_point_or_an_unsettled_output_names_the_cell_and_state(tmp_path, header, name, netlist,
                                                                                   message):
    cells = {name: load_cells(CASES / "cells.toml")[name]}
    profile = load_profile(CASES / "hand.toml")
    with pytest.raises(StressError, match=message):
        run_stress(CORNER, header, cells, {name: CASES / netlist}, corner_models(CORNER), profile,
                   tmp_path / "run")


def test_a_missing_ngspice_stops_the_run(tmp_path, header, monkeypatch, case_models):
    monkeypatch.setenv("PATH", str(tmp_path))
    cells = {PREFIX + "clkinvkapwr_2": CELLS[PREFIX + "clkinvkapwr_2"]}
    with pytest.raises(StressError, match="^ngspice is not on the path$"):
        run_stress(CORNER, header, cells, {}, case_models, load_profile(CASES / "hand.toml"), tmp_path / "run")


def test_a_run_without_cells_is_refused(tmp_path, header, case_models):
    with pytest.raises(StressError, match="^no cell to stress$"):
        run_stress(CORNER, header, {}, {}, case_models, load_profile(CASES / "hand.toml"), tmp_path / "run")
