import math
import re
from pathlib import Path

import pytest

from hidrift.characterize.measure import pin_charge, point_tables
from hidrift.characterize.session import render_session, run_session
from tests.conftest import case_inverter_session, inverter_session

CASES = Path(__file__).parent / "cases" / "edges"


def point_block(text):
    start = text.index("* one transient for each edge of the active input")
    return text[start:text.index("* CHECK POINTS", start)]


# RENDERED DECK

def test_each_edge_runs_its_own_transient_from_its_starting_level(tmp_path):
    block = point_block(render_session(case_inverter_session(tmp_path)))
    assert "foreach up 1 0" in block
    assert len(re.findall(r"^\s*tran ", block, re.MULTILINE)) == 1
    assert block.index("foreach up 1 0") < block.index("tran ")
    assert "uic" not in block
    assert "let vfrom = vhigh * (1 - $up)" in block and "let vto = vhigh * $up" in block
    assert "alter @v{$pin}[pwl] = [ 0 $&vfrom $&t1 $&vfrom $&t2 $&vto $&tstop $&vto ]" in block
    assert "destroy all" in block[block.index("tran "):]


def test_latch_edges_start_from_the_open_latch_at_the_data_level(tmp_path):
    from tests.test_deck import latch_session

    text = render_session(latch_session(tmp_path))
    block = text[text.index("* two transients of an enable arc"):]
    block = block[:re.search(r"^ {8}else$", block, re.MULTILINE).start()]
    assert "foreach up 1 0" in block and "uic" not in block
    assert len(re.findall(r"^\s*tran ", block, re.MULTILINE)) == 1
    assert "alter @v{$pin}[pwl] = [ 0 $&vfrom $&d1 $&vfrom $&d2 $&vto $&tstop $&vto ]" in block
    assert "alter @v{$pin}[pwl] = [ 0 $&vhigh $&c1 $&vhigh $&c2 0 $&c3 0 $&c4 $&vhigh $&tstop $&vhigh ]" in block


# SIMULATED

def ramp_delay(tau, ramp):
    """Delay from the middle of a linear ramp of the given length to the middle of an RC output that
    crosses after the ramp has ended."""
    if 1 - tau / ramp * (1 - math.exp(-ramp / tau)) >= 0.5:
        raise ValueError("the output crosses during the ramp")
    return tau * math.log(2 * tau * (math.exp(ramp / tau) - 1) / ramp) - ramp / 2


@pytest.mark.kit
def test_each_edge_sees_the_settled_leakage_node(tmp_path):
    # From the DC state the slow node sits at the input's level: 5.6 kohm while the input falls, 2 kohm
    # while it rises. A run of the falling edge soon after the rising one would see 2 kohm on both.
    session = inverter_session(slews=(0.01,), loads=(0.01,), checks=((0.01, 0.01),))
    plan = session.cells[0]
    plan.netlist_text = (CASES / "leaky_inverter.sp").read_text()
    summary = run_session(session, tmp_path / "run")
    variant = plan.variants[0]
    tables = point_tables(summary.values, plan.key, variant, "grid", 0.01, 0.01, 1.8, session.header.ramp_share)
    ramp = 0.01 / 0.6
    assert tables["cell_rise"] == pytest.approx(ramp_delay(5.6e3 * 0.01e-12 * 1e9, ramp), rel=0.01)
    assert tables["cell_fall"] == pytest.approx(ramp_delay(2e3 * 0.01e-12 * 1e9, ramp), rel=0.01)
    rise, fall = pin_charge(summary.values, plan.key, variant, 0.01, 0.01, "A", 1.8)
    assert (rise, fall) == pytest.approx((0.002, 0.002), rel=0.01)
