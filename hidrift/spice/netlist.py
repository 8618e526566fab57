import math
import re

_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[fpnumkgt])?$", re.IGNORECASE)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
          "mil": 25.4e-6}


class NetlistError(ValueError):
    pass


def spice_number(text, where="value"):
    """A SPICE number with its scale suffix, such as 150000u or 4.23n."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a SPICE number")
    value = float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{where}: {text!r} is not finite")
    return value


def subckt_text(netlist_text, name, source="netlist"):
    """The lines of .subckt NAME up to its .ends, as they stand."""
    lines = netlist_text.splitlines()
    blocks = []
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if start is not None:
                raise NetlistError(f"{source}:{number + 1}: .subckt {name} opens inside itself")
            start = number
        elif head == ".ends" and start is not None:
            blocks.append("\n".join(lines[start:number + 1]) + "\n")
            start = None
    if start is not None:
        raise NetlistError(f"{source}:{start + 1}: .subckt {name} has no .ends")
    if not blocks:
        raise NetlistError(f"{source}: no subcircuit {name}")
    if len(blocks) > 1:
        raise NetlistError(f"{source}: subcircuit {name} is defined {len(blocks)} times")
    return blocks[0]
