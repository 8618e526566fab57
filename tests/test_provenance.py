import json
import subprocess
from types import SimpleNamespace

import pytest

from hidrift.characterize import provenance as provenance_module
from hidrift.characterize.cells import KIT_VIEWS
from hidrift.characterize.provenance import (ProvenanceError, ngspice_version, provenance, provenance_text,
                                             recorded_provenance)
from hidrift.characterize.recorded import file_sha256

CORNER = "tt_025C_1v80"
LIBERTY = f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{CORNER}.lib"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
BANNER = ("******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n"
          "******\n")


def small_kit(root):
    """A kit tree of one-line files at the places that a session reads."""
    for name, text in ((LIBERTY, "library (kit) { }\n"), (KIT_VIEWS["spice"], "* spice\n"),
                       (KIT_VIEWS["cdl"], "* cdl\n"), (MODELS, "* models\n")):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def cells(*views):
    return [SimpleNamespace(netlist=view) for view in views]


@pytest.fixture
def kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(small_kit(tmp_path / "kit")))
    monkeypatch.setattr(provenance_module, "ngspice_version", lambda: "ngspice-45")
    return tmp_path / "kit"


def test_the_record_names_each_kit_file_under_pdk_root_with_its_sha256(kit):
    record = provenance(CORNER, cells("spice", "cdl", "spice"))
    assert record["ngspice"] == "ngspice-45"
    assert [(entry["role"], entry["path"]) for entry in record["kit"]] == [
        ("liberty", f"$PDK_ROOT/{LIBERTY}"), ("netlist", f"$PDK_ROOT/{KIT_VIEWS['cdl']}"),
        ("netlist", f"$PDK_ROOT/{KIT_VIEWS['spice']}"), ("models", f"$PDK_ROOT/{MODELS}")]
    assert record["kit"][0]["sha256"] == file_sha256(kit / LIBERTY)
    text = provenance_text(record)
    assert text.startswith("Simulated with ngspice-45 on kit files: liberty $PDK_ROOT/")
    assert f"models $PDK_ROOT/{MODELS} sha256 {file_sha256(kit / MODELS)}." in text


def test_a_cell_of_one_view_records_only_that_netlist(kit):
    roles = [(entry["role"], entry["path"]) for entry in provenance(CORNER, cells("spice"))["kit"]]
    assert ("netlist", f"$PDK_ROOT/{KIT_VIEWS['cdl']}") not in roles


@pytest.mark.parametrize("name", [LIBERTY, KIT_VIEWS["spice"], MODELS])
def test_another_kit_shows_in_the_first_line(kit, name):
    before = provenance_text(provenance(CORNER, cells("spice")))
    (kit / name).write_text((kit / name).read_text() + "* edited\n")
    after = provenance_text(provenance(CORNER, cells("spice")))
    assert before != after
    assert f"{name} sha256 {file_sha256(kit / name)}" in after


def test_a_missing_kit_file_fails(kit):
    (kit / LIBERTY).unlink()
    with pytest.raises(Exception, match="no Liberty file for corner"):
        provenance(CORNER, cells("spice"))


# NGSPICE VERSION

def printed(monkeypatch, text, code=0):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: SimpleNamespace(stdout=text, returncode=code))


def test_the_version_is_read_from_the_banner(monkeypatch):
    printed(monkeypatch, BANNER)
    assert ngspice_version() == "ngspice-45"


@pytest.mark.parametrize("text, code", [("", 0), ("ngspice 45\n", 0), (BANNER + BANNER, 0), (BANNER, 1)])
def test_no_one_version_line_fails(monkeypatch, text, code):
    printed(monkeypatch, text, code)
    with pytest.raises(ProvenanceError, match="printed no one version line"):
        ngspice_version()


def test_a_missing_ngspice_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ProvenanceError, match="^ngspice is not on the path$"):
        ngspice_version()


@pytest.mark.kit
def test_the_machines_ngspice_gives_its_version():
    assert ngspice_version().startswith("ngspice-")


# RECORDS

def record():
    return {"ngspice": "ngspice-45", "kit": [{"role": role, "path": f"$PDK_ROOT/{role}", "sha256": "a" * 64}
                                             for role in ("liberty", "netlist", "models")]}


@pytest.mark.parametrize("spoil, message", [
    (lambda r: r.pop("ngspice"), "no ngspice version recorded"),
    (lambda r: r.update(kit=[]), "no kit files recorded"),
    (lambda r: r["kit"][1].update(sha256="a" * 63), "a kit file's record is garbled"),
    (lambda r: r["kit"][0].update(role="lef"), "a kit file's record is garbled"),
    (lambda r: r["kit"].pop(2), "no models file recorded"),
])
def test_a_garbled_record_fails(spoil, message):
    garbled = record()
    spoil(garbled)
    with pytest.raises(ProvenanceError, match=message):
        provenance_text(garbled)


def test_the_recorded_provenance_is_read_back(tmp_path):
    (tmp_path / "session.json").write_text(json.dumps({"provenance": record()}))
    assert recorded_provenance(tmp_path / "session.json") == record()


@pytest.mark.parametrize("text, message", [(None, "the session file is missing"), ("{", "is not JSON"),
                                           ("{}", "the session records no provenance")])
def test_a_session_without_provenance_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "session.json").write_text(text)
    with pytest.raises(ProvenanceError, match=message):
        recorded_provenance(tmp_path / "session.json")


# SESSION

@pytest.mark.kit
def test_a_session_records_its_provenance_and_its_libraries_give_it_in_their_first_line(tmp_path):
    from hidrift.characterize.corner import kit_liberty
    from hidrift.characterize.flow import characterize
    from hidrift.characterize.grid import write_grids
    from hidrift.characterize.header import read_kit_constraints

    name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
    _, kit_grids, _ = read_kit_constraints(kit_liberty(CORNER), [name])
    (slews, loads), = kit_grids[name].values()
    write_grids(tmp_path / "grids.toml", [dict(corner=CORNER, cell=name, related_pin="A", pin="Y", index_1=slews,
                                               index_2=loads, rounds=[], command="test")])
    library, _ = characterize(CORNER, [name], tmp_path / "grids.toml", tmp_path / "lib", tmp_path / "runs",
                              log=lambda text: None, command="test")

    record = recorded_provenance(tmp_path / "lib" / CORNER / "session.json")
    assert record["ngspice"] == ngspice_version()
    assert [(entry["role"], entry["path"]) for entry in record["kit"]] == [
        ("liberty", f"$PDK_ROOT/{LIBERTY}"), ("netlist", f"$PDK_ROOT/{KIT_VIEWS['spice']}"),
        ("models", f"$PDK_ROOT/{MODELS}")]
    first = library.read_text().splitlines()[0]
    assert first.endswith(f" {provenance_text(record)} */")
    assert (tmp_path / "lib" / CORNER / "cells" / f"{name}.lib").read_text().splitlines()[0] == first
