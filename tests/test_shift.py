import math
from pathlib import Path

import pytest

from hidrift.aging.profile import Profile
from hidrift.aging.shift import Oxide, OxideError, implied_nit, oxide, oxide_capacitance, threshold_shift
from hidrift.characterize.corner import kit_paths
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "shift"
ENTRY = CASES / "entry.lib.spice"
HVT = "sky130_fd_pr__pfet_01v8_hvt"

BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS = 273.15
CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12


def three_years_hot():
    return Profile("three_years", Path("three_years.toml"), lifetime_years=3.0, reference_shift_mv=40.0,
                   reference_years=10.0, reference_temperature_c=125.0, temperature_c=85.0,
                   activation_energy_ev=0.13, default_probability=0.5, pins={})


# THRESHOLD SHIFT

def test_shift_by_hand():
    arrhenius = math.exp(-(0.13 / BOLTZMANN_EV) * (1 / (85 + ZERO_CELSIUS) - 1 / (125 + ZERO_CELSIUS)))
    expected = 0.040 * math.sqrt(0.1) * (3 / 10) ** 0.25 * arrhenius
    assert expected == pytest.approx(6.13e-3, abs=0.01e-3)

    profile = three_years_hot()
    assert threshold_shift(profile, 0.1) == pytest.approx(expected, rel=1e-9)
    assert threshold_shift(profile, 0.9) != pytest.approx(expected, rel=1e-9)
    assert 2 * expected != pytest.approx(threshold_shift(profile, 0.1), rel=1e-9)


def test_shift_at_the_reference_is_the_reference():
    profile = Profile("reference", Path("reference.toml"), 10.0, 40.0, 10.0, 125.0, 125.0, 0.13, 0.5, {})
    assert threshold_shift(profile, 1.0) == pytest.approx(0.040, rel=1e-12)
    assert threshold_shift(profile, 0.0) == 0.0


@pytest.mark.parametrize("duty", [-1e-9, 1.0000001, math.nan, True])
def test_shift_refuses_a_duty_outside_0_1(duty):
    with pytest.raises(ValueError, match="duty"):
        threshold_shift(three_years_hot(), duty)


# INTERFACE TRAPS

def test_implied_nit_by_hand():
    capacitance = 3.9 * EPSILON_0 / 4.23e-9  # F/m^2
    expected = 0.040 * capacitance / CHARGE / 1e4  # cm^-2
    assert expected == pytest.approx(2.04e11, rel=0.01)

    measured = implied_nit(0.040, oxide_capacitance(Oxide(4.23e-9, 3.9, ENTRY)))
    assert measured == pytest.approx(expected, rel=1e-9)


# OXIDE OF THE MODEL FILES

@pytest.mark.kit
def test_kit_oxide():
    found = oxide(kit_paths()["models"], "tt", HVT)
    assert (found.toxe, found.epsrox) == (4.23e-9, 3.9)
    assert found.path.name == "models_fet.spice"


def test_two_bins():
    found = oxide(ENTRY, "tt", HVT)
    assert found.toxe == pytest.approx(4.23e-9, rel=1e-12)
    assert found.epsrox == 3.9
    assert found.path == (CASES / "models" / "bins.spice").resolve()


def test_nested_include_is_relative_to_its_file():
    found = oxide(ENTRY, "tt", "pfet_nested")
    assert found.toxe == 4.1e-9
    assert found.path == (CASES / "models" / "nested.spice").resolve()


def test_model_outside_the_section_is_not_found():
    with pytest.raises(OxideError, match="no file included by section tt defines pfet_outside"):
        oxide(ENTRY, "tt", "pfet_outside")
    assert oxide(ENTRY, "ff", "pfet_outside").path.name == "outside.spice"


@pytest.mark.parametrize("section, model, message", [
    ("tt", "pfet_thinner_second", "bins.spice: the bins of pfet_thinner_second give toxe 4.23e-09 and 4.1e-09"),
    ("tt", "pfet_thinner_first", "bins.spice: the bins of pfet_thinner_first give toxe 4.1e-09 and 4.23e-09"),
    ("tt", "pfet_epsrox_apart", "bins.spice: the bins of pfet_epsrox_apart give epsrox 3.9 and 4.1"),
    ("tt", "pfet_no_toxe", "bins.spice: pfet_no_toxe gives no toxe"),
    ("tt", "pfet_no_epsrox", "bins.spice: pfet_no_epsrox gives no epsrox"),
    ("tt", "pfet_garbled", "bins.spice: pfet_garbled toxe: '4.23E-9x' is not a SPICE number"),
    ("tt", "pfet_expression", "bins.spice: pfet_expression toxe: '{tox_nom}' is not a SPICE number"),
    ("tt", "pfet_absent", "entry.lib.spice: no file included by section tt defines pfet_absent"),
    ("ss", HVT, rf"entry.lib.spice: no section .lib ss; it has tt, ff, broken, loop, unended, open \(read for {HVT}\)"),
    ("open", HVT, rf"entry.lib.spice:29: section .lib open has no .endl \(read for {HVT}\)"),
    ("broken", HVT, rf"entry.lib.spice:13: no file \S+/models/absent.spice \(read for {HVT}\)"),
    ("loop", HVT, rf"loop.spice:2: includes \S+/models/loop.spice, which is already being read \(read for {HVT}\)"),
    ("unended", "pfet_unended", "unended.spice: pfet_unended has no .ends"),
])
def test_refused(section, model, message):
    with pytest.raises(OxideError, match=message):
        oxide(ENTRY, section, model)


def test_missing_entry_file(tmp_path):
    with pytest.raises(OxideError, match=rf"the model entry file: no file \S+/absent.lib.spice \(read for {HVT}\)"):
        oxide(tmp_path / "absent.lib.spice", "tt", HVT)
