import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hidrift.aging.profile import load_profile
from hidrift.aging.stress import DeviceStress, StressResult
from hidrift.characterize.cells import load_cells
from hidrift.checks import derate
from hidrift.checks.derate import (BAND, CHECK_ARCS, FIT_RMS_LIMIT, SWEEP_POINTS, CheckArc, DerateCheckError,
                                   band_passes, band_ratio, check_derate, check_profile, edge_values,
                                   estimated_excess, fit_alpha_power, path_shift, read_sweep, rise_path)
from hidrift.spice.aged import read_subcircuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "derate"
VDD = 1.8
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


# THE BAND

@pytest.mark.parametrize("ratio, passes", [
    (BAND[0] * 0.999, False), (BAND[0] * 1.001, True),
    (BAND[1] * 0.999, True), (BAND[1] * 1.001, False),
    (1.0, True), (0.0, False), (-1.0, False)])
def test_the_measured_excess_just_inside_and_outside_each_end_of_the_band(ratio, passes):
    estimated = 0.0616
    assert band_passes(ratio * estimated, estimated) is passes


@pytest.mark.parametrize("measured, estimated", [
    (math.nan, 0.06), (0.06, math.nan), (math.inf, 0.06), (0.06, 0.0), (0.0, 0.0), (0.06, -0.06)])
def test_a_measurement_or_estimate_that_is_no_number_or_no_positive_estimate_fails(measured, estimated):
    assert not band_passes(measured, estimated)
    assert math.isnan(band_ratio(measured, estimated))


def test_the_estimate_is_the_alpha_power_formula():
    assert estimated_excess(1.8, 0.9, 1.3, 0.04) == pytest.approx((0.9 / 0.86) ** 1.3 - 1, rel=1e-12)
    assert estimated_excess(1.8, 0.9, 1.3, 0.0) == 0.0
    # a larger shift, a larger alpha or a larger |Vth| each make the estimate larger
    assert estimated_excess(1.8, 0.9, 1.3, 0.08) > estimated_excess(1.8, 0.9, 1.3, 0.04)
    assert estimated_excess(1.8, 0.9, 1.6, 0.04) > estimated_excess(1.8, 0.9, 1.3, 0.04)
    assert estimated_excess(1.8, 1.0, 1.3, 0.04) > estimated_excess(1.8, 0.9, 1.3, 0.04)


@pytest.mark.parametrize("vth, alpha, shift", [(0.9, 1.3, 0.9), (1.9, 1.3, 0.04), (0.9, 0.0, 0.04),
                                               (0.9, 1.3, -0.01), (math.nan, 1.3, 0.04)])
def test_an_estimate_with_no_aged_overdrive_or_no_alpha_is_refused(vth, alpha, shift):
    with pytest.raises(DerateCheckError):
        estimated_excess(VDD, vth, alpha, shift)


# THE FIT

def sweep_points(vth, alpha, scale=1.6e-4, wobble=0.0):
    """A synthetic saturation curve at the sweep's points: the alpha-power law above vth, an exponential tail
    below it, and wobble times +-1 in ln(Id), alternating point by point."""
    points = {}
    for k in range(SWEEP_POINTS + 1):
        vgs = VDD * k / SWEEP_POINTS
        knee = vth + 0.05
        current = scale * (vgs - vth) ** alpha if vgs > knee else scale * 0.05 ** alpha * math.exp(20 * (vgs - knee))
        points[vgs] = current * math.exp(wobble * (-1) ** k)
    return points


@pytest.mark.parametrize("vth, alpha", [(0.93, 1.27), (0.70, 1.60), (0.85, 1.10)])
def test_the_fit_finds_a_known_vth_and_alpha_on_a_synthetic_curve(vth, alpha):
    fit = fit_alpha_power(sweep_points(vth, alpha), VDD)
    assert fit.vth == pytest.approx(vth, abs=1e-5)
    assert fit.alpha == pytest.approx(alpha, abs=1e-4)
    assert fit.scale == pytest.approx(1.6e-4, rel=1e-4)
    assert fit.rms < 1e-6


def test_a_fit_just_inside_the_rms_limit_passes_and_one_just_past_it_fails():
    assert fit_alpha_power(sweep_points(0.93, 1.27, wobble=0.0100), VDD).rms == pytest.approx(FIT_RMS_LIMIT, rel=0.03)
    with pytest.raises(DerateCheckError, match="rms of 0.0103"):
        fit_alpha_power(sweep_points(0.93, 1.27, wobble=0.0105), VDD)


def test_a_curve_that_falls_or_has_a_zero_current_or_too_few_points_fails():
    falling = sweep_points(0.93, 1.27)
    top = max(falling)
    falling[top] = falling[top] * 0.5
    with pytest.raises(DerateCheckError, match="does not rise"):
        fit_alpha_power(falling, VDD)
    zero = sweep_points(0.93, 1.27)
    zero[top] = 0.0
    with pytest.raises(DerateCheckError, match="not a positive number"):
        fit_alpha_power(zero, VDD)
    few = {vgs: current for vgs, current in sweep_points(0.93, 1.27).items() if vgs > 1.65}
    with pytest.raises(DerateCheckError, match="fewer than the 4"):
        fit_alpha_power(few, VDD)


# THE SWEEP'S RESULTS

def sweep_log(points=None, drop=None, extra=()):
    points = points or sweep_points(0.93, 1.27)
    lines = ["Circuit: saturation sweep"]
    for vgs, current in sorted(points.items()):
        if drop is not None and math.isclose(vgs, drop):
            continue
        lines.append(f"SATURATION {vgs:.9g} {current:.6e}")
    return "\n".join(lines + list(extra)) + "\n"


def test_the_sweep_reader_takes_every_point():
    points = read_sweep(sweep_log(), VDD)
    assert len(points) == SWEEP_POINTS + 1
    assert max(points) == pytest.approx(VDD)
    assert points[max(points)] == pytest.approx(1.6e-4 * 0.87 ** 1.27, rel=1e-6)


@pytest.mark.parametrize("log, message", [
    (sweep_log(drop=VDD), "no result at |Vgs| 1.8"),
    (sweep_log(extra=["SATURATION 1.8"]), "no value"),
    (sweep_log(extra=["SATURATION 1.8 nan"]), "not 'SATURATION vgs current'"),
    (sweep_log(extra=["SATURATION 1.8 1e-4 x"]), "not 'SATURATION vgs current'"),
    (sweep_log(extra=["SATURATION 1.8 1e-4"]), "given twice"),
    (sweep_log(extra=["SATURATION 0.123 1e-4"]), "not a swept point"),
    (sweep_log(extra=["Error: no such vector i(vmeter)"]), "ngspice"),
    ("", "no result at"),
])
def test_a_missing_or_garbled_sweep_fails(log, message):
    with pytest.raises(DerateCheckError, match=re.escape(message)):
        read_sweep(log, VDD)


# THE TRANSIENT'S RESULTS

EDGE_LOG = """SETTLED t_input 1.05e-10
SETTLED t_output 1.08e-09
SETTLED t_slew_lower 5e-10
SETTLED t_slew_upper 1.9e-09
SETTLED v_start 0.0001
SETTLED v_end 1.7999
"""


def test_the_edge_reader_takes_the_transient_values():
    assert edge_values(EDGE_LOG, "test edge")["t_output"] == pytest.approx(1.08e-9)


@pytest.mark.parametrize("log", [
    EDGE_LOG.replace("SETTLED t_output 1.08e-09\n", ""),
    EDGE_LOG.replace("1.08e-09", ""),
    EDGE_LOG.replace("1.08e-09", "abc"),
    EDGE_LOG + "Error: measure t_output failed\n",
    ""])
def test_a_missing_or_garbled_transient_fails(log):
    with pytest.raises(DerateCheckError, match="test edge"):
        edge_values(log, "test edge")


# THE PATH AND THE CHECK PROFILE

def stack():
    return read_subcircuit((CASES / "stack.sp").read_text(), "stack", "stack.sp")


def test_the_rise_path_is_the_stack_from_the_output_to_the_supply_and_not_the_inner_inverter():
    path = rise_path(stack(), "X", ["VPWR", "VGND", "VPB", "VNB"])
    assert [device.name for device in path] == ["XP1", "XP2"]


def test_an_output_with_no_pmos_channel_has_no_rise_path():
    with pytest.raises(DerateCheckError, match="no PMOS"):
        rise_path(stack(), "SLEEP", ["VPWR", "VGND", "VPB", "VNB"])


def rows(duties, shifts):
    return StressResult([DeviceStress("stack", name, "g", "m", duties[name], shifts[name], 0.0) for name in duties],
                        [], {})


def test_the_path_shift_is_the_one_shift_of_its_devices_at_a_duty_of_1():
    arc = CheckArc("stack", "SLEEP", "X", {"A": 1.0, "SLEEP": 0.0})
    path = rise_path(stack(), "X", ["VPWR"])
    result = rows({"XP1": 1.0, "XP2": 1.0, "XP3": 0.0}, {"XP1": "40.000000", "XP2": "40.000000", "XP3": "0.000000"})
    assert path_shift(arc, result, path) == pytest.approx(0.040)


@pytest.mark.parametrize("duties, shifts, message", [
    ({"XP1": 1.0, "XP2": 0.5}, {"XP1": "40.000000", "XP2": "28.284271"}, "XP2 has a duty of 0.5"),
    ({"XP1": 0.5, "XP2": 1.0}, {"XP1": "28.284271", "XP2": "40.000000"}, "XP1 has a duty of 0.5"),
    ({"XP1": 1.0, "XP2": 1.0}, {"XP1": "40.000000", "XP2": "40.000001"}, "not one"),
    ({"XP1": 1.0, "XP2": 1.0}, {"XP1": "40.000001", "XP2": "40.000000"}, "not one"),
    ({"XP1": 1.0, "XP2": 1.0}, {"XP1": "0.000000", "XP2": "0.000000"}, "no shift"),
])
def test_a_path_not_stressed_whole_or_unevenly_shifted_is_refused(duties, shifts, message):
    arc = CheckArc("stack", "SLEEP", "X", {"A": 1.0, "SLEEP": 0.0})
    duties["XP3"], shifts["XP3"] = 0.0, "0.000000"
    with pytest.raises(DerateCheckError, match=message):
        path_shift(arc, rows(duties, shifts), rise_path(stack(), "X", ["VPWR"]))


def test_the_check_profile_names_every_input_and_keeps_the_base_profile_figures():
    cells = load_cells(ROOT / "cells" / "lpflow.toml")
    base = load_profile(ROOT / "profiles" / "ten_years.toml")
    profile = check_profile(base, CHECK_ARCS[1], cells[ISOBUF])
    assert profile.pins == {"A": 1.0, "SLEEP": 0.0}
    assert profile.lifetime_years == base.lifetime_years
    assert profile.reference_shift_mv == base.reference_shift_mv
    with pytest.raises(DerateCheckError, match="inputs are"):
        check_profile(base, CheckArc(ISOBUF, "SLEEP", "X", {"SLEEP": 0.0}), cells[ISOBUF])


def test_a_missing_profile_fails_and_leaves_no_report(tmp_path):
    report = tmp_path / "report.csv"
    report.write_text("an earlier run's report\n")
    with pytest.raises(DerateCheckError, match="missing.toml"):
        check_derate("tt_025C_1v80", tmp_path / "missing.toml", tmp_path / "out", report)
    assert not report.exists()


# THE WHOLE CHECK ON THE KIT

LINE = re.compile(r"^(\S+) (\S+) cell_rise at .* dVth ([\d.]+) mV .* \|Vth\| ([\d.]+) V, alpha ([\d.]+) .*measured "
                  r"excess ([-\d.]+)%, estimated ([-\d.]+)%, ratio ([-\d.]+), (pass|FAIL)$")


def printed_arcs(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = [match.group(2)] + [float(value) for value in match.group(3, 4, 5, 6, 7, 8)] \
                + [match.group(9)]
    return found


@pytest.mark.kit
def test_the_check_passes_on_the_product_and_its_estimate_is_the_hand_formula(tmp_path):
    lines = []
    assert check_derate("tt_025C_1v80", ROOT / "profiles" / "ten_years.toml", tmp_path, log=lines.append) == 0
    arcs = printed_arcs("\n".join(lines))
    assert set(arcs) == {CLKINV, ISOBUF}
    # The second method: the estimate worked out here from the printed |Vth|, alpha and dVth with the formula
    arc, shift_mv, vth, alpha, measured, estimated, ratio, verdict = arcs[CLKINV]
    assert arc == "A->Y" and verdict == "pass"
    assert shift_mv == pytest.approx(40.0, abs=1e-3)   # duty 1 on the default profile: the reference shift
    by_hand = ((1.8 - vth) / (1.8 - vth - shift_mv / 1000)) ** alpha - 1
    assert estimated / 100 == pytest.approx(by_hand, rel=2e-3)
    assert ratio == pytest.approx(measured / estimated, rel=2e-3)
    with open(tmp_path / "report.csv", newline="") as handle:
        report = list(csv.DictReader(handle))
    assert [(row["cell"], row["arc"], row["verdict"]) for row in report] == [(CLKINV, "A->Y", "pass"),
                                                                               (ISOBUF, "SLEEP->X", "pass")]


def project_copy(folder, patch):
    """The product's sources in folder, with a deliberate test bug of tests/faults applied."""
    for name in ("hidrift", "decks", "cells", "profiles"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=folder, check=True,
                   capture_output=True)
    return folder


@pytest.mark.kit
def test_a_copy_whose_netlist_takes_twice_the_requested_shift_fails_on_both_arcs(tmp_path):
    copy = project_copy(tmp_path / "copy", "doubled_shift.patch")
    environment = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-m", "hidrift.cli", "check", "derate", "--out", str(tmp_path / "out")],
                         cwd=copy, env=environment, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"2 of 2 arcs outside the band: {CLKINV} A->Y, {ISOBUF} SLEEP->X" in run.stdout
    arcs = printed_arcs(run.stdout)
    for cell in (CLKINV, ISOBUF):
        ratio = arcs[cell][6]
        assert ratio > BAND[1], run.stdout
