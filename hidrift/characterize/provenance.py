import re
import subprocess
from pathlib import Path

from hidrift.characterize.cells import kit_view
from hidrift.characterize.corner import kit_liberty, kit_paths
from hidrift.characterize.recorded import RecordError, file_sha256, read_session_record
from hidrift.spice.models import kit_name

VERSION_LINE = re.compile(r"^\*\* (ngspice-\S+) : Circuit level simulation program\s*$", re.MULTILINE)
ROLES = ("liberty", "netlist", "models")
SHA256 = re.compile(r"^[0-9a-f]{64}$")


class ProvenanceError(RuntimeError):
    pass


def ngspice_version():
    """The version that `ngspice -v` names, e.g. ngspice-45."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ProvenanceError("ngspice is not on the path") from None
    found = VERSION_LINE.findall(done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise ProvenanceError(f"`ngspice -v` (exit {done.returncode}) printed no one version line: "
                              f"{done.stdout.strip()[:200]!r}")
    return found[0]


def kit_files(corner_name, cells):
    """(role, path) of each kit file that a session's numbers come from: the Liberty file whose header the
    library keeps, the netlist views of the cells, and the model entry file."""
    files = [("liberty", kit_liberty(corner_name))]
    files += [("netlist", kit_view(view)) for view in sorted({cell.netlist for cell in cells})]
    files.append(("models", kit_paths()["models"]))
    return files


def provenance(corner_name, cells):
    """What session.json keeps of where the numbers came from: the simulator's version and each kit file
    by its name under $PDK_ROOT and its sha256."""
    return {"ngspice": ngspice_version(),
            "kit": [{"role": role, "path": kit_name(path), "sha256": file_sha256(path)}
                    for role, path in kit_files(corner_name, cells)]}


def provenance_text(record, source="provenance"):
    """The record as the first line of a library gives it."""
    check_record(record, source)
    files = "; ".join(f"{entry['role']} {entry['path']} sha256 {entry['sha256']}" for entry in record["kit"])
    return f"Simulated with {record['ngspice']} on kit files: {files}."


def check_record(record, source):
    if not isinstance(record, dict) or not isinstance(record.get("ngspice"), str) or not record["ngspice"]:
        raise ProvenanceError(f"{source}: no ngspice version recorded")
    entries = record.get("kit")
    if not isinstance(entries, list) or not entries:
        raise ProvenanceError(f"{source}: no kit files recorded")
    for entry in entries:
        if (not isinstance(entry, dict) or entry.get("role") not in ROLES or not isinstance(entry.get("path"), str)
                or not entry["path"] or not SHA256.match(str(entry.get("sha256")))):
            raise ProvenanceError(f"{source}: a kit file's record is garbled: {entry!r}")
    missing = [role for role in ROLES if role not in {entry["role"] for entry in entries}]
    if missing:
        raise ProvenanceError(f"{source}: no {', '.join(missing)} file recorded")


def recorded_provenance(session_path):
    """The provenance that a session.json records, refused where missing or garbled."""
    try:
        facts = read_session_record(session_path, "the ngspice version and the kit files of its numbers")
    except RecordError as error:
        raise ProvenanceError(str(error)) from None
    record = facts.get("provenance") if isinstance(facts, dict) else None
    if record is None:
        raise ProvenanceError(f"{session_path}: the session records no provenance")
    check_record(record, str(session_path))
    return record
