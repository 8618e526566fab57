import os
import re
from pathlib import Path

import pytest

from hidrift.characterize.flow import BUILT_CELLS
from hidrift.liberty import mapping, parse_file, write_file
from hidrift.liberty.mapping import MappingError, check_libraries, check_mapping, mapped_cells, printed_errors
from hidrift.liberty.operations import subset

CASES = Path(__file__).parent / "cases" / "mapping"
TT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# ABC refuses a library of fewer than three cell classes and crashes on one without a buffer,
# so small.lib holds a buffer that the mapping never places.
SMALL = CASES / "small.lib"
SMALL_CELLS = {"cases_inv_1", "cases_nand2_1", "cases_or2_1", "cases_buf_1"}


def outputs(out_dir):
    return {path.name for path in out_dir.iterdir()} & {"lpflow.mapped.v", "lpflow.stat.json"}


# STAT READING

def test_mapped_cells_are_library_cells():
    assert mapped_cells(CASES / "stat_mapped.json", SMALL_CELLS) == {
        "cases_inv_1": 13, "cases_nand2_1": 31, "cases_or2_1": 13}


@pytest.mark.parametrize("name, message", [
    ("stat_generic.json", "keeps generic cells: $_AND_"),
    ("stat_foreign.json", "holds cells that the library lacks: cases_xor2_1"),
    ("stat_zero.json", "no whole positive count for cases_inv_1"),
    ("stat_no_cells.json", "lpflow holds no cells"),
    ("stat_garbled.json", "no cell counts of lpflow"),
    ("absent.json", "no cell counts of lpflow"),
])
def test_bad_cell_counts_fail(name, message):
    with pytest.raises(MappingError, match=re.escape(message)):
        mapped_cells(CASES / name, SMALL_CELLS)


@pytest.mark.parametrize("text, found", [
    ("ERROR: Assertion failed: selection is not empty: t:$*", ["ERROR: Assertion failed: selection is not empty: t:$*"]),
    ("ABC: Error: Current library is not available.", ["ABC: Error: Current library is not available."]),
    ("ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").", []),
    ("Found and reported 0 problems.\nNo ERROR here", []),
])
def test_printed_errors(text, found):
    assert printed_errors(text) == found


# MAPPING RUNS

@pytest.mark.kit
def test_small_library_maps(tmp_path, capsys):
    counts = check_mapping(SMALL, tmp_path)
    assert set(counts) == {"cases_inv_1", "cases_nand2_1", "cases_or2_1"}
    assert outputs(tmp_path) == {"lpflow.mapped.v", "lpflow.stat.json"}

    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith(f"{SMALL}: lpflow.v maps onto {sum(counts.values())} cells")
    assert f"  {counts['cases_nand2_1']:5d}  cases_nand2_1" in printed
    assert "  not placed: cases_buf_1" in printed


@pytest.mark.kit
@pytest.mark.parametrize("name, message", [
    ("buffer_only.lib", "Library with only 1 cell classes cannot be used"),
    ("monotone.lib", "ERROR: ABC"),
])
def test_library_lacking_a_function_fails(tmp_path, name, message):
    with pytest.raises(MappingError, match=f"yosys on .*{name} exited with 1(?s:.*){re.escape(message)}"):
        check_mapping(CASES / name, tmp_path)
    assert not outputs(tmp_path)


@pytest.mark.kit
def test_garbled_library_fails(tmp_path):
    with pytest.raises(MappingError, match="garbled.lib exited with 1(?s:.*)Syntax error in liberty file on line"):
        check_mapping(CASES / "garbled.lib", tmp_path)
    assert not outputs(tmp_path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(MappingError, match="absent.lib: the library is missing"):
        check_mapping(CASES / "absent.lib", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on the path"):
        check_mapping(SMALL, tmp_path / "out")


# LIBRARY SETS

def test_empty_library_list_fails(tmp_path):
    with pytest.raises(MappingError, match="no library given"):
        check_libraries([], tmp_path)


def test_library_given_twice_fails(tmp_path):
    with pytest.raises(MappingError, match="share a name, so their runs would clash: small"):
        check_libraries([SMALL, SMALL], tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.kit
@pytest.mark.parametrize("order", [("small.lib", "garbled.lib"), ("garbled.lib", "small.lib")])
def test_one_failing_library_fails_the_set(tmp_path, capsys, order):
    with pytest.raises(MappingError, match=r"1 of 2 libraries did not map: \S*garbled.lib$"):
        check_libraries([CASES / name for name in order], tmp_path)
    printed = capsys.readouterr().out
    assert f"{SMALL}: lpflow.v maps onto" in printed
    assert f"{CASES / 'garbled.lib'}: FAIL yosys on" in printed
    assert outputs(tmp_path / "small") == {"lpflow.mapped.v", "lpflow.stat.json"}


# SHIPPED LIBRARY

@pytest.mark.kit
def test_shipped_lpflow_cells_map(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; the lpflow cells come from the shipped tt corner"
    shipped = Path(pdk_root) / TT_LIBRARY
    assert shipped.is_file(), f"{shipped} is missing"
    library = write_file(subset(parse_file(shipped), list(BUILT_CELLS)), tmp_path / "lpflow.lib")

    counts = check_mapping(library, tmp_path / "out")
    assert set(counts) == {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputiso1p_1",
                           "sky130_fd_sc_hd__lpflow_isobufsrc_4"}


def test_yosys_warning_fails():
    printed = "ABC: Warning: The network is combinational.\nWarning: Found cell with no area in x.lib.\n"
    with pytest.raises(mapping.MappingError, match="yosys warned on x.lib; x.log:\nWarning: Found cell"):
        mapping.refuse_warnings(printed, "x.lib", "x.log")


def test_abc_warning_alone_passes():
    mapping.refuse_warnings("ABC: Warning: The network is combinational.\n", "x.lib", "x.log")
