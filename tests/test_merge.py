from pathlib import Path

import pytest

from hidrift.liberty.operations import OperationError, merge
from hidrift.liberty.parser import parse_file

CASES = Path(__file__).parent / "cases" / "merge"


def test_merge_joins_cells_under_one_header(tmp_path):
    out = merge([CASES / "inv_tt025.lib", CASES / "buf_tt025.lib"], tmp_path / "joined.lib")
    library = parse_file(out)
    assert [cell.names[0] for cell in library.groups("cell")] == ["inv", "buf"]
    assert library.value("nom_temperature") == "25.0"


@pytest.mark.parametrize("other, attribute", [("buf_tt100.lib", "temperature"),
                                              ("buf_arcmode.lib", "default_arc_mode")])
@pytest.mark.parametrize("reverse", [False, True])
def test_header_difference_is_refused_in_both_orders(tmp_path, other, attribute, reverse):
    files = [CASES / "inv_tt025.lib", CASES / other]
    if reverse:
        files.reverse()
    with pytest.raises(OperationError) as error:
        merge(files, tmp_path / "joined.lib")
    assert attribute in str(error.value)
    assert files[0].name in str(error.value) and files[1].name in str(error.value)
    assert not (tmp_path / "joined.lib").exists()


def test_cell_given_twice_is_refused(tmp_path):
    with pytest.raises(OperationError, match="cell inv is given twice"):
        merge([CASES / "inv_tt025.lib", CASES / "inv_again.lib"], tmp_path / "joined.lib")
    assert not (tmp_path / "joined.lib").exists()


def test_merge_of_nothing_is_refused(tmp_path):
    with pytest.raises(OperationError):
        merge([], tmp_path / "joined.lib")
