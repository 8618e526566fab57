import subprocess
import sys

import pytest

from hidrift.cli import main
from hidrift.spice.run import MissingToolError, require_tools

TOOLS = ("ngspice", "sta", "yosys")
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"

# Inputs under in/ are never made: the tool check comes before any input is read.
COMMANDS = {
    "grid": (["grid", "--out", "out/grids.toml", "--runs", "out/runs"], ("ngspice",)),
    "grid recheck": (["grid", "--recheck", "--out", "out/grids.toml", "--runs", "out/runs"], ("ngspice",)),
    "characterize": (["characterize", "--grids", "in/grids.toml", "--lib", "out/lib", "--runs", "out/runs"],
                     ("ngspice",)),
    "check capacitance": (["check", "capacitance", "--library", "in/lpflow.lib", "--out", "out/capacitance",
                           "--report", "out/capacitance/report.csv"], ("ngspice",)),
    "check constraints": (["check", "constraints", "--library", "in/lpflow.lib", "--out", "out/constraint_bench"],
                          ("ngspice",)),
    "check settled": (["check", "settled", "--library", "in/lpflow.lib", "--point", f"{INVERTER}:A:Y:cell_rise:0.1:0.01",
                       "--out", "out/settled"], ("ngspice",)),
    "check derate": (["check", "derate", "--profile", "in/profile.toml", "--out", "out/derate_check"], ("ngspice",)),
    "check idvg": (["check", "idvg", "--stress", "in/stress.csv", "--fresh", "in/fresh", "--aged", "in/aged",
                    "--out", "out/idvg", "--report", "out/idvg.csv"], ("ngspice",)),
    "check paths": (["check", "paths", "--library", "in/lpflow.lib", "--out", "out/paths"], ("ngspice", "sta")),
    "check report-checks": (["check", "report-checks", "--original", "in/original.lib", "--roundtrip",
                             "in/roundtrip.lib", "--out", "out/report_checks"], ("yosys", "sta")),
    "check slack": (["check", "slack", "--fresh", "in/fresh.lib", "--aged", "in/aged.lib", "--derates",
                     "in/derates.tcl", "--kit", "in/kit.lib", "--out", "out/slack"], ("yosys", "sta")),
    "check mapping": (["check", "mapping", "in/lpflow.lib", "--out", "out/mapping"], ("yosys",)),
    "age stress": (["age", "stress", "--profile", "in/profile.toml", "--out", "out/aging", "--runs", "out/runs"],
                   ("ngspice",)),
}

CASES = [(name, (tool,), tool) for name, (_, needed) in COMMANDS.items() for tool in needed]
CASES += [(name, TOOLS, needed[0]) for name, (_, needed) in COMMANDS.items()]


def tool_folder(folder, missing):
    """A folder for PATH with a stand-in for each tool that is not missing. A stand-in fails loudly if it is
    run, since every command must stop on the missing tool before it runs any other."""
    folder.mkdir()
    for name in TOOLS:
        if name not in missing:
            stand_in = folder / name
            stand_in.write_text(f"#!/bin/sh\necho {name} stand-in ran >&2\nexit 97\n")
            stand_in.chmod(0o755)
    return folder


def earlier_run(work, argv):
    """Outputs of an earlier run at every output path of argv: a file for a name with a suffix, else a folder
    holding a log and a report. Returns every file with its text."""
    for word in argv:
        if not word.startswith("out/"):
            continue
        path = work / word
        if path.suffix:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("earlier\n")
        else:
            path.mkdir(parents=True, exist_ok=True)
            for name in ("earlier.log", "report.csv"):
                (path / name).write_text("earlier\n")
    return tree(work)


def tree(folder):
    return {path.relative_to(folder): path.read_text() if path.is_file() else None for path in folder.rglob("*")}


@pytest.fixture
def work(tmp_path, monkeypatch):
    folder = tmp_path / "work"
    folder.mkdir()
    monkeypatch.chdir(folder)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    return folder


# THE HELPER

def test_a_tool_on_the_path_passes_and_the_first_missing_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path / "bin", {"ngspice", "yosys"})))
    require_tools("sta")
    require_tools()
    with pytest.raises(MissingToolError, match="^ngspice is not on the path$"):
        require_tools("ngspice")
    with pytest.raises(MissingToolError, match="^yosys is not on the path$"):
        require_tools("sta", "yosys", "ngspice")


# THE COMMANDS

@pytest.mark.parametrize("name, missing, named", CASES,
                         ids=[f"{name} without {' '.join(missing)}" for name, missing, _ in CASES])
def test_a_missing_tool_stops_the_command_with_one_line(name, missing, named, work, tmp_path, monkeypatch, capsys):
    argv, _ = COMMANDS[name]
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path / "bin", missing)))
    assert main(argv) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"hidrift {argv[0]}: MissingToolError: {named} is not on the path\n"
    assert list(work.iterdir()) == []


@pytest.mark.parametrize("name", COMMANDS)
def test_a_missing_tool_leaves_an_earlier_run_as_it_was(name, work, tmp_path, monkeypatch, capsys):
    argv, needed = COMMANDS[name]
    before = earlier_run(work, argv)
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path / "bin", needed[-1:])))
    assert main(argv) != 0
    assert capsys.readouterr().err.endswith(f": {needed[-1]} is not on the path\n")
    assert tree(work) == before


@pytest.mark.parametrize("name, tool", [("check idvg", "ngspice"), ("check paths", "sta"), ("check mapping", "yosys")])
def test_the_installed_command_prints_no_traceback(name, tool, work, tmp_path):
    argv, _ = COMMANDS[name]
    path = tool_folder(tmp_path / "bin", {tool})
    run = subprocess.run([sys.executable, "-m", "hidrift.cli", *argv], cwd=work, env={"PATH": str(path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "Traceback" not in run.stdout + run.stderr
    assert run.stderr.splitlines()[-1] == f"hidrift check: MissingToolError: {tool} is not on the path"
    assert list(work.iterdir()) == []
