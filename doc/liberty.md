# Liberty core

The Liberty core (hidrift/liberty/) reads, writes, compares and edits Liberty files. The characteriser
uses it to read the kit's header and grids and to write and join its per-cell files, and the ageing
stage will use its scale operation to make the aged library. This note describes the core as built and
the proofs that CI runs on the kit's own files.

## Reading

The parser is a lark LALR grammar (grammar.lark) fed by a lexer of our own (parser.py). The lexer
matches whole statements with one compiled regular expression: a simple attribute, a complex attribute,
a group head, a closing brace, a `define` or a comment. lark then sees one token a statement instead
of one a word.

Every token keeps its line. The lexer also checks the number syntax in index_*, values and numeric
attributes, because a table row is the commonest line of a Liberty file and would otherwise pass as
text. A fault raises `LibertyError`, whose text is `FILE:LINE: message: offending text`, and the line
is that of the offending character, not of the statement's first line. Where braces do not balance,
the error names the first brace whose indentation disagrees with its group, which is where the brace
was lost in practice.

| case in tests/cases/liberty/ | fault | line named |
|---|---|---|
| table_bad_digit.lib | `0.08x1` in row 3 of a 7×7 values list | 28, the row |
| table_missing_quote.lib | row 5 of the values list lacks its closing quote | 30, the row |
| table_missing_open_quote.lib | row 5 lacks its opening quote | 30, the row |
| table_cut.lib | the file ends in row 6 of the values list | 31, the row |
| brace_missing.lib | a cell's pin group is not closed | 16, the next group's head |
| brace_extra.lib | one closing brace too many | 17, the brace |
| attribute_no_colon.lib | `direction input;` | 14 |
| attribute_bad_number.lib | `capacitance : 0.00z4;` | 15 |

## The tree

The tree has `Group` (type, names, ordered children), `Attribute` (simple or complex) and `Define`,
with `Comment` nodes where comments stand. Values stay text as read, so a table becomes a numpy array
only when tables.py reads it, and a file that is only passed through keeps its numbers exactly.

## Writing

The writer prints the tree in order with four-space indentation, one `values` row a line with
continuation backslashes, and complex attributes longer than 120 characters split one value a line.
It writes through a temporary file in the target folder, renamed into place after fsync, so a failed
write leaves the previous file or nothing, never half a file.

## Comparison and the round trip

`compare_trees(a, b)` walks both trees in step and reports each difference with its path, for example
`library("x")/cell("inv")/pin("Y")/timing()/cell_rise("t")/values[3]: number 2: 0.2213 in a, 0.2214
in b`. It compares node types, group types, names and order, attribute names, and every value:
numbers (bare, or in quoted comma-separated lists) as floats and all other text exactly.

`hidrift roundtrip FILE|FOLDER ...` parses each file, writes it to `--out` (build/roundtrip/ by
default), parses the copy and compares the two trees. Each file runs in a fresh worker process
(`--jobs`, two by default), so the peak memory printed for it is its own. A copy is kept only when the
trees are equal, and a copy from an earlier run is removed before each file starts, so a later step
never reads a stale or differing copy. The command prints one line per file with its cell count,
size, the time of each phase and the peak memory, and exits with 1 if any file fails to parse or
differs. A folder stands for every .lib inside it, which is how CI names the kit's lib folder.

## Operations

Each operation is a function in operations.py and a `hidrift` subcommand. Every subcommand that writes
a library writes through the atomic writer and refuses to write over one of its inputs.

| operation | command | does | refuses |
|---|---|---|---|
| subset | `hidrift subset IN OUT --cells a,b` | keeps the named cells in file order and the whole header | an unknown cell (each is named), an empty list |
| split | `hidrift split IN OUTDIR` | writes CELL.lib for each cell (header and cell, a library of its own) and library-header.lib | a cell file of 50 KB (50,000 bytes) or more, naming every such cell and its size; a folder that already holds .lib files; cells that cannot name a file |
| merge | `hidrift merge OUT IN ...` | joins per-cell files under one header | any difference in the library group but its cells, naming the attribute and both files (R9); a cell given twice |
| scale | `hidrift scale IN OUT --kind K (--factor X \| --factor-table F)` | multiplies the tables of a kind by a number or by a factor table on the same grid, optionally for one cell, pin and related_pin, one table type of the kind (`--table cell_rise`), a timing_type and a `when` (`--when ""` for an arc without one) | an unknown kind, a table type of another kind, a factor or factor entry that is not finite, a factor table off the table's grid (floats compared exactly), a selection with no table |
| edit | `hidrift edit IN OUT --set PATH=VALUE --remove PATH` | sets or removes attributes by path | a path that names nothing, naming the step that failed |
| shifts | `hidrift shifts BEFORE AFTER [--kinds K,K] [--report CSV]` | pairs each table with its twin by cell, pin, related_pin, timing_type and `when`, gives its largest change in size (after − before) with its index values and both values, and prints the tables that changed | a table in one library only, two arcs of the same pairing in one library, an index that differs (floats compared exactly), a table that does not read |

Split renders and measures every file before it writes the first, so a refused cell leaves nothing
behind. Run on the kit's tt corner (`hidrift split` of sky130_fd_sc_hd__tt_025C_1v80.lib into
build/ops/tt_all, 2026-12-20), it refused 86 of the 428 cells and wrote nothing. The largest,
sdfbbn_2, came to 77,231 bytes, because each cell file carries the whole header. No lpflow cell was
among the 86.

Scale kinds are delay (cell_rise, cell_fall), slew (rise_transition, fall_transition), constraint
(rise_constraint, fall_constraint) and power (rise_power, fall_power). A scaled table keeps its
template name and its index text as written, and only its values are rewritten, in ten significant
digits. Negative factors are accepted, because a derate where the fresh delay crosses zero is
negative (R4). The factor file of `--factor-table` is a small Liberty file whose library group holds
one table group. Every selected table is checked before any is changed. The aged library is made by
scale narrowed to one table at a time, because each table has a factor table of its own
(doc/aging.md).

An edit path is a list of steps separated by '/'. Each step before the last chooses a child group by
`type(name)`, by `type[N]` (the Nth of that type, counted from 1, for unnamed groups such as timing) or
by a bare `type` when only one group of that type is there. The last step names the attribute, for
example `cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[1]/timing_sense`. A complex value is given in
parentheses on the command line, `--set 'capacitive_load_unit=(1.0, "ff")'`.

## Tables and interpolation

tables.py reads a table group into a `Table` with numpy arrays, taking an index that the group leaves
out from its template. Interpolation follows OpenSTA: bilinear inside the grid, and outside it a linear
extrapolation of the edge interval. tests/test_interpolate.py checks it on a 3×3 table whose four
corners all differ and whose axes are unevenly spaced, at points worked out by hand in the test: in the
first interval of both axes, in the last interval of both, below and above the grid in each axis, on a
grid line, and at the corners.

## Proofs

| proof | command | bound |
|---|---|---|
| round trip of every shipped sky130_fd_sc_hd corner (18 files by glob, the two ccsnoise files included, R11) | `make roundtrip` | every value identical |
| report_checks of a mapped design, original tt file against its round-tripped copy | `make report-checks` | identical text |
| garbled files | tests/test_liberty_parse.py, tests/test_roundtrip.py | LibertyError with the file and line, and no copy left |

For the report_checks proof, Yosys maps synth/small.v (flip-flops with and without reset or enable, a
4-bit adder and comparator, and a latch open while the clock is low) onto the shipped tt library with
`dfflibmap` and `abc`, using synth/map.tcl. small.v also places four lpflow cells by name: the clock
reaches the flops through clkbufkapwr_8 and opens the isolation latch inputisolatch_1 through
clkinvkapwr_2, and isobufsrc_4 clamps one output. The script reads the library with `read_liberty -lib`
so that these stay black boxes, asserts that the generic netlist holds a latch and at least eight
flip-flops before mapping, and that no generic cell remains after it. OpenSTA then runs
sta/report_checks.tcl twice on the mapped netlist under sta/small.sdc (a 10 ns propagated clock, 2 ns
input and output delays, a 0.1 ns input transition and a 10 fF load, with the isolation enable at
0.2 ns and a 1.5 ns transition and its clamped output at 0.5 fF), once with the original file and
once with the copy. hidrift/liberty/report_checks.py fails the run when a tool is missing or exits
non-zero, when Yosys warns of anything but the latch it is asked for, when OpenSTA prints anything
(check_setup reports unclocked or unconstrained points), when a report is missing or empty, when a
report holds no max or no min path, fewer than four endpoints of either or no path through the latch,
and when the two texts differ, in which case it prints the start of a unified diff.

`make bench` times the round trip of the tt corner against liberty-parser 0.0.29 (the optional
dependency `bench`), each tool in a fresh process and the two alternating, and measures the peak
memory of the larger ccsnoise corner. Its figures are in doc/results.md.
