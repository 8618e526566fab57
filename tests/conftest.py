import json
from pathlib import Path

import pytest

from hidrift.characterize.cells import load_cells
from hidrift.characterize.corner import kit_paths, parse_corner
from hidrift.characterize.flow import cell_netlists
from hidrift.characterize.header import Header
from hidrift.characterize.recorded import RecordError, netlist_record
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


def write_session(folder, names):
    """folder/session.json recording the kit's netlists of the named cells, written to folder/netlists."""
    folder = Path(folder)
    cells = load_cells(ROOT / "cells" / "lpflow.toml")
    netlists = cell_netlists([cells[name] for name in names], folder / "netlists")
    session = folder / "session.json"
    session.write_text(json.dumps({"netlists": netlist_record(netlists)}, indent=1))
    return session


def change_one_byte(path):
    data = bytearray(Path(path).read_bytes())
    data[0] ^= 0x01
    Path(path).write_bytes(bytes(data))


SPOILED = {"changed": (change_one_byte, "the netlist .* changed since the session ran"),
           "missing": (Path.unlink, "the recorded netlist .* is missing$")}


def refused_before_any_run(monkeypatch, module, folder, names, spoiled, how, run):
    """run(session) on a session whose netlist of spoiled is then changed or removed is refused, with no tool run."""
    session = write_session(folder, names)
    spoil, message = SPOILED[how]
    spoil(Path(folder) / "netlists" / f"{spoiled}.sp")
    monkeypatch.setattr(f"{module}.run_tool", lambda *args, **kwargs: pytest.fail("a tool ran"))
    with pytest.raises(RecordError, match=f"session.json: {spoiled}: {message}"):
        run(session)


@pytest.fixture
def header():
    return small_header()
