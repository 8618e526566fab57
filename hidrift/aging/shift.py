import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.constants import Boltzmann, e, epsilon_0, zero_Celsius

from hidrift.aging.rd import stress_ratio
from hidrift.spice.netlist import NetlistError, spice_number

BOLTZMANN_EV = Boltzmann / e  # eV/K
TIME_EXPONENT = 0.25  # diffusion-limited R-D with atomic hydrogen

_LIB = re.compile(r"\.lib\s+(\S+)\s*$", re.IGNORECASE)
_ENDL = re.compile(r"\.endl\b", re.IGNORECASE)
_INCLUDE = re.compile(r"""\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", re.IGNORECASE)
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

def _lines(path, model):
    try:
        return [line.strip() for line in Path(path).read_text(encoding="utf-8").splitlines()]
    except OSError as error:
        raise OxideError(f"{path}: cannot be read for {model} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise OxideError(f"{path}: is not UTF-8 text, read for {model}") from None


def _section(path, section, model):
    lines = _lines(path, model)
    for start, line in enumerate(lines):
        match = _LIB.match(line)
        if match and match.group(1).lower() == section.lower():
            break
    else:
        raise OxideError(f"{path}: no section .lib {section}, read for {model}")
    for end in range(start + 1, len(lines)):
        if _ENDL.match(lines[end]):
            return lines[start + 1:end]
    raise OxideError(f"{path}: section .lib {section} has no .endl, read for {model}")


def _find(path, lines, model, chain):
    """The file and lines of .subckt MODEL, searching lines and their includes in the order SPICE reads them."""
    for number, line in enumerate(lines):
        match = _SUBCKT.match(line)
        if match and match.group(1).lower() == model.lower():
            return path, lines[number:]
        match = _INCLUDE.match(line)
        if match:
            included = (path.parent / next(name for name in match.groups() if name)).resolve()
            if included in chain:
                raise OxideError(f"{path}: includes {included} again inside itself, read for {model}")
            found = _find(included, _lines(included, model), model, chain + (included,))
            if found:
                return found
    return None


def oxide(models_path, section, model):
    """toxe and epsrox of MODEL's bins, from the files that section SECTION of the entry file includes."""
    models_path = Path(models_path)
    found = _find(models_path, _section(models_path, section, model), model, (models_path.resolve(),))
    if not found:
        raise OxideError(f"{models_path}: no file included by section {section} defines {model}")
    path, lines = found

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
