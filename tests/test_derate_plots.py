import sys

import numpy as np
import pytest

from hidrift.aging.derates import ArcTable, Derate
from hidrift.report.derate_plots import DeratePlotError, render_figure, render_png
from hidrift.report.histograms import MATPLOTLIB_MISSING

SLEWS = np.array([0.01, 0.5, 1.5])
LOADS = np.array([0.001, 0.05])
FRESH = np.array([[0.0199, 0.06], [0.04, 0.09], [0.11, 0.16]])   # one point under 20 ps
AGED = FRESH * np.array([[1.2, 1.01], [1.03, 1.02], [1.08, 1.05]])


def _derate(related_pin, kind, when=""):
    arc = ArcTable("nand2", "Y", related_pin, "combinational", when, kind)
    return Derate(arc, SLEWS, LOADS, FRESH, AGED)


def _two_arcs():
    """Two arcs with every table kind, the slew tables to be left out of the figure."""
    return [_derate(pin, kind, when) for pin, when in (("A", ""), ("B", "A")) for kind in
            ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]


def test_one_panel_per_arc_and_delay_kind_with_a_shared_scale():
    figure = render_figure(_two_arcs(), "CI run of the test")
    panels = [axis for axis in figure.axes if axis.get_title()]
    assert [axis.get_title() for axis in panels] == [
        "nand2 A->Y combinational cell_rise", "nand2 A->Y combinational cell_fall",
        "nand2 B->Y combinational when A cell_rise", "nand2 B->Y combinational when A cell_fall"]
    assert len(figure.axes) == len(panels) + 1                        # and the colour bar
    assert figure.get_suptitle().startswith("CI run of the test")

    # the scale is centred on 1 and spans the counted points only, not the 1.2 left out
    norm = panels[0].images[0].norm
    assert (norm.vmin, norm.vmax) == pytest.approx((0.92, 1.08))
    assert all(axis.images[0].norm is norm for axis in panels)
    assert panels[0].images[0].get_array().mask.tolist() == [[True, False], [False, False], [False, False]]
    assert [text.get_text() for text in panels[0].texts] == ["1.200", "1.010", "1.030", "1.020", "1.080", "1.050"]


def test_png_is_written(tmp_path):
    path = render_png(_two_arcs(), "CI run of the test", tmp_path / "aging" / "derates.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert [item.name for item in tmp_path.rglob("*")] == ["aging", "derates.png"]


def test_missing_matplotlib_fails_naming_the_extra_and_writes_nothing(tmp_path, monkeypatch):
    for module in ("matplotlib", "matplotlib.figure", "matplotlib.colors"):
        monkeypatch.setitem(sys.modules, module, None)
    with pytest.raises(RuntimeError) as caught:
        render_png(_two_arcs(), "CI run of the test", tmp_path / "derates.png")
    assert str(caught.value) == MATPLOTLIB_MISSING
    assert "pip install -e '.[plots]'" in str(caught.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("derates, run, message", [
    ([], "CI run", "no cell_rise or cell_fall derate"),
    ([_derate("A", "rise_transition")], "CI run", "no cell_rise or cell_fall derate"),
    ([_derate("A", "cell_rise")] * 2, "CI run", "nand2 A->Y combinational cell_rise is given twice"),
    ([_derate("A", "cell_rise")], " ", "the run name is empty"),
])
def test_nothing_to_draw_fails(derates, run, message):
    with pytest.raises(DeratePlotError, match=message):
        render_figure(derates, run)
