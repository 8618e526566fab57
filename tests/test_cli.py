import pytest

from hidrift.cli import main

COMMANDS = [[], ["grid"], ["characterize"], ["roundtrip"], ["subset"], ["split"], ["merge"], ["scale"], ["shifts"],
            ["edit"], ["check"], ["check", "points"], ["check", "capacitance"], ["check", "constraints"],
            ["check", "settled"], ["check", "paths"], ["check", "report-checks"], ["check", "mapping"],
            ["check", "idvg"], ["age"], ["age", "stress"], ["age", "derates"], ["age", "library"], ["rd"], ["rd", "check"], ["report"], ["report", "histograms"]]


@pytest.mark.parametrize("command", COMMANDS, ids=lambda words: " ".join(words) or "hidrift")
def test_help_of_every_command_prints(command, capsys):
    with pytest.raises(SystemExit) as stop:
        main(command + ["--help"])
    assert stop.value.code == 0
    assert "usage: hidrift" in capsys.readouterr().out
