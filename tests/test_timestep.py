from hidrift.characterize.measure import point_tables
from hidrift.characterize.session import run_session
from tests.conftest import inverter_session


def delays(tmp_path, step_cut):
    session = inverter_session(slews=(0.122474,), loads=(0.0140627,), checks=((0.2, 0.02),), step_cut=step_cut)
    summary = run_session(session, tmp_path / f"cut{step_cut}")
    plan = session.cells[0]
    return point_tables(summary.values, plan.key, plan.variants[0], "grid", 0.122474, 0.0140627, 1.8)


def test_delay_moves_less_than_0p2_ps_when_the_step_is_cut_tenfold(tmp_path):
    coarse, fine = delays(tmp_path, 1), delays(tmp_path, 10)
    for kind in ("cell_rise", "cell_fall"):
        assert abs(coarse[kind] - fine[kind]) < 0.0002, (kind, coarse[kind], fine[kind])
    for kind in ("rise_transition", "fall_transition"):
        assert abs(coarse[kind] - fine[kind]) < 0.0005, (kind, coarse[kind], fine[kind])
