import numpy as np
import pytest

from hidrift.liberty import Group, LibertyError, Table, interpolate, parse_text, write_text

# Rows follow index_1 (x), columns follow index_2 (y); both axes are unevenly spaced.
GRID = '''library ("cases_interpolate") {
    lu_table_template ("del_1_3_3") {
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell_rise ("del_1_3_3") {
        index_1("0.1, 0.3, 0.9");
        index_2("1.0, 2.0, 6.0");
        values("10, 14, 30", \\
            "16, 22, 46", \\
            "40, 50, 90");
    }
    rise_transition ("del_1_3_3") {
        values("1, 2, 3", "4, 5, 6", "7, 8, 9");
    }
    fall_power ("power_1") {
        index_1("0.2, 0.5, 1.5");
        values("3, 9, 4");
    }
    rise_power ("scalar") {
        values("0.25");
    }
}
'''


@pytest.fixture
def library():
    return parse_text(GRID, "grid.lib")


@pytest.fixture
def table(library):
    return Table.from_group(library.group("cell_rise", "del_1_3_3"))


def test_table_from_group(table):
    assert (table.kind, table.template, table.line) == ("cell_rise", "del_1_3_3", 6)
    assert table.index_1.tolist() == [0.1, 0.3, 0.9]
    assert table.index_2.tolist() == [1.0, 2.0, 6.0]
    assert table.values.tolist() == [[10, 14, 30], [16, 22, 46], [40, 50, 90]]


# BILINEAR, TWO AXES

@pytest.mark.parametrize("x, y, expected", [
    # first interval of both: u = 0.05/0.2 = 0.25, v = 0.5/1 = 0.5
    # 0.75*0.5*10 + 0.25*0.5*16 + 0.25*0.5*22 + 0.75*0.5*14 = 3.75 + 2 + 2.75 + 5.25
    (0.15, 1.5, 13.75),
    # last interval of both: u = 0.45/0.6 = 0.75, v = 1/4 = 0.25
    # 0.25*0.75*22 + 0.75*0.75*50 + 0.75*0.25*90 + 0.25*0.25*46 = 4.125 + 28.125 + 16.875 + 2.875
    (0.75, 3.0, 52.0),
    # below both, first intervals: u = -0.05/0.2 = -0.25, v = -0.5/1 = -0.5
    # 1.25*1.5*10 - 0.25*1.5*16 + 0.25*0.5*22 - 1.25*0.5*14 = 18.75 - 6 + 2.75 - 8.75
    (0.05, 0.5, 6.75),
    # above both, last intervals: u = 0.9/0.6 = 1.5, v = 6/4 = 1.5
    # 0.25*22 - 0.75*50 + 2.25*90 - 0.75*46 = 5.5 - 37.5 + 202.5 - 34.5
    (1.2, 8.0, 136.0),
    # below in x (u = -0.1/0.2 = -0.5), above in y (last interval, v = 8/4 = 2)
    # 1.5*(-1)*14 + (-0.5)*(-1)*22 + (-0.5)*2*46 + 1.5*2*30 = -21 + 11 - 46 + 90
    (0.0, 10.0, 34.0),
    # above in x (u = 1.5), below in y (first interval, v = -0.5)
    # (-0.5)*1.5*16 + 1.5*1.5*40 + 1.5*(-0.5)*50 + (-0.5)*(-0.5)*22 = -12 + 90 - 37.5 + 5.5
    (1.2, 0.5, 46.0),
    # on a grid line of x, inside the last interval of y: 0.5*22 + 0.5*46
    (0.3, 4.0, 34.0),
    # grid points, the four corners and the centre
    (0.1, 1.0, 10.0),
    (0.1, 6.0, 30.0),
    (0.9, 1.0, 40.0),
    (0.9, 6.0, 90.0),
    (0.3, 2.0, 22.0),
])
def test_bilinear(table, x, y, expected):
    assert interpolate(table, x, y) == pytest.approx(expected, rel=1e-12)


def test_missing_index_comes_from_the_template(library):
    table = Table.from_group(library.group("rise_transition", "del_1_3_3"), library)
    assert table.index_1.tolist() == [1.0, 2.0, 3.0]
    # u = 0.5, v = 0.5: mean of 1, 2, 4 and 5
    assert interpolate(table, 1.5, 1.5) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="give the library"):
        Table.from_group(library.group("rise_transition", "del_1_3_3"))


# ONE AXIS AND SCALAR

@pytest.mark.parametrize("x, expected", [
    (0.3, 5.0),  # u = 0.1/0.3: 3 + 6/3
    (1.0, 6.5),  # u = 0.5/1.0: 9 - 5/2
    (0.0, -1.0),  # u = -0.2/0.3: 3 - 6*2/3
    (2.0, 1.5),  # u = 1.5/1.0: 9 - 5*1.5
    (0.5, 9.0),
    (1.5, 4.0),
])
def test_linear(library, x, expected):
    table = Table.from_group(library.group("fall_power", "power_1"))
    assert table.index_2 is None and table.values.shape == (3,)
    assert interpolate(table, x) == pytest.approx(expected, rel=1e-12)


def test_scalar(library):
    table = Table.from_group(library.group("rise_power", "scalar"))
    assert table.index_1 is None and interpolate(table) == 0.25


def test_wrong_number_of_axes(library, table):
    with pytest.raises(ValueError, match="needs a value on index_2"):
        interpolate(table, 0.2)
    with pytest.raises(ValueError, match="takes no index_2"):
        interpolate(Table.from_group(library.group("fall_power", "power_1")), 0.2, 1.0)


# TABLE CHECKS

@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([0.1, 0.1, 0.3], [1, 2], np.zeros((3, 2)), "not strictly increasing"),
    ([0.3, 0.2], [1, 2], np.zeros((2, 2)), "not strictly increasing"),
    ([0.1, 0.2], [1, 2], np.zeros((2, 3)), "has 6 values for a grid of (2, 2)"),
    ([0.1, 0.2], [1, 2], [[1, 2], [3, float("inf")]], "not finite"),
    ([], None, [], "index_1 is empty"),
])
def test_bad_table_is_refused(index_1, index_2, values, message):
    with pytest.raises(ValueError, match=message.replace("(", r"\(").replace(")", r"\)")):
        Table("cell_rise", "t", index_1, index_2, values)


def test_garbled_table_group_is_refused():
    with pytest.raises(ValueError, match="only 1-D and 2-D"):
        Table.from_group(parse_text('library (x) {\n  vector (t) {\n    index_3("1");\n    values("1");\n  }\n}\n')
                         .group("vector", "t"))
    with pytest.raises(ValueError, match="no values"):
        Table.from_group(parse_text('library (x) {\n  cell_rise (t) {\n    index_1("1");\n  }\n}\n')
                         .group("cell_rise", "t"))
    with pytest.raises(LibertyError):
        parse_text('library (x) {\n  cell_rise (t) {\n    values("1, 2x");\n  }\n}\n')


def test_to_group_round_trip(table):
    group = table.to_group()
    assert group.type == "cell_rise" and group.names == ["del_1_3_3"]
    again = Table.from_group(parse_text(write_text(_wrap(group))).groups()[0])
    assert np.array_equal(again.values, table.values)
    assert np.array_equal(again.index_2, table.index_2)

    odd = Table("cell_fall", "t", [0.1, 0.2], [1e-5, 3e-3], [[1 / 3, 2 / 3], [-1e-7, 123456.789]])
    again = Table.from_group(parse_text(write_text(_wrap(odd.to_group()))).groups()[0])
    assert again.values.tolist() == [[0.3333333333, 0.6666666667], [-1e-07, 123456.789]]
    assert np.array_equal(again.index_2, odd.index_2)


def _wrap(group):
    return Group("library", ["wrap"], [group])
