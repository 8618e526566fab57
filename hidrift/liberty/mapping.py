import json
import os
import re
from pathlib import Path

from hidrift.liberty.parser import LibertyError, parse_file
from hidrift.liberty.report_checks import ReportChecksError, _run, _tool

ROOT = Path(__file__).resolve().parents[2]
MAP_SCRIPT = ROOT / "synth" / "map_lpflow.tcl"
MODULE = "lpflow"

_ERROR = re.compile(r"^(?:ERROR|ABC: Error)\b.*$", re.MULTILINE)
_WARNING = re.compile(r"^Warning: .*$", re.MULTILINE)


class MappingError(RuntimeError):
    pass


# YOSYS OUTPUT

def printed_errors(text):
    return _ERROR.findall(text)


def library_cells(library):
    return {cell.names[0] for cell in parse_file(library).groups("cell") if cell.names}


def mapped_cells(stat_path, cells, module=MODULE):
    """Cell counts of the mapped module from Yosys's stat -json; every cell must be one of cells."""
    try:
        stat = json.loads(Path(stat_path).read_text())
        counts = stat["modules"][f"\\{module}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{stat_path}: no cell counts of {module} ({error!r})") from None
    if not isinstance(counts, dict) or not counts:
        raise MappingError(f"{stat_path}: {module} holds no cells")
    bad = sorted(name for name, count in counts.items() if type(count) is not int or count < 1)
    if bad:
        raise MappingError(f"{stat_path}: {module} has no whole positive count for {', '.join(bad)}")

    generic = sorted(name for name in counts if name.startswith("$"))
    if generic:
        raise MappingError(f"{stat_path}: {module} keeps generic cells: {', '.join(generic)}")
    foreign = sorted(name for name in counts if name not in cells)
    if foreign:
        raise MappingError(f"{stat_path}: {module} holds cells that the library lacks: {', '.join(foreign)}")
    return dict(counts)


# MAPPING RUNS

def check_mapping(library, out_dir):
    """Map lpflow.v onto the library with Yosys; print and return the mapped cell counts."""
    library = Path(library)
    if not library.is_file():
        raise MappingError(f"{library}: the library is missing")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{MODULE}.mapped.v"
    stat = out_dir / f"{MODULE}.stat.json"
    log = out_dir / "yosys.log"
    output = out_dir / "yosys.out"
    for stale in (netlist, stat, log, output):
        stale.unlink(missing_ok=True)

    # abc hangs without TERM or under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", TERM="dumb", LIBERTY=str(library), NETLIST=str(netlist),
                       STAT=str(stat))
    try:
        yosys = _tool("yosys")
        command = [yosys, "-Q", "-T", "-q", "-l", str(log), "-c", str(MAP_SCRIPT)]
        seconds, printed = _run(command, environment, output, f"yosys on {library}")
    except ReportChecksError as error:
        raise MappingError(str(error)) from None

    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = printed_errors(printed) + printed_errors(text)
    if errors:
        shown = "\n".join(dict.fromkeys(errors))
        raise MappingError(f"yosys on {library} exited with 0 but printed errors; {log}:\n{shown}")
    refuse_warnings(printed, library, log)
    if not stat.is_file():
        raise MappingError(f"{stat}: yosys wrote no stat")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise MappingError(f"{netlist}: yosys wrote no netlist")

    cells = library_cells(library)
    counts = mapped_cells(stat, cells)
    unused = sorted(cells - set(counts))
    print(f"{library}: {MODULE}.v maps onto {sum(counts.values())} cells in {seconds:.2f} s")
    for name, count in sorted(counts.items()):
        print(f"  {count:5d}  {name}")
    if unused:
        print(f"  not placed: {', '.join(unused)}")
    return counts


def refuse_warnings(printed, library, log):
    """Yosys's own warnings fail the run; ABC's notes on the network do not."""
    warnings = list(dict.fromkeys(_WARNING.findall(printed)))
    if warnings:
        raise MappingError(f"yosys warned on {library}; {log}:\n" + "\n".join(warnings))


def check_libraries(libraries, out_dir):
    """check_mapping on each library, into out_dir/STEM; fails after the last one if any failed."""
    libraries = [Path(library) for library in libraries]
    if not libraries:
        raise MappingError("no library given")
    stems = [library.stem for library in libraries]
    twice = sorted({stem for stem in stems if stems.count(stem) > 1})
    if twice:
        raise MappingError(f"two libraries share a name, so their runs would clash: {', '.join(twice)}")

    out_dir = Path(out_dir)
    counts = {}
    failed = []
    for library in libraries:
        try:
            counts[library] = check_mapping(library, out_dir / library.stem)
        except (MappingError, LibertyError) as error:
            print(f"{library}: FAIL {error}")
            failed.append(library)
    if failed:
        raise MappingError(f"{len(failed)} of {len(libraries)} libraries did not map: "
                           f"{', '.join(str(library) for library in failed)}")
    return counts
