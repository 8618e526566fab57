import re

from hidrift.spice.netlist import NetlistError, spice_number

# CDL device name to the subcircuit of the kit's ngspice models
DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}

# Instance parameters of the model subcircuits, and the schematic's own, which have no meaning there
KEPT = ("w", "l", "m", "mult", "nf", "sa", "sb", "sd", "ad", "as", "pd", "ps", "nrd", "nrs")
DROPPED = ("topography", "area", "perim")

_NAME = re.compile(r"[A-Za-z0-9_#\[\]<>!.:$-]+")


def _logical_lines(text, source):
    """Lines with their continuations joined, each with the number of its first line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise NetlistError(f"{source}:{number}: a continuation line follows no statement")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        elif stripped:
            joined.append((number, stripped))
    return joined


def _device(number, line, source):
    words = line.split()
    if len(words) < 6 or "=" in words[5]:
        raise NetlistError(f"{source}:{number}: a MOS device needs four nodes and a model: {line!r}")
    name, nodes, model, rest = words[0], words[1:5], words[5], words[6:]
    for node in nodes:
        if "=" in node or not _NAME.fullmatch(node):
            raise NetlistError(f"{source}:{number}: node {node!r} of {name} is not a net name")
    if model not in DEVICES:
        raise NetlistError(f"{source}:{number}: device {model!r} of {name} is not one of "
                           f"{', '.join(sorted(DEVICES))}")
    kept = []
    seen = set()
    for word in rest:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise NetlistError(f"{source}:{number}: {word!r} of {name} is not a parameter")
        if key in seen:
            raise NetlistError(f"{source}:{number}: parameter {key} of {name} is given twice")
        seen.add(key)
        if key in DROPPED:
            continue
        if key not in KEPT:
            raise NetlistError(f"{source}:{number}: parameter {key} of {name} is not known")
        try:
            spice_number(value)
        except NetlistError:
            raise NetlistError(f"{source}:{number}: parameter {key} of {name} is {value!r}, not a number") from None
        kept.append(f"{key}={value}")
    for key in ("w", "l"):
        if key not in seen:
            raise NetlistError(f"{source}:{number}: {name} has no {key}")
    return f"X{name} {' '.join(nodes)} {DEVICES[model]} {' '.join(kept)}"


def convert_cdl(text, name, source="cdl"):
    """The subcircuit NAME of a CDL text as ngspice reads it with the kit's models."""
    lines = _logical_lines(text, source)
    start = None
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if start is not None:
                raise NetlistError(f"{source}:{number}: .subckt {name} is defined twice")
            start = index
    if start is None:
        raise NetlistError(f"{source}: no subcircuit {name}")

    number, line = lines[start]
    ports = line.split()[2:]
    for port in ports:
        if "=" in port or not _NAME.fullmatch(port):
            raise NetlistError(f"{source}:{number}: port {port!r} of {name} is not a net name")
    out = [f".subckt {name} {' '.join(ports)}"]
    for number, line in lines[start + 1:]:
        words = line.split()
        head = words[0].lower()
        if head.startswith("*"):
            continue
        if head == ".ends":
            if len(words) > 1 and words[1].lower() != name.lower():
                raise NetlistError(f"{source}:{number}: .ends {words[1]} closes .subckt {name}")
            out.append(".ends")
            return "\n".join(out) + "\n"
        if head[0] == "m":
            out.append(_device(number, line, source))
        else:
            raise NetlistError(f"{source}:{number}: only MOS devices are converted, found {line!r}")
    raise NetlistError(f"{source}: .subckt {name} has no .ends")
