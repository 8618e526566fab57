import csv
import io
import math
import re
import statistics
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from hidrift.liberty.writer import write_atomic

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")   # pass through zero, so compared in ps
EDGES = tuple(range(-50, 55, 5))  # percent; a value on an edge counts in the bin above it
MATPLOTLIB_MISSING = "matplotlib is not installed; pip install -e '.[plots]'"

_INDEX = re.compile(r"\d+(?: \d+)*")
_CORNER = re.compile(r"reference\.(\w+)\.csv")


class HistogramError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float

    @property
    def error_pct(self):
        return 100.0 * (self.own_ps - self.kit_ps) / self.kit_ps

    @property
    def constraint(self):
        return self.table in CONSTRAINT_KINDS


@dataclass(frozen=True)
class Summary:
    counts: tuple
    rows: int
    median_pct: float
    median_abs_pct: float
    largest_abs_pct: float


# READING

def _number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise HistogramError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise HistogramError(f"{where}: {column} {text!r} is not a finite number")
    return value


def _entry(fields, where):
    if len(fields) != len(COLUMNS):
        raise HistogramError(f"{where}: {len(fields)} fields, not the {len(COLUMNS)} of {','.join(COLUMNS)}")
    cell, arc, timing_type, table, index, own, kit = fields
    for column, value in zip(COLUMNS[:4], (cell, arc, timing_type, table)):
        if not value.strip():
            raise HistogramError(f"{where}: {column} is empty")
    if not _INDEX.fullmatch(index):
        raise HistogramError(f"{where}: index {index!r} is not table positions such as '0 3'")

    own_ps = _number(own, "own_ps", where)
    kit_ps = _number(kit, "kit_ps", where)
    if kit_ps <= 0 and table not in CONSTRAINT_KINDS:
        raise HistogramError(f"{where}: kit_ps {kit!r} of a {table} table is not above zero")
    return Entry(cell, arc, timing_type, table, index, own_ps, kit_ps)


def read_reference(path):
    path = Path(path)
    entries = []
    first_line = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle, strict=True)
        try:
            header = next(reader, None)
            if not header:
                raise HistogramError(f"{path} line 1: the file is empty, with no header")
            if header != COLUMNS:
                missing = [column for column in COLUMNS if column not in header]
                extra = [column for column in header if column not in COLUMNS]
                detail = "".join([f"; missing {', '.join(missing)}" if missing else "",
                                  f"; unexpected {', '.join(extra)}" if extra else ""])
                raise HistogramError(f"{path} line 1: columns {','.join(header)}, not {','.join(COLUMNS)}{detail}")

            for fields in reader:
                line = reader.line_num
                entry = _entry(fields, f"{path} line {line}")
                key = (entry.cell, entry.arc, entry.timing_type, entry.table, entry.index)
                if key in first_line:
                    raise HistogramError(f"{path} line {line}: the same entry as line {first_line[key]}")
                first_line[key] = line
                entries.append(entry)
        except csv.Error as error:
            raise HistogramError(f"{path} line {reader.line_num}: {error}") from None

    if not any(not entry.constraint for entry in entries):
        raise HistogramError(f"{path} line {reader.line_num + 1}: no delay or slew rows after the header")
    return entries


# STATISTICS

def bin_of(error_pct):
    return bisect_right(EDGES, error_pct)


def bin_labels():
    return [f"< {EDGES[0]}"] + [str(edge) for edge in EDGES[:-1]] + [f">= {EDGES[-1]}"]


def summarise(errors):
    if not errors:
        raise HistogramError("no errors to summarise")
    counts = [0] * (len(EDGES) + 1)
    for error in errors:
        counts[bin_of(error)] += 1
    magnitudes = [abs(error) for error in errors]
    return Summary(tuple(counts), len(errors), statistics.median(errors), statistics.median(magnitudes),
                   max(magnitudes))


def kind_order(kind):
    return (0, KINDS.index(kind), "") if kind in KINDS else (1, 0, kind)


def group_errors(entries):
    """Signed errors in percent of the delay and slew rows, by cell and then by table kind, both in report
    order."""
    grouped = {}
    for entry in entries:
        if entry.constraint:
            continue
        grouped.setdefault(entry.cell, {}).setdefault(entry.table, []).append(entry.error_pct)
    return {cell: {kind: grouped[cell][kind] for kind in sorted(grouped[cell], key=kind_order)}
            for cell in sorted(grouped)}


def overall_median_abs(entries):
    """signoff's kit_median_error_<corner>_plain_pct: the median of |own - kit| / kit over every delay and
    slew row, in %."""
    return statistics.median(abs(entry.error_pct) for entry in entries if not entry.constraint)


def other_kinds(entries):
    return sorted({entry.table for entry in entries if entry.table not in KINDS and not entry.constraint})


def constraint_differences(entries):
    """own - kit in ps of the constraint rows, by cell, timing type and table kind, in report order."""
    grouped = {}
    for entry in entries:
        if entry.constraint:
            grouped.setdefault((entry.cell, entry.timing_type, entry.table), []).append(entry.own_ps - entry.kit_ps)
    return {key: grouped[key] for key in sorted(grouped)}


# TEXT

def _markdown_row(cells):
    return "| " + " | ".join(cells) + " |"


def render_text(entries, run, source):
    grouped = group_errors(entries)
    labels = bin_labels()
    timing_rows = sum(1 for entry in entries if not entry.constraint)
    lines = [
        "## Error of hidrift's tables against the kit's",
        "",
        f"Run: {run}.",
        f"Source: `{source}` ({timing_rows} delay and slew rows"
        f"{f', {len(entries) - timing_rows} constraint rows' if timing_rows < len(entries) else ''}).",
        "",
        "The error of a row is 100 (own_ps - kit_ps) / kit_ps in percent. A positive error means "
        "hidrift's table is slower than the kit's.",
        f"Bins are {EDGES[1] - EDGES[0]} % wide from {EDGES[0]} % to {EDGES[-1]} %, with open bins below "
        f"{EDGES[0]} % and from {EDGES[-1]} % up.",
        "A column is headed by the lower edge of its bin, and a value exactly on an edge is counted in the bin "
        "above the edge.",
        "",
        f"The median absolute error over all {timing_rows} delay and slew rows is "
        f"{overall_median_abs(entries):.4f} %. "
        "signoff's kit_median_error figure is the same median taken before its values are rounded to the "
        "six significant digits of the CSV, and the two can differ in the fourth decimal.",
    ]
    others = other_kinds(entries)
    if others:
        lines += ["", f"Table kinds other than {', '.join(KINDS)} are shown as rows of their own: "
                      f"{', '.join(others)}."]

    for cell, kinds in grouped.items():
        every = [error for errors in kinds.values() for error in errors]
        whole = summarise(every)
        lines += ["", f"### {cell}", "",
                  f"{whole.rows} rows, median absolute error {whole.median_abs_pct:.2f} %, "
                  f"largest {whole.largest_abs_pct:.2f} %.", "",
                  _markdown_row(["table"] + labels + ["rows", "median %", "median abs %", "largest abs %"]),
                  _markdown_row(["---"] + ["---:"] * (len(labels) + 4))]
        for kind, errors in kinds.items():
            summary = summarise(errors)
            lines.append(_markdown_row([kind] + [str(count) for count in summary.counts]
                                       + [str(summary.rows), f"{summary.median_pct:.2f}",
                                          f"{summary.median_abs_pct:.2f}", f"{summary.largest_abs_pct:.2f}"]))

    differences = constraint_differences(entries)
    if differences:
        lines += ["", "### Constraints", "",
                  "Setup, hold and pulse width pass through zero, so a relative error means little there. "
                  "Each row gives own_ps - kit_ps over the table's entries.", "",
                  _markdown_row(["cell", "timing_type", "table", "rows", "median ps", "smallest ps", "largest ps"]),
                  _markdown_row(["---"] * 3 + ["---:"] * 4)]
        for (cell, timing_type, table), values in differences.items():
            lines.append(_markdown_row([cell, timing_type, table, str(len(values)),
                                        f"{statistics.median(values):.2f}", f"{min(values):.2f}",
                                        f"{max(values):.2f}"]))
    return "\n".join(lines) + "\n"


# PNG

def render_figure(entries, run, source):
    try:
        from matplotlib.figure import Figure
    except ModuleNotFoundError:
        raise RuntimeError(MATPLOTLIB_MISSING) from None

    grouped = group_errors(entries)
    width = EDGES[1] - EDGES[0]
    lefts = [EDGES[0] - width] + list(EDGES)

    figure = Figure(figsize=(10, 0.8 + 3.0 * len(grouped)), layout="constrained")
    figure.suptitle(f"{run}\n{Path(source).name}: 100 (own - kit) / kit")
    axes = figure.subplots(len(grouped), 1, squeeze=False)[:, 0]
    for axis, (cell, kinds) in zip(axes, grouped.items()):
        bar = width / len(kinds)
        for k, (kind, errors) in enumerate(kinds.items()):
            summary = summarise(errors)
            axis.bar([left + k * bar for left in lefts], summary.counts, width=bar, align="edge",
                     label=f"{kind} ({summary.rows} rows, median {summary.median_pct:.1f} %)")

        # open end bins
        axis.axvspan(lefts[0], EDGES[0], color="0.9", zorder=0)
        axis.axvspan(EDGES[-1], EDGES[-1] + width, color="0.9", zorder=0)

        whole = summarise([error for errors in kinds.values() for error in errors])
        axis.set_title(f"{cell}, median absolute error {whole.median_abs_pct:.2f} %", fontsize="medium")
        axis.set_xlim(lefts[0], EDGES[-1] + width)
        axis.set_xticks(list(EDGES[::2]))
        axis.set_ylabel("rows")
        axis.legend(fontsize="small")
    axes[-1].set_xlabel(f"error, % (grey: open bins below {EDGES[0]} % and from {EDGES[-1]} % up)")
    return figure


def render_png(entries, run, source):
    buffer = io.BytesIO()
    render_figure(entries, run, source).savefig(buffer, format="png", dpi=110)
    return buffer.getvalue()


# WRITING

def _write_atomic(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(path, [data], binary=True)


def histograms(reference_csv, run, out_text, out_png=None, out=print):
    run = (run or "").strip()
    if not run:
        raise HistogramError("the run name is empty; give one such as the commit and date of the CI run")
    reference_csv = Path(reference_csv)
    outputs = [Path(out_text)] + ([Path(out_png)] if out_png is not None else [])
    if len({path.resolve() for path in outputs + [reference_csv]}) != len(outputs) + 1:
        raise HistogramError(f"the outputs {', '.join(map(str, outputs))} and the input {reference_csv} "
                             "must be different files")

    # Render both outputs before writing either. A refused input or a missing matplotlib then
    # leaves no file behind.
    entries = read_reference(reference_csv)
    text = render_text(entries, run, reference_csv)
    png = render_png(entries, run, reference_csv) if out_png is not None else None

    _write_atomic(out_text, text.encode("utf-8"))
    if png is not None:
        _write_atomic(out_png, png)

    # summary
    for cell, kinds in group_errors(entries).items():
        whole = summarise([error for errors in kinds.values() for error in errors])
        out(f"{cell}: {whole.rows} rows, median absolute error {whole.median_abs_pct:.2f} %, "
            f"largest {whole.largest_abs_pct:.2f} %")
    others = other_kinds(entries)
    if others:
        out(f"table kinds shown as rows of their own: {', '.join(others)}")
    corner = _CORNER.fullmatch(reference_csv.name)
    figure = f"kit_median_error_{corner.group(1)}_plain_pct" if corner else "kit_median_error_<corner>_plain_pct"
    for (cell, timing_type, table), values in constraint_differences(entries).items():
        out(f"{cell} {timing_type} {table}: {len(values)} rows, own - kit from {min(values):.2f} to "
            f"{max(values):.2f} ps")
    timing_rows = sum(1 for entry in entries if not entry.constraint)
    out(f"median absolute error over all {timing_rows} delay and slew rows: {overall_median_abs(entries):.4f} % "
        f"(the definition of signoff's {figure})")
    out(f"text written to {out_text}")
    if out_png is not None:
        out(f"png written to {out_png}")
    return 0
