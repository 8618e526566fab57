import math

import numpy as np
import pytest

from hidrift.aging.derates import (POINT_COLUMNS, VIEW_COLUMNS, ArcTable, CellDerate, Derate, DerateError,
                                   cell_derates, check_pairs, derate_tables, derates_tcl, optimism, read_points,
                                   read_optimistic, summary, transition_growth, uncovered, write_points,
                                   write_views)
from hidrift.liberty.parser import parse_file, parse_text

CASES = "tests/cases/derates"


def _pair():
    return parse_file(f"{CASES}/fresh.lib"), parse_file(f"{CASES}/aged.lib")


def _aged_with(old, new):
    text = open(f"{CASES}/aged.lib").read()
    assert text.count(old) == 1
    return parse_text(text.replace(old, new), filename="aged.lib")


def _fresh_with(old, new):
    text = open(f"{CASES}/fresh.lib").read()
    assert text.count(old) == 1
    return parse_text(text.replace(old, new), filename="fresh.lib")


def _by_label(derates):
    return {derate.arc.label(): derate for derate in derates}


# DERATE TABLES

def test_every_point_is_aged_over_fresh_with_its_grid():
    derates = _by_label(derate_tables(*_pair()))
    assert len(derates) == 8
    fall = derates["inv A->Y combinational cell_fall"]
    assert fall.index_1.tolist() == [0.01, 1.5] and fall.index_2.tolist() == [0.0005, 0.01, 0.1]
    expected = np.array([[0.0148 / 0.015, 0.0446 / 0.045, 0.3187 / 0.32],
                         [-0.0144 / -0.0073, -0.0055 / 0.0013, 0.4043 / 0.41]])
    assert np.array_equal(fall.factors, expected)
    assert fall.factors[1, 1] < 0                                    # a fall that ageing moves through zero
    rise = derates["lat D->Q combinational when G cell_rise"]
    assert rise.factors[1, 2] == 0.7588 / 0.733


def test_the_arc_is_named_by_cell_pins_timing_type_and_when():
    labels = set(_by_label(derate_tables(*_pair())))
    assert "lat D->Q combinational when G fall_transition" in labels
    assert "inv A->Y combinational rise_transition" in labels


def test_a_zero_fresh_value_is_refused_with_its_cell_arc_and_point():
    fresh = _fresh_with('"-0.0073, 0.0013, 0.41"', '"-0.0073, 0.0, 0.41"')
    with pytest.raises(DerateError, match=r"inv A->Y combinational cell_fall: the fresh value at slew 1.5 ns and "
                                          r"load 0.01 pF is 0"):
        derate_tables(fresh, _pair()[1])


def test_a_missing_aged_point_is_refused_naming_the_cell_and_arc():
    aged = _aged_with('"0.1263, 0.1791, 0.6252", \\\n                        "0.2077, 0.2735, 0.7588"',
                      '"0.1263, 0.1791", \\\n                        "0.2077, 0.2735"')
    with pytest.raises(DerateError, match=r"aged library: lat D->Q combinational when G cell_rise: .* has 4 values "
                                          r"for a grid of \(2, 3\)"):
        derate_tables(_pair()[0], aged)


def test_a_missing_aged_table_is_refused_naming_the_cell_and_arc():
    text = open(f"{CASES}/aged.lib").read()
    start = text.index('                fall_transition ("del_2_3") {\n                    index_1("0.01, 0.5")')
    end = text.index("}", start) + 1
    aged = parse_text(text[:start] + text[end:], filename="aged.lib")
    with pytest.raises(DerateError, match="lat D->Q combinational when G fall_transition: in fresh library but not "
                                          "in aged library"):
        derate_tables(_pair()[0], aged)


def test_a_grid_that_differs_between_fresh_and_aged_is_refused_naming_the_cell_and_arc():
    text = open(f"{CASES}/aged.lib").read()
    old = 'cell_fall ("del_2_3") {\n                    index_1("0.01, 1.5");\n                    index_2("0.0005, 0.01, 0.1")'
    assert text.count(old) == 1
    aged = parse_text(text.replace(old, old.replace("0.0005, 0.01, 0.1", "0.0005, 0.02, 0.1")), filename="aged.lib")
    with pytest.raises(DerateError, match=r"inv A->Y combinational cell_fall: index_2 is \(0.0005, 0.01, 0.1\) in "
                                          r"fresh library and \(0.0005, 0.02, 0.1\) in aged library"):
        derate_tables(_pair()[0], aged)


def test_an_aged_arc_with_no_fresh_twin_is_refused():
    aged = _aged_with('when : "G";', 'when : "!G";')
    with pytest.raises(DerateError, match="lat D->Q combinational when !G cell_rise: in aged library but not in "
                                          "fresh library"):
        derate_tables(_pair()[0], aged)


def test_a_library_in_another_time_unit_is_refused():
    aged = _aged_with('time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(DerateError, match="time_unit '1ps'"):
        derate_tables(_pair()[0], aged)


# SUMMARY

def _derate(fresh, aged):
    fresh, aged = np.array([fresh]), np.array([aged])
    return Derate(ArcTable("c", "Y", "A", "combinational", "", "cell_rise"), np.array([0.1]),
                  np.arange(1, fresh.shape[1] + 1) * 0.001, fresh, aged)


def test_the_20_ps_rule_takes_a_point_just_over_and_leaves_one_just_under():
    row = summary(_derate([0.01999, 0.02001, 0.5], [0.03998, 0.021, 0.55]))
    assert (row.counted, row.left_out) == (2, 1)
    assert row.smallest == 0.021 / 0.02001 and row.largest == 0.55 / 0.5      # not 2.0, the point under 20 ps
    row = summary(_derate([0.02, 0.5], [0.05, 0.55]))
    assert row.counted == 2 and row.largest == 2.5


def test_smallest_and_largest_are_picked_from_unequal_values_in_both_orders():
    one = summary(_derate([0.1, 0.2, 0.3], [0.09, 0.26, 0.33]))
    other = summary(_derate([0.3, 0.2, 0.1], [0.33, 0.26, 0.09]))
    for row in (one, other):
        assert row.smallest == 0.09 / 0.1 and row.largest == 0.26 / 0.2 and row.median == 0.33 / 0.3


def test_the_largest_shift_is_the_largest_in_size_over_every_point_with_its_sign():
    row = summary(_derate([0.0073, 0.3], [-0.0144, 0.31]))
    assert row.shift_ps == pytest.approx(-21.7) and row.shift_at == (0.1, 0.001)
    row = summary(_derate([0.3, 0.0073], [0.31, -0.0144]))
    assert row.shift_ps == pytest.approx(-21.7) and row.shift_at == (0.1, 0.002)
    assert row.counted == 1


def test_an_arc_with_no_point_of_20_ps_has_no_median():
    row = summary(_derate([0.005, 0.019], [0.006, 0.018]))
    assert (row.counted, row.median, row.smallest, row.largest) == (0, None, None, None)


# POINT FILE

def test_the_point_file_reads_back_to_the_same_tables(tmp_path):
    derates = derate_tables(*_pair())
    write_points(derates, tmp_path / "points.csv")
    again = _by_label(read_points(tmp_path / "points.csv"))
    for derate in derates:
        twin = again[derate.arc.label()]
        for name in ("index_1", "index_2", "fresh", "aged", "factors"):
            assert np.array_equal(getattr(twin, name), getattr(derate, name)), name


def _rows(tmp_path):
    write_points(derate_tables(*_pair()), tmp_path / "points.csv")
    return (tmp_path / "points.csv").read_text().splitlines()


def test_a_point_file_with_a_factor_that_is_not_aged_over_fresh_is_refused(tmp_path):
    lines = _rows(tmp_path)
    fields = lines[1].split(",")
    fields[-1] = repr(float(fields[-1]) * 1.000001)
    lines[1] = ",".join(fields)
    (tmp_path / "points.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(DerateError, match=r"points.csv:2: inv A->Y combinational cell_rise: derate .* is not aged "
                                          r"over fresh"):
        read_points(tmp_path / "points.csv")


def test_a_point_file_missing_a_point_is_refused_naming_the_arc(tmp_path):
    lines = _rows(tmp_path)
    (tmp_path / "points.csv").write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    with pytest.raises(DerateError, match="inv A->Y combinational cell_rise has no point at slew 0.01 and load 0.1"):
        read_points(tmp_path / "points.csv")


def test_a_point_given_twice_garbled_columns_and_a_missing_file_are_refused(tmp_path):
    lines = _rows(tmp_path)
    (tmp_path / "points.csv").write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(DerateError, match="given twice"):
        read_points(tmp_path / "points.csv")
    (tmp_path / "points.csv").write_text("\n".join([lines[0].replace("derate", "factor")] + lines[1:]) + "\n")
    with pytest.raises(DerateError, match="columns"):
        read_points(tmp_path / "points.csv")
    (tmp_path / "points.csv").write_text(lines[0] + "\n" + lines[1].replace(",0.01,", ",0.0l,", 1) + "\n")
    with pytest.raises(DerateError, match="points.csv:2"):
        read_points(tmp_path / "points.csv")
    (tmp_path / "points.csv").write_text(",".join(POINT_COLUMNS) + "\n")
    with pytest.raises(DerateError, match="no derate points"):
        read_points(tmp_path / "points.csv")
    with pytest.raises(DerateError, match="absent.csv"):
        read_points(tmp_path / "absent.csv")


# VIEWS

def _views():
    fresh, aged = _pair()
    derates, checks = derate_tables(fresh, aged), check_pairs(fresh, aged)
    return derates, checks, cell_derates(derates, checks)


def test_a_cells_derates_are_its_smallest_and_largest_delay_factors_cut_outward():
    _, _, cells = _views()
    inv = cells["inv"]
    assert inv.early == math.floor(0.4043 / 0.41 * 1e6) / 1e6 == 0.986097       # cell_fall at 1.5 ns, 0.1 pF
    assert inv.late == math.ceil(0.1013 / 0.093 * 1e6) / 1e6 == 1.089248        # cell_rise at 1.5 ns, 0.0005 pF
    assert (inv.setup, inv.hold) == (None, None)


def test_the_latch_gets_its_largest_setup_factor_and_no_hold_factor_without_hold_tables():
    _, _, cells = _views()
    assert cells["lat"].setup == 1.05                                            # 0.1092 / 0.104, no float noise
    assert cells["lat"].hold is None


def _delay(kind, fresh, aged, cell="c"):
    return Derate(ArcTable(cell, "Y", "A", "combinational", "", kind), np.array([0.1, 1.5]), np.array([0.001]),
                  np.array(fresh).reshape(2, 1), np.array(aged).reshape(2, 1))


def test_cell_derates_pick_over_every_delay_table_in_both_orders():
    one = [_delay("cell_rise", [0.1, 0.2], [0.11, 0.2]), _delay("cell_fall", [0.1, 0.2], [0.09, 0.2])]
    for derates in (one, one[::-1]):
        cell = cell_derates(derates)["c"]
        assert (cell.early, cell.late) == (0.9, 1.1)
    transition = _delay("rise_transition", [0.1, 0.2], [0.5, 0.01])
    assert cell_derates(one + [transition])["c"].late == 1.1


def test_a_cell_with_no_delay_point_of_20_ps_has_no_derate():
    with pytest.raises(DerateError, match="c: no delay point of 20 ps or more"):
        cell_derates([_delay("cell_rise", [0.01, 0.019], [0.011, 0.02])])


def test_the_fall_through_zero_is_named_with_its_largest_optimism():
    derates, checks, cells = _views()
    gaps = uncovered(derates, checks, cells)
    assert [(gap.arc.label(), gap.sense) for gap in gaps] == [("inv A->Y combinational cell_fall", "early")]
    assert gaps[0].optimism_ps == pytest.approx((0.986097 * -0.0073 + 0.0144) * 1e3)       # 7.20 ps
    assert gaps[0].at == (1.5, 0.0005)


def test_the_largest_optimism_is_found_in_either_order():
    derates = [_delay("cell_fall", [0.1, 0.005], [0.09, -0.002]), _delay("cell_rise", [0.1, 0.1], [0.1, 0.1])]
    cells = cell_derates(derates)
    for fresh, aged, at in (([0.1, 0.005], [0.09, -0.002], 1.5), ([0.005, 0.1], [-0.002, 0.09], 0.1)):
        gap, = uncovered([_delay("cell_fall", fresh, aged)], [], cells)
        assert gap.optimism_ps == pytest.approx((0.9 * 0.005 + 0.002) * 1e3) and gap.at == (at, 0.001)
    early_ps, late_ps = optimism(derates[0], cells["c"].early, cells["c"].late)
    assert early_ps == pytest.approx(6.5) and late_ps == 0.0


def test_a_hold_margin_above_its_derated_fresh_one_is_named_late_for_setup_and_early_for_hold():
    check = Derate(ArcTable("lat", "D", "G", "hold_falling", "", "fall_constraint"), np.array([0.01, 1.5]),
                   np.array([0.01]), np.array([[0.03], [-0.1]]), np.array([[0.04], [-0.09]]))
    cells = {"lat": CellDerate("lat", 1.0, 1.0, setup=None, hold=4 / 3)}
    gap, = uncovered([], [check], cells)
    assert gap.sense == "early" and gap.optimism_ps == pytest.approx((-0.09 + 0.1 * 4 / 3) * 1e3)
    assert uncovered([], [check], {"lat": CellDerate("lat", 1.0, 1.0, hold=None)})[0].optimism_ps == \
        pytest.approx(10.0)


def test_constraint_tables_in_one_library_only_are_refused():
    fresh, aged = _pair()
    cut = _aged_with('timing_type : "setup_falling";', 'timing_type : "combinational";')
    with pytest.raises(DerateError, match="constraint tables in one of"):
        check_pairs(fresh, cut)


def test_derates_tcl_sets_each_cell_and_names_the_optimistic_table():
    derates, checks, cells = _views()
    text = derates_tcl("derate_fresh", cells, uncovered(derates, checks, cells), "note", transition_growth(derates))
    lines = text.splitlines()
    assert lines[0] == "# note"
    inv = lines.index("# inv")
    assert lines[inv + 1] == "set_timing_derate -cell_delay -late 1.089248 [get_lib_cells {derate_fresh/inv}]"
    assert lines[inv + 2] == "set_timing_derate -cell_delay -early 0.986097 [get_lib_cells {derate_fresh/inv}]"
    assert any(line.startswith("# optimistic: inv A->Y combinational cell_fall: early optimistic by up to 7.20 ps")
               for line in lines[inv:])
    assert "set_timing_derate -cell_check -late 1.050000 [get_lib_cells {derate_fresh/lat}]" in lines
    assert not any("-cell_check -early" in line for line in lines)


def test_transition_growth_is_the_largest_counted_factor_of_each_kind():
    derates, _, _ = _views()
    growth = transition_growth(derates)
    assert set(growth) == {"inv", "lat"} and set(growth["inv"]) == {"rise_transition", "fall_transition"}
    assert growth["inv"]["rise_transition"] == max(0.0409 / 0.039, 0.5702 / 0.551, 0.0601 / 0.057, 0.0913 / 0.088,
                                                   0.5833 / 0.562)


def test_views_write_the_csv_and_tcl_and_a_refusal_leaves_neither(tmp_path):
    rows, cells, gaps = write_views(f"{CASES}/fresh.lib", f"{CASES}/aged.lib", tmp_path, log=lambda line: None)
    assert (tmp_path / "derates.csv").read_text().splitlines()[0] == ",".join(VIEW_COLUMNS)
    assert len(rows) == 8 and (tmp_path / "derates.tcl").read_text().startswith("# Generated by `hidrift age views`")
    cut = tmp_path / "aged_cut.lib"
    cut.write_text(open(f"{CASES}/aged.lib").read().replace('timing_type : "setup_falling";',
                                                             'timing_type : "combinational";'))
    with pytest.raises(DerateError):
        write_views(f"{CASES}/fresh.lib", cut, tmp_path, log=lambda line: None)
    assert not (tmp_path / "derates.csv").exists() and not (tmp_path / "derates.tcl").exists()


def test_the_tables_named_in_derates_tcl_read_back(tmp_path):
    derates, checks, cells = _views()
    path = tmp_path / "derates.tcl"
    path.write_text(derates_tcl("derate_fresh", cells, uncovered(derates, checks, cells), "note"))
    assert read_optimistic(path) == [("inv", "A->Y combinational cell_fall", "early", 7.2)]


def test_a_garbled_named_table_and_a_file_without_derates_are_refused(tmp_path):
    path = tmp_path / "derates.tcl"
    path.write_text("set_timing_derate -cell_delay -late 1.1 [get_lib_cells {l/c}]\n# optimistic: c by a lot\n")
    with pytest.raises(DerateError, match="line 2: unparsed line"):
        read_optimistic(path)
    path.write_text("# optimistic: c A->Y combinational cell_fall: early optimistic by up to 1.00 ps at 1, 2\n")
    with pytest.raises(DerateError, match="no set_timing_derate command"):
        read_optimistic(path)
    with pytest.raises(DerateError, match="No such file"):
        read_optimistic(tmp_path / "absent.tcl")
