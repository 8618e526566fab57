import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import minimize_scalar

from hidrift.aging.profile import ProfileError, load_profile
from hidrift.aging.stress import StressError, run_stress, write_outputs
from hidrift.characterize.cells import CellError
from hidrift.characterize.corner import CornerError
from hidrift.characterize.flow import GRIDS_FILE, FlowError, Inputs
from hidrift.characterize.grid import GridError, read_grids
from hidrift.characterize.header import HeaderError
from hidrift.characterize.session import render
from hidrift.checks.settled import Point, SettledError, read_log as read_edge_log, settled_deck, settled_delay
from hidrift.liberty.parser import LibertyError
from hidrift.liberty.writer import write_csv
from hidrift.spice.aged import AgedNetlistError, read_subcircuit
from hidrift.spice.models import ModelsError
from hidrift.spice.netlist import NetlistError
from hidrift.spice.results import ERROR_LINE
from hidrift.spice.run import clear_folder, run_tool

# The specification's band: the measured excess of the derate over 1 lies within these multiples of the
# estimated excess
BAND = (0.67, 1.5)

SWEEP_STEP = 0.01           # V, of the gate in the saturation sweep
SWEEP_POINTS = 36           # |Vgs| = VDD * k / SWEEP_POINTS for k = 0 .. SWEEP_POINTS
# The fit takes |Vgs| from this share of VDD up to VDD. The alpha-power law describes strong inversion, and
# at the smallest slew the gate sits at the rail for the whole output edge, so the estimate rests on the
# curve's top. Lower points bend towards the subthreshold tail and leave the law.
FIT_FROM_SHARE = 2 / 3
FIT_RMS_LIMIT = 0.01        # of ln(Id) over the fitted points; a worse fit is no alpha-power law
RESULT = "SATURATION"
KIND = "cell_rise"
REPORT_COLUMNS = ("cell", "arc", "kind", "slew_ns", "load_pf", "shift_mv", "device", "vth_v", "alpha",
                  "fresh_ps", "aged_ps", "measured_excess_pct", "estimated_excess_pct", "ratio", "verdict")

_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class DerateCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class CheckArc:
    """An output-rise arc of an inverting single-stage path, and the signal probabilities of the check profile
    under which every PMOS of its output-rise path has a duty of 1."""
    cell: str
    related_pin: str
    pin: str
    probabilities: dict     # every input pin -> P(pin = 1)

    @property
    def label(self):
        return f"{self.cell} {self.related_pin}->{self.pin}"


# THE CHECK PROFILE
# The lifetime, temperatures and reference shift are those of the profile given (the default profile unless
# another is named); the signal probabilities are these, pin by pin. clkinvkapwr_2 at P(A) = 0 holds its
# three output PMOS on; isobufsrc_4 at P(A) = 1 and P(SLEEP) = 0 holds on both devices of each branch of its
# series stack (gates SLEEP and A's inverse), so that the stack shifts as one device.
CHECK_ARCS = (
    CheckArc("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "A", "Y", {"A": 0.0}),
    CheckArc("sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP", "X", {"A": 1.0, "SLEEP": 0.0}),
)


# THE RULE AND THE ESTIMATE

def estimated_excess(vdd, vth, alpha, shift):
    """((VDD - |Vth|) / (VDD - |Vth| - dVth))^alpha - 1, all in volts."""
    overdrive = vdd - vth
    for name, value in (("VDD", vdd), ("|Vth|", vth), ("alpha", alpha), ("dVth", shift)):
        if not math.isfinite(value):
            raise DerateCheckError(f"{name} {value!r} is not a finite number")
    if not (alpha > 0 and shift >= 0 and overdrive - shift > 0):
        raise DerateCheckError(f"no estimate for VDD {vdd:g} V, |Vth| {vth:g} V, alpha {alpha:g} and dVth "
                               f"{shift * 1e3:g} mV: the aged overdrive must stay above 0 and alpha above 0")
    return (overdrive / (overdrive - shift)) ** alpha - 1


def band_ratio(measured, estimated):
    """The measured excess over the estimated one; nan when either is not a finite number or the estimate is
    not above 0."""
    if not (math.isfinite(measured) and math.isfinite(estimated) and estimated > 0):
        return math.nan
    return measured / estimated


def band_passes(measured, estimated, band=BAND):
    ratio = band_ratio(measured, estimated)
    return math.isfinite(ratio) and band[0] <= ratio <= band[1]


# THE FIT

@dataclass(frozen=True)
class Fit:
    vth: float          # |Vth|, V
    alpha: float
    scale: float        # A / V^alpha
    rms: float          # of ln(Id) over the fitted points


def _line_fit(vgs, current, vth):
    x = numpy.log(vgs - vth)
    y = numpy.log(current)
    slope, intercept = numpy.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return slope, intercept, float(numpy.sqrt(numpy.mean(residual ** 2)))


def fit_alpha_power(points, vdd, share=FIT_FROM_SHARE):
    """|Vth| and alpha of Id = scale * (|Vgs| - |Vth|)^alpha, least squares in ln(Id) over the points with
    |Vgs| from share * VDD to VDD. points maps |Vgs| to the drain current magnitude."""
    chosen = sorted((vgs, current) for vgs, current in points.items() if share * vdd - 1e-9 <= vgs <= vdd + 1e-9)
    if len(chosen) < 4:
        raise DerateCheckError(f"{len(chosen)} sweep points with |Vgs| from {share * vdd:g} V to {vdd:g} V, "
                               "fewer than the 4 that a fit of three parameters needs")
    vgs = numpy.array([point[0] for point in chosen])
    current = numpy.array([point[1] for point in chosen])
    if not numpy.all(numpy.isfinite(current)) or numpy.any(current <= 0):
        raise DerateCheckError("a drain current of the fitted points is not a positive number")
    if numpy.any(numpy.diff(current) <= 0):
        raise DerateCheckError("the drain current does not rise with |Vgs| over the fitted points")
    lowest = float(vgs[0])
    # |Vth| lies below the lowest fitted |Vgs|; the fit's error in ln(Id) is least at one |Vth| of [0, lowest)
    found = minimize_scalar(lambda vth: _line_fit(vgs, current, vth)[2], bounds=(0.0, lowest - 1e-4),
                            method="bounded", options={"xatol": 1e-7})
    vth = float(found.x)
    if not found.success or vth > lowest - 2e-4 or vth < 1e-4:
        raise DerateCheckError(f"the alpha-power fit found no |Vth| inside (0, {lowest:g}) V (it ended at "
                               f"{vth:.6g} V)")
    alpha, intercept, rms = _line_fit(vgs, current, vth)
    if not rms <= FIT_RMS_LIMIT:
        raise DerateCheckError(f"the alpha-power law fits the sweep with an rms of {rms:.3g} in ln(Id), over "
                               f"the limit of {FIT_RMS_LIMIT:g}")
    return Fit(vth, float(alpha), float(math.exp(intercept)), rms)


# THE PATH

def rise_path(circuit, output, rails):
    """The PMOS on a channel path from the output to a supply: those reached from the output through PMOS
    channels without passing a supply net."""
    rails = {net.lower() for net in rails}
    reached = {output.lower()}
    found = []
    changed = True
    while changed:
        changed = False
        for device in circuit.pmos():
            ends = {device.drain.lower(), device.source.lower()}
            if device not in found and ends & reached:
                found.append(device)
                reached.update(ends - rails)
                changed = True
    if not found:
        raise DerateCheckError(f"{circuit.name}: no PMOS has a channel on {output}")
    return sorted(found, key=list(circuit.devices.values()).index)


# THE SWEEP

def sweep_deck(cell, device, corner, models):
    vdd = corner.vdd
    measures = []
    for k in range(SWEEP_POINTS + 1):
        gate = vdd - vdd * k / SWEEP_POINTS
        measures.append(f"meas dc i{k} find i(vmeter) at={gate:.9g}")
        measures.append(f"echo {RESULT} {vdd * k / SWEEP_POINTS:.9g} $&i{k}")
    return render("saturation.sp", cell=cell, device=device.name, model=device.model, corner=corner.name,
                  models=models.include(corner.process), temp=f"{corner.temp:g}", vdd=f"{vdd:.9g}",
                  device_line=device.line(("d", "g", "s", "b")), high=f"{vdd + SWEEP_STEP:.9g}",
                  low=f"{-SWEEP_STEP:.9g}", step=f"{SWEEP_STEP:.9g}", measures="\n".join(measures))


def read_sweep(text, vdd, source="saturation.log"):
    """|Vgs| -> drain current magnitude from the sweep's result lines; an error line, a failed or garbled
    measurement, a point given twice or a missing point fails."""
    wanted = [vdd * k / SWEEP_POINTS for k in range(SWEEP_POINTS + 1)]
    points = {}
    problems = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        words = stripped.split()
        where = f"{source}:{number}"
        if words[:1] == [RESULT]:
            if len(words) == 2:
                problems.append(f"{where}: |Vgs| {words[1]}: no value (a failed measurement)")
                continue
            if len(words) != 3 or not all(_NUMBER.match(word) for word in words[1:]):
                problems.append(f"{where}: not '{RESULT} vgs current': {stripped!r}")
                continue
            vgs, current = float(words[1]), float(words[2])
            matched = [target for target in wanted if math.isclose(vgs, target, abs_tol=1e-6)]
            if not matched or not math.isfinite(current):
                problems.append(f"{where}: {stripped!r} is not a swept point with a finite current")
            elif matched[0] in points:
                problems.append(f"{where}: |Vgs| {words[1]} is given twice")
            else:
                points[matched[0]] = abs(current)
            continue
        if ERROR_LINE.search(stripped):
            problems.append(f"{where}: ngspice: {stripped}")
    problems += [f"{source}: no result at |Vgs| {vgs:.6g} V" for vgs in wanted if vgs not in points]
    if problems:
        raise DerateCheckError(f"{source}: {len(problems)} problems in the saturation sweep:\n  "
                               + "\n  ".join(problems[:20]))
    return points


# ONE ARC

@dataclass
class ArcResult:
    arc: CheckArc
    slew_ns: float
    load_pf: float
    shift: float        # V, requested by the stress stage for every PMOS of the path
    device: str
    fit: Fit
    fresh_ns: float
    aged_ns: float
    vdd: float

    @property
    def measured(self):
        return self.aged_ns / self.fresh_ns - 1

    @property
    def estimated(self):
        return estimated_excess(self.vdd, self.fit.vth, self.fit.alpha, self.shift)

    @property
    def ratio(self):
        return band_ratio(self.measured, self.estimated)

    @property
    def passes(self):
        return band_passes(self.measured, self.estimated)

    def fields(self):
        return (self.arc.cell, f"{self.arc.related_pin}->{self.arc.pin}", KIND, f"{self.slew_ns:g}",
                f"{self.load_pf:g}", f"{self.shift * 1e3:.4f}", self.device, f"{self.fit.vth:.4f}",
                f"{self.fit.alpha:.4f}", f"{self.fresh_ns * 1e3:.3f}", f"{self.aged_ns * 1e3:.3f}",
                f"{self.measured * 100:.4f}", f"{self.estimated * 100:.4f}", f"{self.ratio:.4f}",
                "pass" if self.passes else "FAIL")


def check_profile(base, arc, cell):
    """The base profile with the arc's signal probabilities, which must name every input of the cell."""
    if set(arc.probabilities) != set(cell.inputs):
        raise DerateCheckError(f"{arc.label}: the check profile gives {sorted(arc.probabilities)}, where the cell's "
                               f"inputs are {cell.inputs}")
    return dataclasses.replace(base, pins=dict(arc.probabilities))


def path_shift(arc, stress, path):
    """The one shift that the stress stage gives every PMOS of the path, each at a duty of 1."""
    rows = {row.device: row for row in stress.rows if row.cell == arc.cell}
    problems = [f"{device.name} has a duty of {rows[device.name].duty:g}" for device in path
                if rows[device.name].duty != 1.0]
    if problems:
        raise DerateCheckError(f"{arc.label}: the check profile does not stress the output-rise path whole: "
                               + ", ".join(problems))
    shifts = {rows[device.name].shift_text for device in path}
    if len(shifts) != 1:
        raise DerateCheckError(f"{arc.label}: the path's PMOS have shifts {sorted(shifts)} mV, not one")
    shift = float(shifts.pop()) / 1000
    if not shift > 0:
        raise DerateCheckError(f"{arc.label}: the stress stage gives the path no shift")
    return shift


def edge_values(text, label, source="edge.log"):
    """The measured values of an edge's transient; a missing, failed or garbled measurement or an error line
    fails, naming the edge."""
    try:
        return read_edge_log(text, label, source)
    except SettledError as error:
        raise DerateCheckError(str(error)) from None


def edge_delay(point, cell, inputs, netlist, folder):
    """The delay in ns of the point's edge in the cell's netlist, from its own transient."""
    folder = clear_folder(folder)
    arc = [arc for arc in cell.arcs if arc.related_pin == point.related_pin and arc.pin == point.pin]
    if len(arc) != 1:
        raise DerateCheckError(f"{point.label}: {len(arc)} arcs in the cell file, not one")
    if arc[0].timing_sense != "negative_unate":
        raise DerateCheckError(f"{point.label}: timing_sense {arc[0].timing_sense}; the check takes inverting arcs")
    deck, edge = settled_deck(point, cell, arc[0].timing_sense, inputs.header, inputs.corner, inputs.models,
                              Path(netlist).resolve())
    (folder / "edge.sp").write_text(deck)
    output = run_tool(["ngspice", "-b", "edge.sp"], folder, folder / "edge.log", DerateCheckError)
    values = edge_values(output, point.label, str(folder / "edge.log"))
    try:
        return settled_delay(values, edge, point.label)
    except SettledError as error:
        raise DerateCheckError(str(error)) from None


def saturation_fit(cell, device, inputs, folder):
    """|Vth| and alpha of a fresh PMOS of the cell from its own saturation sweep in folder."""
    folder = clear_folder(folder)
    (folder / "saturation.sp").write_text(sweep_deck(cell, device, inputs.corner, inputs.models))
    text = run_tool(["ngspice", "-b", "saturation.sp"], folder, folder / "saturation.log", DerateCheckError)
    return fit_alpha_power(read_sweep(text, inputs.corner.vdd, str(folder / "saturation.log")), inputs.corner.vdd)


def check_arc(arc, base, inputs, grids, out):
    folder = Path(out) / arc.cell.removeprefix("sky130_fd_sc_hd__")
    cell = inputs.cells[arc.cell]
    netlist = inputs.netlists[arc.cell]
    circuit = read_subcircuit(Path(netlist).read_text(), arc.cell, str(netlist))
    path = rise_path(circuit, arc.pin, cell.pg_pins)

    # THE AGED NETLIST, THROUGH THE STRESS STAGE AND ITS WRITER
    profile = check_profile(base, arc, cell)
    stress = run_stress(inputs.corner, inputs.header, {arc.cell: cell}, {arc.cell: netlist}, inputs.models, profile,
                        folder / "stress_run")
    shift = path_shift(arc, stress, path)
    written = write_outputs(stress, profile, {arc.cell: netlist}, folder / "stress")
    aged_netlist = [written_path for written_path in written if written_path.name == "netlists"][0] / f"{arc.cell}.sp"

    # |Vth| AND ALPHA OF THE FRESH OUTPUT PMOS
    device = next(device for device in path if arc.pin.lower() in (device.drain.lower(), device.source.lower()))
    fit = saturation_fit(arc.cell, device, inputs, folder / "sweep")

    # THE EDGE, FRESH AND AGED
    slews, loads = grids.get(arc.cell, {}).get((arc.related_pin, arc.pin), (None, None))
    if slews is None:
        raise DerateCheckError(f"{arc.label}: {GRIDS_FILE} has no grid of the arc")
    point = Point(arc.cell, arc.related_pin, arc.pin, KIND, slews[0], loads[-1])
    fresh = edge_delay(point, cell, inputs, netlist, folder / "fresh")
    aged = edge_delay(point, cell, inputs, aged_netlist, folder / "aged")
    if not fresh > 0:
        raise DerateCheckError(f"{point.label}: the fresh delay {fresh * 1e3:g} ps is not above 0")
    return ArcResult(arc, slews[0], loads[-1], shift, device.name, fit, fresh, aged, inputs.corner.vdd)


# THE COMMAND

def failing_line(results):
    failed = [result for result in results if not result.passes]
    return (f"derate check: {len(failed)} of {len(results)} arcs outside the band: "
            + ", ".join(result.arc.label for result in failed))


def check_derate(corner_name, profile_path, out, report_csv=None, arcs=CHECK_ARCS, log=print):
    """Each arc's measured rise derate against the alpha-power estimate: 0 when all lie in the band, else 1."""
    out = Path(out)
    report_csv = Path(report_csv) if report_csv else out / "report.csv"
    report_csv.unlink(missing_ok=True)
    if not arcs:
        raise DerateCheckError("no arc to check")
    try:
        base = load_profile(profile_path)
        inputs = Inputs(corner_name, list(dict.fromkeys(arc.cell for arc in arcs)), netlist_dir=out / "netlists")
        grids = read_grids(GRIDS_FILE, corner_name)
        results = [check_arc(arc, base, inputs, grids, out) for arc in arcs]
    except (ProfileError, StressError, FlowError, CornerError, CellError, GridError, HeaderError, LibertyError,
            SettledError, AgedNetlistError, NetlistError, ModelsError) as error:
        raise DerateCheckError(str(error)) from None

    table = [REPORT_COLUMNS] + [result.fields() for result in results]
    write_csv(report_csv, REPORT_COLUMNS, table[1:])
    for result in results:
        log(f"{result.arc.label} {KIND} at {result.slew_ns:g} ns and {result.load_pf:g} pF, dVth "
            f"{result.shift * 1e3:.4f} mV on {result.device}'s path, |Vth| {result.fit.vth:.4f} V, alpha "
            f"{result.fit.alpha:.4f} (saturation fit, rms {result.fit.rms:.2g} in ln Id): fresh "
            f"{result.fresh_ns * 1e3:.3f} ps, aged {result.aged_ns * 1e3:.3f} ps, measured excess "
            f"{result.measured * 100:.4f}%, estimated {result.estimated * 100:.4f}%, ratio {result.ratio:.4f}, "
            f"{'pass' if result.passes else 'FAIL'}")
    if all(result.passes for result in results):
        log(f"derate check: {len(results)} of {len(results)} arcs within {BAND[0]:g} to {BAND[1]:g} times the "
            f"estimate; report {report_csv}")
        return 0
    log(failing_line(results))
    return 1
