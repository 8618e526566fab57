import io
from pathlib import Path

import numpy as np

from hidrift.aging.derates import PS_PER_NS, SUMMARY_FLOOR_PS
from hidrift.liberty.writer import write_atomic
from hidrift.report.histograms import MATPLOTLIB_MISSING

DELAY_KINDS = ("cell_rise", "cell_fall")
LEFT_OUT_GREY = "0.85"
SMALLEST_SPAN = 0.01      # half-width of the colour scale when every counted factor is 1


class DeratePlotError(ValueError):
    pass


def _arc_rows(derates):
    """The delay derates by arc, in the order the arcs come, each arc's by kind."""
    rows = {}
    for derate in derates:
        arc = derate.arc
        if arc.kind not in DELAY_KINDS:
            continue
        key = (arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.when)
        kinds = rows.setdefault(key, {})
        if arc.kind in kinds:
            raise DeratePlotError(f"{arc.label()} is given twice")
        kinds[arc.kind] = derate
    return list(rows.values())


def _counted(derate):
    return derate.fresh * PS_PER_NS >= SUMMARY_FLOOR_PS


def _span(rows):
    """Half-width of the colour scale around 1, from the counted points alone. A left-out point has a
    fresh value near zero and a factor that can be far off or negative, which would wash out the scale."""
    spans = [np.max(np.abs(derate.factors[_counted(derate)] - 1.0))
             for kinds in rows for derate in kinds.values() if np.any(_counted(derate))]
    return max(max(spans, default=0.0), SMALLEST_SPAN)


def _draw_panel(axis, derate, colours, norm, span):
    from matplotlib.patches import Rectangle

    counted = _counted(derate)
    factors = derate.factors
    axis.imshow(np.ma.masked_where(~counted, factors), cmap=colours, norm=norm, origin="lower", aspect="auto")

    # left-out points
    for i, j in zip(*np.nonzero(~counted)):
        axis.add_patch(Rectangle((j - 0.5, i - 0.5), 1, 1, fill=False, hatch="///", edgecolor="0.6", linewidth=0))

    # factors
    for i in range(factors.shape[0]):
        for j in range(factors.shape[1]):
            dark = counted[i, j] and abs(factors[i, j] - 1.0) > 0.6 * span
            axis.text(j, i, f"{factors[i, j]:.3f}", ha="center", va="center", fontsize="x-small",
                      color="white" if dark else ("black" if counted[i, j] else "0.35"))

    axis.set_xticks(range(len(derate.index_2)), [f"{value:g}" for value in derate.index_2], fontsize="x-small",
                    rotation=90)
    axis.set_yticks(range(len(derate.index_1)), [f"{value:g}" for value in derate.index_1], fontsize="x-small")
    axis.set_xlabel("load, pF", fontsize="small")
    axis.set_ylabel("input transition, ns", fontsize="small")
    axis.set_title(derate.arc.label(), fontsize="small")


def render_figure(derates, run):
    try:
        from matplotlib import colormaps
        from matplotlib.colors import Normalize
        from matplotlib.figure import Figure
        from matplotlib.patches import Patch
    except ModuleNotFoundError:
        raise RuntimeError(MATPLOTLIB_MISSING) from None

    run = (run or "").strip()
    if not run:
        raise DeratePlotError("the run name is empty; give one such as the commit and date of the CI run")
    rows = _arc_rows(derates)
    if not rows:
        raise DeratePlotError("no cell_rise or cell_fall derate to draw")

    span = _span(rows)
    norm = Normalize(vmin=1.0 - span, vmax=1.0 + span)
    colours = colormaps["RdBu_r"].with_extremes(bad=LEFT_OUT_GREY)

    figure = Figure(figsize=(11, 1.4 + 3.2 * len(rows)), layout="constrained")
    figure.suptitle(f"{run}\naged over fresh of every cell_rise and cell_fall table")
    axes = figure.subplots(len(rows), len(DELAY_KINDS), squeeze=False)
    image = None
    for panels, kinds in zip(axes, rows):
        for axis, kind in zip(panels, DELAY_KINDS):
            derate = kinds.get(kind)
            if derate is None:
                axis.set_axis_off()
                axis.text(0.5, 0.5, f"no {kind} table", ha="center", va="center", transform=axis.transAxes)
                continue
            _draw_panel(axis, derate, colours, norm, span)
            image = axis.images[0]

    figure.colorbar(image, ax=axes, label="aged / fresh", shrink=0.9)
    left_out = Patch(facecolor=LEFT_OUT_GREY, edgecolor="0.6", hatch="///",
                     label=f"fresh under {SUMMARY_FLOOR_PS:g} ps, left out of the summaries")
    figure.legend(handles=[left_out], loc="outside lower center", fontsize="small", frameon=False)
    return figure


def render_png(derates, run, path):
    buffer = io.BytesIO()
    render_figure(derates, run).savefig(buffer, format="png", dpi=110)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(path, [buffer.getvalue()], binary=True)
