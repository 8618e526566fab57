import hashlib
import json
from pathlib import Path

from hidrift.spice.models import read_header


class RecordError(RuntimeError):
    pass


def file_sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def netlist_record(netlists):
    """{cell: {"path", "sha256"}} of each netlist a session simulates; the path is from the repository's
    root where the file lies inside it, else absolute."""
    # flow imports this module, so flow is imported here, at call time, and not at the top
    from hidrift.characterize import flow

    record = {}
    for name, path in netlists.items():
        path = Path(path).resolve()
        try:
            digest = file_sha256(path)
        except OSError as error:
            raise RecordError(f"{name}: the netlist {path} cannot be read ({error.strerror})") from None
        written = flow.shown(path) if path.is_relative_to(flow.ROOT) else str(path)
        record[name] = {"path": written, "sha256": digest}
    return record


def _recorded_path(session_path, name, entry, root):
    if (not isinstance(entry, dict) or not isinstance(entry.get("path"), str) or not entry["path"]
            or not isinstance(entry.get("sha256"), str)):
        raise RecordError(f"{session_path}: the record of {name} is garbled: {entry!r}")
    path = Path(entry["path"])
    if not path.is_absolute():
        path = root / path
    if not path.is_file():
        raise RecordError(f"{session_path}: {name}: the recorded netlist {path} is missing")
    digest = file_sha256(path)
    if digest != entry["sha256"]:
        raise RecordError(f"{session_path}: {name}: the netlist {path} changed since the session ran "
                          f"(sha256 {digest}, recorded {entry['sha256']})")
    return path


def read_session_record(session_path, asked):
    try:
        return json.loads(Path(session_path).read_text())
    except FileNotFoundError:
        raise RecordError(f"{session_path}: the session file is missing, so {asked} are not known") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RecordError(f"{session_path}: the session file is not JSON ({error}), so {asked} "
                          "are not known") from None


def recorded_netlists(session_path, names):
    """{cell: path} of the named cells' netlists as the session recorded them, each found unchanged."""
    from hidrift.characterize import flow

    session_path = Path(session_path)
    names = list(dict.fromkeys(names))
    asked = ", ".join(names) or "no cell"
    session = read_session_record(session_path, f"the netlists of {asked}")
    record = session.get("netlists") if isinstance(session, dict) else None
    if not isinstance(record, dict):
        raise RecordError(f"{session_path}: the session records no netlists, so the netlists of {asked} "
                          "are not known")

    unrecorded = [name for name in names if name not in record]
    if unrecorded:
        raise RecordError(f"{session_path}: {', '.join(unrecorded)} not recorded; the session simulated "
                          f"{', '.join(record) or 'no cell'}")
    return {name: _recorded_path(session_path, name, record[name], flow.ROOT) for name in names}


def recorded_models(session_path, models):
    """The header of the flat model copy, written first where there is none; a copy made from other kit files
    than the session read is refused, so that a bench and the session it checks simulate the same models."""
    session = read_session_record(session_path, "the models it read")
    record = session.get("models") if isinstance(session, dict) else None
    if (not isinstance(record, dict) or not isinstance(record.get("entry"), str)
            or not isinstance(record.get("section"), str) or not isinstance(record.get("files"), dict)
            or not record["files"]):
        raise RecordError(f"{session_path}: the session records no model files, so the flat copy {models.flat} "
                          "cannot be matched to them")
    models.include(models.section)
    header = read_header(models.flat)
    if (record["entry"], record["section"].lower()) != (header.entry, header.section.lower()):
        raise RecordError(f"{session_path}: the session read section {record['section']} of {record['entry']}, "
                          f"the flat copy {models.flat} holds section {header.section} of {header.entry}")
    for name in [*record["files"], *(name for name in header.files if name not in record["files"])]:
        read, copied = record["files"].get(name), header.files.get(name)
        if read != copied:
            raise RecordError(f"{session_path}: the session read {name} as sha256 {read or 'no file'}, the flat "
                              f"copy {models.flat} was made from sha256 {copied or 'no file'}")
    return header
