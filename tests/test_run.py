import pytest

from hidrift.spice.run import clear_folder, run_tool


class ToolError(RuntimeError):
    pass


def test_output_of_a_clean_run_is_returned_and_logged(tmp_path):
    output = run_tool(["sh", "-c", "echo threads $OMP_NUM_THREADS; echo $EXTRA"], tmp_path, tmp_path / "run.out",
                      ToolError, environment={"EXTRA": "given"})
    assert output == "threads 1\ngiven\n"
    assert (tmp_path / "run.out").read_text() == output


def test_a_non_zero_exit_fails_with_the_end_of_the_output(tmp_path):
    with pytest.raises(ToolError, match=r"sh exited with 3 in .*; its output ends:\nlast line"):
        run_tool(["sh", "-c", "echo last line; exit 3"], tmp_path, tmp_path / "run.out", ToolError)


def test_a_tool_that_is_not_on_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="^ngspice is not on the path$"):
        run_tool(["ngspice", "-b", "deck.sp"], tmp_path, tmp_path / "run.out", ToolError)
    assert not (tmp_path / "run.out").exists()


def test_clearing_a_folder_removes_files_and_keeps_folders(tmp_path):
    (tmp_path / "old.log").write_text("stale")
    (tmp_path / "inner").mkdir()
    assert clear_folder(tmp_path) == tmp_path
    assert [entry.name for entry in tmp_path.iterdir()] == ["inner"]
    assert clear_folder(tmp_path / "new").is_dir()



def test_each_line_is_seen_as_the_tool_prints_it_and_logged(tmp_path):
    seen = []
    with pytest.raises(ToolError, match="exited with 2"):
        run_tool(["sh", "-c", "echo first; echo second; exit 2"], tmp_path, tmp_path / "run.out", ToolError,
                 on_line=seen.append)
    assert seen == ["first\n", "second\n"]
    assert (tmp_path / "run.out").read_text() == "first\nsecond\n"
    seen.clear()
    output = run_tool(["sh", "-c", "echo only"], tmp_path, tmp_path / "run.out", ToolError, on_line=seen.append)
    assert output == "only\n" and seen == ["only\n"]
