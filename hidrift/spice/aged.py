import math
import re
from dataclasses import dataclass

from hidrift.spice.netlist import NetlistError, spice_number, subckt_text

MOS_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$", re.IGNORECASE)
SHIFT_SOURCE = "Vnbti_{device}"
SHIFT_NET = "{device}_nbti_gate"


class AgedNetlistError(NetlistError):
    pass


@dataclass(frozen=True)
class Device:
    """A MOS instance of a cell's subcircuit, with its nets in the kit's order d g s b."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float    # w times m, in the netlist's units
    length: float
    words: tuple    # the instance line as it stands, split into words

    @property
    def is_pmos(self):
        return "pfet" in self.model.lower()

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def line(self, nets=None):
        """The instance line, on other nets if given (d g s b)."""
        drain, gate, source, bulk = nets or self.nets
        return " ".join((self.name, drain, gate, source, bulk) + self.words[5:])


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    lines: list          # the lines from .subckt to .ends as they stand
    devices: dict        # name -> Device, in netlist order
    device_lines: dict   # name -> index in lines

    def nets(self):
        found = set(port.lower() for port in self.ports)
        for device in self.devices.values():
            found.update(net.lower() for net in device.nets)
        return found

    def pmos(self):
        return [device for device in self.devices.values() if device.is_pmos]


def read_subcircuit(netlist_text, name, source="netlist"):
    """The MOS devices of .subckt NAME. Any other element, or a device line that does not hold its name, four
    nets and a model on its first line, is refused, because the aged netlist edits devices line by line."""
    text = subckt_text(netlist_text, name, source)
    lines = text.splitlines()
    header = lines[0].split()
    ports = tuple(word for word in header[2:] if "=" not in word and word.lower() != "params:")
    for line in lines:
        if line.strip().startswith("+"):
            raise AgedNetlistError(f"{source}: {name}: continuation line {line!r} is not read; put each device "
                                   "on one line")
    devices = {}
    device_lines = {}
    for index, line in enumerate(lines[1:-1], start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() != "x" or len(words) < 6 or not MOS_MODEL.match(words[5]):
            raise AgedNetlistError(f"{source}: {name}: {line!r} is not a MOS device of the kit")
        parameters = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise AgedNetlistError(f"{source}: {name}: {words[0]}: {word!r} is not a parameter")
            parameters[key.lower()] = spice_number(value, f"{source}: {name}: {words[0]} {key}")
        if "w" not in parameters or "l" not in parameters:
            raise AgedNetlistError(f"{source}: {name}: {words[0]} has no w or no l")
        if words[0].lower() in (known.lower() for known in devices):
            raise AgedNetlistError(f"{source}: {name}: device {words[0]} is given twice")
        width = parameters["w"] * parameters.get("m", 1.0)
        devices[words[0]] = Device(words[0], *words[1:5], words[5], width, parameters["l"], tuple(words))
        device_lines[words[0]] = index
    if not devices:
        raise AgedNetlistError(f"{source}: {name} holds no MOS device")
    return Subcircuit(name, ports, lines, devices, device_lines)


# THE SHIFT

def shifted_lines(device, shift, nets=None):
    """A PMOS with a source in series with its gate, V(gate inside) = V(gate) + shift, so that it conducts as
    a device whose |Vth| is larger by shift. nets (d g s b) place it elsewhere, as the Id-Vg deck does."""
    if not device.is_pmos:
        raise AgedNetlistError(f"{device.name} is a {device.model}, and only a PMOS is shifted")
    if isinstance(shift, bool) or not isinstance(shift, (int, float)) or not math.isfinite(shift) or shift < 0:
        raise AgedNetlistError(f"{device.name}: shift {shift!r} V is not a finite number of at least 0")
    if shift == 0:
        return [device.line(nets)]
    drain, gate, source, bulk = nets or device.nets
    inside = SHIFT_NET.format(device=device.name)
    return [f"{SHIFT_SOURCE.format(device=device.name)} {inside} {gate} {shift:.9g}",
            device.line((drain, inside, source, bulk))]


def aged_netlist(netlist_text, name, shifts, first_line, source="netlist"):
    """The subcircuit NAME with each PMOS of shifts (device name -> volts) shifted at its gate. Its name, its
    ports and every other line stay as they were."""
    circuit = read_subcircuit(netlist_text, name, source)
    unknown = [device for device in shifts if device not in circuit.devices]
    if unknown:
        raise AgedNetlistError(f"{source}: {name} holds no device {', '.join(unknown)}")
    nets = circuit.nets()
    names = {device.lower() for device in circuit.devices}
    for device in shifts:
        if SHIFT_NET.format(device=device).lower() in nets or SHIFT_SOURCE.format(device=device).lower() in names:
            raise AgedNetlistError(f"{source}: {name}: the shift of {device} would reuse a name of the netlist")
    lines = list(circuit.lines)
    for device, shift in shifts.items():
        lines[circuit.device_lines[device]] = "\n".join(shifted_lines(circuit.devices[device], shift))
    if "\n" in first_line:
        raise AgedNetlistError("the first line of an aged netlist is one comment line")
    return f"* {first_line}\n" + "\n".join(lines) + "\n"
