import math
import re
from dataclasses import dataclass


class ResultError(RuntimeError):
    pass


# A clean session prints none of these, so each one fails the run
ERROR_LINE = re.compile(r"\berror\b|\bfailed\b|\bfatal\b|\bwarning\b|no such (vector|variable|device)|\babort"
                        r"|singular|too small", re.IGNORECASE)
MARK = re.compile(r"^MARK (\S+)(?: (\S+))?\s*$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$")


@dataclass(frozen=True)
class Key:
    cell: str
    arc: str
    pointset: str           # "grid" or "check": the point set the result belongs to
    slew: str
    load: str
    quantity: str

    def point(self):
        return f"{self.cell} {self.arc} {self.pointset} slew {self.slew} load {self.load}"


@dataclass
class SessionLog:
    values: dict            # Key -> float
    marks: list             # (mark, argument, elapsed seconds)
    transients: int


def _same(text, number):
    try:
        value = float(text)
    except ValueError:
        return False
    return math.isclose(value, number, rel_tol=1e-5, abs_tol=1e-15)


def read_session(log_text, expected, source="session.log"):
    """Read the RESULT lines of a session log against the expected keys.

    Every expected key must appear once with a finite value; any error line, an unparsed RESULT
    line, a key given twice or an unexpected key is an error that names the point.
    """
    problems = []
    values = {}
    marks = []
    transients = 0
    pending_mark = None
    lookup = {}
    for key in expected:
        lookup.setdefault((key.cell, key.arc, key.pointset, key.quantity), []).append(key)

    for number, line in enumerate(log_text.splitlines(), start=1):
        stripped = line.strip()
        where = f"{source}:{number}"
        if stripped.startswith("RESULT"):
            words = stripped.split()
            if len(words) == 7:
                words.append("")
            if len(words) != 8:
                problems.append(f"{where}: result line is not 'RESULT cell arc pointset slew load quantity value': "
                                f"{stripped!r}")
                continue
            _, cell, arc, pointset, slew, load, quantity, value_text = words
            candidates = lookup.get((cell, arc, pointset, quantity), [])
            match = [key for key in candidates if _same(slew, float(key.slew)) and _same(load, float(key.load))] \
                if _number(slew) and _number(load) else []
            if not match:
                problems.append(f"{where}: unexpected result {stripped!r}")
                continue
            key = match[0]
            if not value_text:
                problems.append(f"{where}: {key.point()} {quantity}: no value (a failed measurement)")
                continue
            try:
                value = float(value_text)
            except ValueError:
                problems.append(f"{where}: {key.point()} {quantity}: value {value_text!r} is not a number")
                continue
            if not math.isfinite(value):
                problems.append(f"{where}: {key.point()} {quantity}: value {value_text!r} is not finite")
                continue
            if key in values:
                problems.append(f"{where}: {key.point()} {quantity} is given twice")
                continue
            values[key] = value
            continue
        mark = MARK.match(stripped)
        if mark:
            if pending_mark is not None:
                problems.append(f"{where}: mark {' '.join(filter(None, pending_mark))} has no elapsed time")
            pending_mark = (mark.group(1), mark.group(2))
            continue
        elapsed = ELAPSED.match(stripped)
        if elapsed and pending_mark is not None:
            marks.append((pending_mark[0], pending_mark[1], float(elapsed.group(1))))
            pending_mark = None
            continue
        if stripped.startswith("No. of Data Rows"):
            transients += 1
        if ERROR_LINE.search(stripped):
            problems.append(f"{where}: ngspice: {stripped}")

    if pending_mark is not None:
        problems.append(f"{source}: mark {' '.join(filter(None, pending_mark))} has no elapsed time")
    for key in expected:
        if key not in values and not any(f"{key.point()} {key.quantity}:" in p for p in problems):
            problems.append(f"{source}: {key.point()} {key.quantity}: no result line")
    if problems:
        shown = problems[:40]
        more = f"\n  ... and {len(problems) - 40} more" if len(problems) > 40 else ""
        raise ResultError(f"{source}: {len(problems)} problems in the session's results:\n  "
                          + "\n  ".join(shown) + more)
    return SessionLog(values, marks, transients)


def _number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False
