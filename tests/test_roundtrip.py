import csv
import os
from pathlib import Path

import pytest

from hidrift import cli
from hidrift.liberty import LibertyError
from hidrift.liberty import roundtrip as roundtrip_module
from hidrift.liberty.roundtrip import RoundTripError, library_files, round_trip, round_trip_all

CASES = Path(__file__).parent / "cases" / "liberty"

# The garbled files of R5 and the line of each fault.
GARBLED = [
    ("table_bad_digit.lib", 28),  # a bad digit in row 3 of a 7x7 values list
    ("table_missing_quote.lib", 30),  # a missing quote in row 5
    ("table_cut.lib", 31),  # the file cut in row 6
    ("brace_missing.lib", 16),  # an unbalanced brace
    ("brace_extra.lib", 17),
    ("attribute_no_colon.lib", 14),  # a bad attribute statement
]


def test_round_trip_keeps_an_identical_copy(tmp_path):
    result, differences = round_trip(CASES / "small.lib", tmp_path)
    assert result.identical and differences == []
    assert (result.cells, result.differences, result.error) == (1, 0, "")
    assert result.total_s >= result.parse_s > 0 and result.peak_mb > 0
    assert os.listdir(tmp_path) == ["small.lib"]


@pytest.mark.parametrize("name, line", GARBLED)
def test_garbled_file_names_its_line_and_leaves_nothing(tmp_path, name, line):
    (tmp_path / name).write_text("a copy from an earlier run\n")
    with pytest.raises(LibertyError) as caught:
        round_trip(CASES / name, tmp_path)
    assert caught.value.filename == str(CASES / name)
    assert caught.value.line == line
    assert os.listdir(tmp_path) == []


def test_a_copy_that_differs_is_removed(tmp_path, monkeypatch):
    written = roundtrip_module.write_file

    def write_with_a_changed_area(library, path):
        written(library, path)
        text = Path(path).read_text()
        Path(path).write_text(text.replace("area : 12.5;", "area : 12.75;"))
        return path

    monkeypatch.setattr(roundtrip_module, "write_file", write_with_a_changed_area)
    result, differences = round_trip(CASES / "small.lib", tmp_path)
    assert not result.identical and result.differences == 1
    assert differences == ['library("cases_small")/cell("cases_latch_1")/area: 12.5 in a, 12.75 in b']
    assert os.listdir(tmp_path) == []


def test_the_copy_never_overwrites_its_source(tmp_path):
    source = tmp_path / "small.lib"
    source.write_text((CASES / "small.lib").read_text())
    with pytest.raises(RoundTripError, match="overwrite"):
        round_trip(source, tmp_path)


# FILE LIST

def test_a_folder_stands_for_its_lib_files(tmp_path):
    for name in ("b.lib", "a.lib", "notes.txt"):
        (tmp_path / name).write_text("")
    assert [path.name for path in library_files([tmp_path])] == ["a.lib", "b.lib"]


@pytest.mark.parametrize("arguments, message", [
    ([], "no Liberty file"),
    (["missing.lib"], "does not exist"),
])
def test_bad_file_list_is_refused(tmp_path, arguments, message):
    with pytest.raises(RoundTripError, match=message):
        library_files([tmp_path / argument for argument in arguments])


def test_empty_folder_and_shared_names_are_refused(tmp_path):
    with pytest.raises(RoundTripError, match="holds no .lib"):
        library_files([tmp_path])
    (tmp_path / "one").mkdir()
    (tmp_path / "one" / "x.lib").write_text("")
    (tmp_path / "two").mkdir()
    (tmp_path / "two" / "x.lib").write_text("")
    with pytest.raises(RoundTripError, match="share a name, so their copies would clash: x.lib"):
        library_files([tmp_path / "one", tmp_path / "two"])


# WORKERS AND COMMAND

def test_round_trip_all_reports_each_file(tmp_path):
    lines = []
    report = tmp_path / "report.csv"
    results, failed = round_trip_all([CASES / "small.lib", CASES / "table_cut.lib"], tmp_path / "out",
                                     jobs=2, report=report, out=lines.append)
    assert [Path(result.file).name for result in results] == ["small.lib", "table_cut.lib"]
    assert [Path(result.file).name for result in failed] == ["table_cut.lib"]
    assert "table_cut.lib:31:" in failed[0].error
    assert lines[-1] == "1 of 2 files identical after the round trip"
    assert os.listdir(tmp_path / "out") == ["small.lib"]
    rows = list(csv.DictReader(open(report)))
    assert [row["differences"] for row in rows] == ["0", "0"]
    assert float(rows[0]["peak_mb"]) > 0 and rows[1]["error"].startswith("LibertyError")


def test_round_trip_all_refuses_no_workers_and_no_files(tmp_path):
    with pytest.raises(RoundTripError, match="at least 1"):
        round_trip_all([CASES / "small.lib"], tmp_path, jobs=0, out=lambda _: None)
    with pytest.raises(RoundTripError, match="no Liberty file"):
        round_trip_all([], tmp_path, jobs=1, out=lambda _: None)


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    status = cli.main(["roundtrip", str(CASES / "small.lib"), str(CASES / "table_bad_digit.lib"),
                       "--out", str(tmp_path), "--jobs", "1"])
    assert status == 1
    assert "table_bad_digit.lib:28: bad number in values" in capsys.readouterr().out
    assert os.listdir(tmp_path) == ["small.lib"]


def test_command_passes_on_good_files(tmp_path):
    assert cli.main(["roundtrip", str(CASES / "small.lib"), "--out", str(tmp_path), "--jobs", "1"]) == 0
