import itertools
import math
import os
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from hidrift.aging.profile import load_profile
from hidrift.aging.shift import implied_nit, oxide, oxide_capacitance, threshold_shift
from hidrift.characterize import logic
from hidrift.characterize.cells import load_cells
from hidrift.characterize.flow import CELLS_FILE, Inputs, shown
from hidrift.characterize.header import rails
from hidrift.characterize.session import number_text, render, spice_name
from hidrift.liberty.writer import write_csv
from hidrift.spice.aged import aged_netlist, read_subcircuit
from hidrift.spice.results import ERROR_LINE
from hidrift.spice.run import clear_folder, run_tool

STRESS_SHARE = 0.5          # stressed where Vgs < -STRESS_SHARE * VDD
OUTPUT_MARGIN = 0.1         # share of the output's swing within which a state's output must sit at its level
SETTLE_VOLTS = 1e-3         # largest move of a latch output over the last stretch of its transient
OPTIONS = "reltol=1e-4"

# Latch transient: the stored value is written with the latch open, the enable then takes its state and
# the other inputs follow, each edge EDGE long
EDGE = 50e-12
ENABLE_AT = 1e-9
DATA_AT = 3e-9
SETTLE_FROM = 6e-9
STOP = 8e-9
STEP = 10e-12

STRESS_COLUMNS = ("cell", "device", "gate", "model", "duty", "shift_mv", "nit_per_cm2")
STATE_COLUMNS = ("cell", "state", "probability", "output_v", "stressed")


class StressError(RuntimeError):
    pass


@dataclass
class State:
    cell: object
    levels: dict                # input pin -> 0 or 1
    stored: int | None          # the latch's stored value, None for a combinational cell
    probability: float
    expected: int               # logic level of the output
    index: int = 0              # the instance of the stress circuit
    volts: dict = field(default_factory=dict)   # net in lower case -> V, filled from the run

    @property
    def output(self):
        return self.cell.outputs[0]

    def label(self):
        words = [f"{pin}={level}" for pin, level in self.levels.items()]
        if self.stored is not None:
            words.append(f"{self.cell.latch.state[0]}={self.stored}")
        return " ".join(words)

    def where(self):
        return f"{self.cell.name} state {self.label()}"


@dataclass(frozen=True)
class DeviceStress:
    cell: str
    device: str
    gate: str
    model: str
    duty: float
    shift_text: str     # mV as written to stress.csv, which the aged netlist takes too
    nit: float

    @property
    def shift_volts(self):
        return float(self.shift_text) / 1000


# STATES AND THEIR PROBABILITIES

def input_probability(profile, levels):
    probability = 1.0
    for pin, level in levels.items():
        p = profile.probability(pin)
        probability *= p if level else 1 - p
    return probability


def cell_states(cell, profile):
    """Every input state of a cell, and for a latch every stored value besides, with its probability.
    Inputs are independent, and a latch's stored value is 1 as often as its data input is."""
    if len(cell.outputs) != 1:
        raise StressError(f"{cell.name}: the stress stage reads one output, the cell has {cell.outputs}")
    inputs = cell.inputs
    every = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    function = logic.parse(cell.pins[cell.outputs[0]].function)
    states = []
    if cell.latch is None:
        for levels in every:
            states.append(State(cell, levels, None, input_probability(profile, levels),
                                int(logic.evaluate(function, levels))))
        return states

    enable = logic.parse(cell.latch.enable)
    data = logic.parse(cell.latch.data_in)
    stored_high = sum(input_probability(profile, levels) for levels in every if logic.evaluate(data, levels))
    true_name, inverted_name = cell.latch.state
    for levels in every:
        for stored in (0, 1):
            kept = int(logic.evaluate(data, levels)) if logic.evaluate(enable, levels) else stored
            expected = int(logic.evaluate(function, {**levels, true_name: kept, inverted_name: 1 - kept}))
            weight = stored_high if stored else 1 - stored_high
            states.append(State(cell, levels, stored, input_probability(profile, levels) * weight, expected))
    return states


def write_levels(cell, stored):
    """An input state that opens the latch with its data at the stored value."""
    enable = logic.parse(cell.latch.enable)
    data = logic.parse(cell.latch.data_in)
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, levels))
        if logic.evaluate(enable, state) and int(logic.evaluate(data, state)) == stored:
            return state
    raise StressError(f"{cell.name}: no input state opens the latch with its data at {stored}")


# THE STRESS CIRCUIT

def _node(state, net, circuit):
    """The ngspice node of a net of the cell in its state's instance."""
    ports = {port.lower(): position for position, port in enumerate(circuit.ports)}
    position = ports.get(net.lower())
    if position is None:
        return f"xs{state.index}.{net}".lower()
    return _port_net(state, circuit.ports[position])


def _port_net(state, port):
    cell = state.cell
    if port in cell.pg_pins:
        return cell.pg_pins[port].voltage_name.lower()
    return f"s{state.index}_{spice_name(port)}"


def _pwl(points):
    return "pwl(" + " ".join(f"{number_text(time)} {number_text(value)}" for time, value in points) + ")"


def render_circuit(states, circuits, netlists, header, corner, models):
    includes = [f'.include "{Path(netlists[name]).resolve()}"' for name in dict.fromkeys(s.cell.name for s in states)]
    rails_used = {}
    lines = []
    op_reads, tran_reads = [], []
    latches = False
    for index, state in enumerate(states):
        state.index = index
        cell = state.cell
        circuit = circuits[cell.name]
        for pg in cell.pg_pins.values():
            if pg.voltage_name not in header.voltages:
                raise StressError(f"{cell.name}: pg pin {pg.name}: no voltage_map {pg.voltage_name} in the header")
            rails_used[pg.voltage_name.lower()] = header.voltages[pg.voltage_name]
        lines.append(f"* {state.where()}")
        for pin, level in state.levels.items():
            low, high = rails(cell, header, pin)
            net = _port_net(state, pin)
            if state.stored is None:
                lines.append(f"v{net} {net} 0 {number_text(high if level else low)}")
                continue
            latches = True
            written = write_levels(cell, state.stored)[pin]
            at = ENABLE_AT if pin in logic.names(logic.parse(cell.latch.enable)) else DATA_AT
            start, end = (high if written else low), (high if level else low)
            lines.append(f"v{net} {net} 0 {_pwl([(0, start), (at, start), (at + EDGE, end)])}")
        lines.append(f"xs{index} {' '.join(_port_net(state, port) for port in cell.ports)} {cell.name}")

        reads = tran_reads if state.stored is not None else op_reads
        for k, net in enumerate(_read_nets(state, circuit)):
            node = _node(state, net, circuit)
            if state.stored is None:
                reads.append(f"let r{index}_{k} = v({node})")
            else:
                reads.append(f"meas tran r{index}_{k} find v({node}) at={number_text(STOP)}")
            reads.append(f"echo READ s{index} {net} $&r{index}_{k}")
        if state.stored is not None:
            node = _node(state, state.output, circuit)
            reads.append(f"meas tran e{index} find v({node}) at={number_text(SETTLE_FROM)}")
            reads.append(f"echo EARLIER s{index} $&e{index}")

    supplies = [f"vrail_{net} {net} 0 {number_text(volts)}" for net, volts in sorted(rails_used.items())]
    return render("stress.sp", corner=corner.name, models=models.include(corner.process),
                  includes="\n".join(includes), temp=f"{corner.temp:g}", options=OPTIONS,
                  supplies="\n".join(supplies), states="\n".join(lines), op_reads="\n".join(op_reads),
                  tran=f"tran {number_text(STEP)} {number_text(STOP)}" if latches else "* no latch",
                  tran_reads="\n".join(tran_reads))


def _read_nets(state, circuit):
    nets = [state.output]
    for device in circuit.pmos():
        for net in (device.gate, device.drain, device.source):
            if net.lower() not in (known.lower() for known in nets):
                nets.append(net)
    return nets


def read_states(text, states, circuits, source):
    """Fill each state's net voltages from the run's READ lines; any ngspice error line, an unparsed READ line,
    a value given twice or missing fails with the cell and state named."""
    problems = []
    by_instance = {f"s{state.index}": state for state in states}
    wanted = {(f"s{state.index}", net.lower())
              for state in states for net in _read_nets(state, circuits[state.cell.name])}
    earlier = {}
    marks = set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        where = f"{source}:{number}"
        if words[:1] == ["MARK"] and len(words) == 2:
            marks.add(words[1])
            continue
        if words[:1] in (["READ"], ["EARLIER"]):
            expected_length = 4 if words[0] == "READ" else 3
            if len(words) != expected_length or words[1] not in by_instance:
                problems.append(f"{where}: unparsed line {line.strip()!r}")
                continue
            state = by_instance[words[1]]
            try:
                value = float(words[-1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                problems.append(f"{where}: {state.where()}: {' '.join(words[2:-1]) or 'output'} reads {words[-1]!r}")
                continue
            if words[0] == "EARLIER":
                earlier[words[1]] = value
                continue
            key = (words[1], words[2].lower())
            if key not in wanted:
                problems.append(f"{where}: {state.where()}: net {words[2]} was not asked for")
            elif words[2].lower() in state.volts:
                problems.append(f"{where}: {state.where()}: net {words[2]} is read twice")
            else:
                state.volts[words[2].lower()] = value
            continue
        if ERROR_LINE.search(line):
            problems.append(f"{where}: ngspice: {line.strip()}")
    for mark in ("op-done", "stress-done"):
        if mark not in marks:
            problems.append(f"{source}: the run did not reach {mark}")
    for state in states:
        for net in _read_nets(state, circuits[state.cell.name]):
            if net.lower() not in state.volts:
                problems.append(f"{source}: {state.where()}: no value for net {net}")
        if state.stored is not None and f"s{state.index}" not in earlier:
            problems.append(f"{source}: {state.where()}: no earlier value of {state.output}")
    if problems:
        raise StressError(f"{source}: {len(problems)} problems:\n  " + "\n  ".join(problems[:40]))
    return earlier


def check_settled(states, earlier, header):
    """Every output at the level that the cell's function gives, and a latch's output still."""
    problems = []
    for state in states:
        low, high = rails(state.cell, header, state.output)
        volts = state.volts[state.output.lower()]
        level = high if state.expected else low
        if abs(volts - level) > OUTPUT_MARGIN * (high - low):
            problems.append(f"{state.where()}: {state.output} settles at {volts:.4g} V, not at its level "
                            f"{level:g} V")
        moved = abs(volts - earlier[f"s{state.index}"]) if state.stored is not None else 0.0
        if moved > SETTLE_VOLTS:
            problems.append(f"{state.where()}: {state.output} still moves {moved * 1e3:.3g} mV over the last "
                            f"{(STOP - SETTLE_FROM) * 1e9:g} ns")
    if problems:
        raise StressError("states whose output does not settle:\n  " + "\n  ".join(problems))


# STRESS AND DUTY

def stressed(device, volts, vdd):
    """A PMOS is stressed while its gate sits more than half the supply below the higher of its drain and
    source, which is its source. volts holds the nets in lower case."""
    source = max(volts[device.drain.lower()], volts[device.source.lower()])
    return volts[device.gate.lower()] - source < -STRESS_SHARE * vdd


def duties(states, circuits, vdd):
    """Duty of every PMOS of every cell, and the devices stressed in each state (by the state's index)."""
    found = {}
    stressed_in = {}
    for state in states:
        for device in circuits[state.cell.name].pmos():
            key = (state.cell.name, device.name)
            found.setdefault(key, 0.0)
            if stressed(device, state.volts, vdd):
                found[key] += state.probability
                stressed_in.setdefault(state.index, []).append(device.name)

    # The state probabilities of a cell add up to 1 only to rounding
    for key, duty in found.items():
        if duty > 1 + 1e-9:
            raise StressError(f"{key[0]} {key[1]}: duty {duty!r} is over 1")
        found[key] = min(duty, 1.0)
    return found, stressed_in


# THE STAGE

@dataclass
class StressResult:
    rows: list          # DeviceStress, cell by cell in netlist order
    states: list
    stressed_in: dict


def check_profile_pins(profile, cells):
    known = {pin for cell in cells.values() for pin in cell.inputs}
    unknown = sorted(set(profile.pins) - known)
    if unknown:
        raise StressError(f"{profile.path}: signal_probability.pins names {', '.join(unknown)}, which no cell "
                          "of the cell file has as an input")


def run_stress(corner, header, cells, netlists, models, profile, folder):
    """Every state of the named cells in one ngspice run, and the duty and shift of every PMOS."""
    if not cells:
        raise StressError("no cell to stress")
    if shutil.which("ngspice") is None:
        raise StressError("ngspice is not on the path")
    circuits = {}
    for name, cell in cells.items():
        circuits[name] = read_subcircuit(Path(netlists[name]).read_text(), name, str(netlists[name]))
    states = [state for cell in cells.values() for state in cell_states(cell, profile)]
    folder = clear_folder(folder)
    deck = folder / "stress.sp"
    deck.write_text(render_circuit(states, circuits, netlists, header, corner, models))
    try:
        text = run_tool(["ngspice", "-b", deck.name], folder, folder / "stress.log", StressError)
        earlier = read_states(text, states, circuits, str(folder / "stress.log"))
    except StressError:
        raise StressError(f"the stress run failed ({folder / 'stress.log'}): {first_problem(folder / 'stress.log')}\n"
                          f"{failing_state(states, circuits, netlists, header, corner, models, folder)}") from None
    check_settled(states, earlier, header)

    found, stressed_in = duties(states, circuits, corner.vdd)
    capacitances = {}
    rows = []
    for name, circuit in circuits.items():
        for device in circuit.pmos():
            if device.model not in capacitances:
                capacitances[device.model] = oxide_capacitance(oxide(models.entry, models.section, device.model))
            duty = found[(name, device.name)]
            shift_text = f"{threshold_shift(profile, duty) * 1e3:.6f}"
            rows.append(DeviceStress(name, device.name, device.gate, device.model, duty, shift_text,
                                     implied_nit(float(shift_text) / 1000, capacitances[device.model])))
    return StressResult(rows, states, stressed_in)


def failing_state(states, circuits, netlists, header, corner, models, folder):
    """The first state whose circuit fails on its own, after the run of every state together failed."""
    for state in states:
        alone = [State(state.cell, state.levels, state.stored, state.probability, state.expected)]
        single = Path(folder) / "alone"
        clear_folder(single)
        (single / "stress.sp").write_text(render_circuit(alone, circuits, netlists, header, corner, models))
        try:
            text = run_tool(["ngspice", "-b", "stress.sp"], single, single / "stress.log", StressError)
            read_states(text, alone, circuits, str(single / "stress.log"))
        except StressError:
            return f"{state.where()} fails on its own: {first_problem(single / 'stress.log')}"
    return "every state runs on its own, so the failure comes from the states together"


def first_problem(log_path):
    """The first line of a log that tells of a problem, or its last line."""
    lines = [line.strip() for line in Path(log_path).read_text(errors="replace").splitlines() if line.strip()]
    for line in lines:
        if ERROR_LINE.search(line):
            return line
    return lines[-1] if lines else "an empty log"


def remove_outputs(out):
    """The stage's outputs in out, removed so that a failed run leaves none of an earlier run behind."""
    paths = [Path(out) / "stress.csv", Path(out) / "states.csv", Path(out) / "netlists"]
    for path in paths:
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink(missing_ok=True)
    return paths


def write_outputs(result, profile, netlists, out):
    """stress.csv, states.csv and the aged netlists, written apart and moved into out together, so that a
    failure leaves none of them half written."""
    out = Path(out)
    final = remove_outputs(out)
    staging = out / f".stress.{os.getpid()}"
    shutil.rmtree(staging, ignore_errors=True)
    (staging / "netlists").mkdir(parents=True)
    try:
        write_csv(staging / "stress.csv", STRESS_COLUMNS,
                  [[row.cell, row.device, row.gate, row.model, f"{row.duty:.6g}", row.shift_text, f"{row.nit:.4e}"]
                   for row in result.rows])
        states = []
        for state in result.states:
            output = round(state.volts[state.output.lower()], 4) + 0.0   # no -0.0000
            states.append([state.cell.name, state.label(), f"{state.probability:.6g}", f"{output:.4f}",
                           " ".join(result.stressed_in.get(state.index, []))])
        write_csv(staging / "states.csv", STATE_COLUMNS, states)
        shifts = {}
        for row in result.rows:
            if row.shift_volts > 0:
                shifts.setdefault(row.cell, {})[row.device] = row.shift_volts
        for name, path in netlists.items():
            first = (f"{name}: aged by hidrift for profile {profile.name} ({shown(profile.path)}), an NBTI "
                     f"shift in series with the gate of each stressed PMOS, from {shown(path)}")
            text = aged_netlist(Path(path).read_text(), name, shifts.get(name, {}), first, str(path))
            (staging / "netlists" / f"{name}.sp").write_text(text)
        out.mkdir(parents=True, exist_ok=True)
        for path in final:
            (staging / path.name).replace(path)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return final


def short_name(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def age_stress(corner_name, names, profile_path, out, run_root, log=print):
    profile = load_profile(profile_path)
    inputs = Inputs(corner_name, names)
    check_profile_pins(profile, load_cells(CELLS_FILE))
    remove_outputs(out)
    result = run_stress(inputs.corner, inputs.header, inputs.cells, inputs.netlists, inputs.models,
                        profile, Path(run_root) / f"stress_{corner_name}")
    write_outputs(result, profile, inputs.netlists, out)

    log(f"stress of {len(result.rows)} PMOS in {len(result.states)} states, {corner_name}, profile {profile.name}")
    log(f"{'cell':28} {'device':8} {'gate':14} {'duty S':>8} {'dVth mV':>9} {'Nit cm^-2':>10}")
    for row in result.rows:
        log(f"{short_name(row.cell):28} {row.device:8} {row.gate:14} {row.duty:8.4f} {float(row.shift_text):9.3f} "
            f"{row.nit:10.3e}")
    if profile.extrapolated:
        log(f"note: the stress temperature {profile.temperature_c:g} C is above 125 C, so the shifts extrapolate "
            "the models")
    log(f"written to {Path(out) / 'stress.csv'}, {Path(out) / 'states.csv'} and {Path(out) / 'netlists'}")
    return result
