import pytest

from hidrift.characterize.flow import CELL_FILE_LIMIT, FlowError, check_cell_file


def test_cell_file_just_under_the_limit_passes(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_bytes(b"x" * (CELL_FILE_LIMIT - 1))
    assert check_cell_file(path) == CELL_FILE_LIMIT - 1
    assert path.exists()


def test_cell_file_at_the_limit_is_refused_and_removed(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_bytes(b"x" * CELL_FILE_LIMIT)
    with pytest.raises(FlowError, match="at or over the limit"):
        check_cell_file(path)
    assert not path.exists()


def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_cell_file(tmp_path / "none.lib")


def test_grid_that_keeps_the_kit_points_loses_none():
    from hidrift.characterize.flow import kit_points_lost
    kit = ((0.01, 0.05, 0.2), (0.001, 0.01))
    assert kit_points_lost(kit, ([0.01, 0.03, 0.05, 0.2], [0.001, 0.004, 0.01])) == []
    assert kit_points_lost(kit, ([0.01, 0.03, 0.2], [0.001, 0.0101])) == [0.05, 0.01]


def test_session_points_carry_their_origin():
    from hidrift.characterize.flow import session_points
    grids = {"cellx": {("A", "Y"): ([0.01, 0.05, 0.2], [0.001, 0.004, 0.02])}}
    points, origins = session_points(grids)
    chosen = points["cellx"][("A", "Y")]
    kinds = [origins["cellx"][("A", "Y")][point] for point in chosen]
    assert kinds.count("unseen") == 12 and kinds.count("midpoint") == 4
    assert (0.125, 0.012) in chosen and origins["cellx"][("A", "Y")][(0.125, 0.012)] == "midpoint"
