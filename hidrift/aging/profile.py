import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.constants import zero_Celsius

MODEL_TEMPERATURE_C = 125.0  # the hottest corner of the kit's models
NUMBERS = ("lifetime_years", "reference_shift_mv", "reference_years", "reference_temperature_c", "temperature_c",
           "activation_energy_ev")
PROBABILITY = "signal_probability"


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    name: str
    path: Path
    lifetime_years: float
    reference_shift_mv: float
    reference_years: float
    reference_temperature_c: float
    temperature_c: float
    activation_energy_ev: float
    default_probability: float
    pins: dict  # pin -> P(pin = 1)

    def probability(self, pin):
        return self.pins.get(pin, self.default_probability)

    @property
    def extrapolated(self):
        return self.temperature_c > MODEL_TEMPERATURE_C


def _table(path, table, keys, where):
    for key in table:
        if key not in keys:
            raise ProfileError(f"{path}: unknown key {where}{key}")
    for key in keys:
        if key not in table:
            raise ProfileError(f"{path}: the key {where}{key} is missing")


def _number(path, value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProfileError(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)


def _probability(path, value, key):
    value = _number(path, value, key)
    if not 0 <= value <= 1:
        raise ProfileError(f"{path}: {key} is {value!r}, outside [0, 1]")
    return value


def load_profile(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except OSError as error:
        raise ProfileError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ProfileError(f"{path}: is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path}: is not TOML ({error})") from None

    # KEYS
    _table(path, data, NUMBERS + (PROBABILITY,), "")
    signal = data[PROBABILITY]
    if not isinstance(signal, dict):
        raise ProfileError(f"{path}: {PROBABILITY} is not a table")
    _table(path, signal, ("default", "pins"), f"{PROBABILITY}.")
    if not isinstance(signal["pins"], dict):
        raise ProfileError(f"{path}: {PROBABILITY}.pins is not a table")

    # VALUES
    values = {key: _number(path, data[key], key) for key in NUMBERS}
    for key in ("lifetime_years", "reference_years", "reference_shift_mv"):
        if values[key] <= 0:
            raise ProfileError(f"{path}: {key} is {values[key]!r}, not positive")
    for key in ("reference_temperature_c", "temperature_c"):
        if values[key] <= -zero_Celsius:
            raise ProfileError(f"{path}: {key} is {values[key]!r} C, at or below absolute zero")
    if values["activation_energy_ev"] < 0:
        raise ProfileError(f"{path}: activation_energy_ev is {values['activation_energy_ev']!r}, negative")
    default = _probability(path, signal["default"], f"{PROBABILITY}.default")
    pins = {pin: _probability(path, value, f"{PROBABILITY}.pins.{pin}") for pin, value in signal["pins"].items()}
    return Profile(path.stem, path, **values, default_probability=default, pins=pins)
