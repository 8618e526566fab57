from pathlib import Path

import pytest

from hidrift.characterize.cells import load_cells
from hidrift.characterize.corner import kit_paths, parse_corner
from hidrift.characterize.header import Header
from hidrift.characterize.session import CellPlan, SessionPlan, make_variants
from hidrift.liberty.tree import Group
from hidrift.spice.netlist import subckt_text

ROOT = Path(__file__).resolve().parents[1]
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def small_header():
    header = Header(source="tests", library=Group("library", ["test"]))
    for edge in ("rise", "fall"):
        header.thresholds[f"input_threshold_pct_{edge}"] = 50.0
        header.thresholds[f"output_threshold_pct_{edge}"] = 50.0
        header.thresholds[f"slew_lower_threshold_pct_{edge}"] = 20.0
        header.thresholds[f"slew_upper_threshold_pct_{edge}"] = 80.0
    header.slew_derate = 1.0
    header.voltages = {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8, "KAPWR": 1.8, "LOWLVPWR": 1.8}
    return header


def inverter_session(corner="tt_025C_1v80", slews=(0.1,), loads=(0.01,), checks=((0.2, 0.02),), step_cut=1):
    cells = load_cells(ROOT / "cells" / "lpflow.toml")
    cell = cells[INVERTER]
    paths = kit_paths()
    plan = CellPlan(cell, INVERTER, subckt_text(paths["spice"].read_text(), INVERTER))
    grids = {("A", "Y"): (slews, loads)}
    plan.variants = make_variants(cell, grids, {("A", "Y"): list(checks)}, "c0a")
    return SessionPlan(parse_corner(corner), small_header(), [plan], str(paths["models"]), step_cut)


@pytest.fixture
def header():
    return small_header()
