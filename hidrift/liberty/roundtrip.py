import csv
import multiprocessing
import resource
import time
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from .compare import compare_trees
from .parser import LibertyError, parse_file
from .writer import write_file

SHOWN_DIFFERENCES = 20


class RoundTripError(RuntimeError):
    pass


@dataclass
class RoundTrip:
    file: str
    size_mb: float
    cells: int
    parse_s: float
    write_s: float
    reparse_s: float
    compare_s: float
    total_s: float
    peak_mb: float
    differences: int
    error: str

    @property
    def identical(self):
        return not self.error and self.differences == 0


def _peak_mb():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0  # ru_maxrss is in KiB on Linux


def round_trip(path, out_dir):
    """Parse, write, parse again and compare one file.

    The written copy is kept in out_dir only when the two trees are equal, so
    a later step never reads a copy that differs.
    """
    path = Path(path)
    out = Path(out_dir) / path.name
    if out.resolve() == path.resolve():
        raise RoundTripError(f"{path}: the copy would overwrite the original")
    out.unlink(missing_ok=True)  # a copy from an earlier run must not outlive a failure now

    start = time.perf_counter()
    library = parse_file(path)
    parsed = time.perf_counter()
    write_file(library, out)
    written = time.perf_counter()
    try:
        again = parse_file(out)
        reparsed = time.perf_counter()
        differences = compare_trees(library, again)
    except BaseException:
        out.unlink(missing_ok=True)
        raise
    compared = time.perf_counter()
    if differences:
        out.unlink(missing_ok=True)

    result = RoundTrip(
        file=str(path), size_mb=path.stat().st_size / 1e6, cells=len(library.groups("cell")),
        parse_s=parsed - start, write_s=written - parsed, reparse_s=reparsed - written,
        compare_s=compared - reparsed, total_s=compared - start, peak_mb=_peak_mb(),
        differences=len(differences), error="")
    return result, differences[:SHOWN_DIFFERENCES]


def _worker(task):
    path, out_dir = task
    try:
        return round_trip(path, out_dir)
    except (LibertyError, RoundTripError, OSError, ValueError) as error:
        result = RoundTrip(file=str(path), size_mb=0.0, cells=0, parse_s=0.0, write_s=0.0, reparse_s=0.0,
                           compare_s=0.0, total_s=0.0, peak_mb=_peak_mb(), differences=0,
                           error=f"{type(error).__name__}: {error}")
        return result, []


def library_files(arguments):
    """Every .lib named, a folder standing for each .lib inside it, sorted by name."""
    files = []
    for argument in arguments:
        argument = Path(argument)
        if argument.is_dir():
            found = sorted(argument.glob("*.lib"))
            if not found:
                raise RoundTripError(f"{argument} holds no .lib file")
            files.extend(found)
        elif argument.is_file():
            files.append(argument)
        else:
            raise RoundTripError(f"{argument} does not exist")
    if not files:
        raise RoundTripError("no Liberty file given")
    names = [path.name for path in files]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RoundTripError(f"two files share a name, so their copies would clash: {', '.join(twice)}")
    return files


def _line(result):
    if result.error:
        return f"{Path(result.file).name}: FAIL {result.error}"
    verdict = "identical" if result.identical else f"FAIL {result.differences} differences"
    return (f"{Path(result.file).name}: {verdict}, {result.cells} cells, {result.size_mb:.1f} MB, "
            f"parse {result.parse_s:.2f} s, write {result.write_s:.2f} s, parse again {result.reparse_s:.2f} s, "
            f"compare {result.compare_s:.2f} s, total {result.total_s:.2f} s, peak {result.peak_mb:.0f} MB")


def round_trip_all(files, out_dir, jobs=2, report=None, out=print):
    """Round-trip each file in a fresh worker process, so its peak memory is its own."""
    if jobs < 1:
        raise RoundTripError(f"jobs must be at least 1, not {jobs}")
    if not files:
        raise RoundTripError("no Liberty file to round-trip")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out(f"round trip of {len(files)} files into {out_dir}, {jobs} workers")

    results = []
    context = multiprocessing.get_context("spawn")
    with context.Pool(jobs, maxtasksperchild=1) as pool:
        for result, differences in pool.imap(_worker, [(str(path), str(out_dir)) for path in files]):
            out(_line(result))
            for difference in differences:
                out(f"    {difference}")
            results.append(result)

    if report is not None:
        with open(report, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=[field.name for field in fields(RoundTrip)])
            writer.writeheader()
            for result in results:
                writer.writerow(asdict(result))

    failed = [result for result in results if not result.identical]
    out(f"{len(results) - len(failed)} of {len(results)} files identical after the round trip")
    return results, failed
