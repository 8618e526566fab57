import hashlib
import json
from pathlib import Path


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


def recorded_netlists(session_path, names):
    """{cell: path} of the named cells' netlists as the session recorded them, each found unchanged."""
    from hidrift.characterize import flow

    session_path = Path(session_path)
    names = list(dict.fromkeys(names))
    asked = ", ".join(names) or "no cell"
    try:
        session = json.loads(session_path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{session_path}: the session file is missing, so the netlists of {asked} "
                          "are not known") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RecordError(f"{session_path}: the session file is not JSON ({error}), so the netlists of {asked} "
                          "are not known") from None
    record = session.get("netlists") if isinstance(session, dict) else None
    if not isinstance(record, dict):
        raise RecordError(f"{session_path}: the session records no netlists, so the netlists of {asked} "
                          "are not known")

    unrecorded = [name for name in names if name not in record]
    if unrecorded:
        raise RecordError(f"{session_path}: {', '.join(unrecorded)} not recorded; the session simulated "
                          f"{', '.join(record) or 'no cell'}")
    return {name: _recorded_path(session_path, name, record[name], flow.ROOT) for name in names}
