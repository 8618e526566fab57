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


# AGED NETLISTS

def test_an_aged_netlist_of_the_profile_is_taken_and_one_of_another_is_refused(tmp_path):
    from hidrift.aging.profile import load_profile
    from hidrift.characterize.flow import aged_for, given_netlists
    profile = load_profile("profiles/ten_years.toml")
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "inv.sp").write_text("* inv: aged by hidrift for profile ten_years (profiles/ten_years.toml), "
                                   "an NBTI shift\n.subckt inv A Y\n.ends\n")
    (folder / "buf.sp").write_text("* buf: aged by hidrift for profile ten_years_molecular "
                                   "(profiles/ten_years_molecular.toml)\n.subckt buf A X\n.ends\n")
    netlists = given_netlists(["inv"], folder)
    assert netlists == {"inv": folder / "inv.sp"}
    aged_for(netlists, profile)
    with pytest.raises(FlowError, match="buf.sp: not an aged netlist of profile ten_years"):
        aged_for(given_netlists(["inv", "buf"], folder), profile)
    (folder / "fresh.sp").write_text("* fresh: the kit's SPICE netlist as it stands\n")
    with pytest.raises(FlowError, match="fresh.sp: not an aged netlist of profile ten_years"):
        aged_for(given_netlists(["fresh"], folder), profile)


def test_a_missing_aged_netlist_is_refused(tmp_path):
    from hidrift.characterize.flow import given_netlists
    with pytest.raises(FlowError, match="no netlist .*lat.sp"):
        given_netlists(["lat"], tmp_path)


def test_aged_netlists_without_their_profile_are_refused(tmp_path):
    from hidrift.characterize.flow import characterize
    with pytest.raises(FlowError, match="aged netlists and their profile are given together"):
        characterize("tt_025C_1v80", ["inv"], tmp_path / "grids.toml", tmp_path, tmp_path, netlists=tmp_path)
