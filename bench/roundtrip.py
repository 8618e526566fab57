import argparse
import multiprocessing
import os
import platform
import resource
import statistics
import sys
import time
from datetime import date
from pathlib import Path

KIT_LIB = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
TT = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CCSNOISE = ("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib")


def _peak_mb():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0


# ONE ROUND TRIP IN A FRESH PROCESS

def _hidrift(path, out_dir):
    from hidrift.liberty import compare_trees, parse_file, write_file

    copy = Path(out_dir) / f"hidrift_{path.name}"
    start = time.perf_counter()
    library = parse_file(path)
    parsed = time.perf_counter()
    write_file(library, copy)
    written = time.perf_counter()
    again = parse_file(copy)
    reparsed = time.perf_counter()
    differences = compare_trees(library, again)
    compared = time.perf_counter()
    copy.unlink()
    if differences:
        raise RuntimeError(f"hidrift's round trip of {path.name} differs: {differences[0]}")
    return {"parse": parsed - start, "write": written - parsed, "parse again": reparsed - written,
            "compare": compared - reparsed, "peak": _peak_mb()}


def _liberty_parser(path, out_dir):
    from liberty.parser import parse_liberty

    copy = Path(out_dir) / f"liberty_parser_{path.name}"
    start = time.perf_counter()
    library = parse_liberty(path.read_text())
    parsed = time.perf_counter()
    copy.write_text(str(library))
    written = time.perf_counter()
    parse_liberty(copy.read_text())
    reparsed = time.perf_counter()
    copy.unlink()
    return {"parse": parsed - start, "write": written - parsed, "parse again": reparsed - written,
            "compare": None, "peak": _peak_mb()}


def _run(task):
    tool, path, out_dir = task
    return {"hidrift": _hidrift, "liberty-parser": _liberty_parser}[tool](Path(path), out_dir)


def _fresh(context, tool, path, out_dir):
    with context.Pool(1, maxtasksperchild=1) as pool:
        return pool.apply(_run, ((tool, str(path), str(out_dir)),))


# REPORT

def _seconds(value):
    return "" if value is None else f"{value:.2f}"


def main():
    parser = argparse.ArgumentParser(description="round trip of the shipped tt corner, hidrift against liberty-parser")
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--out", type=Path, default=Path("build/bench"))
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    folder = Path(pdk_root) / KIT_LIB
    tt = folder / TT
    ccsnoise = max((folder / name for name in CCSNOISE), key=lambda path: path.stat().st_size)
    for path in (tt, ccsnoise):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    import liberty  # noqa: F401  refuse to run without the peer rather than time hidrift alone
    from importlib.metadata import version

    args.out.mkdir(parents=True, exist_ok=True)
    context = multiprocessing.get_context("spawn")

    # Alternate the tools, so a slow spell of the machine falls on both.
    runs = {"hidrift": [], "liberty-parser": []}
    for _ in range(args.repeats):
        for tool in runs:
            runs[tool].append(_fresh(context, tool, tt, args.out))
    large = _fresh(context, "hidrift", ccsnoise, args.out)

    lines = [
        f"Benchmark run on {date.today().isoformat()}: python bench/roundtrip.py --repeats {args.repeats}",
        f"host: {platform.node()}, {os.cpu_count()} cores, Python {platform.python_version()}, "
        f"liberty-parser {version('liberty-parser')}, lark {version('lark')}",
        "",
        f"Round trip of {tt.name} ({tt.stat().st_size / 1e6:.1f} MB), each run in a fresh process, "
        f"median of {args.repeats}:",
        "",
        "| tool | parse s | write s | parse again s | round trip s | compare s | peak MB |",
        "|---|---|---|---|---|---|---|",
    ]
    medians = {}
    for tool, samples in runs.items():
        median = {key: statistics.median(sample[key] for sample in samples) for key in ("parse", "write",
                                                                                         "parse again", "peak")}
        median["round trip"] = statistics.median(sample["parse"] + sample["write"] + sample["parse again"]
                                                 for sample in samples)
        compares = [sample["compare"] for sample in samples if sample["compare"] is not None]
        median["compare"] = statistics.median(compares) if compares else None
        medians[tool] = median
        lines.append(f"| {tool} | {_seconds(median['parse'])} | {_seconds(median['write'])} | "
                     f"{_seconds(median['parse again'])} | {_seconds(median['round trip'])} | "
                     f"{_seconds(median['compare'])} | {median['peak']:.0f} |")
    ratio = medians["liberty-parser"]["round trip"] / medians["hidrift"]["round trip"]
    lines += [
        "",
        f"hidrift's round trip is {ratio:.1f} times as fast as liberty-parser's (goal: at least 4).",
        "",
        f"hidrift on {ccsnoise.name} ({ccsnoise.stat().st_size / 1e6:.1f} MB): parse {large['parse']:.2f} s, "
        f"write {large['write']:.2f} s, parse again {large['parse again']:.2f} s, compare {large['compare']:.2f} s, "
        f"peak {large['peak']:.0f} MB (goal: under 1024 MB).",
    ]
    text = "\n".join(lines) + "\n"
    (args.out / "roundtrip.md").write_text(text)
    print(text, end="")
    return 0 if ratio >= 4 and large["peak"] < 1024 else 1


if __name__ == "__main__":
    sys.exit(main())
