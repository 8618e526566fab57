# hidrift

hidrift is a Python Liberty toolkit for library and timing engineers. It characterises the low-power
(lpflow) cells of sky130_fd_sc_hd in ngspice, on the kit's own device models and netlists, and writes
Liberty that OpenSTA and Yosys read. Its later stages age the same cells by NBTI with the
reaction-diffusion model and write an aged library, because the open PDK ships no ageing data.

Every table value comes from hidrift's own ngspice runs. The kit's shipped Liberty is read only for its
header (units, thresholds, slew derate, voltage maps, operating conditions), its index grids and as the
reference that the results are compared against.

## Set-up and use

On a fresh machine with the tools below on the path and `PDK_ROOT` set, two commands do all the set-up:

    make          # builds the fresh and the aged library at the default corner, tt_025C_1v80
    make test     # runs the tests

Both create the virtual environment `.venv` and install hidrift into it first. `make test` also
installs the optional dependency `plots` (matplotlib), which the histogram and derate-plot tests and the
plots themselves need; nothing else in hidrift imports it. Other targets:

| target | what it does |
|---|---|
| `make test-nokit` | runs `pytest -m "not kit"` with PDK_ROOT unset and only sh and python3 on the path, as on a machine without the kit; a test that needs `$PDK_ROOT`, ngspice, sta, yosys or signoff carries the pytest mark `kit`, and `make test` runs every test |
| `make models` | writes build/models/sky130_tt.spice, the flat copy of the kit's model section that every deck but the characterisation session includes, with a make rule beside it that remakes it when a kit file changes; any command that needs a copy writes it first where there is none, and refuses a stale one (doc/method.md, Models) |
| `make rd-check` | runs the R-D solver's model check and its cycled-stress rows, and fails on any miss (doc/aging.md) |
| `make stress` | runs the stress stage on the default profile (`PROFILE=` names another): the duty and threshold shift of every PMOS into build/aging/stress.csv, and the aged netlists into build/aging/netlists/ (doc/aging.md) |
| `make check-idvg` | sweeps every PMOS of the aged netlists against its fresh twin in ngspice and fails unless each shift is the one asked for within 1 mV (run `make stress` first) |
| `make library` | runs the fresh session and writes the fresh library |
| `make aged-session` | runs the same session on the aged netlists of `make stress`, into build/aging/tt_025C_1v80_aged/ (doc/aging.md) |
| `make derates` | aged over fresh at every grid point of every delay and slew table, into build/aging/tt_025C_1v80_aged/derate_points.csv, with a summary of each table |
| `make aged-library` | scales the fresh library by its derates and sets the aged session's pin capacitances and constraints, into build/lib/tt_025C_1v80_aged/ |
| `make derate-views` | derates.csv (a row per cell, arc and table kind) and derates.tcl (`set_timing_derate` for OpenSTA on the fresh library) in build/aging/, from the fresh and the aged library; with `RUN="..."` also the plot build/aging/derates.png, which needs the optional dependency `plots` (doc/aging.md) |
| `make check-derate-rows` | recomputes every row of derates.csv from the two libraries with code of its own |
| `make slack` | times synth/paths.v and synth/small.v in OpenSTA with derates.tcl on the fresh library and on the aged library, and fails where derates.tcl gives a better setup or hold slack at an endpoint that signoff/pending does not list with its optimism |
| `make aged-paths` | times the paths of synth/paths.v on the aged library and the aged netlists, within 10%, and prints each delay beside the fresh one |
| `make aged-report RUN="..."` | writes the ageing report build/aging/report.md from what the steps above left in build/ |
| `make report-sample` | writes the same report as doc/aging_report.md names its run, into build/aging/report.sample.md |
| `make check-derate` | the derate check: ages clkinvkapwr_2 and isobufsrc_4 on a check profile of its own, and fails unless each output-rise derate's excess over 1 lies within 0.67 to 1.5 times an alpha-power estimate; it needs nothing built before it (doc/aging.md) |
| `make libraries` | merges the committed per-cell files of lib/hd/ into build/lib/hd/, with no simulator |
| `make rebuild` | runs every session and writes lib/hd/ and doc/aging_report.md from them |
| `make check-points` | compares the written tables with direct ngspice runs at midpoints and unseen points; `make aged-check-points` does the same for the aged library against the aged session |
| `make check-settled` | runs isobufsrc_4 SLEEP→X rise and inputiso1p_1 A→X fall from the DC state in decks/settled_edge.sp, a deck written apart from the session, and requires the written table within 1% |
| `make grid` | runs the grid study again and rewrites the generated file cells/grids.toml; `hidrift grid --recheck` runs one round on the grids as they stand and names the cells whose midpoints miss |
| `make roundtrip` | parses, writes, parses again and compares every Liberty file of the kit's sky130_fd_sc_hd lib folder, two at a time, into build/roundtrip/ |
| `make report-checks` | maps synth/small.v onto the kit's tt file with Yosys and requires identical OpenSTA report_checks for the original and its round-tripped copy (run `make roundtrip` first) |
| `make check-capacitance` | measures every input pin's capacitance again in decks/pincap.sp and compares it with the written library; `make aged-check-capacitance` on the aged netlists against the aged library |
| `make check-constraints` | measures the latch's setup, hold and pulse width again in decks/constraint_bench.sp with a tenth of the session's step and compares them with the written library; `make aged-check-constraints` on the aged netlists against the aged library |
| `make paths` | times the paths of synth/paths.v in OpenSTA on the written library and in ngspice on the netlists, within 10% |
| `make mapping` | maps synth/lpflow.v with Yosys onto the fresh and the aged library, and fails on an unmapped cell |
| `make histograms RUN="..."` | histograms of the error against the kit's tables from the last signoff run, as text and PNG in build/histograms/, titled with the run named; installs the optional dependency `plots` |
| `make bench` | times the round trip of the tt corner against liberty-parser, which it installs as the optional dependency `bench` |
| `make signoff-fresh`, `make signoff-aged` | `signoff run` on signoff/fresh.toml or signoff/aged.toml, failing unless its last line is SIGNOFF PASS or SIGNOFF OPEN; signoff-fresh waits for `make report-sample`, whose report fresh.toml's rebuilt check reads, and signoff-aged plants the fault of tests/faults/shift_on_nmos.patch |
| `make ci` | every step of CI in one make run; `make -j2 ci` runs the fresh and the aged session side by side with the rest beside them |

The library is written to build/lib/tt_025C_1v80/hidrift_lpflow_tt_025C_1v80.lib, with one file for
each cell in build/lib/tt_025C_1v80/cells/. The aged library of the default profile is
build/lib/tt_025C_1v80_aged/hidrift_lpflow_tt_025C_1v80_aged_ten_years.lib, with its cell files likewise.
The netlist that each cell is simulated on is written to build/netlists/CELL.sp (aged:
build/aging/netlists/CELL.sp), and session.json beside each library records every netlist with its
sha256, so that the second benches simulate exactly those files. Each session runs in its own folder
under build/runs/ and prints how many of its points are done as it goes.

### Committed libraries

lib/hd/tt_025C_1v80/cells/ and lib/hd/tt_025C_1v80_aged/cells/ hold the fresh library and the aged
library of the default profile as built, one file a cell, each headed as generated by hidrift with the
command that made it, the ngspice version and the kit files that its numbers come from, each with its
sha256. `make libraries` merges them into
build/lib/hd/tt_025C_1v80/hidrift_lpflow_tt_025C_1v80.lib and
build/lib/hd/tt_025C_1v80_aged/hidrift_lpflow_tt_025C_1v80_aged_ten_years.lib, so a user can take them
without running ngspice. doc/aging_report.md is the ageing report of the default profile. signoff's
rebuilt check (signoff/fresh.toml and signoff/aged.toml) holds each of these files to the one that CI
has just built, so CI fails when they go stale, and `make rebuild` writes them again.

### Adding a cell

A cell goes from a new entry in cells/lpflow.toml to a signed-off cell at tt_025C_1v80 in six steps.

1. Describe it in a new [[cell]] entry of cells/lpflow.toml (doc/cells.md gives every key), with its ports
   in the kit netlist's order, and add it to the cell list of tests/test_cells.py, which holds every
   entry to the kit's netlist and Liberty.
2. `hidrift grid --cells CELL` runs the grid study on the cell alone. Starting from the kit's grid of each
   delay arc, it adds points round by round (at most 6 rounds and 14 points an axis) until every
   midpoint interpolates within half the bound. It writes the cell's [[arc]] entries, with their rounds
   and the command, into the generated file cells/grids.toml and keeps the other cells' grids as they
   stand. `make grid` studies every built cell again.
3. Add the name to `BUILT_CELLS` in hidrift/characterize/flow.py, the cells that `hidrift characterize`,
   `hidrift grid` and `hidrift age stress` take by default, and run the session with `make library`. It
   refuses a cell whose grids do not cover its delay arcs exactly or lack a kit index point, and writes
   build/lib/tt_025C_1v80/cells/CELL.lib, the merged library, checkpoints.csv and session.json.
4. `make check-points` compares the written tables with the session's direct runs at the midpoints and
   unseen points, within 5% or 2 ps. It writes build/lib/tt_025C_1v80/checkpoints.report.csv, a row a
   point with its error_of_bound and passed, prints each miss and fails on any.
5. `make signoff-fresh` runs signoff on signoff/fresh.toml (after `make report-sample`, which builds the
   aged library too) and judges the cells that signoff/fresh.limits.toml lists. That file and
   signoff/pending are copied from the lock, and a cell not built yet stands on the pending list as
   `fresh:liberty:CELL/tt_025C_1v80/present`. Once the cell passes, `make rebuild` writes its committed
   file into lib/hd/ for signoff's rebuilt check, and its pending rows are dropped.
6. A missed delay or slew is never pending. While the cell's model misses, its name is taken out of
   `BUILT_CELLS` again, so the written library leaves it out. Its present row then stays on
   signoff/pending beside a row `hidrift:left-out:CELL` that gives its measured error, until it passes.

## Liberty commands

The `hidrift` command also works on any Liberty file. doc/liberty.md describes each command and what
it refuses.

| command | what it does |
|---|---|
| `hidrift roundtrip FILE\|FOLDER ...` | parse, write, parse again and compare, printing each file's times and peak memory |
| `hidrift subset IN OUT --cells a,b` | keep the named cells and the header |
| `hidrift split IN OUTDIR` | one file per cell and one for the header; a cell file of 50 KB or more is refused |
| `hidrift merge OUT IN ...` | join per-cell files whose headers are equal |
| `hidrift scale IN OUT --kind delay --factor 1.05` | multiply tables of a kind (delay, slew, constraint, power) by a number or a factor table, narrowed by cell, pin, related pin, table, timing_type and when |
| `hidrift edit IN OUT --set PATH=VALUE --remove PATH` | set or remove attributes by path |
| `hidrift shifts BEFORE AFTER` | the largest change of each delay, slew and constraint table between two libraries on the same grids |
| `hidrift check mapping LIB ...` | map synth/lpflow.v onto each library with Yosys; fails on a cell left unmapped or a Yosys warning |
| `hidrift check paths --library LIB` | OpenSTA path delays of synth/paths.v against ngspice on the transistor netlists |
| `hidrift check constraints --library LIB` | a latch's setup, hold and pulse width against a second ngspice bench |
| `hidrift age derates --fresh LIB --aged LIB --out CSV` | aged over fresh at every grid point of two libraries on the same grids |
| `hidrift age library --fresh DIR --direct DIR --derates CSV --profile P --out DIR` | the aged library from the fresh one by the scale and edit operations |
| `hidrift check derate` | the aged netlists' output-rise derate of clkinvkapwr_2 A→Y and isobufsrc_4 SLEEP→X against an alpha-power estimate (doc/aging.md) |

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every simulation (one thread a run) |
| OpenSTA | reading the libraries and timing paths |
| Yosys | reading and mapping onto the libraries |
| signoff | the project's sign-off of the written libraries |

A hidrift command looks for each tool that it needs (ngspice, sta or yosys) before it reads or writes
anything, and stops with one line such as "ngspice is not on the path" when one is missing.

Only a last line of `SIGNOFF PASS` from signoff is signed off. `SIGNOFF OPEN` means that every failing
item stands on signoff/pending, which CI prints.

## Documents

- doc/liberty.md: the Liberty core, its commands and its proofs
- doc/method.md: the characterisation method as built
- doc/cells.md: the keys of the cell file cells/lpflow.toml, each with its meaning, type and example
- doc/aging.md: the ageing stage as built: the R-D solver, the stress stage, the aged netlists and their
  checks, the aged session, the derates and the aged library
- doc/results.md: figures, each with the run that made it
- doc/aging_report.md: the ageing report of the default profile, as `make rebuild` writes it
- doc/design_review.rst: the findings of the design reviews and the tests that cover them
