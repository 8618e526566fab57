import os
import subprocess
from pathlib import Path

import pytest

from hidrift.spice.cdl import convert_cdl
from hidrift.spice.netlist import NetlistError, subckt_text

CASES = Path(__file__).parent / "cases" / "cdl"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"


def converted(name, file="inverter.cdl"):
    return convert_cdl((CASES / file).read_text(), name, file).splitlines()


def test_normal_subcircuit():
    lines = converted("test_inv")
    assert lines == [
        ".subckt test_inv A VGND VNB VPB VPWR Y",
        "XMI1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
        "XMI2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
        ".ends",
    ]


def test_multiplier_is_kept():
    lines = converted("test_buf")
    assert lines[3] == "XMI3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1"
    assert lines[4] == "XMI4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.15 mult=1"


def test_continuation_line_joins_its_device():
    # MI2's sd sits on the continuation line; the schematic's topography, area and perim are dropped
    assert converted("test_inv")[2].endswith("sb=0.265 sd=0.28")
    assert not any("area" in line or "topography" in line for line in converted("test_inv"))


def test_garbled_line_fails_with_its_number():
    with pytest.raises(NetlistError, match=r"garbled.cdl:6: 'l=' of MI2 is not a parameter"):
        converted("test_inv", "garbled.cdl")


@pytest.mark.parametrize("line, message", [
    ("MI1 Y A VGND VNB nfet_9v9 w=1 l=0.15", "device 'nfet_9v9'"),
    ("MI1 Y A VGND VNB nfet_01v8 w=1 l=0.15 colour=red", "parameter colour"),
    ("MI1 Y A VGND VNB nfet_01v8 w=1x l=0.15", "not a number"),
    ("MI1 Y A VGND nfet_01v8 w=1 l=0.15", "four nodes and a model"),
    ("MI1 Y A=1 VGND VNB nfet_01v8 w=1 l=0.15", "node 'A=1'"),
    ("MI1 Y A VGND VNB nfet_01v8 w=1", "has no l"),
    ("MI1 Y A VGND VNB nfet_01v8 w=1 l=0.15 w=2", "given twice"),
    ("RI1 Y A 1k", "only MOS devices"),
])
def test_bad_device_fails_with_line(line, message):
    text = f".SUBCKT t A VGND VNB VPB VPWR Y\n{line}\n.ENDS\n"
    with pytest.raises(NetlistError, match=rf"t.cdl:2: .*{message}"):
        convert_cdl(text, "t", "t.cdl")


@pytest.mark.parametrize("text, message", [
    (".SUBCKT t A Y\nMI1 Y A 0 0 nfet_01v8 w=1 l=0.15\n", "has no .ends"),
    (".SUBCKT u A Y\n.ENDS\n", "no subcircuit t"),
    ("+ w=1\n.SUBCKT t A Y\n.ENDS\n", "t.cdl:1: a continuation line follows no statement"),
    (".SUBCKT t A Y\n.ENDS u\n", "t.cdl:2: .ends u closes"),
    (".SUBCKT t A Y\n.ENDS\n.SUBCKT t A Y\n.ENDS\n", "t.cdl:3: .subckt t is defined twice"),
])
def test_bad_subcircuit_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        convert_cdl(text, "t", "t.cdl")


@pytest.mark.kit
def test_kit_level_shifter_converts():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
    lines = convert_cdl(path.read_text(), SHIFTER, str(path)).splitlines()
    assert lines[0] == f".subckt {SHIFTER} A LOWLVPWR VGND VNB VPB VPWR X"
    assert len(lines) == 12 and lines[-1] == ".ends"
    assert "XMI20 Ab A LOWLVPWR LOWLVPWR sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15" in lines[3]


def shifter_levels(tmp_path, netlist_text):
    from hidrift.characterize.corner import corner_models, parse_corner
    from hidrift.characterize.session import DeckTemplate

    netlist = tmp_path / "shifter.sp"
    netlist.write_text(netlist_text)
    deck = tmp_path / "dc.sp"
    deck.write_text(DeckTemplate((CASES / "shifter_dc.sp").read_text()).substitute(
        models=corner_models(parse_corner("tt_025C_1v80")).include("tt"), netlist=netlist))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    levels = dict(line.split()[1:3] for line in run.stdout.splitlines() if line.startswith("LEVEL "))
    return float(levels["low"]), float(levels["high"])


@pytest.mark.kit
def test_kit_spice_shifter_fails_and_converted_cdl_switches(tmp_path):
    root = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    spice = (root / "spice/sky130_fd_sc_hd.spice").read_text()
    cdl = (root / "cdl/sky130_fd_sc_hd.cdl").read_text()

    # The kit's SPICE netlist leaves its output between the rails (0.43 V and 1.38 V in our runs)
    low, high = shifter_levels(tmp_path, subckt_text(spice, SHIFTER))
    assert low > 0.2 and high < 1.6

    low, high = shifter_levels(tmp_path, convert_cdl(cdl, SHIFTER))
    assert low < 0.036 and high > 1.8 - 0.036
