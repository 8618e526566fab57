import pytest

from hidrift.characterize.measure import point_tables
from hidrift.characterize.session import run_session
from tests.conftest import inverter_session

pytestmark = pytest.mark.kit


def delays(tmp_path, step_cut):
    session = inverter_session(slews=(0.122474,), loads=(0.0140627,), checks=((0.2, 0.02),), step_cut=step_cut)
    summary = run_session(session, tmp_path / f"cut{step_cut}")
    plan = session.cells[0]
    return point_tables(summary.values, plan.key, plan.variants[0], "grid", 0.122474, 0.0140627, 1.8,
                        session.header.ramp_share)


def test_delay_moves_less_than_0p2_ps_when_the_step_is_cut_tenfold(tmp_path):
    coarse, fine = delays(tmp_path, 1), delays(tmp_path, 10)
    for kind in ("cell_rise", "cell_fall"):
        assert abs(coarse[kind] - fine[kind]) < 0.0002, (kind, coarse[kind], fine[kind])
    for kind in ("rise_transition", "fall_transition"):
        assert abs(coarse[kind] - fine[kind]) < 0.0005, (kind, coarse[kind], fine[kind])


def setup_value(tmp_path, step_cut):
    from hidrift.characterize.cells import load_cells
    from hidrift.characterize.constraints import STEP_NS, ConstraintPoint, bracket, constraint_checks, replay, steps_for
    from hidrift.characterize.corner import corner_models, kit_paths, parse_corner
    from hidrift.characterize.session import CellPlan, SessionPlan
    from hidrift.spice.netlist import subckt_text
    from tests.conftest import ROOT, small_header

    name = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[name]
    paths = kit_paths()
    header = small_header()
    plan = CellPlan(cell, name, subckt_text(paths["spice"].read_text(), name))
    grids = {("SLEEP_B", "D", "setup_falling"): ((0.01,), (1.5,)), ("SLEEP_B", "D", "hold_falling"): ((0.01,), (1.5,)),
             ("SLEEP_B", "SLEEP_B", "min_pulse_width"): ((0.01,), ())}
    plan.constraints = constraint_checks(cell, grids, header, "c0k")[:1]
    corner = parse_corner("tt_025C_1v80")
    session = SessionPlan(corner, header, [plan], corner_models(corner), step_cut)
    summary = run_session(session, tmp_path / f"setup{step_cut}")
    check = plan.constraints[0]
    return replay(check, 0, summary.steps[(name, check.key, 0)], 1.8, name), STEP_NS


def test_setup_moves_less_than_the_bisection_step_when_the_step_is_cut_tenfold(tmp_path):
    # a fast enable and a slow data ramp, where the time step is set by the fast one
    (coarse, step), (fine, _) = setup_value(tmp_path, 1), setup_value(tmp_path, 10)
    assert abs(coarse - fine) < step, (coarse, fine)
