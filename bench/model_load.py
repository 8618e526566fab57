import argparse
import os
import statistics
import subprocess
import time
from pathlib import Path
from string import Template

from hidrift.characterize.corner import corner_models, parse_corner

ROOT = Path(__file__).resolve().parents[1]

SECTIONS = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v60", "ff": "ff_100C_1v95"}


def decks(section, folder):
    """The load deck of a section with .lib on the kit's file and with the flat copy."""
    models = corner_models(parse_corner(SECTIONS[section]))
    template = Template((ROOT / "bench" / "model_load.sp").read_text())
    lines = {"lib": f'.lib "{models.entry}" {section}', "flat": f'.include "{models.include(section)}"'}
    paths = {}
    for way, line in lines.items():
        paths[way] = folder / f"load_{way}_{section}.sp"
        paths[way].write_text(template.substitute(section=section, way=way, models=line))
    return paths


def whole_process(deck, runs):
    """Wall seconds of each whole ngspice run of the deck, after one run that is not counted."""
    seconds = []
    for index in range(runs + 1):
        start = time.perf_counter()
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
        elapsed = time.perf_counter() - start
        if run.returncode != 0 or f"LOADED {deck.stem.split('_')[-1]}" not in run.stdout:
            raise RuntimeError(f"{deck}: ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        if index:
            seconds.append(elapsed)
    return seconds


def main():
    parser = argparse.ArgumentParser(description="model load time of .lib on the kit's file against the flat copy")
    parser.add_argument("--sections", default="tt,ss,ff")
    parser.add_argument("--runs", type=int, default=5)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bench" / "models")
    args = parser.parse_args()
    if args.runs < 1:
        parser.error("--runs must be at least 1")
    args.out.mkdir(parents=True, exist_ok=True)
    print(f"{'section':8} {'way':5} {'median s':>9} {'min s':>7} {'max s':>7}")
    for section in args.sections.split(","):
        for way, deck in decks(section, args.out).items():
            seconds = whole_process(deck, args.runs)
            print(f"{section:8} {way:5} {statistics.median(seconds):9.2f} {min(seconds):7.2f} {max(seconds):7.2f}")


if __name__ == "__main__":
    main()
