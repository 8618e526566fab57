import pytest

from hidrift.characterize import session as session_module
from hidrift.characterize.measure import MeasureError, cell_result
from hidrift.characterize.session import run_session
from tests.conftest import inverter_session

pytestmark = pytest.mark.kit


def test_measured_input_crossings_agree_with_the_computed_ones(tmp_path):
    session = inverter_session(slews=(0.01, 0.5), loads=(0.0005,), checks=((0.2, 0.002),))
    summary = run_session(session, tmp_path / "run")
    result = cell_result(summary.values, session.cells[0], session.header)
    assert 0 <= result.input_offset <= 0.01
    crossings = [key for key in summary.values if key.quantity.startswith("input_")]
    assert len(crossings) == 3 * 4


def test_a_ramp_that_is_not_the_computed_one_fails_the_point(tmp_path, monkeypatch):
    # A deliberate fault in a copy of the rendered session: the active input's PWL ends its ramp a tenth of
    # the ramp late, so it crosses 50% five hundredths of the ramp after the time that the deck computes
    render = session_module.render_session

    def late_ramp(session):
        text = render(session)
        assert text.count("let t2 = t1 + tfull\n") == 2         # the grid point and the check point
        return text.replace("let t2 = t1 + tfull\n", "let t2 = t1 + 1.1 * tfull\n")

    monkeypatch.setattr(session_module, "render_session", late_ramp)
    session = inverter_session(slews=(0.1,), loads=(0.0005,), checks=((0.2, 0.002),))
    summary = run_session(session, tmp_path / "run")
    with pytest.raises(MeasureError, match="input A rise crossed its threshold at .* not at the computed"):
        cell_result(summary.values, session.cells[0], session.header)


def test_the_latch_measures_each_input_crossing_once(tmp_path):
    from hidrift.characterize.cells import load_cells
    from hidrift.characterize.corner import corner_models, kit_paths, parse_corner
    from hidrift.characterize.session import CellPlan, SessionPlan, make_variants
    from hidrift.spice.netlist import subckt_text
    from tests.conftest import ROOT, small_header

    name = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[name]
    plan = CellPlan(cell, name, subckt_text(kit_paths()["spice"].read_text(), name))
    grids = {("D", "Q"): ((0.1,), (0.002,)), ("SLEEP_B", "Q"): ((0.1,), (0.002,))}
    plan.variants = make_variants(cell, grids, {key: [(0.2, 0.004)] for key in grids}, "c0a")
    corner = parse_corner("tt_025C_1v80")
    session = SessionPlan(corner, small_header(), [plan], corner_models(corner))
    summary = run_session(session, tmp_path / "run")
    result = cell_result(summary.values, plan, session.header)
    assert 0 <= result.input_offset <= 0.01
    enable = sorted({key.quantity for key in summary.values if key.arc == "c0a1" and key.quantity.startswith("input_")})
    assert enable == ["input_rise2_computed", "input_rise2_measured", "input_rise_computed", "input_rise_measured"]
