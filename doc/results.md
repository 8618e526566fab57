# Results

Each figure below names the run that made it. The runs were made on 2026-12-19 on the development
machine, from the commit that added cells/grids.toml. A run of `.ci/run` repeats the session and the
signoff run and prints the same figures, because every input and seed is fixed.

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
