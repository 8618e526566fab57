import csv
import os
import shutil
from pathlib import Path

import pytest

from hidrift.characterize.cells import load_cells
from hidrift.characterize.corner import corner_models, parse_corner
from hidrift.characterize.flow import cell_netlists
from hidrift.checks.idvg import (PORTS, SUBCIRCUIT, IdvgError, Row, check_inputs, idvg_deck, measure, read_log,
                                 report, run_idvg)
from hidrift.spice.aged import aged_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "idvg"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
SHIFTS_MV = {"X0": 6.1, "X1": 0.0, "X2": 40.0}    # as in cases/idvg/stress.csv
CORNER = "tt_025C_1v80"


def write_inputs(folder):
    """The inverter's fresh netlist, its aged netlist written by aged_netlist, and stress.csv."""
    cells = load_cells(ROOT / "cells" / "lpflow.toml")
    fresh = cell_netlists([cells[INVERTER]], folder / "netlists")[INVERTER]
    shifts = {device: shift / 1000 for device, shift in SHIFTS_MV.items() if shift > 0}
    aged = folder / "aged"
    aged.mkdir()
    (aged / f"{INVERTER}.sp").write_text(aged_netlist(fresh.read_text(), INVERTER, shifts, "aged by test_idvg"))
    shutil.copy(CASES / "stress.csv", folder / "stress.csv")
    return folder / "stress.csv", folder / "netlists", aged


@pytest.fixture
def inputs(tmp_path):
    return write_inputs(tmp_path)


# JUDGING

@pytest.mark.parametrize("requested, measured, passes", [
    (6.1, 7.0, True), (6.1, 5.2, True), (6.1, 7.2, False), (6.1, 5.0, False),
    (0.0, 0.9, True), (0.0, -0.9, True), (0.0, 1.1, False), (0.0, -1.1, False),
])
def test_measured_shift_just_inside_and_just_past_the_limit(requested, measured, passes):
    row = Row(INVERTER, "X0", requested, 0.9, 0.9 + measured / 1000)
    assert row.passes is passes


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_names_the_largest_error_in_both_orders(tmp_path, reverse):
    rows = [Row(INVERTER, "X0", 6.1, 0.9, 0.9063), Row(INVERTER, "X2", 40.0, 0.9, 0.9394)]
    lines = []
    status = report(rows[::-1] if reverse else rows, tmp_path / "idvg.csv", lines.append)
    assert status == 0
    assert lines[-1].endswith(f"largest error -0.600 mV at {INVERTER} X2")


def test_a_miss_returns_1_and_is_written(tmp_path):
    rows = [Row(INVERTER, "X0", 6.1, 0.9, 0.9063), Row(INVERTER, "X1", 0.0, 0.9, 0.9011)]
    assert report(rows, tmp_path / "idvg.csv", lambda line: None) == 1
    with open(tmp_path / "idvg.csv", newline="") as handle:
        assert [row["verdict"] for row in csv.DictReader(handle)] == ["pass", "FAIL"]


# LOG

@pytest.mark.kit
def test_clean_log_gives_both_gate_voltages_of_every_device(inputs):
    gates = read_log((CASES / "clean.log").read_text(), check_inputs(*inputs))
    assert sorted(gates) == [(index, kind) for index in (1, 2, 3) for kind in ("aged", "fresh")]
    assert gates[(3, "fresh")] - gates[(3, "aged")] == pytest.approx(0.040, abs=1e-5)


@pytest.mark.kit
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(f"IDVG {INVERTER} X1 aged 0.902952\n", ""), "X1 aged: no result line"),
    (lambda text: text.replace("X2 fresh 0.902952", "X2 fresh 0.9o2952"), "X2 fresh: value '0.9o2952'"),
    (lambda text: text.replace("X2 fresh 0.902952", "X2 fresh"), "X2 fresh: no value"),
    (lambda text: text.replace("X1 aged 0.902952", "X1 aged 0.902952 V"), "X1 aged: no result line"),
    (lambda text: text + f"IDVG {INVERTER} X0 aged 0.896853\n", "X0 aged: given twice"),
    (lambda text: text + "Error: measure  vg_aged_3  when(WHEN) : out of interval\n", "X2 aged: ngspice: Error"),
    (lambda text: text + "Warning: singular matrix\n", "ngspice: Warning: singular matrix"),
])
def test_missing_garbled_or_error_line_fails(inputs, edit, message):
    text = edit((CASES / "clean.log").read_text())
    with pytest.raises(IdvgError, match=message):
        read_log(text, check_inputs(*inputs))


# INPUTS

@pytest.mark.kit
@pytest.mark.parametrize("case, message", [
    ("stress_missing_column.csv", "no column shift_mv"),
    ("stress_garbled.csv", "X2: shift_mv '40.0mV' is not a number"),
    ("stress_negative.csv", "X1: shift_mv -0.5 is negative"),
    ("stress_twice.csv", "X0: given twice"),
    ("stress_unknown_device.csv", f"{INVERTER} X7: the fresh netlist .* holds no device X7"),
    ("stress_nmos.csv", f"{INVERTER} X3: a sky130_fd_pr__nfet_01v8, not a PMOS"),
    ("stress_no_row.csv", f"{INVERTER} X2: a PMOS of .* with no row"),
])
def test_stress_table_error_fails(inputs, case, message):
    _, fresh, aged = inputs
    with pytest.raises(IdvgError, match=message):
        check_inputs(CASES / case, fresh, aged)


@pytest.mark.kit
def test_aged_netlist_that_differs_fails_with_the_device(inputs):
    stress, fresh, aged = inputs
    path = aged / f"{INVERTER}.sp"
    path.write_text(path.read_text().replace("Vnbti_X2 X2_nbti_gate A 0.04", "Vnbti_X2 X2_nbti_gate A 0.004"))
    with pytest.raises(IdvgError, match=f"{INVERTER} device X2: 'Vnbti_X2 X2_nbti_gate A 0.004'"):
        check_inputs(stress, fresh, aged)


@pytest.mark.kit
def test_aged_netlist_that_shifts_an_unstressed_device_fails(inputs):
    stress, fresh, aged = inputs
    path = aged / f"{INVERTER}.sp"
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("X1 "))
    shifted = f"Vnbti_X1 X1_nbti_gate A 0.0061\n{line.replace(' A ', ' X1_nbti_gate ')}"
    path.write_text(text.replace(line, shifted))
    with pytest.raises(IdvgError, match=f"{INVERTER} device X1:"):
        check_inputs(stress, fresh, aged)


@pytest.mark.kit
def test_first_line_of_the_aged_netlist_is_not_compared(inputs):
    stress, fresh, aged = inputs
    path = aged / f"{INVERTER}.sp"
    path.write_text("* written elsewhere\n" + path.read_text().partition("\n")[2])
    assert [entry.device.name for entry in check_inputs(stress, fresh, aged)] == ["X0", "X1", "X2"]


@pytest.mark.kit
def test_missing_aged_netlist_fails_with_the_cell(inputs):
    stress, fresh, aged = inputs
    (aged / f"{INVERTER}.sp").unlink()
    with pytest.raises(IdvgError, match=f"{INVERTER}: the aged netlist .* is missing, so PMOS X0, X1, X2"):
        check_inputs(stress, fresh, aged)


# KIT: these run ngspice on the kit's models

@pytest.mark.kit
def test_aged_inverter_passes_within_the_limit(tmp_path, inputs):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; the Id-Vg check needs the kit"
    lines = []
    status = run_idvg(*inputs, CORNER, tmp_path / "run", tmp_path / "idvg.csv", lines.append)
    assert status == 0, "\n".join(lines)
    with open(tmp_path / "idvg.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["device"], float(row["requested_mv"])) for row in rows] == list(SHIFTS_MV.items())
    for row in rows:
        assert abs(float(row["measured_mv"]) - SHIFTS_MV[row["device"]]) <= 1.0, "\n".join(lines)
    assert (tmp_path / "run" / "idvg.log").is_file()


def drain_shift_subcircuits(entries):
    """The aged devices with their shift source on the drain instead of the gate."""
    blocks = []
    for index, entry in enumerate(entries, start=1):
        device = entry.device
        inside = f"{device.name}_nbti_drain"
        aged = [f"Vnbti_{device.name} {inside} d {entry.shift_mv / 1000:.9g}", device.line((inside, "g", "s", "b"))]
        blocks += [f".subckt {SUBCIRCUIT.format(kind='fresh', index=index)} {' '.join(PORTS)}",
                   device.line(PORTS), ".ends",
                   f".subckt {SUBCIRCUIT.format(kind='aged', index=index)} {' '.join(PORTS)}", *aged, ".ends"]
    return "\n".join(blocks)


@pytest.mark.kit
def test_shift_on_the_drain_fails(tmp_path, inputs):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; the Id-Vg check needs the kit"
    corner = parse_corner(CORNER)
    entries = check_inputs(*inputs)
    deck = idvg_deck(entries, corner, drain_shift_subcircuits(entries), corner_models(corner))
    rows = measure(deck, entries, corner.vdd, tmp_path / "run")
    assert {row.device: row.passes for row in rows} == {"X0": False, "X1": True, "X2": False}
    assert report(rows, tmp_path / "idvg.csv", lambda line: None) == 1
