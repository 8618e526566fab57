import json
from pathlib import Path

import pytest

from hidrift.characterize.cells import load_cells
from hidrift.characterize.corner import corner_models, kit_paths, parse_corner
from hidrift.characterize.flow import cell_netlists
from hidrift.characterize.header import Header
from hidrift.characterize.recorded import RecordError, netlist_record
from hidrift.characterize.session import CellPlan, SessionPlan, make_variants
from hidrift.liberty.tree import Group
from hidrift.spice.models import Models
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


def _inverter_session(netlist, models, corner, slews, loads, checks, step_cut, by_lib):
    cells = load_cells(ROOT / "cells" / "lpflow.toml")
    cell = cells[INVERTER]
    plan = CellPlan(cell, INVERTER, subckt_text(netlist.read_text(), INVERTER))
    grids = {("A", "Y"): (slews, loads)}
    plan.variants = make_variants(cell, grids, {("A", "Y"): list(checks)}, "c0a")
    return SessionPlan(parse_corner(corner), small_header(), [plan], models, step_cut, by_lib=by_lib)


def inverter_session(corner="tt_025C_1v80", slews=(0.1,), loads=(0.01,), checks=((0.2, 0.02),), step_cut=1,
                     by_lib=False):
    return _inverter_session(kit_paths()["spice"], corner_models(parse_corner(corner)), corner, slews, loads, checks,
                             step_cut, by_lib)


# DECK CASES

DECK_CASES = ROOT / "tests" / "cases" / "deck"


def deck_models(corner, folder):
    """The corner's section of the small model file of tests/cases/deck, whose flat copy goes to folder."""
    return Models(DECK_CASES / "models.lib.spice", parse_corner(corner).model_section, Path(folder))


def case_inverter_session(folder, corner="tt_025C_1v80", slews=(0.1,), loads=(0.01,), checks=((0.2, 0.02),),
                          step_cut=1, by_lib=False):
    """inverter_session on the inverter and models of tests/cases/deck, with the flat model copy in folder: for
    decks that are rendered and read, never run."""
    return _inverter_session(DECK_CASES / "inverter.sp", deck_models(corner, folder), corner, slews, loads, checks,
                             step_cut, by_lib)


def write_session(folder, names, models=None):
    """folder/session.json recording the kit's netlists of the named cells, written to folder/netlists, and the
    model files of models where given."""
    folder = Path(folder)
    cells = load_cells(ROOT / "cells" / "lpflow.toml")
    netlists = cell_netlists([cells[name] for name in names], folder / "netlists")
    facts = {"netlists": netlist_record(netlists)}
    if models is not None:
        facts["models"] = models.record()
    session = folder / "session.json"
    session.write_text(json.dumps(facts, indent=1))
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


def unrecorded_models(facts):
    del facts["models"]


def other_model_digest(facts):
    files = facts["models"]["files"]
    files[next(iter(files))] = "0" * 64


MODELS_SPOILED = {"unrecorded": (unrecorded_models, "the session records no model files, so the flat copy "),
                  "other_digest": (other_model_digest, r"the session read \S+ as sha256 0{64}, the flat copy \S+ "
                                                       r"was made from sha256 [0-9a-f]{64}$")}


def models_refused_before_any_run(monkeypatch, module, folder, names, how, run):
    """run(session) on a session of the kit's tt models whose record of them is then removed or given another
    sha256 of a model file is refused, with no tool run."""
    session = write_session(folder, names, corner_models(parse_corner("tt_025C_1v80")))
    spoil, message = MODELS_SPOILED[how]
    facts = json.loads(session.read_text())
    spoil(facts)
    session.write_text(json.dumps(facts, indent=1))
    monkeypatch.setattr(f"{module}.run_tool", lambda *args, **kwargs: pytest.fail("a tool ran"))
    with pytest.raises(RecordError, match=f"session.json: {message}"):
        run(session)


@pytest.fixture
def header():
    return small_header()


@pytest.fixture
def case_models(tmp_path):
    """Section tt of a small model file of tests/cases/models, whose flat copy goes to tmp_path: for decks that
    are rendered and read, never run."""
    return Models(ROOT / "tests" / "cases" / "models" / "good.lib.spice", "tt", tmp_path / "models")
