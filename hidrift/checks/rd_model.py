import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import gamma

from hidrift.aging import rd
from hidrift.liberty.writer import write_csv

# Reaction-diffusion model of NBTI, "Known results in the model", the finite-difference table
REFERENCE_FRACTIONS = {0.1: 0.763, 1.0: 0.453, 2.0: 0.350}
SLOPE_SPAN = (1.0, 10.0)
CONSTANT_TIME = 100.0
STRESS_TIMES = (1.0, 4.0)
CYCLES = (10, 40, 160, 640)
DUTIES = (0.25, 0.5, 0.75)
DC_TIMES = (1.0, 10.0, 100.0, 1000.0, 2560.0)

SLOPE_BOUND = 0.005
CONSTANT_BOUND = 0.01  # relative
FRACTION_BOUND = 0.005
SCALING_BOUND = 0.002
CYCLED_BOUND = 0.01  # relative, against sqrt(S)
DOUBLING_BOUND = 1e-4  # relative
DC_BOUND = 0.005  # relative, against a * t^(1/4)

REPORT_CSV = Path("build/aging/rd_check.csv")
REPORT_COLUMNS = ("part", "figure", "duty", "cycles", "value", "target", "error", "bound", "relative", "verdict")
RATIO_PART = "ratio"
RATIO_FIGURE = "cycled ratio Nit(end of last stress)/Nit(DC), against sqrt(S)"


class ModelCheckError(RuntimeError):
    pass


def atomic_constant():
    """a = (4 Gamma(3/4) / Gamma(1/4))^(1/2), Theorem 1 of the model."""
    return math.sqrt(4 * gamma(0.75) / gamma(0.25))


@dataclass(frozen=True)
class Row:
    part: str  # model, cycled or mesh
    figure: str
    value: float
    target: float
    bound: float
    relative: bool = False
    duty: float | None = None

    @property
    def error(self):
        return self.value / self.target - 1 if self.relative else self.value - self.target

    @property
    def passes(self):
        return math.isfinite(self.error) and abs(self.error) <= self.bound

    def line(self):
        bound = f"{self.bound:.4g} relative" if self.relative else f"{self.bound:.4g}"
        verdict = "pass" if self.passes else "FAIL"
        return (f"{self.part:6}  {self.figure:66}  {self.value:10.6f}  {self.target:10.6f}  "
                f"{self.error:+.2e}  {bound:15}  {verdict}")


# PASS RULES OF THE ROWS

def slope_row(slope):
    return Row("model", "log-log slope of Nit on [1, 10]", slope, 0.25, SLOPE_BOUND)


def constant_row(ratio):
    return Row("model", "Nit(100)/100^(1/4) against a", ratio, atomic_constant(), CONSTANT_BOUND, relative=True)


def fraction_rows(fractions):
    return [Row("model", f"remaining fraction at tr/ts = {share:g}, ts = 1", fractions[share], reference,
                FRACTION_BOUND) for share, reference in REFERENCE_FRACTIONS.items()]


def scaling_rows(short, long):
    return [Row("model", f"remaining fraction at tr/ts = {share:g}, ts = 4 against ts = 1", long[share],
                short[share], SCALING_BOUND) for share in REFERENCE_FRACTIONS]


def cycled_rows(extrapolated):
    return [Row("cycled", f"r(S) at S = {duty:g}, extrapolated against 1/sqrt(n), against sqrt(S)",
                extrapolated[duty], math.sqrt(duty), CYCLED_BOUND, relative=True, duty=duty) for duty in DUTIES]


def dc_rows(nits):
    return [Row("mesh", f"DC Nit({time:g}) on the graded mesh against a*t^(1/4)", nits[time],
                atomic_constant() * time ** 0.25, DC_BOUND, relative=True) for time in DC_TIMES]


def doubling_rows(dc, dc_doubled, ratios, ratios_doubled):
    end = DC_TIMES[-1]
    rows = [Row("mesh", f"DC Nit({end:g}) with L doubled against L", dc_doubled, dc, DOUBLING_BOUND, relative=True)]
    rows += [Row("mesh", f"cycled ratio at n = {CYCLES[-1]}, S = {duty:g}, with L doubled against L",
                 ratios_doubled[duty], ratios[duty], DOUBLING_BOUND, relative=True) for duty in DUTIES]
    return rows


# MEASUREMENTS

def marked_stress(times):
    """DC stress as one stress phase up to each time, so that a step lands on every one."""
    ends = [0.0, *times]
    return [("stress", stop - start) for start, stop in zip(ends, ends[1:])]


def extrapolate(cycles, ratios):
    """The intercept of the least-squares line of the ratio against 1/sqrt(n)."""
    cycles, ratios = np.asarray(cycles, dtype=float), np.asarray(ratios, dtype=float)
    if cycles.shape != ratios.shape or cycles.ndim != 1 or len(cycles) < 2:
        raise ModelCheckError(f"extrapolation needs two or more pairs of cycle count and ratio, "
                              f"not {cycles.tolist()} and {ratios.tolist()}")
    if len(set(cycles.tolist())) != len(cycles) or not np.all(cycles >= 1):
        raise ModelCheckError(f"cycle counts {cycles.tolist()} must be distinct and at least 1")
    if not np.all(np.isfinite(ratios)):
        raise ModelCheckError(f"ratios {ratios.tolist()} are not all finite")
    _, intercept = np.polyfit(1 / np.sqrt(cycles), ratios, 1)
    return float(intercept)


def model_figures():
    first, last = SLOPE_SPAN
    nit = dict(zip((first, last, CONSTANT_TIME), rd.solve(marked_stress((first, last, CONSTANT_TIME)))
                   .nit_at_phase_ends()))
    slope = math.log(nit[last] / nit[first]) / math.log(last / first)
    constant = nit[CONSTANT_TIME] / CONSTANT_TIME ** 0.25

    fractions = []
    for stress in STRESS_TIMES:
        shares = sorted(REFERENCE_FRACTIONS)
        ends = [0.0, *shares]
        phases = [("stress", stress)] + [("recovery", (b - a) * stress) for a, b in zip(ends, ends[1:])]
        nits = rd.solve(phases).nit_at_phase_ends()
        fractions.append({share: nits[index + 1] / nits[0] for index, share in enumerate(shares)})
    return slope, constant, fractions[0], fractions[1]


def cycled_figures(stretch=1.0):
    """Ratio of Nit at the end of the last stress phase to DC Nit at the same time, for each duty and
    cycle count, on the graded mesh of the longest run."""
    mesh = rd.graded_mesh(max(CYCLES), stretch=stretch)
    ends = sorted({n - 1 + duty for n in CYCLES for duty in DUTIES})
    dc = dict(zip(ends, rd.solve(marked_stress(ends), mesh).nit_at_phase_ends()))
    ratios = {}
    for duty in DUTIES:
        nits = rd.solve(rd.periodic(duty, max(CYCLES)), mesh).nit_at_phase_ends()
        ratios[duty] = {n: nits[2 * (n - 1)] / dc[n - 1 + duty] for n in CYCLES}
    return ratios


def dc_figures(stretch=1.0):
    mesh = rd.graded_mesh(DC_TIMES[-1], stretch=stretch)
    return dict(zip(DC_TIMES, rd.solve(marked_stress(DC_TIMES), mesh).nit_at_phase_ends()))


def run_check():
    slope, constant, short, long = model_figures()
    ratios = cycled_figures()
    extrapolated = {duty: extrapolate(CYCLES, [ratios[duty][n] for n in CYCLES]) for duty in DUTIES}
    doubled = cycled_figures(stretch=2.0)
    dc, dc_doubled = dc_figures(), dc_figures(stretch=2.0)
    end = DC_TIMES[-1]
    rows = [slope_row(slope), constant_row(constant), *fraction_rows(short), *scaling_rows(short, long),
            *cycled_rows(extrapolated), *dc_rows(dc),
            *doubling_rows(dc[end], dc_doubled[end], {duty: ratios[duty][CYCLES[-1]] for duty in DUTIES},
                           {duty: doubled[duty][CYCLES[-1]] for duty in DUTIES})]
    return rows, ratios, extrapolated


def report(rows, ratios, extrapolated, out=print):
    if not rows:
        raise ModelCheckError("the R-D model check has no rows to judge")
    out(f"{'part':6}  {'figure':66}  {'value':>10}  {'target':>10}  {'error':>9}  {'bound':15}  verdict")
    for row in rows:
        out(row.line())
    out("")
    out("cycled ratio Nit(end of last stress)/Nit(DC) by cycle count n, period 1")
    out(f"{'S':>6}  " + "  ".join(f"{'n = ' + str(n):>9}" for n in CYCLES) + f"  {'n -> inf':>9}  {'sqrt(S)':>9}")
    for duty in DUTIES:
        values = [ratios[duty][n] for n in CYCLES]
        out(f"{duty:6g}  " + "  ".join(f"{value:9.5f}" for value in values)
            + f"  {extrapolated[duty]:9.5f}  {math.sqrt(duty):9.5f}")
    missed = [row for row in rows if not row.passes]
    out(f"R-D model check: {len(rows) - len(missed)} of {len(rows)} rows pass")
    return 1 if missed else 0


def report_rows(rows, ratios):
    """The judged rows, then the cycled ratio of every duty and cycle count with sqrt(S) as its target and no
    verdict. The extrapolated ratio of each duty is its judged cycled row."""
    if not rows:
        raise ModelCheckError("the R-D model check has no rows to write")
    records = []
    for row in rows:
        duty = "" if row.duty is None else f"{row.duty:g}"
        records.append([row.part, row.figure, duty, "", repr(float(row.value)), repr(float(row.target)),
                        repr(float(row.error)), f"{row.bound:g}", "yes" if row.relative else "no",
                        "pass" if row.passes else "FAIL"])
    for duty in sorted(ratios):
        target = math.sqrt(duty)
        for n in sorted(ratios[duty]):
            value = float(ratios[duty][n])
            records.append([RATIO_PART, RATIO_FIGURE, f"{duty:g}", str(n), repr(value), repr(target),
                            repr(value / target - 1), "", "yes", ""])
    return records


def write_report(path, rows, ratios):
    return write_csv(path, REPORT_COLUMNS, report_rows(rows, ratios))


def main(out=print, report_csv=REPORT_CSV):
    rows, ratios, extrapolated = run_check()
    status = report(rows, ratios, extrapolated, out)
    write_report(report_csv, rows, ratios)
    return status
