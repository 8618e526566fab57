# Results

Each figure below names the run that made it. The characterisation runs of the first two cells (their
grid study) were made on 2026-12-19 on the development machine, from the commit that added
cells/grids.toml. The grid study of the isolation cells and the level shifter was made on 2026-12-20 on
the same machine from the working tree of the commit that added them. The grid study of the isolation
latch was made on 2026-12-20 on the same machine from the working tree of the commit that added the
latch. The recheck of every grid, and the session, check points, settled-state, constraint,
timed-path, signoff, capacitance, mapping and histogram runs of all six cells, were made on 2026-12-20
on the same machine from the working tree of the commit that runs each edge from its settled state
(finding H1 in doc/design_review.rst). A run of
`.ci/run` repeats the session and every check after it and prints the same figures, because every
input and seed is fixed. The Liberty core's runs were made on 2026-12-20 on the same machine
(8 cores, Python 3.11.7), from commit ea08f8d, which added `hidrift roundtrip`. The aged library's
figures come from the clean-clone CI run of commit 7751927 on 2026-12-21, the newest CI step times
from that of commit b595372 on the same day, and the model-loading probes from the development machine
on the same day.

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

Run: `make report-checks` in the CI run of commit be11139. Yosys mapped synth/small.v onto the shipped
tt_025C_1v80 file as 54 cells (among them 4 dlxtn_1 latches, 13 flip-flops of kinds dfrtp_1, dfxtp_1 and
edfxtp_1, the four lpflow cells that small.v places by name, and an lpflow_isobufsrc_1 that abc chose as
a gate). OpenSTA's report_checks gave identical text for the original file and its round-tripped copy.

| path type | paths | endpoints | paths through a latch |
|---|---|---|---|
| max | 40 | 32 | 14 |
| min | 40 | 32 | 10 |

## CI step times

Runs: `.ci/run` in clean clones of commit 9a9e783 (the flat model copy) and of commit 9829490 before it
(the landed release 3), both on the development machine on 2026-12-21, each held to the same two cores
with taskset and an empty HOME. Both ended green. 9a9e783 took 1450 s of wall time and its 34 steps sum
to 2719 s. 9829490 took 1710 s and its 31 steps sum to 3307 s. The landed release 3 had taken 1898 s
with steps summing to 3711 s on the machine that landed it. Each run shared the machine with a run of the
test suite on a third core (Model loading outside the session, below).

| step | 9829490 | 9a9e783 |
|---|---|---|
| install (venv, pip, apt) | 53 s | 54 s |
| models-tt, models-ss, models-ff (the flat copies) | | 2 s, 2 s, 2 s |
| stress | 21 s | 13 s |
| library (fresh session) | 840 s (wall 832.0 s, model load 55.5 s) | 874 s (wall 865.5 s, model load 58.8 s) |
| aged-session | 872 s (wall 862.3 s, model load 56.3 s) | 896 s (wall 883.0 s, model load 60.6 s) |
| test | 596 s (1197 tests) | 335 s (1240 tests) |
| rd-check | 6 s | 7 s |
| check-idvg | 14 s | 4 s |
| roundtrip, two workers | 130 s | 167 s |
| report-checks | 4 s | 6 s |
| check-points, aged-check-points | 1 s, 2 s | 2 s, 1 s |
| check-settled | 14 s | 4 s |
| check-capacitance, aged-check-capacitance | 92 s, 131 s | 56 s, 37 s |
| check-constraints, aged-check-constraints | 58 s, 114 s | 59 s, 64 s |
| paths, aged-paths | 17 s, 24 s | 4 s, 5 s |
| derates, aged-library | 2 s, 1 s | 2 s, 2 s |
| derate-views (with the plot), check-derate-rows | 19 s, 2 s | 21 s, 2 s |
| slack | 7 s | 8 s |
| check-derate | 66 s | 12 s |
| aged-report, report-sample | 2 s, 2 s | 2 s, 1 s |
| libraries | 2 s | 2 s |
| mapping | 3 s | 3 s |
| signoff-fresh | 13 s | 16 s |
| signoff-aged (its planted fault) | 192 s (179 s) | 47 s (33 s) |
| histograms | 7 s | 7 s |

Every figure that the flat copy should not move came out the same in both runs. The kit medians
(13.524572% fresh and 13.154970% aged, 22.031423% and 22.924947% for the latch's constraints), signoff's
verdicts (arcs 86 of 86, rebuilt 7 of 7 and 6 of 6, faults 1 of 1), and the files that the checks wrote
were byte-identical: the check points, capacitance, constraint, timed-path, slack and settled reports,
the derate check's report, stress.csv, states.csv, idvg.csv, derates.csv, derates.tcl, the aged
netlists, the per-cell library files of both sessions and the report sample. The two sessions still load
the models with `.lib`, so their steps did not shrink. The remaining differences between the runs
(roundtrip 130 s and 167 s, the sessions 4% slower) come from the machine: the round trip runs no
deck, and the sessions' benches differ from the earlier run's only by a comment line and their folder.

An earlier clean-clone run of release 3e (commit b595372, 2026-12-21) was held to two cores with taskset
and an empty HOME on the machine of that day. It ended green in 1764 s of wall time, against the limit of 3600 s. After the install and
the stress stage, every step ran in one `make -k -j2 ci`, the two sessions first and side by side, and
the rest beside them as cores came free. The 31 steps' own times sum to 3423 s.

| step | time |
|---|---|
| install (venv, pip, apt) | 48 s |
| stress | 23 s |
| library (fresh session, wall 852.9 s, model load 58.4 s) | 861 s |
| aged-session (wall 885.9 s, model load 57.6 s) | 896 s |
| test (1197 tests) | 673 s |
| roundtrip, two workers | 163 s |
| report-checks | 5 s |
| rd-check | 10 s |
| check-idvg | 24 s |
| check-points, aged-check-points | 1 s, 2 s |
| check-settled | 23 s |
| check-capacitance, aged-check-capacitance | 98 s, 85 s |
| check-constraints, aged-check-constraints | 66 s, 93 s |
| paths, aged-paths | 23 s, 15 s |
| derates, aged-library | 2 s, 2 s |
| derate-views (with the plot), check-derate-rows | 20 s, 1 s |
| slack | 4 s |
| check-derate | 85 s |
| aged-report, report-sample | 2 s, 1 s |
| libraries | 1 s |
| mapping | 3 s |
| signoff-fresh, signoff-aged (with the planted fault, 158 s) | 14 s, 172 s |
| histograms | 7 s |

The run of commit be11139 before it, without the derate check, the planted fault and the committed
samples, ended green in 1422 s with its 28 steps summing to 2774 s (tests 496 s for 1147 tests). The
derate check runs five times in this run: once as its own step, twice in signoff's faults check (on a
clean copy and on the patched one) and twice in the tests (the clean check and the doubled-shift copy),
about 80 s each.

The run of commit 7751927 before that, without the derate views, the slack check, the aged paths and
the report, ended green in 1544 s with its steps summing to 2958 s (tests 580 s for 1033 tests), on the
same machine on the same day.

The steps ran two at a time, so each took longer than alone. The tests took 496 s beside the benches,
and 352 s for 1143 tests alone on the development machine on 2026-12-21. The clean-clone run of
commit b04e40c, in which the tests took the second core while the fresh session ran and the aged
session waited for them, ended green in 1824 s, with model loads of 317.1 s and 353.0 s.

The runs below were of the earlier serial .ci/run.

Run: `.ci/run` in a clean clone of commit 2410520, held to two cores with taskset and with an empty
HOME. It ended green in about 1070 s, the sum of its steps.

| step | time |
|---|---|
| install (with the plots extra) | 30 s |
| tests (611) | 214 s |
| round trip of 18 corners, two workers | 51 s |
| report_checks | 2 s |
| library (1824 transients; the session's wall time 651.3 s, of which 164.5 s model load) | 655 s |
| check points | 0 s |
| capacitance, second simulation | 45 s |
| constraints, second bench | 45 s |
| timed paths | 14 s |
| mapping | 1 s |
| signoff | 7 s |
| histograms | 4 s |

That run gave SIGNOFF PASS and the same kit medians (13.56898% for delays and slews, 22.03142% for
the latch's constraints) as the development runs below. An earlier run of `.ci/run` on commit
7c6cce5, with five cells, took about 860 s, 598 s of it for its library step (1072 transients).

A clean-clone run of `.ci/run` on commit 14103a9, which added the R-D solver, ended green in about
1790 s on two cores with an empty HOME. Its new step, `make rd-check`, took 6 s. That run shared the
machine with a second clean-clone run on two other cores, and its other steps were slower than the
table above (tests 336 s, library 1109 s with a session wall time of 1100.3 s, of which 349.3 s model
load). A run of the commit before it (0e1bdde), made at the same time, took about the same (tests
336 s, library 1088 s), so the slowdown does not come from the change. A later clean-clone run of
commit 3937487, alone on the machine, ended green in about 1580 s and was still slower than the table
above (tests 327 s, rd-check 6 s, library 965 s with a session wall time of 959.9 s, of which 281.7 s
model load), so the machine itself ran slower that day than on the day of the table.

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

## R-D model check benchmark

Run: `.venv/bin/hidrift rd check` pinned to one core (`taskset -c 5`), timed as a whole process from
start to exit, five counted runs after one warm-up, on the development machine on 2026-12-20 from the
working tree of the commit that added the solver, while two clean-clone CI runs used four other cores.
The run covers every row of the check, the model rows, the cycled rows and the mesh rows, with
Python's start and imports.

| figure | min | median | max |
|---|---|---|---|
| wall time | 5.17 s | 5.58 s | 5.88 s |
| user + system time | 5.17 s | 5.57 s | 5.87 s |
| peak memory | 74.9 MiB | 75.0 MiB | 75.5 MiB |

The median is 5.58 s against a goal of under 10 s on one core. It is a benchmark and no test times it.

## Grid study

The error is the largest of any midpoint over every delay and slew table of the arc, as a share of the
full bound (5% or 2 ps). Three runs wrote cells/grids.toml, each arc of which names its command.

- `hidrift grid --corner tt_025C_1v80` for clkinvkapwr_2 and clkbufkapwr_8, in one session a round
  (build/runs/grid-tt_025C_1v80-1 to -4, 2026-12-19). Its rounds simulated 338, 974, 1074 and 1128
  transients.
- `hidrift grid --corner tt_025C_1v80 --cells inputiso1p_1,isobufsrc_4,lsbuf_lh_isowell_4 --jobs 3`
  (full cell names), one session a cell, three at a time (build/runs/grid-tt_025C_1v80-1 to -3,
  2026-12-20). Its rounds simulated 845, 1701 and 1801 transients, the longest session of a round
  taking 189, 416 and 440 s. That run's code still ran a cell whose grids had stopped growing, so
  those cells show repeated rounds.
- `hidrift grid --corner tt_025C_1v80 --cells sky130_fd_sc_hd__lpflow_inputisolatch_1`, one session a
  round (build/runs/grid-tt_025C_1v80-1 and -2, 2026-12-20). Its rounds simulated 338 and 454
  transients in 152 and 150 s.

| cell | arc | round | grid | worst midpoint | midpoints over half the bound |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | A→Y | 1 | 7×7 (the kit's) | 1.71 | 90 |
| | | 2 | 12×13 | 0.62 | 6 |
| | | 3 | 14×13 | 0.50 | 1 |
| | | 4 | 14×14 | 0.49 | 0 |
| lpflow_clkbufkapwr_8 | A→X | 1 | 7×7 (the kit's) | 0.74 | 21 |
| | | 2 to 4 | 10×11 | 0.49 | 0 |
| lpflow_inputiso1p_1 | A→X | 1 | 7×7 (the kit's) | 1.04 | 13 |
| | | 2 and 3 | 9×10 | 0.46 | 0 |
| | SLEEP→X | 1 | 7×7 (the kit's) | 0.93 | 11 |
| | | 2 and 3 | 9×10 | 0.45 | 0 |
| lpflow_isobufsrc_4 | A→X | 1 | 7×7 (the kit's) | 0.67 | 15 |
| | | 2 and 3 | 10×10 | 0.35 | 0 |
| | SLEEP→X | 1 | 7×7 (the kit's) | 2.01 | 62 |
| | | 2 | 11×13 | 0.66 | 13 |
| | | 3 | 13×13 | 0.43 | 0 |
| lpflow_lsbuf_lh_isowell_4 | A→X | 1 to 3 | 7×7 (the kit's) | 0.33 | 0 |
| lpflow_inputisolatch_1 | D→Q | 1 | 7×7 (the kit's) | 0.64 | 6 |
| | | 2 | 8×10 | 0.45 | 0 |
| | SLEEP_B→Q | 1 and 2 | 7×7 (the kit's) | 0.48 | 0 |

On the kit's grid, clkinvkapwr_2 misses the full bound at midpoints (1.71 times it at worst), as
finding R15 of the design review reports. Every arc but the level shifter's gained points:

- isobufsrc_4 SLEEP→X gained the most, six slews and six loads. Its cell_fall falls towards zero and
  below as the slew grows at light loads, because the output starts to fall before SLEEP reaches its
  threshold (at 1.5 ns and 0.5 fF the written cell_fall is −7.32 ps). The 2 ps part of the bound
  applies there, and the slew intervals from 0.65 ns up were split down to 0.21 ns (0.863, 1.075 and
  1.288 ns were added).
- inputiso1p_1 gained two slews (0.467 and 1.075 ns) and three loads on both arcs, isobufsrc_4 A→X
  three slews and three loads.
- The level shifter's delays are long (80 ps and more at the lightest load), so 2.5% is a wide margin
  and its kit grid held every midpoint within 0.33 of the bound.

The study above ran both edges of a point in one transient. Once each edge ran from its settled
state, `hidrift grid --recheck --jobs 6` ran one round of the study's midpoints on the grids of
cells/grids.toml as they stand (build/runs/grid-recheck-tt_025C_1v80, 6766 transients, the longest
session 419 s, with isobufsrc_4's). Every arc's worst midpoint came out as in its last round above,
from 0.33 (lsbuf_lh_isowell_4) to 0.49 (clkinvkapwr_2, clkbufkapwr_8) of the bound, and no midpoint
missed half the bound, so no grid was studied again.

## Session

Run: `make library` (build/runs/tt_025C_1v80), all six cells in one ngspice session.

| figure | value |
|---|---|
| transients | 3086 (2144 for the five combinational cells, 942 for the latch) |
| of which constraint steps | 562 |
| wall time | 958.5 s |
| sourcing the six benches (model load) | 274.7 s |

Each point now runs two transients, one an edge, each about half as long as the one transient that
held both edges before. A session of the commit before, run from a clean clone on the same machine
and day, took 914.6 s for 1824 transients, of which 277.9 s were model load. Both sessions shared the
machine with other runs, so the two compare only roughly. The simulation time beyond the model load grew from 636.7 s to 683.8 s (7%). Each point
now solves two DC operating points instead of one, and we did not measure how much of the growth that
explains. In a clean-clone run of `.ci/run` on commit 2ec7521 (two cores, empty HOME),
the session took 983.4 s for 3086 transients, of which 296.9 s model load, and the library step 991 s.
The last clean-clone run of the commit before (866924a), on the same machine earlier the same day in the
same way, took 953 s for the library step. The whole run of 2ec7521 ended green in 1684 s, the sum of
its steps, against the 60 minutes allowed.

Sourcing grows with each bench sourced: 7.5, 18.0, 28.1, 45.3, 82.2 and 93.7 s for clkinvkapwr_2,
clkbufkapwr_8, inputiso1p_1, isobufsrc_4, lsbuf_lh_isowell_4 and inputisolatch_1, in that order. From
commit 7751927 on, the session sets `sourcepath` back before each bench, and the growth is gone (next
section).

## Model loading in one session

Each bench of the session loads the models with `.lib` of libs.tech/combined/sky130.lib.spice, section
tt, and each load used to be slower than the last (7.5 s for the first bench and 93.7 s for the sixth
in the session above). Probes on the development machine on 2026-12-21, with the bare bench of
clkinvkapwr_2 (its supplies, input, load and cell, no plan) sourced several times in one ngspice
session, found the cause.

ngspice-45 appends the folder of every file it reads to the variable `sourcepath`, and never drops a
folder that is already there. Each append copies the whole list and sets it again (`add_to_sourcepath`,
called from `inp_read` in ngspice's src/frontend/inpcom.c, read in a public copy of a later version that
checks for a folder given twice, which our binary evidently does not). `.lib` of the combined file reads
the include files of all 19 of its sections, 2,186 files, so each bench adds about 2,188 entries, and
every later bench rebuilds a longer list 2,188 times. `remcirc`, `destroy all`, `reset` and
`ng_nomodcheck` leave `sourcepath` alone, which is why none of them helped. Printing `set` before and
after each source showed `sourcepath` as the only variable that grew, and a deck of 100 includes from
one folder made it grow by 101 entries a source.

| remedy, bare bench sourced three times | whole-process time, median | runs |
|---|---|---|
| as the session was (`.lib`, `remcirc` between sources) | 52.9 s | 3 |
| `sourcepath` set back before each source | 26.2 s (0.47 of the above, paired) | 3 |
| `set sourcepath = ( . )` once at the start | 65.2 s (the list still grew: 7.1, 22.7, 48.3 s a source) | 3 |
| `sourcepath` set back, with Debian's jemalloc preloaded | 15.8 s against 25.9 s without it | 3 |
| the 5 `.param` and 13 `.include` lines of section tt in the bench instead of `.lib` | 1.19 s | 5 |

Glibc's malloc tunables (mxfast=0, tcache_count=0, trim_threshold=0) gave 49.9, 52.3 and 61.7 s against
54.7 s for the control in single runs, and jemalloc alone halved every load but kept the growth, so
the allocator sets only the cost of each copy.

decks/char_session.sp now saves `sourcepath` before the loop over cells and sets it back before each
`source`. The fresh session of commit ba10db9, run on the development machine on 2026-12-21, loaded its
six benches in 8.2, 15.0, 33.0, 56.2, 70.6 and 79.0 s (262.0 s). A copy of its run folder with that
change alone, run in a folder of its own on the same machine and day, loaded them in 8.8, 8.6, 6.4,
8.4, 9.2 and 10.3 s (51.7 s), and all 14,766 RESULT and constraint lines of its log were identical to
the original's. The same copy with the tt section's lines in place of
`.lib` loaded each bench in 0.3 to 0.5 s (2.2 s in all), again with every line identical. The session
keeps `.lib`, as the kit names its models, so each of its loads still costs about 8 s, as in a fresh
ngspice process, because one load reads 2,186 files. Every other deck now includes a flat copy of the
section (next section).

## Model loading outside the session

Run: the decks of `bench/model_load.py` (the models of a section and one NMOS at its operating point)
on the development machine on 2026-12-21, from the working tree of commit 9a9e783. Each way was run
whole five times after one run not counted, the two ways in turn and pinned to one core, timed from
outside the process.

| section | `.lib` of the combined file, median | flat copy, median | flat over `.lib`, median of pairs |
|---|---|---|---|
| tt | 7.14 s | 0.318 s | 0.049 |
| ss | 8.37 s | 0.377 s | 0.042 |
| ff | 8.01 s | 0.325 s | 0.043 |

The test suite, in a clean clone with an empty HOME, pinned to one core with taskset beside the CI
run of the same commit on two other cores, took 515.8 s for 1197 tests at commit 9829490 and 344.3 s for
1240 tests at commit 9a9e783 (pytest's own figures). About 60 s of the second figure is the equivalence
test of tests/test_models.py, which loads the kit with `.lib` six times on purpose. The suite's longest
tests now run transients rather than loads: the time-step study of the latch's setup takes 59 s, the
constraint bench's bisection 29 s and the capacitance bench of the latch about 20 s a test.

## Input crossings, provenance and the tests without the kit

Run: `.ci/run` in a clean clone of commit b13a7eb on the development machine on 2026-12-21, held to two
cores with taskset and an empty HOME. It ended green in 1524 s of wall time, and its 35 steps sum to
2827 s, against 1439 s and 2691 s for the run of commit 0d22dad before it on the same machine and day.
Both signoff runs ended SIGNOFF PASS, and the kit medians (13.524572% fresh and 13.154970% aged,
22.031423% and 22.924947% for the latch's constraints) were those of the run before.

| figure | fresh session | aged session |
|---|---|---|
| largest measured input crossing off its computed time, over every grid and check point and both edges | 0.0006 of the ramp | 0.0006 of the ramp |
| bound | 0.01 of the ramp | 0.01 of the ramp |
| wall time, model load | 855.9 s, 55.9 s | 888.7 s, 54.9 s |

The new measurements moved no table value. `make rebuild` on the tree of that commit wrote the twelve
committed cell files of lib/hd/ again, and each differs from the one before only in its first line, which
now gives the provenance. The ageing report sample came out unchanged.

The step `test` ran 1347 tests in 389 s (335 s for 1240 tests in the run of 9a9e783). Of the added
tests, the session that checks the recorded provenance takes about 40 s. The new step `test-nokit` ran
the 1247 tests not marked `kit` with PDK_ROOT unset and only sh and python3 on the path in 36 s, and
passed. The other 100 tests carry the mark.

## Check points

Run: `make check-points` on the library of the session above. Each point's table value, interpolated
from the written library, is compared with its own ngspice run. The session checks 221 midpoints and
108 unseen points, 329 in all, each with four tables.

| cell | arc | points | check points | table values checked | missed 5% or 2 ps | worst, share of the bound | worst table and point (ns, pF) |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | A→Y | midpoints | 37 | 148 | 0 | 0.49 | cell_fall 0.374419, 0.0212385 |
| | | unseen | 12 | 48 | 0 | 0.26 | fall_transition 0.075804, 0.010868 |
| lpflow_clkbufkapwr_8 | A→X | midpoints | 26 | 104 | 0 | 0.47 | fall_transition 1.28768, 0.173368 |
| | | unseen | 12 | 48 | 0 | 0.17 | cell_rise 0.39679, 0.0043341 |
| lpflow_inputiso1p_1 | A→X | midpoints | 23 | 92 | 0 | 0.36 | cell_rise 0.202392, 0.00291892 |
| | | unseen | 12 | 48 | 0 | 0.32 | cell_rise 0.098103, 0.0006448 |
| | SLEEP→X | midpoints | 23 | 92 | 0 | 0.36 | cell_rise 0.202392, 0.00291892 |
| | | unseen | 12 | 48 | 0 | 0.35 | cell_rise 0.22506, 0.0015701 |
| lpflow_isobufsrc_4 | A→X | midpoints | 25 | 100 | 0 | 0.33 | fall_transition 1.28768, 0.172301 |
| | | unseen | 12 | 48 | 0 | 0.22 | fall_transition 1.1683, 0.20001 |
| | SLEEP→X | midpoints | 34 | 136 | 0 | 0.40 | cell_fall 0.374419, 0.0164301 |
| | | unseen | 12 | 48 | 0 | 0.29 | cell_fall 0.59241, 0.142 |
| lpflow_lsbuf_lh_isowell_4 | A→X | midpoints | 16 | 64 | 0 | 0.33 | cell_fall 1.07537, 0.0349048 |
| | | unseen | 12 | 48 | 0 | 0.30 | cell_fall 0.41355, 0.0028762 |
| lpflow_inputisolatch_1 | D→Q | midpoints | 21 | 84 | 0 | 0.39 | cell_rise 0.466527, 0.00482632 |
| | | unseen | 12 | 48 | 0 | 0.23 | cell_rise 0.35533, 0.013237 |
| | SLEEP_B→Q | midpoints | 16 | 64 | 0 | 0.48 | cell_rise 1.07537, 0.000905225 |
| | | unseen | 12 | 48 | 0 | 0.42 | fall_transition 0.012489, 0.0018985 |

Each worst share is the one that the session of the commit before gave, to two decimals.

## Tables moved by the settled state

Run: `hidrift shifts` of the library of the commit before (made in a clean clone at commit 866924a on
the same day) against the library of the session above. Of the 41 delay, slew and constraint tables,
18 changed and no constraint table did. The table below gives each arc's largest change. The other
changed tables moved by 0.2 ps or less.

| cell | arc | table | largest change | at slew, load | before | after |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A→X | cell_fall | +7.06 ps (+1.00%) | 0.01 ns, 0.164805 pF | 703.20 ps | 710.26 ps |
| | SLEEP→X | cell_fall | +7.92 ps (+1.11%) | 0.01 ns, 0.164805 pF | 713.80 ps | 721.72 ps |
| lpflow_isobufsrc_4 | SLEEP→X | cell_rise | +3.65 ps (+2.46%) | 0.466527 ns, 0.0005 pF | 148.63 ps | 152.28 ps |
| | | rise_transition | −2.96 ps (−3.34%) | 0.650743 ns, 0.0005 pF | 88.66 ps | 85.70 ps |
| lpflow_inputisolatch_1 | D→Q | cell_fall | +7.93 ps (+0.98%) | 0.01 ns, 0.162058 pF | 807.10 ps | 815.04 ps |
| | SLEEP_B→Q | cell_fall | +1.66 ps (+0.21%) | 0.01 ns, 0.162058 pF | 807.47 ps | 809.13 ps |

Each delay that moved by more than 0.2 ps grew, so the earlier tables were optimistic there. The
isobufsrc_4 rise is the leakage node of finding H1. The three falls at 0.16 pF have a second cause. In
the old transient the output had not reached its rail when the second edge began, though it was
inside the 2% settling limit: the session log of the commit before gives 1.7865 V (inputiso1p_1
A→X), 1.7853 V (D→Q) and 1.7965 V (SLEEP_B→Q) against 1.8 V, so each fall started early.

## Settled-state second simulation

Run: `make check-settled` on the library of the session above, and the same command on the library
of the commit before. decks/settled_edge.sp runs each point from the DC state with a 1 ps step and
measures the input's crossing as well as the output's.

| point | library before | library after | settled_edge.sp | before against it | after against it |
|---|---|---|---|---|---|
| isobufsrc_4 SLEEP→X cell_rise, 0.122474 ns, 1.41285 fF | 85.400 ps | 87.831 ps | 87.820 ps | −2.756% (miss) | +0.012% (pass) |
| inputiso1p_1 A→X cell_fall, 0.122474 ns, 1.31413 fF | 185.759 ps | 185.757 ps | 185.779 ps | −0.011% (pass) | −0.012% (pass) |

The check fails on the library of the deck that held both edges in one transient and passes on the
new one, within the 1% that it requires.

## The isolation latch's constraints

Run: the session above. Rows are the SLEEP_B transition (0.01, 0.5 and 1.5 ns) and columns the D
transition (the same values), in ps. Every table is the passing end of a 1 ps bisection, with Q
loaded by 0.5 fF. The kit's tables, of the same cell at the same corner, are beside ours for
comparison only.

| table | ours | kit |
|---|---|---|
| setup_falling rise_constraint | 5.0, 110.2, 171.8 / −153.0, −63.5, −1.5 / −325.6, −252.0, −195.6 | 0.8, 121.0, 220.3 / −170.7, −60.3, 32.9 / −342.0, −247.4, −165.2 |
| setup_falling fall_constraint | 172.6, 333.4, 572.7 / 79.3, 229.3, 460.2 / 37.9, 138.7, 338.2 | 303.5, 436.0, 609.7 / 218.7, 362.1, 583.5 / 151.1, 288.5, 512.3 |
| hold_falling rise_constraint | 4.7, −91.3, −139.0 / 163.5, 80.0, 32.9 / 339.4, 268.1, 225.0 | 13.0, −106.0, −209.0 / 185.7, 75.2, −24.0 / 361.9, 264.9, 176.6 |
| hold_falling fall_constraint | −132.3, −289.2, −511.6 / −41.4, −191.8, −404.6 / 50.0, −81.5, −284.3 | −199.4, −352.6, −576.4 / −97.5, −248.2, −462.3 / −11.6, −151.4, −360.5 |
| min_pulse_width rise_constraint | 167.1, 833.3, 2500.0 | 311.5, 833.3, 2500.0 |

Setup plus hold is positive at every point of both edges' tables, from 9.7 ps (rise, 10 ps on both
ramps) upwards. Our setup of the falling D edge is 37 to 174 ps shorter than the kit's. At a 10 ps
SLEEP_B ramp that setup is set by capture, not by delay: just short of it Q crosses 50% and returns,
while the D→Q delay of the last passing step is 0.4% to 1.1% below its long-offset value. At the
slower SLEEP_B ramps its last passing delay is 2% to 10% above the long-offset value. The
pulse widths at 0.5 and 1.5 ns are the shortest pulse (one full ramp), where the kit's table
stands too. At 10 ps the pulse width comes from D = 0 (167.1 ps), and D = 1 needs 56.3 ps.

tests/test_timestep.py runs the setup of the rising D edge at a 10 ps SLEEP_B ramp and a 1.5 ns D
ramp with the time step cut tenfold, and the value does not move (171.76 ps both times, in a run of
that test on 2026-12-20). A probe of that point on the same day, with the session's constraint deck
edited by hand and not committed, gave 172.42 ps with a maximum step of a fortieth of the longer ramp
(4 ps), and 171.76 ps with a tenth, a fortieth and a twentieth of the shorter ramp. The step therefore
follows the shorter ramp.

## Constraints against a second bench

Run: `make check-constraints` on the library of the session above (about 50 s). The bench
(decks/constraint_bench.sp) bisects with a 0.1 ps step and must agree with the library within 1 ps,
the session's step. Its point for setup and hold is where the rise and fall tables differ most, so the
swapped edge's difference is given beside each row.

| table | edge | point | library | bench | difference | a swapped edge would give |
|---|---|---|---|---|---|---|
| setup_falling | rise_constraint | SLEEP_B 1.5 ns, D 1.5 ns | −195.587 ps | −196.004 ps | −0.417 ps | −534.2 ps |
| setup_falling | fall_constraint | SLEEP_B 1.5 ns, D 1.5 ns | 338.171 ps | 337.824 ps | −0.347 ps | 533.4 ps |
| hold_falling | rise_constraint | SLEEP_B 1.5 ns, D 1.5 ns | 225.024 ps | 224.677 ps | −0.347 ps | 509.0 ps |
| hold_falling | fall_constraint | SLEEP_B 1.5 ns, D 1.5 ns | −284.296 ps | −284.296 ps | 0.000 ps | −509.3 ps |
| min_pulse_width | rise_constraint | SLEEP_B 10 ps | 167.058 ps | 166.996 ps (D = 0; D = 1 gave 56.340 ps) | −0.061 ps | |

Every difference is zero or negative, as a 1 ps search that stops at or above the 0.1 ps one gives.
Both searches start from the same bracket ends, so the hold of the falling edge lands on the same
midpoint.

## Timed paths

Run: `make paths` on the library of the session above (about 14 s), input transition 0.05 ns, load
0.01 pF. Both paths were timed and none was left out. Every delay is within its bound, and OpenSTA is
0.85% to 3.73% faster than ngspice on every path and edge.

| path | input edge | output edge | OpenSTA | ngspice | error | bound |
|---|---|---|---|---|---|---|
| kapwr_clock | rise | rise | 149.82 ps | 155.17 ps | −3.45% | 10% |
| kapwr_clock | fall | fall | 175.34 ps | 181.01 ps | −3.13% | 10% |
| isolation | rise | rise | 336.39 ps | 349.41 ps | −3.73% | 10% |
| isolation | fall | fall | 454.60 ps | 458.48 ps | −0.85% | 10% |

Stages driven by the ideal ramp agree within 1.7%. Later stages, driven by the waveform of the stage
before, differ by up to 10.3% (the last clkinvkapwr_2 of the clock path on a rising input, 39.92 ps in
OpenSTA against 44.49 ps in ngspice), and only the whole path is judged. tests/test_paths.py compares
the first stage of the clock path with the library table at the same slew and load: cell_rise at
0.05 ns and 3.934 fF is 84.70 ps against 85.16 ps in ngspice, and cell_fall at 3.672 fF is 107.57 ps
against 106.88 ps. The other edge's table would be 21% and 27% off, outside the test's 10%. With the
maximum step cut tenfold in copies of both decks, the path delays moved by 0.041 ps at most (a run
made once on 2026-12-20 while the check was written, with decks edited by hand and not committed,
not a test).

## The level shifter's netlist

tests/test_cdl.py runs a DC sweep of the kit's SPICE subcircuit of lsbuf_lh_isowell_4 and of its CDL
converted by hidrift (tt, 25 C, LOWLVPWR and VPWR at 1.8 V). In a run of the same deck on
2026-12-20, the kit's SPICE netlist gave 0.43 V at the output with A low and 1.38 V with A high, so
it never reaches either rail. The converted CDL gave 4.9 nV and 1.800 V.

## signoff

Run: `signoff run signoff/fresh.toml` (signoff 1.6c) on the library of the session above. The verdict is
SIGNOFF PASS: lock, liberty, logic, reference and arcs pass for all six cells. logic ran the level
shifter on the netlist that signoff/fresh.toml names (its note reads "run with the configured
netlist").

| figure | value |
|---|---|
| kit median error, tt_025C_1v80, plain netlists | 13.52% over 3732 entries (at most 25%) |
| kit median error of the latch's constraints | 22.0% (not judged, because constraint definitions vary) |
| liberty items | 22 of 22 |
| arcs items | 86 of 86 within their bounds, delays and slews on and between grid points, and the latch's setup, hold and pulse width |

signoff's arcs check simulates the latch's constraints at one grid point (SLEEP_B 0.5 ns, D 10 ps, and
SLEEP_B 10 ps for the pulse width). It finds the cell working a little past each table value and
disturbed 30% short of it.

| constraint | edge | table | works at | disturbed at |
|---|---|---|---|---|
| setup_falling | rise | −153.0 ps | −145.3 ps | −198.9 ps |
| setup_falling | fall | 79.34 ps | 85.59 ps | 37.67 ps |
| hold_falling | rise | 163.5 ps | 171.7 ps | 114.5 ps |
| hold_falling | fall | −41.44 ps | −35.19 ps | −83.1 ps |
| min_pulse_width | rise | 167.1 ps | 175.4 ps | 116.9 ps |

Pin capacitance, our definition (charge over the input ramp, mean of rise and fall) beside the charge
over swing that signoff's own ngspice run gives. signoff compares the two within a factor of 1.35.
The second simulation of our own definition is in the next section.

| cell | pin | rise | fall | capacitance | signoff's charge over swing |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | A | 3.934 fF | 3.672 fF | 3.803 fF | 4.49 to 4.496 fF |
| lpflow_clkbufkapwr_8 | A | 2.947 fF | 2.793 fF | 2.870 fF | 3.416 to 3.418 fF |
| lpflow_inputiso1p_1 | A | 0.907 fF | 0.826 fF | 0.867 fF | 0.7226 to 1.09 fF |
| | SLEEP | 0.907 fF | 0.886 fF | 0.896 fF | 0.944 to 1.081 fF |
| lpflow_isobufsrc_4 | A | 1.743 fF | 1.682 fF | 1.713 fF | 2.054 to 2.057 fF |
| | SLEEP | 7.055 fF | 6.633 fF | 6.844 fF | 7.183 to 8.142 fF |
| lpflow_lsbuf_lh_isowell_4 | A | 4.891 fF | 4.460 fF | 4.675 fF | 5.619 to 5.622 fF |
| lpflow_inputisolatch_1 | D | 1.179 fF | 1.086 fF | 1.133 fF | 1.187 to 1.286 fF |
| | SLEEP_B | 1.045 fF | 1.003 fF | 1.024 fF | 1.234 to 1.235 fF |

## The aged library

Run: the clean-clone `.ci/run` of commit 7751927 on 2026-12-21, held to two cores with taskset and an
empty HOME, on the default profile (profiles/ten_years.toml). The fresh and the aged session ran side
by side, one core each, in one make run.

| session | wall time | model load (six benches, in session order) | transients |
|---|---|---|---|
| fresh, tt_025C_1v80 | 814.0 s | 55.8 s (10.1, 10.7, 10.1, 9.3, 6.9, 8.7 s) | 3086 |
| aged, tt_025C_1v80_aged | 822.6 s | 51.2 s (9.9, 10.1, 9.4, 7.6, 7.1, 7.1 s) | 3086 |

The derate step found every fresh value non-zero and wrote 36 tables of factors. Over points whose
fresh value is at least 20 ps, the median derate of the rise delays lies between 1.012 and 1.041 and of
the fall delays between 0.997 and 1.029. The two arcs whose output falls through a PMOS-weakened
switching point get faster: clkinvkapwr_2 A→Y cell_fall (smallest derate 0.688, largest shift −12.0 ps
at 1.5 ns and 0.5 fF) and isobufsrc_4 SLEEP→X cell_fall (smallest 0.741, −7.1 ps at 1.5 ns and 0.5 fF,
where the fresh value is itself negative). The largest shift of all is +78.4 ps, the rise_transition
of inputiso1p_1 at 1.5 ns and 0.165 pF.

| figure | fresh library | aged library |
|---|---|---|
| signoff (signoff 1.6c) | SIGNOFF PASS | SIGNOFF PASS: liberty 22 of 22, logic 6 of 6 on the aged netlists, arcs 86 of 86, reference |
| kit median error, delays and slews, plain netlists | 13.52457% | 13.15497% |
| kit median error of the latch's constraints (not judged) | 22.03% | 22.92% |
| midpoints, missed 5% or 2 ps | 0 of 884 (worst 0.49 of the bound) | 0 of 884 (worst 0.49) |
| unseen points, missed 5% or 2 ps | 0 of 432 (worst 0.42) | 0 of 432 (worst 0.42) |
| pin capacitance against decks/pincap.sp | 27 of 27 values | 27 of 27 values, worst difference 0.0036 fF |
| setup, hold and pulse width against decks/constraint_bench.sp | 5 of 5 within 1 ps | 5 of 5 within 1 ps, worst 0.733 ps |
| mapping of synth/lpflow.v | 63 cells | 63 cells |

Our plain netlists run fast against the kit, so ageing brings the aged library closer to the kit's
fresh tables than the fresh library is.

Worst unseen point of each arc of the aged library, against the aged session's own run at that point:

| cell | arc | table | slew (ns) | load (pF) | table (ns) | ngspice (ns) | share of the bound |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | A→Y | fall_transition | 0.075804 | 0.010868 | 0.0451587 | 0.0445853 | 0.257 |
| lpflow_clkbufkapwr_8 | A→X | cell_rise | 0.39679 | 0.0043341 | 0.173717 | 0.1752 | 0.169 |
| lpflow_inputiso1p_1 | A→X | cell_rise | 0.098103 | 0.0006448 | 0.0685219 | 0.0696172 | 0.315 |
| | SLEEP→X | cell_rise | 0.22506 | 0.0015701 | 0.10411 | 0.105962 | 0.350 |
| lpflow_isobufsrc_4 | A→X | fall_transition | 1.1683 | 0.20001 | 0.233083 | 0.230533 | 0.221 |
| | SLEEP→X | cell_fall | 0.59241 | 0.142 | 0.321205 | 0.326009 | 0.295 |
| lpflow_lsbuf_lh_isowell_4 | A→X | cell_fall | 0.41355 | 0.0028762 | 0.293441 | 0.297833 | 0.295 |
| lpflow_inputisolatch_1 | D→Q | cell_rise | 0.35533 | 0.013237 | 0.282457 | 0.285768 | 0.232 |
| | SLEEP_B→Q | fall_transition | 0.012489 | 0.0018985 | 0.0489163 | 0.0499701 | 0.422 |

Each worst point lies where the fresh library's worst unseen point of that arc lies in the same run,
and each share is within 0.006 of the fresh one. The same aged figures came from the aged session of
the working tree of commit b04e40c on the development machine on 2026-12-21.

Ageing moves a pin capacitance by only 0.3% to 1.1% (clkinvkapwr_2 A from 3.803 fF fresh to 3.768 fF
aged), well inside the capacitance check's bound of 0.1 fF or 5%. That check would therefore pass an
aged library that kept the fresh capacitances. What catches such a library is `hidrift age library`,
which requires every capacitance and constraint to equal the aged session's. The constraint bench does
tell them apart: the aged setup_falling rise_constraint at 1.5 ns and 1.5 ns is −227.2 ps against
−195.6 ps fresh, 32 times its bound.

## Derate views, slack and the aged paths

Run: the clean-clone `.ci/run` of commit be11139 on 2026-12-21, on the default profile. Its kit medians,
check points and signoff results match those of the aged library above.

derates.tcl sets these derates on the fresh library, each cut at six decimals away from the optimistic
side, over points whose fresh value is at least 20 ps:

| cell | -cell_delay -early | -cell_delay -late | -cell_check -late (setup) | -cell_check -early (hold) |
|---|---|---|---|---|
| lpflow_clkbufkapwr_8 | 0.999768 | 1.065353 | | |
| lpflow_clkinvkapwr_2 | 0.687768 | 1.151489 | | |
| lpflow_inputiso1p_1 | 0.998886 | 1.062610 | | |
| lpflow_inputisolatch_1 | 0.995209 | 1.060122 | 1.061872 | 1.392040 |
| lpflow_isobufsrc_4 | 0.740530 | 1.099191 | | |
| lpflow_lsbuf_lh_isowell_4 | 0.990074 | 1.079310 | | |

It names four tables that these multipliers leave optimistic, each on the hold side:

| table | largest optimism | at slew, load (or related, constrained transition) |
|---|---|---|
| clkinvkapwr_2 A→Y cell_fall | 15.17 ps | 1.5 ns, 0.5 fF |
| isobufsrc_4 SLEEP→X cell_fall | 9.00 ps | 1.5 ns, 0.5 fF |
| inputisolatch_1 SLEEP_B→D hold_falling rise_constraint | 56.44 ps | 0.01 ns, 1.5 ns |
| inputisolatch_1 SLEEP_B→D hold_falling fall_constraint | 167.12 ps | 0.01 ns, 1.5 ns |

The latch's hold margins run from +339 ps to −512 ps fresh and move with age by −33.5 to +30.5 ps, in
no fixed proportion to their size. Its one hold derate of 1.392, taken from the margin of at least
20 ps that grows most in proportion (32.9 ps to 45.8 ps), makes the negative margins more negative,
which is why a multiplier serves the latch's hold so badly.
The largest aged/fresh output transition of a cell, which derates.tcl cannot apply, lies between
1.0331 and 1.0452 for rise and 1.0144 and 1.0260 for fall. `hidrift check derate-rows` found all 36
rows of derates.csv equal to its own computation from the two libraries.

The slack check compared 84 checks at 42 endpoints (setup and hold at each) of paths.v and small.v.
derates.tcl loaded on the fresh library with no output from OpenSTA. 78 checks were no better with
derates.tcl than on the aged library, and six were better, each now listed on signoff/pending:

| endpoint | check | optimism | cause |
|---|---|---|---|
| small less | hold | 9.00 ps | isobufsrc_4 SLEEP→X cell_fall at 1.5 ns, whose aged delay moves through zero |
| small keeper/D (the isolation latch) | hold | 6.35 ps | the latch's hold_falling rise_constraint under its hold derate |
| small _58_/D, _59_/D, _60_/D | setup | 0.20 ps each | no named table: clkbufkapwr_8's aged output transition slows the kit flop's CLK→Q by more than it shortens its setup time |
| small _61_/D | setup | 0.15 ps | as _58_/D |

The paths of paths.v timed on the aged library agreed with ngspice on the aged netlists as the fresh
ones did on the fresh netlists:

| path | input edge | OpenSTA fresh | OpenSTA aged | ngspice fresh | ngspice aged | aged error |
|---|---|---|---|---|---|---|
| kapwr_clock | rise | 0.14982 ns | 0.15209 ns | 0.15517 ns | 0.15773 ns | −3.57% |
| kapwr_clock | fall | 0.17534 ns | 0.17889 ns | 0.18101 ns | 0.18474 ns | −3.17% |
| isolation | rise | 0.33639 ns | 0.34320 ns | 0.34941 ns | 0.35624 ns | −3.66% |
| isolation | fall | 0.45460 ns | 0.46633 ns | 0.45848 ns | 0.47032 ns | −0.85% |

The report build/aging/report.md of that run gives r(S) after 10 cycles at S = 0.5 as 0.7735 from the
cycled solve (0.7071 over many cycles), so an enable switched about ten times shifts 9.4% more than the
report's figures.

## The derate check and the planted fault

Run: `hidrift check derate` (signoff 1.6c for the fault) on the development machine on 2026-12-21, from
the working tree of release 3e, and the clean-clone CI run of its commit b595372 on the same day, which
printed the same figures to the last digit, on the default profile with the check's own probabilities. Each arc
runs at the smallest slew and the largest load of its grid. Every PMOS of each output-rise path took a
duty of 1 and the reference shift of 40 mV. The fresh output PMOS, X0 of either cell (the same
pfet_01v8_hvt at W = 1 µm, L = 0.15 µm), gave |Vth| 0.9284 V and α 1.2722 from the saturation fit over
|Vgs| from 1.2 V to 1.8 V, with an rms of 0.0045 in ln Id, so the estimate is 6.1591% for both.

| arc | load | fresh | aged | measured excess | estimated | ratio |
|---|---|---|---|---|---|---|
| clkinvkapwr_2 A→Y cell_rise | 0.395518 pF | 983.187 ps | 1039.177 ps | 5.6947% | 6.1591% | 0.9246 |
| isobufsrc_4 SLEEP→X cell_rise (A = 1) | 0.254527 pF | 1010.617 ps | 1078.887 ps | 6.7553% | 6.1591% | 1.0968 |

The same check in copies with a deliberate test bug of tests/faults/ applied, on the development machine
on 2026-12-21: shift_on_nmos in signoff's faults check, and doubled_shift in a copy of hidrift/, decks/,
cells/ and profiles/ made as the test makes it:

| copy | clkinvkapwr_2 A→Y | isobufsrc_4 SLEEP→X | verdict |
|---|---|---|---|
| shift_on_nmos.patch (the shift on the NMOS), in signoff's faults check | −0.0051%, ratio −0.0008 | −0.0188%, ratio −0.0031 | both arcs fail, named |
| doubled_shift.patch (the netlist takes twice the requested shift) | 12.1594%, ratio 1.9742 | 14.4674%, ratio 2.3489 | both arcs fail, named |

`signoff run signoff/aged.toml` passed its faults check (1 of 1, 166 s on the development machine, 158 s
in the CI run): the check passed on a clean copy and failed in the patched one with the line that names
both arcs.

The isobufsrc_4 stack is slowed more than the single-device estimate says (ratio 1.10) and the inverter
less (0.92). The slope of ln Id at |Vgs| = VDD, from the sweep's last two points, predicts 5.74% for
40 mV, close to the inverter's 5.69%. A first fit over |Vgs| from VDD/2 gave |Vth| 0.7801 V, α 1.7338
and an rms of 0.031 in ln Id, an estimate of 7.18% and ratios of 0.79 and 0.94, which also lie in the
band. The fit's lower end was moved to 2/3 VDD because its points below that bend into the subthreshold
tail (the rms fell to 0.0045), not to move a ratio.

## Release 3: which run made which figure

| figures | run |
|---|---|
| the R-D solver's model check and cycled rows (doc/aging.md) | `hidrift rd check` on the development machine on 2026-12-20, from the working tree of the commit that added the solver; every CI run prints the same rows |
| the stress table of the default profile and the Id-Vg check (doc/aging.md) | `make stress` and `make check-idvg` on the development machine on 2026-12-20, from the working tree of the commit that added the stress stage; the clean-clone CI run of bfb7eaa printed the same |
| the aged session, the aged library, its kit median, check points, capacitances and constraints (The aged library, above) | the clean-clone CI run of 7751927 on 2026-12-21 |
| derates.tcl, the tables it leaves optimistic, the slack check, the aged timed paths and r(S) after 10 cycles (Derate views, slack and the aged paths, above) | the clean-clone CI run of be11139 on 2026-12-21 |
| the derate check and the planted fault (above) | `hidrift check derate` and `signoff run signoff/aged.toml` on the development machine on 2026-12-21, from the working tree of release 3e, and the clean-clone CI run of b595372 |
| lib/hd/ and doc/aging_report.md | the sessions and the report of the development machine on 2026-12-21, from the working tree of release 3e, copied as `make rebuild` copies them; signoff's rebuilt check held them to the CI build of b595372 (7 of 7 in fresh.toml, 6 of 6 in aged.toml) and holds them to every later one |

## Pin capacitance against a second simulation

Run: `make check-capacitance` on the library of the session above (about 60 s, two benches at a
time). Every one of the 27 values of the 9 pins is within its bound. The latch's enable is benched
from each stored value, and the larger of D1_Q0 (1.0452 fF) and D0_Q1 (1.0444 fF) rising, and of
D1_Q1 (1.0021 fF) and D0_Q0 (1.0032 fF) falling, is kept. The bench and the session differ by −0.08%
to +0.06% of the session's value. The bench reads above the session on every rise, which fits its
shorter time step (a hundredth of the ramp against a fortieth) and ngspice's default reltol. It reads
below on the falls of isobufsrc_4 SLEEP (−0.08%) and the latch's D (−0.07%), whose bench edge comes 2 ns
after the rise while the session's starts from the DC state (doc/method.md). We did not run the bench
at the session's settings to confirm either.

| cell | pin | side state | library rise / fall | bench rise / fall | settled charge over swing | bound |
|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | A | none | 3.934 / 3.672 fF | 3.935 / 3.673 fF | 4.496 / 4.494 fF | 0.197 / 0.184 fF |
| lpflow_clkbufkapwr_8 | A | none | 2.947 / 2.793 fF | 2.948 / 2.794 fF | 3.417 / 3.416 fF | 0.147 / 0.140 fF |
| lpflow_inputiso1p_1 | A | SLEEP = 0 | 0.907 / 0.826 fF | 0.907 / 0.827 fF | 1.090 / 1.090 fF | 0.100 fF |
| | SLEEP | A = 0 | 0.907 / 0.886 fF | 0.907 / 0.886 fF | 1.077 / 1.077 fF | 0.100 fF |
| lpflow_isobufsrc_4 | A | SLEEP = 0 | 1.743 / 1.682 fF | 1.744 / 1.683 fF | 2.057 / 2.056 fF | 0.100 fF |
| | SLEEP | A = 1 | 7.055 / 6.633 fF | 7.058 / 6.628 fF | 8.102 / 8.100 fF | 0.353 / 0.331 fF |
| lpflow_lsbuf_lh_isowell_4 | A | none | 4.891 / 4.460 fF | 4.893 / 4.460 fF | 5.622 / 5.621 fF | 0.245 / 0.223 fF |
| lpflow_inputisolatch_1 | D | SLEEP_B = 1 | 1.179 / 1.086 fF | 1.179 / 1.086 fF | 1.287 / 1.274 fF | 0.100 fF |
| | SLEEP_B | rise D1_Q0, fall D0_Q0 | 1.045 / 1.003 fF | 1.045 / 1.003 fF | 1.235 / 1.235 fF | 0.100 fF |

The settled charge is 14% to 32% above the ramp charge, so a check with a window to the settled time
would miss the bound. tests/test_capacitance.py runs the check on clkinvkapwr_2 with the window so
changed in a copy of the deck, and the check fails there on rise, fall and mean (4.496 against
3.934 fF rising).

## Error against the kit's tables

Run: `make histograms RUN="make library and signoff of 2026-12-20 on the development machine, working
tree of the commit that runs each edge from its settled state"` on the models/reference.tt_025C_1v80.csv that the signoff
run above wrote. The error of an entry is 100 (ours − kit) / kit, so a negative error means that our
table is faster than the kit's. The command also writes the same histograms as a PNG to
build/histograms/, and CI runs it after signoff. Its median of the absolute error over all 3732 delay
and slew entries is 13.5247%, which is signoff's kit median figure (13.52457%) read from the rounded
CSV. The CSV also holds the latch's 39 constraint entries. They pass through zero, so the command gives
their difference in ps in a table of its own.

| cell | entries | median absolute error | largest absolute error |
|---|---|---|---|
| lpflow_clkbufkapwr_8 | 440 | 17.24% | 37.34% |
| lpflow_clkinvkapwr_2 | 784 | 8.56% | 115.02% |
| lpflow_inputiso1p_1 | 720 | 14.76% | 49.33% |
| lpflow_inputisolatch_1 | 516 | 16.13% | 49.50% |
| lpflow_isobufsrc_4 | 1076 | 11.24% | 183.60% |
| lpflow_lsbuf_lh_isowell_4 | 196 | 19.61% | 37.26% |

The tables below are the command's text output. A column is headed by the lower edge of its 5% bin,
a value on an edge counts in the bin above it, and the end bins are open.

### lpflow_clkbufkapwr_8

440 rows, median absolute error 17.24 %, largest 37.34 %.

| table | < -50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | >= 50 | rows | median % | median abs % | largest abs % |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| cell_rise | 0 | 0 | 0 | 0 | 0 | 6 | 24 | 74 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 110 | -17.58 | 17.58 | 27.15 |
| cell_fall | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 17 | 26 | 60 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 110 | -9.36 | 9.36 | 19.10 |
| rise_transition | 0 | 0 | 0 | 9 | 9 | 13 | 26 | 50 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 110 | -20.41 | 20.41 | 37.34 |
| fall_transition | 0 | 0 | 0 | 0 | 3 | 19 | 25 | 38 | 25 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 110 | -18.40 | 18.40 | 31.34 |

### lpflow_clkinvkapwr_2

784 rows, median absolute error 8.56 %, largest 115.02 %.

| table | < -50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | >= 50 | rows | median % | median abs % | largest abs % |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| cell_rise | 0 | 0 | 0 | 0 | 0 | 2 | 3 | 9 | 14 | 17 | 27 | 75 | 28 | 21 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 196 | 2.92 | 4.77 | 27.84 |
| cell_fall | 18 | 3 | 5 | 7 | 11 | 14 | 20 | 15 | 21 | 66 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 196 | -13.84 | 13.84 | 115.02 |
| rise_transition | 0 | 0 | 0 | 1 | 1 | 1 | 9 | 24 | 28 | 32 | 52 | 48 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 196 | -4.61 | 4.61 | 38.41 |
| fall_transition | 0 | 1 | 1 | 1 | 5 | 5 | 12 | 27 | 46 | 73 | 24 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 196 | -10.05 | 10.05 | 46.91 |

### lpflow_inputiso1p_1

720 rows, median absolute error 14.76 %, largest 49.33 %.

| table | < -50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | >= 50 | rows | median % | median abs % | largest abs % |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| cell_rise | 0 | 2 | 2 | 6 | 11 | 27 | 33 | 25 | 14 | 13 | 6 | 12 | 10 | 19 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 180 | -18.25 | 18.25 | 49.33 |
| cell_fall | 0 | 0 | 0 | 0 | 0 | 0 | 12 | 40 | 58 | 61 | 9 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 180 | -11.37 | 11.37 | 22.27 |
| rise_transition | 0 | 0 | 0 | 6 | 3 | 17 | 24 | 10 | 20 | 14 | 6 | 16 | 10 | 36 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 180 | -6.69 | 14.62 | 37.62 |
| fall_transition | 0 | 0 | 0 | 0 | 8 | 22 | 39 | 45 | 30 | 36 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 180 | -17.52 | 17.52 | 31.66 |

### lpflow_inputisolatch_1

516 rows, median absolute error 16.13 %, largest 49.50 %.

| table | < -50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | >= 50 | rows | median % | median abs % | largest abs % |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| cell_rise | 0 | 3 | 2 | 11 | 8 | 11 | 33 | 23 | 5 | 11 | 3 | 12 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 129 | -20.58 | 20.58 | 49.50 |
| cell_fall | 0 | 0 | 0 | 3 | 3 | 6 | 18 | 31 | 33 | 19 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 129 | -14.72 | 14.72 | 38.91 |
| rise_transition | 0 | 0 | 0 | 7 | 8 | 14 | 7 | 17 | 8 | 8 | 15 | 0 | 15 | 30 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 129 | -6.42 | 13.94 | 35.98 |
| fall_transition | 0 | 0 | 0 | 0 | 0 | 12 | 33 | 38 | 16 | 30 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 129 | -18.58 | 18.58 | 27.02 |

### lpflow_isobufsrc_4

1076 rows, median absolute error 11.24 %, largest 183.60 %.

| table | < -50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | >= 50 | rows | median % | median abs % | largest abs % |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| cell_rise | 0 | 0 | 0 | 0 | 11 | 21 | 55 | 68 | 62 | 47 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 269 | -16.38 | 16.38 | 34.27 |
| cell_fall | 6 | 1 | 0 | 1 | 2 | 5 | 9 | 28 | 26 | 33 | 69 | 47 | 25 | 17 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 269 | -2.87 | 6.19 | 183.60 |
| rise_transition | 0 | 0 | 0 | 2 | 22 | 27 | 30 | 40 | 60 | 88 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 269 | -13.28 | 13.28 | 35.53 |
| fall_transition | 0 | 0 | 1 | 2 | 2 | 6 | 6 | 24 | 119 | 80 | 29 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 269 | -10.37 | 10.37 | 40.45 |

### lpflow_lsbuf_lh_isowell_4

196 rows, median absolute error 19.61 %, largest 37.26 %.

| table | < -50 | -50 | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -10 | -5 | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | >= 50 | rows | median % | median abs % | largest abs % |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| cell_rise | 0 | 0 | 0 | 0 | 8 | 27 | 7 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 49 | -27.42 | 27.42 | 32.40 |
| cell_fall | 0 | 0 | 0 | 0 | 0 | 1 | 11 | 17 | 13 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 49 | -16.16 | 16.16 | 25.10 |
| rise_transition | 0 | 0 | 0 | 6 | 14 | 1 | 7 | 21 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 49 | -24.49 | 24.49 | 37.26 |
| fall_transition | 0 | 0 | 0 | 0 | 0 | 2 | 12 | 9 | 5 | 7 | 7 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 49 | -14.92 | 14.92 | 25.05 |

### Constraints

Setup, hold and pulse width pass through zero, so a relative error means little there. Each row gives own_ps - kit_ps over the table's entries.

| cell | timing_type | table | rows | median ps | smallest ps | largest ps |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | 9 | 63.40 | 56.06 | 76.25 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | 9 | 4.76 | -22.53 | 70.02 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | 3 | 0.00 | -144.44 | 0.00 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | 9 | -130.95 | -174.08 | -37.04 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | 9 | -4.59 | -48.53 | 17.73 |

Our tables are faster than the kit's in all but one table kind (clkinvkapwr_2 cell_rise). The
largest errors sit at the largest slews and lightest loads of two cell_fall tables, where our delay
passes through zero. At 1.5 ns and 0.5 fF we have −10.16 ps for clkinvkapwr_2 A→Y against the kit's
67.65 ps, and −7.32 ps for isobufsrc_4 SLEEP→X against the kit's 8.76 ps. Every arcs item of signoff,
which simulates chosen points of each table again, passes. The level shifter is furthest from the kit. We simulate
the kit's CDL schematic, which carries none of the layout's wiring, and we have not measured how
much of the difference that explains.

## Mapping

Run: `make mapping`, which maps synth/lpflow.v (a 4-bit adder, a mux and a comparator) with Yosys
(dfflibmap, then abc with -liberty) onto every library that hidrift has written, here the six-cell
library of the session above. No generic cell was left.

| cell | instances |
|---|---|
| lpflow_clkinvkapwr_2 | 15 |
| lpflow_inputiso1p_1 | 26 |
| lpflow_isobufsrc_4 | 22 |

ABC placed neither buffer (clkbufkapwr_8, lsbuf_lh_isowell_4), because its default script inserts no
buffers, and lpflow.v holds no latch for inputisolatch_1. synth/small.v cannot be used for this run, because it holds flip-flops and hidrift's library
has none.
