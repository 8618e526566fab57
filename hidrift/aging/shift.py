import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.constants import Boltzmann, e, epsilon_0, zero_Celsius

from hidrift.aging.rd import stress_ratio
from hidrift.spice.models import ModelsError, flatten
from hidrift.spice.netlist import NetlistError, spice_number

BOLTZMANN_EV = Boltzmann / e  # eV/K
TIME_EXPONENT = 0.25  # diffusion-limited R-D with atomic hydrogen

_SUBCKT = re.compile(r"\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"\.ends\b", re.IGNORECASE)
_OXIDE = re.compile(r"(?<![\w.])(toxe|epsrox)\s*=\s*(\S+)", re.IGNORECASE)


class OxideError(ValueError):
    pass


@dataclass(frozen=True)
class Oxide:
    toxe: float  # m
    epsrox: float
    path: Path


def kelvin(celsius):
    return celsius + zero_Celsius


def threshold_shift(profile, duty):
    """dVth in volts after the profile's lifetime under a stress duty."""
    arrhenius = math.exp(-profile.activation_energy_ev / BOLTZMANN_EV
                         * (1 / kelvin(profile.temperature_c) - 1 / kelvin(profile.reference_temperature_c)))
    growth = (profile.lifetime_years / profile.reference_years) ** TIME_EXPONENT
    return profile.reference_shift_mv / 1000 * stress_ratio(duty) * growth * arrhenius


def oxide_capacitance(oxide):
    return oxide.epsrox * epsilon_0 / oxide.toxe  # F/m^2


def implied_nit(shift_volts, capacitance):
    return shift_volts * capacitance / e / 1e4  # cm^-2


# KIT MODEL FILES

def oxide(models_path, section, model):
    """toxe and epsrox of MODEL's bins, from the files that section SECTION of the entry file includes."""
    try:
        lines = flatten(models_path, section).lines
    except ModelsError as error:
        raise OxideError(f"{error} (read for {model})") from None
    for index, (path, _, text) in enumerate(lines):
        match = _SUBCKT.match(text.strip())
        if match and match.group(1).lower() == model.lower():
            break
    else:
        raise OxideError(f"{models_path}: no file included by section {section} defines {model}")

    # The subcircuit's own lines, up to its .ends in the same file
    lines = [text.strip() for source, _, text in lines[index:] if source == path]

    # BIN VALUES
    values = {"toxe": [], "epsrox": []}
    for line in lines[1:]:
        if _ENDS.match(line):
            break
        if line.startswith("*"):
            continue
        for name, text in _OXIDE.findall(line):
            try:
                values[name.lower()].append(spice_number(text, f"{path}: {model} {name.lower()}"))
            except NetlistError as error:
                raise OxideError(str(error)) from None
    else:
        raise OxideError(f"{path}: {model} has no .ends")
    for name, readings in values.items():
        if not readings:
            raise OxideError(f"{path}: {model} gives no {name}")

        # 4.23n and 4.23E-9 parse a rounding apart, so bins agree to 1e-12 rather than bit for bit
        others = [value for value in readings if not math.isclose(value, readings[0], rel_tol=1e-12)]
        if others:
            raise OxideError(f"{path}: the bins of {model} give {name} {readings[0]!r} and {others[0]!r}")
    return Oxide(values["toxe"][0], values["epsrox"][0], path)
