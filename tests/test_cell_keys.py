import re
from pathlib import Path

import pytest

from hidrift.characterize.cells import KEYS

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "cells.md"
CELLS = ROOT / "cells" / "lpflow.toml"
COLUMNS = ("key", "meaning", "type", "example")


class TableError(ValueError):
    pass


# TABLE READER

def split_row(line):
    """The cells of one Markdown table row, split at every pipe that no backslash escapes."""
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")) or len(text) < 2:
        raise TableError(f"not a table row: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", text[1:-1])]


def key_table(text, heading):
    """Rows of the key table under '## HEADING', each a dict of COLUMNS with the key unquoted."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip().lower() == f"## {heading}".lower()]
    if not starts:
        raise TableError(f"no section '## {heading}'")
    if len(starts) > 1:
        raise TableError(f"section '## {heading}' is given {len(starts)} times")

    # The section runs to the next heading
    section = []
    for number in range(starts[0] + 1, len(lines)):
        if lines[number].startswith("#"):
            break
        section.append((number + 1, lines[number]))
    table = [(number, line) for number, line in section if line.strip().startswith("|")]
    if not table:
        raise TableError(f"section '## {heading}' holds no table")
    numbers = [number for number, _ in table]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise TableError(f"section '## {heading}' holds more than one table")

    (_, head), (separator_number, separator), *body = table
    if tuple(cell.lower() for cell in split_row(head)) != COLUMNS:
        raise TableError(f"line {numbers[0]}: columns {split_row(head)}, not {list(COLUMNS)}")
    if len(split_row(separator)) != len(COLUMNS) or not all(re.fullmatch(r":?-+:?", cell)
                                                           for cell in split_row(separator)):
        raise TableError(f"line {separator_number}: not the separator row of {len(COLUMNS)} columns")
    if not body:
        raise TableError(f"section '## {heading}' has a table with no rows")

    rows = []
    for number, line in body:
        cells = split_row(line)
        if len(cells) != len(COLUMNS):
            raise TableError(f"line {number}: {len(cells)} cells, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, cells))
        key = re.fullmatch(r"`([a-z_]+)`", row["key"])
        if key is None:
            raise TableError(f"line {number}: key {row['key']!r} is not one name in backquotes")
        if not row["meaning"] or not row["type"]:
            raise TableError(f"line {number}: key {key.group(1)} lacks its meaning or type")
        row["key"] = key.group(1)
        if row["key"] in (other["key"] for other in rows):
            raise TableError(f"line {number}: key {row['key']} is given twice")
        rows.append(row)
    return rows


def level_problems(text, level, accepted):
    """How the table of a level differs from the keys that the loader accepts at that level."""
    documented = [row["key"] for row in key_table(text, f"{level} keys")]
    problems = [f"{level} key '{key}' is accepted by the loader but has no row" for key in accepted
                if key not in documented]
    problems += [f"{level} key '{key}' has a row but the loader does not accept it" for key in documented
                 if key not in accepted]
    return problems


# THE DOCUMENT AGAINST THE LOADER

@pytest.mark.parametrize("level", list(KEYS))
def test_table_of_each_level_matches_the_loader(level):
    assert level_problems(DOC.read_text(), level, KEYS[level]) == []


def test_no_table_of_a_level_the_loader_lacks():
    headings = re.findall(r"^## (.+) keys\s*$", DOC.read_text(), re.MULTILINE | re.IGNORECASE)
    assert sorted(heading.lower() for heading in headings) == sorted(KEYS)


def sets_key(line, key):
    return line.startswith(f"{key} = ") or re.fullmatch(rf"\[\[?(cell\.)?{key}\]\]?", line) is not None


def test_examples_are_lines_of_the_cells_file():
    lines = {line.strip() for line in CELLS.read_text().splitlines()}
    for level in KEYS:
        for row in key_table(DOC.read_text(), f"{level} keys"):
            where = f"{level} key {row['key']}"
            if not row["example"]:
                # Only a key that the cells file never sets goes without an example
                assert not any(sets_key(line, row["key"]) for line in lines), f"{where}: no example"
                continue
            example = re.fullmatch(r"`([^`]+)`", row["example"])
            assert example, f"{where}: example {row['example']!r} is not in backquotes"
            assert example.group(1) in lines, f"{where}: {example.group(1)!r} is no line of {CELLS.name}"
            assert sets_key(example.group(1), row["key"]), f"{where}: example {example.group(1)!r} sets another key"


# THE READER ON GARBLED TEXT

GOOD = """\
# Cell file

## Pin keys

| key | meaning | type | example |
|---|---|---|---|
| `name` | The pin's name. | string | `name = "A"` |
| `clock` | Marks a clock input. | true or false | `clock = true` |

## Arc keys

| key | meaning | type | example |
|---|---|---|---|
| `when` | The arc's when, such as `A \\| B`. | string | |
"""


def test_reader_on_good_text():
    rows = key_table(GOOD, "pin keys")
    assert [row["key"] for row in rows] == ["name", "clock"]
    assert rows[1] == {"key": "clock", "meaning": "Marks a clock input.", "type": "true or false",
                       "example": "`clock = true`"}
    assert key_table(GOOD, "Arc keys")[0]["meaning"] == "The arc's when, such as `A | B`."
    assert level_problems(GOOD, "pin", ("name", "clock")) == []


def test_reader_refuses_a_missing_section():
    with pytest.raises(TableError, match=r"no section '## latch keys'"):
        key_table(GOOD, "latch keys")
    with pytest.raises(TableError, match=r"no section '## pg_pin keys'"):
        level_problems(GOOD, "pg_pin", ("name",))


@pytest.mark.parametrize("old, new, message", [
    ("| string | `name = \"A\"` |", "| string |", r"line 7: 3 cells, not 4"),
    ("| true or false | `clock = true` |", "| true or false | `clock = true` | extra |", r"line 8: 5 cells, not 4"),
    ("| `name` | The pin's name.", "| `name` The pin's name.", r"line 7: 3 cells, not 4"),
    ("| `clock` |", "| clock |", r"line 8: key 'clock' is not one name in backquotes"),
    ("| `clock` |", "| `name` |", r"line 8: key name is given twice"),
    ("| Marks a clock input. | true or false |", "|  | true or false |", r"line 8: key clock lacks its meaning"),
    ("| key | meaning | type | example |\n|---|---|---|---|\n| `name`",
     "| key | meaning | kind | example |\n|---|---|---|---|\n| `name`", r"line 5: columns"),
    ("|---|---|---|---|\n| `name`", "|---|---|---|\n| `name`", r"line 6: not the separator row"),
    ("| `name` | The pin's name. | string | `name = \"A\"` |\n", "| `name` | The pin's name. | string | `name = \"A\"` |\n\n",
     r"more than one table"),
    ("## Arc keys", "## Pin keys", r"'## Pin keys' is given 2 times"),
])
def test_reader_refuses_a_garbled_table(old, new, message):
    assert GOOD.count(old) == 1
    with pytest.raises(TableError, match=message):
        key_table(GOOD.replace(old, new), "Pin keys")


def test_reader_refuses_a_section_without_rows():
    text = GOOD.replace('| `when` | The arc\'s when, such as `A \\| B`. | string | |\n', "")
    with pytest.raises(TableError, match=r"'## Arc keys' has a table with no rows"):
        key_table(text, "Arc keys")
    with pytest.raises(TableError, match=r"'## Arc keys' holds no table"):
        key_table(GOOD.split("| key | meaning | type | example |\n|---|---|---|---|\n| `when`")[0], "Arc keys")


def test_a_key_of_the_loader_without_a_row_fails():
    assert level_problems(GOOD, "pin", ("name", "clock", "direction")) == [
        "pin key 'direction' is accepted by the loader but has no row"]


def test_a_row_of_a_key_the_loader_refuses_fails():
    assert level_problems(GOOD, "pin", ("name",)) == [
        "pin key 'clock' has a row but the loader does not accept it"]
