import re
from dataclasses import dataclass
from pathlib import Path
import os

from hidrift.spice.models import Models


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @property
    def model_section(self):
        return self.process


CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")


def parse_corner(name):
    match = CORNER_NAME.match(name)
    if not match:
        raise CornerError(f"corner name {name!r} is not of the form tt_025C_1v80")
    process, negative, degrees, volts, hundredths = match.groups()
    temp = -float(degrees) if negative else float(degrees)
    return Corner(name, process, temp, float(volts) + float(hundredths) / 100)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise CornerError(f"PDK_ROOT {root} is not a folder")
    return path


def kit_paths(pdk="sky130A", library="sky130_fd_sc_hd"):
    root = pdk_root() / pdk
    ref = root / "libs.ref" / library
    return {
        "models": root / "libs.tech" / "combined" / "sky130.lib.spice",
        "spice": ref / "spice" / f"{library}.spice",
        "cdl": ref / "cdl" / f"{library}.cdl",
        "lef": ref / "lef" / f"{library}.lef",
        "lib": ref / "lib",
    }


def kit_liberty(corner_name, pdk="sky130A", library="sky130_fd_sc_hd"):
    path = kit_paths(pdk, library)["lib"] / f"{library}__{corner_name}.lib"
    if not path.is_file():
        raise CornerError(f"the kit has no Liberty file for corner {corner_name}: {path}")
    return path


def corner_models(corner, pdk="sky130A"):
    """The kit's model section of a corner, which the session loads with .lib and every other deck includes
    as a flat copy."""
    return Models(kit_paths(pdk)["models"], corner.model_section)
