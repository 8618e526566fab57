import hashlib
import json
import shutil

import pytest

from hidrift.characterize.recorded import RecordError, netlist_record, recorded_netlists
from tests.conftest import ROOT, change_one_byte

CASES = ROOT / "tests" / "cases" / "recorded"
INVERTER = CASES / "inverter.sp"
CELL = "test_inv"


def session_of(folder, record, name="session.json"):
    session = folder / name
    session.write_text(json.dumps({"corner": "tt_025C_1v80", "netlists": record}))
    return session


@pytest.fixture
def copied(tmp_path):
    netlist = tmp_path / "inverter.sp"
    shutil.copyfile(INVERTER, netlist)
    return netlist, session_of(tmp_path, netlist_record({CELL: netlist}))


# RECORD

def test_record_round_trip_inside_and_outside_the_repository(tmp_path, copied):
    netlist, session = copied
    digest = hashlib.sha256(INVERTER.read_bytes()).hexdigest()
    record = netlist_record({CELL: INVERTER, "outside": netlist})
    assert record == {CELL: {"path": "tests/cases/recorded/inverter.sp", "sha256": digest},
                      "outside": {"path": str(netlist.resolve()), "sha256": digest}}

    assert recorded_netlists(session, [CELL]) == {CELL: netlist.resolve()}
    both = session_of(tmp_path, record, "both.json")
    assert recorded_netlists(both, ["outside", CELL]) == {"outside": netlist.resolve(), CELL: INVERTER}


def test_recording_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RecordError, match=f"{CELL}: the netlist .*absent.sp cannot be read"):
        netlist_record({CELL: tmp_path / "absent.sp"})


# REFUSALS

def test_missing_session_file_is_refused(tmp_path):
    with pytest.raises(RecordError, match=f"session.json: the session file is missing, so the netlists of {CELL} "):
        recorded_netlists(tmp_path / "session.json", [CELL])


def test_garbled_session_file_is_refused():
    with pytest.raises(RecordError, match=f"garbled.json: the session file is not JSON .*the netlists of {CELL} "):
        recorded_netlists(CASES / "garbled.json", [CELL])


def test_session_without_netlists_is_refused():
    with pytest.raises(RecordError, match=f"no_netlists.json: the session records no netlists, so the netlists "
                                          f"of {CELL} "):
        recorded_netlists(CASES / "no_netlists.json", [CELL])


def test_unrecorded_cell_is_refused(copied):
    _, session = copied
    with pytest.raises(RecordError, match=f"session.json: other_cell not recorded; the session simulated {CELL}$"):
        recorded_netlists(session, [CELL, "other_cell"])


def test_garbled_record_of_a_cell_is_refused(tmp_path):
    session = session_of(tmp_path, {CELL: {"path": str(INVERTER)}})
    with pytest.raises(RecordError, match=f"session.json: the record of {CELL} is garbled"):
        recorded_netlists(session, [CELL])


def test_missing_netlist_is_refused(copied):
    netlist, session = copied
    netlist.unlink()
    with pytest.raises(RecordError, match=f"session.json: {CELL}: the recorded netlist .*inverter.sp is missing"):
        recorded_netlists(session, [CELL])


def test_netlist_changed_by_one_byte_is_refused(copied):
    netlist, session = copied
    change_one_byte(netlist)
    changed = netlist.read_bytes()
    with pytest.raises(RecordError, match=f"session.json: {CELL}: the netlist .*inverter.sp changed since "
                                          "the session ran"):
        recorded_netlists(session, [CELL])
    assert netlist.read_bytes() == changed
