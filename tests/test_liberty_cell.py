import subprocess

import numpy as np
import pytest

from hidrift.characterize.cells import load_cells
from hidrift.characterize.constraints import ConstraintTables
from hidrift.characterize.corner import kit_liberty, parse_corner
from hidrift.characterize.header import read_kit
from hidrift.characterize.liberty_cell import cell_group, library_header
from hidrift.characterize.measure import TABLE_KINDS, ArcTables, CellResult
from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table
from hidrift.liberty.tree import Group
from hidrift.liberty.writer import write_file
from tests.conftest import ROOT

pytestmark = pytest.mark.kit

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SLEWS = np.array([0.01, 0.5, 1.5])


def latch_result():
    result = CellResult(LATCH)
    for n, (related, sense, kind) in enumerate((("D", "positive_unate", "combinational"),
                                                ("SLEEP_B", "non_unate", "rising_edge"))):
        arc = ArcTables(related, "Q", sense, "SLEEP_B" if related == "D" else None, np.array([0.01, 0.1]),
                        np.array([0.001, 0.01]), timing_type=kind)
        for k, table in enumerate(TABLE_KINDS):
            arc.tables[table] = np.array([[0.1, 0.2], [0.3, 0.4]]) + n + 10 * k
        result.arcs[(related, "Q")] = arc
    result.capacitance = {"D": (0.0017, 0.0016), "SLEEP_B": (0.0018, 0.0015)}
    grid = np.arange(9.0).reshape(3, 3) / 100
    setup = ConstraintTables("setup_falling", "SLEEP_B", "D", SLEWS, SLEWS,
                             {"rise_constraint": grid + 0.001, "fall_constraint": grid + 0.3})
    hold = ConstraintTables("hold_falling", "SLEEP_B", "D", SLEWS, SLEWS,
                            {"rise_constraint": grid + 0.01, "fall_constraint": -grid - 0.1})
    pulse = ConstraintTables("min_pulse_width", "SLEEP_B", "SLEEP_B", SLEWS, np.array([]),
                             {"rise_constraint": np.array([0.17, 0.83, 2.5])})
    result.constraints = {"setup_falling": setup, "hold_falling": hold, "min_pulse_width": pulse}
    return result


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    kit_header, _ = read_kit(kit_liberty("tt_025C_1v80"), [LATCH])
    cell = load_cells(ROOT / "cells" / "lpflow.toml")[LATCH]
    result = latch_result()
    header = library_header(kit_header, parse_corner("tt_025C_1v80"), [result], "tests")
    library = Group(header.type, list(header.names), header.children + [cell_group(cell, result, 13.7632)])
    library.preamble = header.preamble
    path = write_file(library, tmp_path_factory.mktemp("latch") / "latch.lib")
    return path, parse_file(path)


def timing_of(library, pin, kind):
    groups = [timing for timing in library.group("cell", LATCH).group("pin", pin).groups("timing")
              if timing.value("timing_type") == kind]
    assert len(groups) == 1
    return groups[0]


def test_latch_group_names_its_data_and_enable(written):
    latch = written[1].group("cell", LATCH).group("latch", "IQ")
    assert latch.names == ["IQ", "IQ_N"]
    assert latch.value("data_in") == "D"
    assert latch.value("enable") == "SLEEP_B"


def test_setup_tables_keep_their_edges_and_axes(written):
    library = written[1]
    timing = timing_of(library, "D", "setup_falling")
    assert timing.value("related_pin") == "SLEEP_B"
    rise = Table.from_group(timing.groups("rise_constraint")[0], library)
    fall = Table.from_group(timing.groups("fall_constraint")[0], library)
    assert rise.values[0, 2] == pytest.approx(0.021)   # row: SLEEP_B transition, column: D transition
    assert fall.values[2, 0] == pytest.approx(0.36)
    template = library.group("lu_table_template", "hidrift_constraint_3x3")
    assert template.value("variable_1") == "related_pin_transition"
    assert template.value("variable_2") == "constrained_pin_transition"


def test_pulse_width_is_a_rise_constraint_of_the_enable(written):
    library = written[1]
    timing = timing_of(library, "SLEEP_B", "min_pulse_width")
    assert timing.value("related_output_pin") == "Q"
    assert Table.from_group(timing.groups("rise_constraint")[0], library).values[0] == pytest.approx(0.17)
    assert library.group("lu_table_template", "hidrift_pulse_3").value("variable_1") == "related_pin_transition"


def test_enable_arc_is_a_rising_edge(written):
    timing = timing_of(written[1], "Q", "rising_edge")
    assert timing.value("related_pin") == "SLEEP_B"
    assert timing.value("timing_sense") == "non_unate"
    assert written[1].group("cell", LATCH).group("pin", "SLEEP_B").value("clock") == "true"


def test_opensta_reads_the_latch_without_a_warning(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written[0]}\nreport_lib_cell {LATCH}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    text = run.stdout + run.stderr
    assert "Warning" not in text and "Error" not in text, text
