import pytest

from hidrift.aging.profile import MODEL_TEMPERATURE_C, ProfileError, load_profile
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "profile"
TOP = {
    "lifetime_years": "10",
    "reference_shift_mv": "40",
    "reference_years": "10",
    "reference_temperature_c": "125",
    "temperature_c": "125",
    "activation_energy_ev": "0.13",
}


def write(folder, top=None, default="0.5", pins=None, signal_extra="", name="case"):
    """A profile from TOML value texts; a value of None leaves its key out."""
    values = dict(TOP, **(top or {}))
    lines = [f"{key} = {value}" for key, value in values.items() if value is not None]
    lines.append("[signal_probability]")
    if default is not None:
        lines.append(f"default = {default}")
    lines.append(signal_extra)
    if pins is not False:
        lines.append("[signal_probability.pins]")
        lines += [f"{pin} = {value}" for pin, value in (pins or {}).items()]
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMITTED PROFILE

def test_ten_years():
    profile = load_profile(ROOT / "profiles" / "ten_years.toml")
    assert profile.name == "ten_years"
    assert (profile.lifetime_years, profile.reference_shift_mv, profile.reference_years) == (10, 40, 10)
    assert (profile.reference_temperature_c, profile.temperature_c) == (125, 125)
    assert profile.activation_energy_ev == 0.13
    assert (profile.default_probability, profile.pins) == (0.5, {})
    assert profile.probability("SLEEP") == 0.5
    assert not profile.extrapolated


def test_pin_overrides():
    profile = load_profile(CASES / "hot_sleep.toml")
    assert profile.pins == {"SLEEP": 0.1, "A": 1.0}
    assert (profile.probability("SLEEP"), profile.probability("A"), profile.probability("B")) == (0.1, 1.0, 0.5)
    assert profile.extrapolated


# LIMITS

@pytest.mark.parametrize("top, default, pins", [
    ({}, "1.0", {}),
    ({}, "0", {}),
    ({}, "0.5", {"SLEEP": "1.0", "A": "0"}),
    ({"lifetime_years": "1e-9", "reference_years": "1e-9", "reference_shift_mv": "1e-9"}, "0.5", {}),
    ({"temperature_c": "-273.14", "reference_temperature_c": "-273.14"}, "0.5", {}),
    ({"activation_energy_ev": "0"}, "0.5", {}),
])
def test_just_inside(tmp_path, top, default, pins):
    load_profile(write(tmp_path, top, default, pins))


@pytest.mark.parametrize("temperature, flagged", [("125", False), ("125.01", True), ("-40", False)])
def test_extrapolated(tmp_path, temperature, flagged):
    profile = load_profile(write(tmp_path, {"temperature_c": temperature}))
    assert MODEL_TEMPERATURE_C == 125
    assert profile.extrapolated is flagged


@pytest.mark.parametrize("top, default, pins, message", [
    ({}, "1.0000001", {}, "signal_probability.default is 1.0000001, outside"),
    ({}, "-0.0000001", {}, r"signal_probability.default is -1e-07, outside"),
    ({}, "0.5", {"SLEEP": "1.0000001"}, "signal_probability.pins.SLEEP is 1.0000001, outside"),
    ({}, "0.5", {"SLEEP": "-0.0000001"}, "signal_probability.pins.SLEEP is -1e-07, outside"),
    ({"lifetime_years": "0"}, "0.5", {}, "lifetime_years is 0.0, not positive"),
    ({"reference_years": "-1e-9"}, "0.5", {}, "reference_years is -1e-09, not positive"),
    ({"reference_shift_mv": "0"}, "0.5", {}, "reference_shift_mv is 0.0, not positive"),
    ({"temperature_c": "-273.15"}, "0.5", {}, "temperature_c is -273.15 C, at or below absolute zero"),
    ({"reference_temperature_c": "-273.15"}, "0.5", {}, "reference_temperature_c is -273.15 C, at or below"),
    ({"temperature_c": "-300"}, "0.5", {}, "temperature_c is -300.0 C, at or below"),
    ({"activation_energy_ev": "-1e-9"}, "0.5", {}, "activation_energy_ev is -1e-09, negative"),
])
def test_past_a_limit(tmp_path, top, default, pins, message):
    with pytest.raises(ProfileError, match=message) as refused:
        load_profile(write(tmp_path, top, default, pins))
    assert "case.toml" in str(refused.value)


# NUMBERS

@pytest.mark.parametrize("text", ["true", "nan", "inf", "-inf", '"10"', "[10]", "{ years = 10 }"])
@pytest.mark.parametrize("key", list(TOP))
def test_not_a_number(tmp_path, key, text):
    with pytest.raises(ProfileError, match=f"case.toml: {key} is .*, not a finite number"):
        load_profile(write(tmp_path, {key: text}))


@pytest.mark.parametrize("text", ["false", "nan", '"0.5"'])
def test_probability_not_a_number(tmp_path, text):
    with pytest.raises(ProfileError, match="signal_probability.default is .*, not a finite number"):
        load_profile(write(tmp_path, default=text))
    with pytest.raises(ProfileError, match="signal_probability.pins.SLEEP is .*, not a finite number"):
        load_profile(write(tmp_path, pins={"SLEEP": text}))


# KEYS

@pytest.mark.parametrize("key", list(TOP))
def test_missing_key(tmp_path, key):
    with pytest.raises(ProfileError, match=f"case.toml: the key {key} is missing"):
        load_profile(write(tmp_path, {key: None}))


def test_missing_signal_keys(tmp_path):
    with pytest.raises(ProfileError, match="the key signal_probability.default is missing"):
        load_profile(write(tmp_path, default=None))
    with pytest.raises(ProfileError, match="the key signal_probability.pins is missing"):
        load_profile(write(tmp_path, pins=False))
    (tmp_path / "no_table.toml").write_text("\n".join(f"{key} = {value}" for key, value in TOP.items()))
    with pytest.raises(ProfileError, match="no_table.toml: the key signal_probability is missing"):
        load_profile(tmp_path / "no_table.toml")


def test_unknown_keys(tmp_path):
    with pytest.raises(ProfileError, match="case.toml: unknown key lifetime_year$"):
        load_profile(write(tmp_path, {"lifetime_year": "10"}))
    with pytest.raises(ProfileError, match="case.toml: unknown key signal_probability.defualt"):
        load_profile(write(tmp_path, signal_extra="defualt = 0.5"))
    with pytest.raises(ProfileError, match="signal_probability.pins.SLEEP is .*, not a finite number"):
        load_profile(write(tmp_path, pins={"SLEEP": "{ high = 0.1 }"}))


def test_tables_that_are_values(tmp_path):
    with pytest.raises(ProfileError, match="case.toml: signal_probability.pins is not a table"):
        load_profile(write(tmp_path, pins=False, signal_extra="pins = 0.1"))
    path = tmp_path / "flat.toml"
    path.write_text("\n".join(f"{key} = {value}" for key, value in TOP.items()) + "\nsignal_probability = 0.5\n")
    with pytest.raises(ProfileError, match="flat.toml: signal_probability is not a table"):
        load_profile(path)


# FILES

def test_garbled_toml():
    with pytest.raises(ProfileError, match=r"garbled.toml: is not TOML \(.*at line 2"):
        load_profile(CASES / "garbled.toml")


def test_missing_file(tmp_path):
    with pytest.raises(ProfileError, match="absent.toml: cannot be read"):
        load_profile(tmp_path / "absent.toml")


def test_not_utf8(tmp_path):
    path = tmp_path / "latin.toml"
    path.write_bytes(b"lifetime_years = 10 # \xb5\n")
    with pytest.raises(ProfileError, match="latin.toml: is not UTF-8 text"):
        load_profile(path)
