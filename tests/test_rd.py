import csv
import math

import numpy as np
import pytest

from hidrift import cli
from hidrift.aging import rd
from hidrift.checks import rd_model
from hidrift.checks.rd_model import (CYCLES, DC_TIMES, DUTIES, REFERENCE_FRACTIONS, ModelCheckError, Row,
                                     atomic_constant, constant_row, cycled_rows, dc_rows, doubling_rows,
                                     extrapolate, fraction_rows, scaling_rows, slope_row)


@pytest.fixture(scope="module")
def check():
    return rd_model.run_check()


# HISTORIES

@pytest.mark.parametrize("phases, message", [
    ([], "no phase"),
    ([("stress", -1.0)], "positive finite"),
    ([("stress", 0.0)], "positive finite"),
    ([("stress", 1.0), ("recovery", 0)], "phase 2 has the length 0"),
    ([("stress", math.nan)], "positive finite"),
    ([("stress", math.inf)], "positive finite"),
    ([("stress", "1")], "not a number"),
    ([("stress", True)], "not a number"),
    ([("relax", 1.0)], "kind 'relax'"),
    ([("stress", 1.0, 2.0)], r"not \(kind, length\)"),
    ([None], r"not \(kind, length\)"),
    ([("stress", 1e-7)], "start"),
])
def test_history_refused(phases, message):
    with pytest.raises(rd.HistoryError, match=message):
        rd.solve(phases)


@pytest.mark.parametrize("duty, cycles", [(0, 4), (1, 4), (-0.1, 4), (1.1, 4), (math.nan, 4), (0.5, 0),
                                          (0.5, 2.5), (0.5, True)])
def test_periodic_refused(duty, cycles):
    with pytest.raises(rd.HistoryError):
        rd.periodic(duty, cycles)


def test_periodic_history():
    assert rd.periodic(0.25, 2) == [("stress", 0.25), ("recovery", 0.75)] * 2


# r(S)

@pytest.mark.parametrize("duty", [-0.1, 1.1, math.nan, math.inf, "0.5", None, True])
def test_stress_ratio_refused(duty):
    with pytest.raises(ValueError, match="stress duty"):
        rd.stress_ratio(duty)


@pytest.mark.parametrize("duty, ratio", [(0, 0.0), (0.25, 0.5), (0.5, math.sqrt(0.5)), (1, 1.0)])
def test_stress_ratio(duty, ratio):
    assert rd.stress_ratio(duty) == pytest.approx(ratio, abs=1e-15)


# MESHES

def test_uniform_mesh_of_the_model_check():
    mesh = rd.uniform_mesh()
    assert len(mesh) == 2001 and mesh[-1] == 40.0
    assert np.allclose(np.diff(mesh), 0.02)


def test_graded_mesh():
    mesh = rd.graded_mesh(640)
    steps = np.diff(mesh)
    assert steps[0] == pytest.approx(0.02)
    assert np.allclose(steps[1:] / steps[:-1], rd.GROWTH)
    assert mesh[-2] < 6 * math.sqrt(640) <= mesh[-1]


def test_doubled_mesh_extends_the_same_nodes():
    mesh, doubled = rd.graded_mesh(640), rd.graded_mesh(640, stretch=2.0)
    assert doubled[-1] >= 12 * math.sqrt(640)
    assert np.array_equal(doubled[:len(mesh)], mesh)


@pytest.mark.parametrize("mesh", [[0.0, 1.0], [0.1, 0.5, 1.0], [0.0, 0.5, 0.5, 1.0], [0.0, 1.0, 0.5],
                                  [0.0, math.nan, 1.0], [[0.0, 0.5, 1.0]]])
def test_bad_mesh_refused(mesh):
    with pytest.raises(rd.SolverError, match="mesh"):
        rd.solve([("stress", 1.0)], mesh)


@pytest.mark.parametrize("k", [0.0, -1.0, math.nan])
def test_bad_reaction_constant_refused(k):
    with pytest.raises(rd.SolverError, match="reaction constant"):
        rd.solve([("stress", 1.0)], k=k)


# STEPS

def test_steps_land_on_every_phase_end():
    phases = [("stress", 0.3), ("recovery", 0.7), ("stress", 0.3), ("recovery", 1.7)]
    solution = rd.solve(phases, rd.graded_mesh(3))
    lengths = [length for _, length in phases]
    assert solution.times[0] == rd.START_TIME
    assert list(solution.times[solution.phase_ends]) == [math.fsum(lengths[:i + 1]) for i in range(len(lengths))]


def test_step_rule():
    phases = [("stress", 2.0), ("recovery", 0.5), ("stress", 50.0)]
    solution = rd.solve(phases, rd.graded_mesh(60))
    steps = np.diff(solution.times)
    starts = solution.times[:-1]
    lengths = np.repeat([length for _, length in phases], np.diff([0, *solution.phase_ends]))
    assert np.all(steps <= np.minimum(rd.STEP_SHARE * starts, lengths / rd.PHASE_STEPS) * (1 + 1e-9))
    assert np.all(steps > 0)


def test_boundary_by_phase_kind():
    solution = rd.solve([("stress", 1.0), ("recovery", 1.0), ("stress", 1.0)], rd.graded_mesh(3))
    first, second, _ = solution.phase_ends
    assert np.all(solution.boundary[1:first + 1] > 0)
    assert np.all(solution.boundary[first + 1:second + 1] == 0)
    assert np.all(solution.boundary[second + 1:] > 0)
    product = solution.boundary[1:first + 1] * solution.nit[1:first + 1]
    assert np.allclose(product, 1.0, rtol=1e-9)


def test_recovery_only_stays_empty():
    solution = rd.solve([("recovery", 1.0)], rd.graded_mesh(1))
    assert np.all(solution.nit == 0)


def test_reaction_constant_scales_as_its_root():
    mesh = rd.graded_mesh(10)
    one, four = rd.solve([("stress", 10.0)], mesh), rd.solve([("stress", 10.0)], mesh, k=4.0)
    assert four.nit[-1] / one.nit[-1] == pytest.approx(2.0, rel=2e-3)


# REGRESSION OF THE SOLVER'S OWN FRACTIONS

def test_fractions_pinned():
    _, _, short, _ = rd_model.model_figures()
    pinned = {0.1: 0.76741, 1.0: 0.45146, 2.0: 0.34953}
    for share, value in pinned.items():
        assert abs(short[share] - value) <= 1e-4, (share, short[share])


# PASS RULES, JUST INSIDE AND JUST OUTSIDE

def _verdicts(rows):
    return [row.passes for row in rows]


@pytest.mark.parametrize("slope, passes", [(0.2549, True), (0.2551, False), (0.2451, True), (0.2449, False)])
def test_slope_rule(slope, passes):
    assert slope_row(slope).passes is passes


@pytest.mark.parametrize("share, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_constant_rule(share, passes):
    assert constant_row(atomic_constant() * share).passes is passes


def test_atomic_constant():
    assert atomic_constant() == pytest.approx(1.163, abs=5e-4)


@pytest.mark.parametrize("offset, passes", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_fraction_rule(offset, passes):
    fractions = {share: reference + offset for share, reference in REFERENCE_FRACTIONS.items()}
    assert _verdicts(fraction_rows(fractions)) == [passes] * 3


def test_fraction_rule_names_each_share():
    fractions = dict(REFERENCE_FRACTIONS)
    fractions[1.0] += 0.006
    assert _verdicts(fraction_rows(fractions)) == [True, False, True]


@pytest.mark.parametrize("offset, passes", [(0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)])
def test_scaling_rule(offset, passes):
    short = {0.1: 0.767, 1.0: 0.451, 2.0: 0.349}
    long = {share: value + offset for share, value in short.items()}
    assert _verdicts(scaling_rows(short, long)) == [passes] * 3


@pytest.mark.parametrize("share, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_cycled_rule(share, passes):
    assert _verdicts(cycled_rows({duty: math.sqrt(duty) * share for duty in DUTIES})) == [passes] * 3


@pytest.mark.parametrize("share, passes", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_dc_rule(share, passes):
    nits = {time: atomic_constant() * time ** 0.25 * share for time in DC_TIMES}
    assert _verdicts(dc_rows(nits)) == [passes] * len(DC_TIMES)


@pytest.mark.parametrize("share, passes", [(1 + 0.99e-4, True), (1 + 1.01e-4, False), (1 - 0.99e-4, True),
                                           (1 - 1.01e-4, False)])
def test_doubling_rule(share, passes):
    ratios = {duty: math.sqrt(duty) for duty in DUTIES}
    rows = doubling_rows(8.0, 8.0 * share, ratios, {duty: ratio * share for duty, ratio in ratios.items()})
    assert _verdicts(rows) == [passes] * 4


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_garbled_value_fails(value):
    assert not slope_row(value).passes
    assert not constant_row(value).passes


def test_missing_figure_refused():
    with pytest.raises(KeyError):
        fraction_rows({0.1: 0.763, 1.0: 0.453})


# EXTRAPOLATION

def test_extrapolation_of_a_line():
    cycles = [10, 40, 160, 640]
    assert extrapolate(cycles, [0.7 + 0.2 / math.sqrt(n) for n in cycles]) == pytest.approx(0.7, abs=1e-12)


@pytest.mark.parametrize("cycles, ratios", [([10], [0.7]), ([10, 40], [0.7]), ([10, 10], [0.7, 0.8]),
                                            ([0, 40], [0.7, 0.8]), ([10, 40], [0.7, math.nan])])
def test_extrapolation_refused(cycles, ratios):
    with pytest.raises(ModelCheckError):
        extrapolate(cycles, ratios)


# THE CHECK

def test_every_row_passes(check):
    rows, _, _ = check
    assert len(rows) == 20
    assert [row.figure for row in rows if not row.passes] == []


def test_cycled_ratios_fall_towards_sqrt_s(check):
    _, ratios, _ = check
    for duty in DUTIES:
        values = [ratios[duty][n] for n in CYCLES]
        assert values == sorted(values, reverse=True)
        assert values[-1] > math.sqrt(duty)


def test_report_fails_on_one_miss(check):
    rows, ratios, extrapolated = check
    lines = []
    assert rd_model.report(rows, ratios, extrapolated, lines.append) == 0
    assert lines[-1] == "R-D model check: 20 of 20 rows pass"

    missed = rows[:2] + [Row("model", "planted miss", 1.0, 0.0, 0.5)] + rows[2:]
    lines = []
    assert rd_model.report(missed, ratios, extrapolated, lines.append) == 1
    assert any(line.startswith("model") and "planted miss" in line and line.endswith("FAIL") for line in lines)
    assert lines[-1] == "R-D model check: 20 of 21 rows pass"


def test_report_without_rows_fails(check):
    _, ratios, extrapolated = check
    with pytest.raises(ModelCheckError, match="no rows"):
        rd_model.report([], ratios, extrapolated, print)


def test_command_exit_status(monkeypatch, check, capsys, tmp_path):
    rows, ratios, extrapolated = check
    report = tmp_path / "rd_check.csv"
    monkeypatch.setattr(rd_model, "run_check", lambda: (rows, ratios, extrapolated))
    assert cli.main(["rd", "check", "--report", str(report)]) == 0
    missed = [Row("cycled", "planted miss", 0.6, 0.5, 0.01, relative=True)]
    monkeypatch.setattr(rd_model, "run_check", lambda: (missed, ratios, extrapolated))
    assert cli.main(["rd", "check", "--report", str(report)]) == 1
    assert "FAIL" in capsys.readouterr().out
    assert "planted miss" in report.read_text()


# CSV OF THE CHECK

def _made_up():
    rows = [slope_row(0.2501), Row("cycled", "r(S) at S = 0.5", 0.7075, math.sqrt(0.5), 0.01, relative=True,
                                   duty=0.5), Row("model", "planted miss", 1.0, 0.0, 0.5)]
    ratios = {0.5: {40: 0.7403, 10: 0.7735}, 0.25: {10: 0.5949}}
    return rows, ratios


def test_report_csv_rows(tmp_path):
    rows, ratios = _made_up()
    path = tmp_path / "out" / "rd_check.csv"
    rd_model.write_report(path, rows, ratios)
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    assert tuple(records[0]) == rd_model.REPORT_COLUMNS
    assert [(record["part"], record["verdict"]) for record in records[:3]] == [
        ("model", "pass"), ("cycled", "pass"), ("model", "FAIL")]
    assert records[1]["duty"] == "0.5" and records[1]["relative"] == "yes" and records[1]["cycles"] == ""
    assert float(records[1]["error"]) == pytest.approx(0.7075 / math.sqrt(0.5) - 1, rel=1e-12)
    assert records[2]["relative"] == "no" and float(records[2]["error"]) == 1.0
    ratio_rows = [(record["duty"], record["cycles"], float(record["value"])) for record in records[3:]]
    assert ratio_rows == [("0.25", "10", 0.5949), ("0.5", "10", 0.7735), ("0.5", "40", 0.7403)]
    assert all(record["part"] == "ratio" and record["verdict"] == "" for record in records[3:])
    assert float(records[4]["target"]) == math.sqrt(0.5)


def test_report_csv_numbers_read_back(tmp_path):
    rows = [constant_row(np.float64(1.16))]
    path = tmp_path / "rd_check.csv"
    rd_model.write_report(path, rows, {0.5: {10: np.float64(0.77)}})
    text = path.read_text()
    assert "np.float64" not in text
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            float(record["value"]), float(record["target"]), float(record["error"])


def test_report_csv_without_rows_refused(tmp_path):
    with pytest.raises(ModelCheckError, match="no rows"):
        rd_model.write_report(tmp_path / "rd_check.csv", [], {})
    assert not (tmp_path / "rd_check.csv").exists()
