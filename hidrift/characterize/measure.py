import math
from dataclasses import dataclass, field

import numpy as np

from hidrift.characterize.session import DELAYS, SETTLING, input_edges, number_text, spice_name
from hidrift.spice.results import Key

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SETTLED_SHARE = 0.02          # an output within 2% of the swing of its rail has settled
INPUT_SHARE = 0.01            # an input crossing within a hundredth of the ramp of its computed time
SECONDS_PER_NS = 1e-9
FARADS_PER_PF = 1e-12


class MeasureError(ValueError):
    pass


@dataclass
class ArcTables:
    related_pin: str
    pin: str
    sense: str
    when: str | None
    slews: np.ndarray
    loads: np.ndarray
    tables: dict = field(default_factory=dict)        # kind -> 2-D array, ns
    timing_type: str = "combinational"
    checks: dict = field(default_factory=dict)        # kind -> list of (slew, load, ns)


@dataclass
class CellResult:
    cell: str
    arcs: dict = field(default_factory=dict)          # (related_pin, pin) -> ArcTables
    capacitance: dict = field(default_factory=dict)   # pin -> (rise, fall) in pF
    constraints: dict = field(default_factory=dict)   # timing_type -> ConstraintTables
    input_offset: float = 0.0                         # largest input crossing off its computed time, in ramps


def largest_entry(entries, error=None, what="side state"):
    """The (label, value, ...) entry of largest value; a tie keeps the first. An empty list or a value that
    is not a finite number raises error, naming the entry."""
    error = error or MeasureError
    if not entries:
        raise error(f"no {what} to pick from")
    best = None
    for entry in entries:
        if not math.isfinite(entry[1]):
            raise error(f"{what} {entry[0]} has no finite value")
        if best is None or entry[1] > best[1]:
            best = entry
    return best


def slowest(values):
    """The slowest of a point's side states: the largest value, and which state gave it."""
    index, value = largest_entry(list(enumerate(values)))
    return value, index


def _value(values, plan_key, variant, pointset, slew, load, quantity):
    key = Key(plan_key, variant.key, pointset, number_text(slew), number_text(load), quantity)
    try:
        return values[key]
    except KeyError:
        raise MeasureError(f"{key.point()} {quantity}: no value") from None


def point_tables(values, plan_key, variant, pointset, slew, load, swing, ramp_share):
    """Delays and transitions of one point of one variant, in ns, after checking that the active input
    crossed its threshold when the deck computed it would, and that the output started each edge at one
    rail and settled at the other. ramp_share is the share of the swing that one library slew spans."""
    get = lambda quantity: _value(values, plan_key, variant, pointset, slew, load, quantity)
    where = (f"{variant.cell} {variant.related_pin}->{variant.pin} state {variant.state} {pointset} "
             f"slew {slew:g} load {load:g}")
    ramp = slew * SECONDS_PER_NS / ramp_share
    offsets = []
    for edge in input_edges(variant):
        measured, computed = get(f"input_{edge}_measured"), get(f"input_{edge}_computed")
        offsets.append(abs(measured - computed) / ramp)
        if offsets[-1] > INPUT_SHARE:
            raise MeasureError(f"{where}: input {variant.related_pin} {edge} crossed its threshold at "
                               f"{measured / SECONDS_PER_NS:.6g} ns, not at the computed "
                               f"{computed / SECONDS_PER_NS:.6g} ns (more than a hundredth of the "
                               f"{ramp / SECONDS_PER_NS:.4g} ns ramp apart)")
    rails = {"v_before_rise": 0.0, "v_after_rise": swing, "v_before_fall": swing, "v_after_fall": 0.0}
    for quantity in SETTLING:
        level = get(quantity)
        if abs(level - rails[quantity]) > SETTLED_SHARE * swing:
            raise MeasureError(f"{where}: output at {level:.4g} V for {quantity}, not settled at {rails[quantity]:g} V")
    rise, fall = DELAYS["rising_edge" if variant.kind == "rising_edge" else variant.sense]
    result = {
        "input_offset": max(offsets),
        "cell_rise": get(rise) / SECONDS_PER_NS,
        "cell_fall": get(fall) / SECONDS_PER_NS,
        "rise_transition": get("rise_transition") / SECONDS_PER_NS,
        "fall_transition": get("fall_transition") / SECONDS_PER_NS,
    }
    for kind in ("rise_transition", "fall_transition"):
        if result[kind] <= 0:
            raise MeasureError(f"{where}: {kind} {result[kind]:g} ns is not positive")
    return result


def pin_charge(values, plan_key, variant, slew, load, pin, level):
    """Rise and fall capacitance in pF from the charge the pin's source delivers over the ramp."""
    get = lambda quantity: _value(values, plan_key, variant, "grid", slew, load, quantity)
    # ngspice counts a source's current positive into its + node, so a rising pin draws negative charge
    rise = -get(f"charge_rise_{spice_name(pin)}") / level / FARADS_PER_PF
    fall = get(f"charge_fall_{spice_name(pin)}") / level / FARADS_PER_PF
    if variant.kind == "rising_edge":
        # the enable's edges with the data at the other level, the larger of the two kept
        rise = slowest([rise, -get(f"charge_rise2_{spice_name(pin)}") / level / FARADS_PER_PF])[0]
        fall = slowest([fall, get(f"charge_fall2_{spice_name(pin)}") / level / FARADS_PER_PF])[0]
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"{variant.cell} pin {pin}: charge gives capacitance {rise:g} pF rising and "
                           f"{fall:g} pF falling; both must be positive")
    return rise, fall


def cell_result(values, plan, header):
    cell = plan.cell
    result = CellResult(cell.name)
    swing_of = lambda pin: header.voltages[cell.pg_pins[cell.pins[pin].related_power_pin].voltage_name]
    by_arc = {}
    for variant in plan.variants:
        by_arc.setdefault((variant.related_pin, variant.pin), []).append(variant)

    charges = {}
    for (related, pin), variants in by_arc.items():
        first = variants[0]
        slews, loads = np.array(first.slews), np.array(first.loads)
        arc = ArcTables(related, pin, first.sense, first.when, slews, loads, timing_type=first.kind)
        swing = swing_of(pin)
        for kind in TABLE_KINDS:
            arc.tables[kind] = np.zeros((len(slews), len(loads)))
            arc.checks[kind] = []
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                states = [point_tables(values, plan.key, v, "grid", slew, load, swing, header.ramp_share)
                          for v in variants]
                for kind in TABLE_KINDS:
                    arc.tables[kind][i, j] = slowest([state[kind] for state in states])[0]
                result.input_offset = max([result.input_offset] + [state["input_offset"] for state in states])
        for slew, load in first.checks:
            states = [point_tables(values, plan.key, v, "check", slew, load, swing, header.ramp_share)
                      for v in variants]
            for kind in TABLE_KINDS:
                arc.checks[kind].append((slew, load, slowest([state[kind] for state in states])[0]))
            result.input_offset = max([result.input_offset] + [state["input_offset"] for state in states])
        result.arcs[(related, pin)] = arc

        level = swing_of(related)
        for variant in variants:
            rise, fall = pin_charge(values, plan.key, variant, slews[0], loads[0], related, level)
            charges.setdefault(related, []).append((rise, fall))

    for pin in cell.inputs:
        if pin not in charges:
            raise MeasureError(f"{cell.name}: input {pin} is the related pin of no arc, so it has no capacitance")
        rises = [rise for rise, _ in charges[pin]]
        falls = [fall for _, fall in charges[pin]]
        result.capacitance[pin] = (slowest(rises)[0], slowest(falls)[0])
    return result
