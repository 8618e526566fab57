import math

import pytest

from hidrift.spice.aged import AgedNetlistError, aged_netlist, read_subcircuit, shifted_lines
from hidrift.spice.netlist import NetlistError, spice_number

CELL = """\
* a two-stage buffer
.subckt buffer A VGND VNB VPB VPWR X
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
X3 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_devices_are_read_with_their_nets_and_size():
    circuit = read_subcircuit(CELL, "buffer")
    assert circuit.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "X")
    assert [device.name for device in circuit.pmos()] == ["X0", "X2"]
    assert circuit.devices["X0"].nets == ("mid", "A", "VPWR", "VPB")
    assert circuit.devices["X0"].width == pytest.approx(1.0)
    assert circuit.devices["X2"].width == pytest.approx(4.0)
    assert circuit.devices["X2"].length == pytest.approx(0.15)


def test_a_shift_goes_in_series_with_the_gate_and_nothing_else_moves():
    text = aged_netlist(CELL, "buffer", {"X2": 0.0283}, "buffer aged for a test")
    lines = text.splitlines()
    assert lines[0] == "* buffer aged for a test"
    assert lines[1] == ".subckt buffer A VGND VNB VPB VPWR X"
    assert "Vnbti_X2 X2_nbti_gate mid 0.0283" in lines
    assert "X2 X X2_nbti_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4" in lines
    fresh = CELL.splitlines()[1:]
    assert [line for line in lines[1:] if not line.startswith(("Vnbti_X2", "X2 "))] == \
        [line for line in fresh if not line.startswith("X2 ")]


def test_a_zero_shift_leaves_the_device_as_it_stands():
    text = aged_netlist(CELL, "buffer", {"X0": 0.0, "X2": 0.0}, "no shift")
    assert text.splitlines()[1:] == CELL.splitlines()[1:]


def test_the_source_raises_the_inner_gate_by_the_shift():
    device = read_subcircuit(CELL, "buffer").devices["X0"]
    source, shifted = shifted_lines(device, 0.004, ("d", "g", "s", "b"))
    name, positive, negative, value = source.split()
    assert (positive, negative, float(value)) == ("X0_nbti_gate", "g", 0.004)
    assert shifted.split()[1:5] == ["d", "X0_nbti_gate", "s", "b"]


@pytest.mark.parametrize("shifts, message", [
    ({"X9": 0.01}, "holds no device X9"),
    ({"X1": 0.01}, "X1 is a sky130_fd_pr__nfet_01v8, and only a PMOS is shifted"),
    ({"X0": -1e-9}, "X0: shift -1e-09 V is not a finite number of at least 0"),
    ({"X0": math.nan}, "X0: shift nan V"),
    ({"X0": True}, "X0: shift True V"),
])
def test_a_shift_that_cannot_be_written_is_refused(shifts, message):
    with pytest.raises(AgedNetlistError, match=message):
        aged_netlist(CELL, "buffer", shifts, "refused")


def test_a_shift_whose_names_are_taken_is_refused():
    taken = CELL.replace("X3 X mid", "X3 X0_nbti_gate mid")
    with pytest.raises(AgedNetlistError, match="the shift of X0 would reuse a name"):
        aged_netlist(taken, "buffer", {"X0": 0.01}, "refused")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" l=150000u\nX1", "\n+ l=150000u\nX1"), "continuation line"),
    (lambda text: text.replace("X3 X mid", "R3 X mid"), "is not a MOS device of the kit"),
    (lambda text: text.replace("w=420000u l=150000u", "w=420000u"), "X1 has no w or no l"),
    (lambda text: text.replace("w=0.42", "w=0.4x2"), "X3 w: '0.4x2' is not a SPICE number"),
    (lambda text: text.replace("X3 X mid", "X2 X mid"), "device X2 is given twice"),
])
def test_a_netlist_the_writer_cannot_edit_is_refused(edit, message):
    with pytest.raises(NetlistError, match=message):
        read_subcircuit(edit(CELL), "buffer")


def test_spice_numbers_take_their_suffix():
    assert spice_number("150000u") == pytest.approx(0.15)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("4.23n") == pytest.approx(4.23e-9)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError, match="is not a SPICE number"):
        spice_number("1.2.3")
