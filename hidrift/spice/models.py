import hashlib
import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS_DIR = ROOT / "build" / "models"
KIT_VARIABLE = "$PDK_ROOT"

SECTION_START = re.compile(r"\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"\s*\.endl(?:\s+(\S+))?\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"\s*\.inc(?:lude)?(?=\s|$)(.*)$", re.IGNORECASE)
# A line that would end, nest or run something inside a section of model cards
REFUSED = re.compile(r"\s*(\.(?:lib|endl|end|control|endc|op|dc|ac|tran|noise|tf|pz|sens|disto|four|pss|sp))(?=\s|$)",
                     re.IGNORECASE)

HEADER_END = "* end of header"
_ENTRY_LINE = re.compile(r"\* entry (\S+)$")
_SECTION_LINE = re.compile(r"\* section (\S+)$")
_FILE_LINE = re.compile(r"\* file (\S+) sha256 ([0-9a-f]{64})$")
_BODY_LINE = re.compile(r"\* body sha256 ([0-9a-f]{64})$")


class ModelsError(RuntimeError):
    pass


# NAMES

def kit_name(path):
    """A path as the copy's header gives it: under $PDK_ROOT where it lies there, else absolute."""
    path = Path(os.path.normpath(Path(path).absolute()))
    root = os.environ.get("PDK_ROOT")
    if root:
        root = Path(os.path.normpath(Path(root).absolute()))
        if path.is_relative_to(root):
            return f"{KIT_VARIABLE}/{path.relative_to(root).as_posix()}"
    return str(path)


def kit_path(name):
    """The file that a header name stands for, with $PDK_ROOT taken from the environment."""
    if name.startswith(KIT_VARIABLE + "/"):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelsError(f"PDK_ROOT is not set, so {name} cannot be found")
        return Path(root) / name[len(KIT_VARIABLE) + 1:]
    return Path(name)


def digest(data):
    return hashlib.sha256(data).hexdigest()


def _text_lines(data):
    lines = data.decode("utf-8", errors="surrogateescape").split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    return lines


def _read(path, where):
    try:
        return Path(path).read_bytes()
    except FileNotFoundError:
        raise ModelsError(f"{where}: no file {path}") from None
    except OSError as error:
        raise ModelsError(f"{where}: cannot read {path} ({error.strerror})") from None


# THE SECTION, FLAT

@dataclass
class Flat:
    entry: Path
    section: str
    body: list          # the section's lines, every .include expanded in place
    files: dict         # path -> sha256 of every file read, in reading order
    lines: list = field(default_factory=list)   # (file, line number, text) of every line of body from a file


def _included(line, path, number):
    """The file that an .include line names, taken from the folder of the including file."""
    words = INCLUDE.match(line).group(1).strip()
    if len(words) >= 2 and words[0] == words[-1] and words[0] in "\"'":
        name = words[1:-1]
    elif words and not any(character.isspace() or character in "\"'" for character in words):
        name = words
    else:
        raise ModelsError(f"{path}:{number}: not '.include FILE': {line.strip()!r}")
    if not name:
        raise ModelsError(f"{path}:{number}: .include names no file")
    return Path(os.path.normpath(Path(path).parent / name))


def _expand(path, numbered, flat, chain):
    for number, line in numbered:
        if INCLUDE.match(line):
            included = _included(line, path, number)
            if included in chain:
                raise ModelsError(f"{path}:{number}: includes {included}, which is already being read")
            data = _read(included, f"{path}:{number}")
            flat.files.setdefault(included, digest(data))
            flat.body.append(f"* hidrift: {kit_name(included)}, included at line {number} of {kit_name(path)}")
            _expand(included, enumerate(_text_lines(data), start=1), flat, chain + (included,))
            flat.body.append(f"* hidrift: end of {kit_name(included)}")
            continue
        refused = REFUSED.match(line)
        if refused:
            raise ModelsError(f"{path}:{number}: {refused.group(1)} inside section {flat.section}: "
                              f"{line.strip()!r}")
        flat.body.append(line)
        flat.lines.append((path, number, line))


def flatten(entry, section):
    """Section SECTION of the entry file with every .include expanded in place and in reading order."""
    entry = Path(os.path.normpath(Path(entry).absolute()))
    data = _read(entry, "the model entry file")
    lines = _text_lines(data)
    starts = [number for number, line in enumerate(lines)
              if (match := SECTION_START.match(line)) and match.group(1).lower() == section.lower()]
    if not starts:
        names = [match.group(1) for line in lines if (match := SECTION_START.match(line))]
        raise ModelsError(f"{entry}: no section .lib {section}; it has {', '.join(names) or 'none'}")
    if len(starts) > 1:
        raise ModelsError(f"{entry}:{starts[1] + 1}: section .lib {section} again, first at line {starts[0] + 1}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        match = SECTION_END.match(lines[end])
        if match:
            if match.group(1) and match.group(1).lower() != section.lower():
                raise ModelsError(f"{entry}:{end + 1}: .endl {match.group(1)} closes section {section} "
                                  f"of line {start + 1}")
            break
    else:
        raise ModelsError(f"{entry}:{start + 1}: section .lib {section} has no .endl")

    flat = Flat(entry, section, [f"* hidrift: section {section}, lines {start + 2} to {end} of {kit_name(entry)}"],
                {entry: digest(data)})
    _expand(entry, enumerate(lines[start + 1:end], start=start + 2), flat, (entry,))
    return flat


# THE COPY AND ITS HEADER

def copy_name(entry, section):
    """build/models/sky130_tt.spice for section tt of sky130.lib.spice."""
    return f"{Path(entry).name.split('.')[0]}_{section}.spice"


def header_lines(flat, body_digest, command):
    return [f"* Generated by hidrift (hidrift/spice/models.py) as `{command}`; do not edit.",
            f"* Section {flat.section} of the model file below, with every .include expanded in place.",
            f"* entry {kit_name(flat.entry)}",
            f"* section {flat.section}",
            *(f"* file {kit_name(path)} sha256 {sha}" for path, sha in flat.files.items()),
            f"* body sha256 {body_digest}",
            HEADER_END]


def _encoded(lines):
    return "".join(line + "\n" for line in lines).encode("utf-8", errors="surrogateescape")


def _replace(path, data):
    # A name of its own for each process and thread, because the grid study's sessions start in threads
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_bytes(data)
    temporary.replace(path)


def make_rule(path, files, command):
    """The copy's prerequisites for make, with an empty rule for each so that a removed file remakes it."""
    def escaped(name):
        return str(name).replace("$", "$$").replace(" ", "\\ ")

    target = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    lines = [f"# Generated by hidrift as `{command}`: the files that {target} was made from",
             f"{escaped(target)}: \\"]
    lines += [f" {escaped(name)} \\" for name in files]
    lines[-1] = lines[-1].removesuffix(" \\")
    lines += [""] + [f"{escaped(name)}:" for name in files]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class CopyHeader:
    entry: str
    section: str
    files: dict         # header name -> sha256
    body: str


def read_header(path):
    """The header of a flat copy; a file that hidrift did not write, or whose header is cut, is refused."""
    path = Path(path)
    entry = section = body = None
    files = {}
    try:
        with open(path, encoding="utf-8", errors="surrogateescape", newline="\n") as handle:
            first = handle.readline()
            if not first.startswith("* Generated by hidrift"):
                raise ModelsError(f"{path}: not a flat model copy written by hidrift; its first line is "
                                  f"{first.strip()!r}")
            for number, line in enumerate(handle, start=2):
                line = line.rstrip("\n")
                if line == HEADER_END:
                    break
                if match := _ENTRY_LINE.match(line):
                    entry = match.group(1)
                elif match := _SECTION_LINE.match(line):
                    section = match.group(1)
                elif match := _FILE_LINE.match(line):
                    files[match.group(1)] = match.group(2)
                elif match := _BODY_LINE.match(line):
                    body = match.group(1)
                elif not line.startswith("* Section "):
                    raise ModelsError(f"{path}:{number}: not a header line: {line!r}")
            else:
                raise ModelsError(f"{path}: the header has no end line {HEADER_END!r}")
    except FileNotFoundError:
        raise ModelsError(f"{path}: no flat model copy; run hidrift models") from None
    except OSError as error:
        raise ModelsError(f"{path}: cannot read it ({error.strerror})") from None
    missing = [name for name, value in (("entry", entry), ("section", section), ("body sha256", body)) if not value]
    if missing or not files:
        raise ModelsError(f"{path}: the header gives no {', '.join(missing or ['file'])}")
    return CopyHeader(entry, section, files, body)


# THE MODELS OF A DECK

@dataclass(frozen=True)
class Models:
    """The kit's model entry file and section that a deck simulates, and where its flat copy lies."""
    entry: Path
    section: str
    folder: Path = MODELS_DIR

    @property
    def flat(self):
        return Path(self.folder) / copy_name(self.entry, self.section)

    @property
    def command(self):
        default = Path(self.folder).resolve() == MODELS_DIR.resolve()
        return f"hidrift models --section {self.section}" + ("" if default else f" --out {self.folder}")

    def write(self):
        """Write the flat copy and its make rule; nothing is written when the section is refused."""
        flat = flatten(self.entry, self.section)
        body = _encoded(flat.body)
        data = _encoded(header_lines(flat, digest(body), self.command)) + body
        path = self.flat
        path.parent.mkdir(parents=True, exist_ok=True)
        _replace(path, data)
        _replace(path.with_suffix(".d"), make_rule(path, flat.files, self.command).encode())
        return flat

    def check(self):
        """Refuse a flat copy made from another file or section, one whose body was edited, and one made from
        kit files that have changed since, naming the file."""
        path = self.flat
        header = read_header(path)
        if header.entry != kit_name(self.entry) or header.section.lower() != self.section.lower():
            raise ModelsError(f"{path}: made from section {header.section} of {header.entry}, not section "
                              f"{self.section} of {kit_name(self.entry)}")
        data = path.read_bytes()
        body = data[data.index(HEADER_END.encode() + b"\n") + len(HEADER_END) + 1:]
        if digest(body) != header.body:
            raise ModelsError(f"{path}: its lines were edited after it was written; run {self.command}")
        for name, recorded in header.files.items():
            file = kit_path(name)
            try:
                found = digest(file.read_bytes())
            except FileNotFoundError:
                raise ModelsError(f"{path}: the kit file {name} that it was made from is missing; "
                                  f"run {self.command}") from None
            except OSError as error:
                raise ModelsError(f"{path}: the kit file {name} cannot be read ({error.strerror})") from None
            if found != recorded:
                raise ModelsError(f"{path}: the kit file {name} changed since the copy was made (sha256 {found}, "
                                  f"recorded {recorded}); run {self.command}")
        return header

    def include(self, section):
        """The flat copy for the .include of a deck of the given section: written first where there is none,
        refused where it is stale or of another section."""
        if section.lower() != self.section.lower():
            raise ModelsError(f"a deck of section {section} cannot include the models of section {self.section}")
        if not self.flat.exists():
            self.write()
        self.check()
        return str(self.flat.resolve())

    def record(self):
        """What session.json keeps of the models that the section reads."""
        flat = flatten(self.entry, self.section)
        return {"entry": kit_name(self.entry), "section": self.section,
                "files": {kit_name(path): sha for path, sha in flat.files.items()}}
