import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from hidrift.characterize.cells import (
    CellError, check_ports, expression_names, kit_view, lef_area, load_cells, subckt_ports,
)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "lpflow.toml"
CASES = ROOT / "tests" / "cases" / "cells"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

SIX = [
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_inputisolatch_1",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
]


@pytest.fixture(scope="module")
def kit_cells():
    """Each cell's group text in the kit's tt Liberty."""
    text = (Path(os.environ["PDK_ROOT"]) / KIT_LIB).read_text()
    groups = {}
    for name in SIX:
        start = text.index(f'cell ("{name}")')
        end = text.find("\n    cell (", start + 1)
        groups[name] = text[start:end if end > 0 else len(text)]
    return groups


# REAL CELLS

def test_real_cells_load():
    cells = load_cells(CELLS)
    assert list(cells) == SIX
    assert cells["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"].netlist == "cdl"
    assert all(c.netlist == "spice" for n, c in cells.items() if "lsbuf" not in n)

    latch = cells["sky130_fd_sc_hd__lpflow_inputisolatch_1"]
    assert latch.latch.state == ("IQ", "IQ_N")
    assert latch.pins["SLEEP_B"].clock
    kinds = sorted(a.timing_type for a in latch.arcs)
    assert kinds == ["combinational", "hold_falling", "min_pulse_width", "rising_edge", "setup_falling"]


@pytest.mark.kit
def test_real_ports_match_kit_netlists():
    check_ports(load_cells(CELLS))


@pytest.mark.kit
def test_real_cells_agree_with_kit_liberty(kit_cells):
    for name, cell in load_cells(CELLS).items():
        group = kit_cells[name]
        pins = re.findall(r'\bpin \("(\w+)"\)', group)
        pg_pins = re.findall(r'\bpg_pin \("(\w+)"\)', group)
        assert sorted(pins) == sorted(cell.pins), name
        assert sorted(pg_pins) == sorted(cell.pg_pins), name
        for out in cell.outputs:
            assert f'function : "{cell.pins[out].function}"' in group, name
            assert f'power_down_function : "{cell.pins[out].power_down_function}"' in group, name
        for pg in cell.pg_pins.values():
            assert f'pg_type : "{pg.pg_type}"' in group, name
        assert ('always_on : "true"' in group) == cell.always_on, name
        assert ('is_isolation_cell : "true"' in group) == cell.is_isolation_cell, name
        assert ('is_level_shifter : "true"' in group) == cell.is_level_shifter, name


@pytest.mark.kit
def test_lef_area_matches_kit_liberty(kit_cells):
    lef = kit_view("lef")
    for name in SIX:
        shipped = float(re.search(r"\barea : ([0-9.]+);", kit_cells[name]).group(1))
        assert abs(lef_area(lef, name) - shipped) < 1e-6, name


# LOADER ERRORS

def test_minimal_case_loads():
    cell = load_cells(CASES / "minimal.toml")["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"]
    assert cell.outputs == ["Y"]
    assert cell.pg_pins["KAPWR"].pg_type == "backup_power"


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", r"garbled\.toml: not valid TOML: .*line 16"),
    ("unknown_key.toml", r"cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2: pin Y: unknown key 'drive'"),
    ("missing_key.toml", r"cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2: pin A: missing key 'direction'"),
    ("bad_direction.toml", r"pin Y: key 'direction' is 'inout', expected one of input, output"),
    ("no_function.toml", r"pin Y: missing key 'function'"),
    ("function_unknown_pin.toml", r"pin Y: key 'function' names B"),
    ("function_garbled.toml", r"pin Y: key 'function' does not parse"),
    ("when_unknown_pin.toml", r"arc 1: key 'when' names SLEEP"),
    ("arc_unknown_pin.toml", r"arc 1: key 'related_pin' names 'B', not a pin of the cell"),
    ("role_unknown_pin.toml", r"key 'isolation_cell_enable_pin' names 'SLEEP', not an input"),
    ("ports_short.toml", r"key 'ports' does not match the pins \(not in ports: \['VPWR'\]"),
    ("power_pin_not_power.toml", r"pin A: key 'related_power_pin' names 'VGND' of pg_type primary_ground"),
])
def test_bad_case_fails(case, message):
    with pytest.raises(CellError, match=message):
        load_cells(CASES / case)


def test_missing_cells_file(tmp_path):
    with pytest.raises(CellError, match="cannot read cells file"):
        load_cells(tmp_path / "absent.toml")


def test_empty_cells_file(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    with pytest.raises(CellError, match="missing key 'cell'"):
        load_cells(path)


# EXPRESSIONS

def test_expression_names():
    assert expression_names("(A) | (SLEEP)") == {"A", "SLEEP"}
    assert expression_names("(!LOWLVPWR+!VPWR+VGND)") == {"LOWLVPWR", "VPWR", "VGND"}
    assert expression_names("A B' ^ 1") == {"A", "B"}
    for bad in ("", "(A", "A)", "A |", "!", "A $ B", "A && B"):
        with pytest.raises(ValueError):
            expression_names(bad)


# LEF AREA

def test_lef_area_case():
    assert lef_area(CASES / "sizes.lef", "good_cell") == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("macro, message", [
    ("bad_size", r"sizes\.lef:12: MACRO bad_size: SIZE does not parse"),
    ("no_size", r"MACRO no_size has no SIZE"),
    ("zero_size", r"SIZE is not positive"),
    ("absent_cell", r"no MACRO absent_cell"),
    ("good", r"no MACRO good\b"),
])
def test_lef_area_errors(macro, message):
    with pytest.raises(CellError, match=message):
        lef_area(CASES / "sizes.lef", macro)


@pytest.mark.kit
def test_lef_area_missing_macro_in_kit():
    with pytest.raises(CellError, match="no MACRO sky130_fd_sc_hd__lpflow_absent_1"):
        lef_area(kit_view("lef"), "sky130_fd_sc_hd__lpflow_absent_1")


def test_lef_area_missing_file(tmp_path):
    with pytest.raises(CellError, match="cannot read LEF"):
        lef_area(tmp_path / "absent.lef", "good_cell")


# SUBCIRCUIT PORTS

def test_subckt_ports_continued():
    text = (CASES / "continued.cdl").read_text()
    assert subckt_ports(text, "inv_long") == ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert subckt_ports(text, "inv_params") == ["A", "VGND", "VPWR", "Y"]
    assert subckt_ports(text, "inv_default") == ["A", "VGND", "VPWR", "Y"]


def test_subckt_ports_errors():
    text = (CASES / "continued.cdl").read_text()
    with pytest.raises(CellError, match="no subcircuit inv"):
        subckt_ports(text, "inv")
    with pytest.raises(CellError, match="defined 2 times"):
        subckt_ports(text + "\n.SUBCKT INV_LONG A Y\n.ENDS\n", "inv_long")


@pytest.mark.kit
def test_check_ports_catches_swapped_order():
    cells = load_cells(CELLS)
    name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
    ports = list(cells[name].ports)
    ports[0], ports[-1] = ports[-1], ports[0]
    cells[name] = replace(cells[name], ports=tuple(ports))
    with pytest.raises(CellError, match=f"{name}: ports Y KAPWR .* netlist gives A KAPWR"):
        check_ports(cells)


def test_check_ports_without_kit(tmp_path, monkeypatch):
    cells = load_cells(CELLS)
    with pytest.raises(CellError, match="kit view missing"):
        check_ports(cells, pdk_root=tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CellError, match="PDK_ROOT is not set"):
        check_ports(cells)
