# Results

Each figure below names the run that made it. The characterisation runs (grid study, session, check
points, signoff) were made on 2026-12-19 on the development machine, from the commit that added
cells/grids.toml. A run of `.ci/run` repeats the session and the signoff run and prints the same
figures, because every input and seed is fixed. The Liberty core's runs were made on 2026-12-20 on
the same machine (8 cores, Python 3.11.7), from commit ea08f8d, which added `hidrift roundtrip`.

## Round trip of the kit's corners

Run: `make roundtrip` (two workers), which round-tripped every .lib of the kit's sky130_fd_sc_hd lib
folder into build/roundtrip/. All 18 files, the two ccsnoise files included, came back with every
value identical. The run took 77 s of wall time.

| files | cells each | size | time a file (parse, write, parse again, compare) | peak memory a file |
|---|---|---|---|---|
| 16 plain corners | 428 | 12.8 to 12.9 MB | 3.9 to 7.2 s | 136 to 137 MB |
| ff_n40C_1v95_ccsnoise | 428 | 71.3 MB | 27.7 s | 511 MB |
| ss_n40C_1v60_ccsnoise | 428 | 67.9 MB | 24.1 s | 491 MB |

## report_checks, original against round-tripped

Run: `make report-checks` after the round trip above. Yosys mapped synth/small.v onto the shipped
tt_025C_1v80 file as 50 cells (among them 4 dlxtn_1 latches and 13 flip-flops of kinds dfrtp_1,
dfxtp_1 and edfxtp_1). OpenSTA's report_checks gave identical text for the original file and its
round-tripped copy.

| path type | paths | endpoints | paths through a latch |
|---|---|---|---|
| max | 38 | 30 | 12 |
| min | 38 | 30 | 8 |

## CI step times

Run: `.ci/run` in a clean clone of commit ea08f8d, held to two cores with taskset and with an empty
HOME. It ended green in 380 s.

| step | time |
|---|---|
| install | 33 s |
| tests (313) | 39 s |
| round trip of 18 corners, two workers | 78 s |
| report_checks | 3 s |
| library (393 transients; the session's wall time 207 s, of which 31.6 s model load) | 212 s |
| check points | 1 s |
| signoff | 6 s |

The session took longer here than in the earlier CI run (132.6 s), with the same 393 transients and
no other run of ours on the machine. We did not look further into the difference.

## Round-trip benchmark

Run: `make bench` (bench/roundtrip.py, three repeats, each run in a fresh process, the two tools
alternating) on an otherwise idle machine. The round trip is parse, write and parse again; hidrift's
own comparison of the two trees is timed apart.

| tool | parse | write | parse again | round trip | compare | peak memory |
|---|---|---|---|---|---|---|
| hidrift | 2.21 s | 0.54 s | 1.66 s | 4.28 s | 0.32 s | 136 MB |
| liberty-parser 0.0.29 | 11.65 s | 0.56 s | 11.46 s | 23.72 s | | 205 MB |

hidrift's round trip of the tt corner is 5.5 times as fast as liberty-parser's, against a goal of at
least 4. An earlier run of the same command while two other test runs shared the machine gave 4.1
times, so the margin depends on the load. On the larger ccsnoise corner (ff_n40C_1v95_ccsnoise,
71.3 MB) hidrift's peak memory was 511 MB, against a goal of under 1 GB. liberty-parser was not run on
the ccsnoise corner.

## Grid study

Run: `hidrift grid --corner tt_025C_1v80` (four rounds in build/runs/grid-tt_025C_1v80-1 to -4), which
wrote cells/grids.toml. The error is the largest of any midpoint over every delay and slew table of
the arc, as a share of the full bound (5% or 2 ps).

| cell | arc | round | grid | worst midpoint | midpoints over half the bound |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | A→Y | 1 | 7×7 (the kit's) | 1.71 | 90 |
| | | 2 | 12×13 | 0.62 | 6 |
| | | 3 | 14×13 | 0.50 | 1 |
| | | 4 | 14×14 | 0.49 | 0 |
| lpflow_clkbufkapwr_8 | A→X | 1 | 7×7 (the kit's) | 0.74 | 21 |
| | | 2 to 4 | 10×11 | 0.49 | 0 |

The rounds simulated 338, 974, 1074 and 1128 transients. On the kit's grid, clkinvkapwr_2 misses the
full bound at midpoints (1.71 times it at worst), as finding R15 of the design review reports.

## Session

Run: `make library` (build/runs/tt_025C_1v80).

| figure | value |
|---|---|
| transients | 393 |
| wall time | 127 s |
| sourcing the two benches (model load) | 17.1 s |

A run of `.ci/run` in a clean clone, held to two cores with taskset and with an empty HOME, gave the
same 393 transients in 132.6 s (18.6 s of model load), the same check-point figures and the same kit
median, and took 185 s from install to the end of signoff.

## Check points

Run: `make check-points` on the library of the session above. Each point's table value, interpolated
from the written library, is compared with its own ngspice run.

| cell | arc | points | table values checked | missed 5% or 2 ps | worst, share of the bound |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | A→Y | midpoints | 148 | 0 | 0.49 |
| | | unseen | 48 | 0 | 0.26 |
| lpflow_clkbufkapwr_8 | A→X | midpoints | 104 | 0 | 0.47 |
| | | unseen | 48 | 0 | 0.17 |

## signoff

Run: `signoff run signoff/fresh.toml` (signoff 1.6c) on the library of the session above. The verdict is
SIGNOFF OPEN: liberty is open on the four cells that are not characterised yet, each on
signoff/pending, and lock, logic, arcs and reference pass.

| figure | value |
|---|---|
| kit median error, tt_025C_1v80, plain netlists | 11.9% over 1224 entries (at most 25%); clkbufkapwr_8 is furthest at 17.2% |
| arcs items | 18 of 18 within 5% or 2 ps, on and between grid points |

Pin capacitance, our definition (charge over the input ramp, mean of rise and fall) beside the charge
over swing that signoff's own ngspice run gives. signoff compares the two within a factor of 1.35.
The second simulation of our own definition (decks/pincap.sp) is not built yet and stands on
signoff/pending as hidrift:release2:capacitance.

| cell | pin | rise | fall | capacitance | signoff's charge over swing |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | A | 3.934 fF | 3.668 fF | 3.801 fF | 4.49 to 4.496 fF |
| lpflow_clkbufkapwr_8 | A | 2.947 fF | 2.790 fF | 2.869 fF | 3.416 to 3.418 fF |
