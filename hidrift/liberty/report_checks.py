import difflib
import json
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "report_checks.tcl"
SDC = ROOT / "sta" / "small.sdc"

KIT_PREFIX = "sky130_fd_sc_hd__"
ENDPOINTS_REQUIRED = 4  # distinct endpoints for each of max and min
LATCH_PATHS_REQUIRED = 1  # for each of max and min
DIFF_LINES = 60
LATCH_WARNING = r"Latch inferred for signal `\\small\.\\low_q'"  # the latch small.v asks for

PATH_TYPES = ("max", "min")
_HEADER = ("Startpoint", "Endpoint", "Path Group", "Path Type")
_POINT = re.compile(r"(\S+) \((.+)\)")
_SLACK = re.compile(r"\s+-?\d+(?:\.\d+)? +slack \((?:MET|VIOLATED)\)")
_RULE = re.compile(r"-+")
BORROW_TITLE = "Time Borrowing Information"
BORROW_ROW = re.compile(r"(?:\S+ )?[a-z][a-z ]*[a-z]\s+-?\d+(?:\.\d+)?")  # a clock's name may lead


class ReportChecksError(RuntimeError):
    pass


@dataclass(frozen=True)
class TimingPath:
    startpoint: str
    endpoint: str
    path_group: str
    path_type: str
    through_latch: bool


@dataclass
class Counts:
    paths: int
    endpoints: int
    latch_paths: int


@dataclass
class Summary:
    counts: dict  # path type to Counts
    cells: dict = field(default_factory=dict)  # mapped cell type to count
    seconds: dict = field(default_factory=dict)  # tool run to wall seconds
    files: dict = field(default_factory=dict)

    def lines(self):
        found = []
        if self.cells:
            cells = ", ".join(f"{name} {count}" for name, count in sorted(self.cells.items()))
            found.append(f"mapped cells ({sum(self.cells.values())}): {cells}")
        for path_type in PATH_TYPES:
            counts = self.counts[path_type]
            found.append(f"{path_type} paths {counts.paths}, endpoints {counts.endpoints}, "
                         f"through a latch {counts.latch_paths}")
        for run, seconds in self.seconds.items():
            found.append(f"{run}: {seconds:.2f} s")
        return found


# REPORT TEXT

def _point(line, key, source, number):
    match = _POINT.fullmatch(line[len(key) + 2:]) if line.startswith(f"{key}: ") else None
    if not match:
        raise ReportChecksError(f"{source} line {number}: expected '{key}: name (kind)', found {line!r}")
    return match.group(1), match.group(2)


def read_report(text, source="report"):
    """The paths of a report_checks text in OpenSTA's full format; any line out of place is an error."""
    lines = text.splitlines()
    paths = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if not line.strip():
            index += 1
            continue
        if not line.startswith("Startpoint: "):
            raise ReportChecksError(f"{source} line {index + 1}: unexpected line {line!r} between paths")
        if index + 4 > len(lines):
            raise ReportChecksError(f"{source} line {index + 1}: the report ends inside a path header")

        # path header
        start, start_kind = _point(lines[index], "Startpoint", source, index + 1)
        end, end_kind = _point(lines[index + 1], "Endpoint", source, index + 2)
        for offset, key in ((2, "Path Group"), (3, "Path Type")):
            if not lines[index + offset].startswith(f"{key}: "):
                raise ReportChecksError(
                    f"{source} line {index + offset + 1}: expected '{key}:', found {lines[index + offset]!r}")
        group = lines[index + 2][len("Path Group: "):].strip()
        path_type = lines[index + 3][len("Path Type: "):].strip()
        if path_type not in PATH_TYPES:
            raise ReportChecksError(f"{source} line {index + 4}: path type {path_type!r} is neither max nor min")
        index += 4

        # table up to the slack line
        while True:
            if index >= len(lines):
                raise ReportChecksError(f"{source}: the path from {start} to {end} has no slack line")
            line = lines[index]
            index += 1
            if _SLACK.fullmatch(line):
                break
            if line.startswith(_HEADER):
                raise ReportChecksError(
                    f"{source} line {index}: the path from {start} to {end} ends before its slack line")
            if line.strip() and not (line[0].isspace() or _RULE.fullmatch(line)):
                raise ReportChecksError(f"{source} line {index}: unexpected line {line!r} in a path")

        # time borrowing of a latch path
        while index < len(lines) and not lines[index].strip():
            index += 1
        if index < len(lines) and lines[index] == BORROW_TITLE:
            index += 1
            while index < len(lines) and lines[index].strip():
                line = lines[index]
                if not (_RULE.fullmatch(line) or BORROW_ROW.fullmatch(line)):
                    raise ReportChecksError(f"{source} line {index + 1}: unexpected line {line!r} in time borrowing")
                index += 1

        latch = "level-sensitive latch" in start_kind or "level-sensitive latch" in end_kind
        paths.append(TimingPath(start, end, group, path_type, latch))
    return paths


def count_paths(paths, source="report", endpoints_required=ENDPOINTS_REQUIRED,
                latch_paths_required=LATCH_PATHS_REQUIRED):
    counts = {}
    for path_type in PATH_TYPES:
        chosen = [path for path in paths if path.path_type == path_type]
        if not chosen:
            raise ReportChecksError(f"{source}: no {path_type} path")
        counts[path_type] = Counts(len(chosen), len({path.endpoint for path in chosen}),
                                   sum(1 for path in chosen if path.through_latch))
    for path_type, found in counts.items():
        if found.endpoints < endpoints_required:
            raise ReportChecksError(f"{source}: {found.endpoints} {path_type} endpoints, "
                                    f"fewer than the {endpoints_required} required")
        if found.latch_paths < latch_paths_required:
            raise ReportChecksError(f"{source}: {found.latch_paths} {path_type} paths through a latch, "
                                    f"fewer than the {latch_paths_required} required")
    return counts


def compare_reports(original_text, roundtrip_text, original_name="original", roundtrip_name="roundtrip"):
    """Counts of the original report, once both reports are whole and their texts are equal."""
    counts = count_paths(read_report(original_text, original_name), original_name)
    count_paths(read_report(roundtrip_text, roundtrip_name), roundtrip_name)
    if original_text != roundtrip_text:
        diff = list(difflib.unified_diff(original_text.splitlines(), roundtrip_text.splitlines(),
                                         original_name, roundtrip_name, lineterm=""))
        changed = sum(1 for line in diff[2:] if line[:1] in "+-")
        shown = "\n".join(diff[:DIFF_LINES])
        more = f"\n... {len(diff) - DIFF_LINES} more diff lines" if len(diff) > DIFF_LINES else ""
        raise ReportChecksError(f"report_checks differ in {changed} lines; the diff starts:\n{shown}{more}")
    return counts


def read_report_file(path):
    path = Path(path)
    if not path.is_file():
        raise ReportChecksError(f"{path}: the report is missing")
    text = path.read_text()
    if not text.strip():
        raise ReportChecksError(f"{path}: the report is empty")
    return text


# TOOL RUNS

def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise ReportChecksError(f"{name} is not on the path")
    return found


def _end_group(process):
    # The tool leads a session of its own, so its children (yosys-abc) end with it.
    os.killpg(process.pid, signal.SIGKILL)
    process.wait()


def _run(command, environment, log_path, what):
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            process.wait()
        except BaseException:
            _end_group(process)
            raise
    wall = time.monotonic() - start
    output = Path(log_path).read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise ReportChecksError(f"{what} exited with {process.returncode}; {log_path} ends:\n{tail}")
    return wall, output


def mapped_cells(stat_path, module="small"):
    """Cell counts of the mapped module from Yosys's stat -json; every cell must be a kit cell."""
    try:
        stat = json.loads(Path(stat_path).read_text())
        cells = stat["modules"][f"\\{module}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportChecksError(f"{stat_path}: no cell counts of {module} ({error!r})") from None
    if not isinstance(cells, dict) or not cells:
        raise ReportChecksError(f"{stat_path}: {module} holds no cells")
    foreign = sorted(name for name in cells if not name.startswith(KIT_PREFIX))
    if foreign:
        raise ReportChecksError(f"{stat_path}: {module} holds cells that are not kit cells: {', '.join(foreign)}")
    return dict(cells)


def synthesize(liberty, out_dir):
    yosys = _tool("yosys")
    netlist = out_dir / "small.mapped.v"
    stat = out_dir / "small.stat.json"
    log = out_dir / "yosys.log"
    output = out_dir / "yosys.out"
    for stale in (netlist, stat, log, output):
        stale.unlink(missing_ok=True)

    # abc can hang without TERM or with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", LIBERTY=str(liberty), NETLIST=str(netlist), STAT=str(stat))
    environment.setdefault("TERM", "dumb")
    command = [yosys, "-Q", "-T", "-q", "-l", str(log), "-w", LATCH_WARNING, "-e", ".*", "-c", str(MAP_SCRIPT)]
    seconds, _ = _run(command, environment, output, f"yosys on {liberty}")

    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise ReportChecksError(f"{netlist}: yosys wrote no netlist")
    return netlist, mapped_cells(stat), seconds


def time_design(liberty, netlist, report, log):
    sta = _tool("sta")
    report.unlink(missing_ok=True)
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(netlist), SDC=str(SDC), REPORT=str(report))
    command = [sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)]
    seconds, output = _run(command, environment, log, f"sta on {liberty}")

    # A warning (a black box, an unconstrained endpoint, a Liberty complaint) is a failure too.
    if output.strip():
        shown = "\n".join(output.splitlines()[:20])
        raise ReportChecksError(f"sta on {liberty} printed, where it must print nothing:\n{shown}")
    return read_report_file(report), seconds


def run(original_lib, roundtrip_lib, out_dir):
    """Map small.v on the original library, time it on both libraries and compare the report_checks texts."""
    original_lib, roundtrip_lib = Path(original_lib), Path(roundtrip_lib)
    for liberty in (original_lib, roundtrip_lib):
        if not liberty.is_file():
            raise ReportChecksError(f"{liberty}: the library is missing")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in ("original", "roundtrip"):
        (out_dir / f"{name}.report.txt").unlink(missing_ok=True)
        (out_dir / f"sta.{name}.log").unlink(missing_ok=True)

    netlist, cells, yosys_seconds = synthesize(original_lib, out_dir)
    reports = {}
    seconds = {"yosys": yosys_seconds}
    for name, liberty in (("original", original_lib), ("roundtrip", roundtrip_lib)):
        report = out_dir / f"{name}.report.txt"
        reports[name], seconds[f"sta {name}"] = time_design(liberty, netlist, report, out_dir / f"sta.{name}.log")

    counts = compare_reports(reports["original"], reports["roundtrip"],
                             str(out_dir / "original.report.txt"), str(out_dir / "roundtrip.report.txt"))
    files = {"netlist": netlist, "original": out_dir / "original.report.txt",
             "roundtrip": out_dir / "roundtrip.report.txt"}
    return Summary(counts, cells, seconds, files)
