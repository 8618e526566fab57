import numpy as np
import pytest

from hidrift.characterize.measure import MeasureError, pin_charge, point_tables, slowest
from hidrift.characterize.session import Variant, number_text
from hidrift.spice.results import Key

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def test_slowest_side_state_in_both_orders():
    assert slowest([41.0, 57.5]) == (57.5, 1)
    assert slowest([57.5, 41.0]) == (57.5, 0)


def test_slowest_keeps_a_negative_delay_order():
    assert slowest([-0.012, -0.003]) == (-0.003, 1)
    assert slowest([-0.003, -0.012]) == (-0.003, 0)


def test_slowest_refuses_missing_or_garbled_values():
    with pytest.raises(MeasureError):
        slowest([])
    with pytest.raises(MeasureError, match="state 1"):
        slowest([1.0, float("nan")])


def variant(sense="negative_unate"):
    return Variant("c0a0", CELL, "A", "Y", sense, None, {}, (0.01,), (0.0005,))


SETTLED = {"v_before_rise": 0.0, "v_after_rise": 1.8, "v_before_fall": 1.8, "v_after_fall": 0.0}
RAMP_SHARE = 0.6          # 20% to 80%, so the 0.01 ns slew is a 16.67 ps ramp
CROSSINGS = {"input_rise_measured": 1.0833e-10, "input_rise_computed": 1.0833e-10,
             "input_fall_measured": 1.0833e-10, "input_fall_computed": 1.0833e-10}


def values(sense="negative_unate", **overrides):
    delays = {"negative_unate": {"rise_from_fall": 2e-11, "fall_from_rise": 3e-11},
              "positive_unate": {"rise_from_rise": 5e-11, "fall_from_fall": 7e-11}}[sense]
    numbers = {**delays, "rise_transition": 1.5e-11, "fall_transition": 1.2e-11, **SETTLED, **CROSSINGS,
               "charge_rise_a": -9e-15, "charge_fall_a": 8.1e-15}
    numbers.update(overrides)
    return {Key(CELL, "c0a0", "grid", number_text(0.01), number_text(0.0005), name): value
            for name, value in numbers.items()}


def test_negative_unate_takes_the_output_edge_from_the_opposite_input_edge():
    tables = point_tables(values(), CELL, variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)
    assert tables["cell_rise"] == pytest.approx(0.020)
    assert tables["cell_fall"] == pytest.approx(0.030)
    assert tables["rise_transition"] == pytest.approx(0.015)


def test_positive_unate_takes_the_same_edge():
    tables = point_tables(values("positive_unate"), CELL, variant("positive_unate"), "grid", 0.01, 0.0005, 1.8,
                          RAMP_SHARE)
    assert tables["cell_rise"] == pytest.approx(0.050)
    assert tables["cell_fall"] == pytest.approx(0.070)


def test_a_sense_needs_its_own_edges():
    with pytest.raises(MeasureError, match="rise_from_rise: no value"):
        point_tables(values(), CELL, variant("positive_unate"), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)


@pytest.mark.parametrize("quantity", sorted(SETTLED))
def test_output_that_has_not_settled_fails(quantity):
    # 2% of 1.8 V is 36 mV: 35 mV off the rail passes, 37 mV fails
    inside = SETTLED[quantity] + (0.035 if SETTLED[quantity] == 0 else -0.035)
    past = SETTLED[quantity] + (0.037 if SETTLED[quantity] == 0 else -0.037)
    point_tables(values(**{quantity: inside}), CELL, variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)
    with pytest.raises(MeasureError, match=quantity):
        point_tables(values(**{quantity: past}), CELL, variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_input_crossing_off_its_computed_time_fails(edge, sign):
    # a hundredth of the 16.67 ps ramp is 0.1667 ps: 0.16 ps off passes, 0.17 ps fails
    computed = CROSSINGS[f"input_{edge}_computed"]
    inside = values(**{f"input_{edge}_measured": computed + sign * 0.16e-12})
    past = values(**{f"input_{edge}_measured": computed + sign * 0.17e-12})
    point_tables(inside, CELL, variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)
    with pytest.raises(MeasureError, match=f"input A {edge} crossed its threshold at"):
        point_tables(past, CELL, variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)


def test_the_larger_input_offset_of_the_two_edges_is_kept_in_both_orders():
    # 0.05 ps and 0.1 ps over the 16.67 ps ramp
    computed = CROSSINGS["input_rise_computed"]
    for rise, fall in ((0.05e-12, 0.1e-12), (0.1e-12, 0.05e-12)):
        tables = point_tables(values(input_rise_measured=computed + rise, input_fall_measured=computed - fall), CELL,
                              variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)
        assert tables["input_offset"] == pytest.approx(0.1e-12 / (0.01e-9 / RAMP_SHARE), rel=1e-3)


def test_input_crossing_limit_follows_the_slew():
    # the same 0.17 ps is inside a hundredth of the ramp of a ten times slower slew
    past = values(input_rise_measured=CROSSINGS["input_rise_computed"] + 0.17e-12)
    slow = {Key(key.cell, key.arc, key.pointset, number_text(0.1), key.load, key.quantity): value
            for key, value in past.items()}
    point_tables(slow, CELL, variant(), "grid", 0.1, 0.0005, 1.8, RAMP_SHARE)


def test_missing_input_crossing_fails():
    partial = {key: value for key, value in values().items() if key.quantity != "input_fall_measured"}
    with pytest.raises(MeasureError, match="input_fall_measured"):
        point_tables(partial, CELL, variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)


@pytest.mark.parametrize("edge", ["rise", "rise2"])
def test_enable_crossing_off_its_computed_time_fails(edge):
    with pytest.raises(MeasureError, match=f"input SLEEP_B {edge} crossed its threshold"):
        point_tables(edge_values(**{f"input_{edge}_measured": 3.1e-10 + 0.17e-12}), LATCH, edge_variant(), "grid",
                     0.01, 0.0005, 1.8, RAMP_SHARE)


def test_output_at_the_wrong_rail_fails():
    swapped = {"v_before_rise": 1.8, "v_after_rise": 0.0}
    with pytest.raises(MeasureError, match="v_before_rise"):
        point_tables(values(**swapped), CELL, variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)


def test_missing_quantity_fails():
    partial = {key: value for key, value in values().items() if key.quantity != "fall_transition"}
    with pytest.raises(MeasureError, match="fall_transition"):
        point_tables(partial, CELL, variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)


def test_pin_capacitance_is_charge_over_swing():
    rise, fall = pin_charge(values(), CELL, variant(), 0.01, 0.0005, "A", 1.8)
    assert rise == pytest.approx(0.005)    # 9 fC over 1.8 V
    assert fall == pytest.approx(0.0045)


def test_pin_charge_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="positive"):
        pin_charge(values(charge_rise_a=9e-15), CELL, variant(), 0.01, 0.0005, "A", 1.8)


def test_every_planned_quantity_is_known():
    inputs = ["A"]
    for sense in ("negative_unate", "positive_unate"):
        assert set(variant(sense).quantities(inputs)) == {key.quantity for key in values(sense)}
    assert set(edge_variant().quantities(["D", "SLEEP_B"])) == {key.quantity for key in edge_values()}


# ENABLE ARC OF A LATCH

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def edge_variant():
    return Variant("c0a0", LATCH, "SLEEP_B", "Q", "non_unate", None, {}, (0.01,), (0.0005,), (), "rising_edge", "D")


def edge_values(**overrides):
    numbers = {"rise_from_rise": 1.2e-10, "fall_from_rise": 2.7e-10, "rise_transition": 3e-11,
               "fall_transition": 4e-11, **SETTLED,
               "input_rise_measured": 3.1e-10, "input_rise_computed": 3.1e-10,
               "input_rise2_measured": 3.1e-10, "input_rise2_computed": 3.1e-10,
               "charge_rise_sleep_b": -3.0e-15, "charge_rise2_sleep_b": -3.2e-15,
               "charge_fall_sleep_b": 2.9e-15, "charge_fall2_sleep_b": 2.7e-15}
    numbers.update(overrides)
    return {Key(LATCH, "c0a0", "grid", number_text(0.01), number_text(0.0005), name): value
            for name, value in numbers.items()}


def test_enable_arc_rises_and_falls_on_enabling_edges():
    tables = point_tables(edge_values(), LATCH, edge_variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)
    assert tables["cell_rise"] == pytest.approx(0.12)
    assert tables["cell_fall"] == pytest.approx(0.27)


def test_enable_arc_output_must_start_each_edge_at_the_other_rail():
    with pytest.raises(MeasureError, match="v_before_fall"):
        point_tables(edge_values(v_before_fall=0.9), LATCH, edge_variant(), "grid", 0.01, 0.0005, 1.8, RAMP_SHARE)


def test_enable_pin_capacitance_keeps_the_larger_data_level_in_both_orders():
    rise, fall = pin_charge(edge_values(), LATCH, edge_variant(), 0.01, 0.0005, "SLEEP_B", 1.8)
    assert (rise, fall) == pytest.approx((3.2e-15 / 1.8 / 1e-12, 2.9e-15 / 1.8 / 1e-12))
    swapped = edge_values(charge_rise_sleep_b=-3.2e-15, charge_rise2_sleep_b=-3.0e-15,
                          charge_fall_sleep_b=2.7e-15, charge_fall2_sleep_b=2.9e-15)
    assert pin_charge(swapped, LATCH, edge_variant(), 0.01, 0.0005, "SLEEP_B", 1.8) == pytest.approx((rise, fall))


def test_enable_pin_capacitance_needs_both_data_levels():
    partial = {key: value for key, value in edge_values().items() if key.quantity != "charge_fall2_sleep_b"}
    with pytest.raises(MeasureError, match="charge_fall2_sleep_b"):
        pin_charge(partial, LATCH, edge_variant(), 0.01, 0.0005, "SLEEP_B", 1.8)
