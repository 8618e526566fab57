# Ageing

The ageing stage turns a mission profile into a threshold shift for every PMOS of the cells and runs
the characterisation again on netlists that carry those shifts. This note describes the parts built so
far: the reaction-diffusion (R-D) solver of hidrift/aging/rd.py, the mission profile, the stress stage
that gives each PMOS its duty and threshold shift, the aged netlists and the Id-Vg check of every
shift, the aged session, the derates and the aged library, the derate views for reading and for OpenSTA
(derates.csv, derates.tcl), the slack check that holds derates.tcl to the aged library, the aged timed
paths and the ageing report.

The solver's figures below were made by `hidrift rd check` on 2026-12-20 on the development machine,
from the working tree of the commit that added the solver. The check has no input that varies, and
CI prints the same rows on every run.

## The solver

The solver takes the atomic R-D model of NBTI in its diffusion-limited form (Reaction-diffusion model
of NBTI, section "Known results in the model"), with time and length in units where K = D = 1:

| part | as solved |
|---|---|
| hydrogen u(x, t) in the oxide | ∂u/∂t = ∂²u/∂x² on [0, L] |
| interface traps Nit(t) | the trapezoid integral of u over the mesh |
| interface in stress | u(0)·Nit = K |
| interface in recovery | u(0) = 0 |
| far end | u(L) = 0 |
| start | u = 0 at t0 = 1e-6 |

A history is a list of phases, each a stress or a recovery with its length, starting at t = 0. Time is
backward Euler. Each step is 1% of the time at its start and at most a tenth of its phase, and the
last step of a phase is cut so that a step lands exactly on the phase's end. Space is discretised by
lumped finite volumes whose node weights are the trapezoid weights, so that the same weights give Nit.
In one step the new u is linear in u(0), u = v + u(0)·w, where v and w come from one tridiagonal
factorisation. In stress, u(0)·Nit = K is then a quadratic in u(0), and the solver takes its positive
root. In recovery u(0) is zero and u = v.

Two meshes are used:

| mesh | nodes | used for |
|---|---|---|
| uniform | dx = 0.02 on [0, 40], 2001 nodes | the model check, as in the reference's own solve |
| graded | dx = 0.02 at the interface, each interval 1.02 times the last, out to at least 6√(t_end); 290 nodes for t_end = 2560 | long and periodic solves |

Two choices are not fixed by the model. They were settled by runs on the development machine on
2026-12-20 of a working copy of rd.py with the constant changed, through the same figures as the
check (the scripts were not committed).

- The start time. Moving t0 from 1e-6 to 1e-8 changes the slope by 1.2e-7 and each recovery fraction
  by at most 3e-7, and moving it to 1e-4 changes them by up to 1.5e-5. t0 = 1e-6 is kept.
- The step in periodic histories. At 1% of t alone, a step outgrows the phase once t passes 25 to
  75, and each phase of a long periodic history becomes a single step. The cycled ratios then no
  longer fall along a line in 1/√n, and the extrapolated r(S) misses √S. Limiting each step to a
  fraction of its phase cures it, and ten steps a phase is kept. The limit does not touch the DC runs
  of the model check, and in its recovery runs it changes only the first tenth of the recovery.

| steps a phase, at least | r(S)/√S − 1 at S = 0.25 | at S = 0.5 | at S = 0.75 | steps of the 640-cycle run at S = 0.25 |
|---|---|---|---|---|
| none (1% of t only) | −1.65% | −1.11% | −0.61% | 3,034 |
| 4 | +0.04% | −0.15% | −0.08% | 6,689 |
| 10 (kept) | +0.10% | +0.05% | +0.07% | 14,268 |
| 25 | +0.15% | +0.08% | +0.08% | 33,368 |

r(S) = √S is given by `stress_ratio` in rd.py, which refuses a duty outside [0, 1]. Lifetime shifts
will take it from there, and the cycled solve stays as the check below.

## The model check

`hidrift rd check` (`make rd-check`) prints one row per figure with its value, its target, its error
and its bound, then the table of cycled ratios, and exits non-zero on any miss. CI runs it after the
tests. The reference values are those of the finite-difference table of the same section of the
model's page.

| figure | bound | value |
|---|---|---|
| log-log slope of Nit on [1, 10] | 0.25 ± 0.005 | 0.250007 |
| Nit(100)/100^(1/4) against a = (4Γ(3/4)/Γ(1/4))^(1/2) = 1.162737 | within 1% | 1.156969 (−0.50%) |
| remaining fraction at tr/ts = 0.1, ts = 1 | 0.763 ± 0.005 | 0.767415 |
| remaining fraction at tr/ts = 1, ts = 1 | 0.453 ± 0.005 | 0.451458 |
| remaining fraction at tr/ts = 2, ts = 1 | 0.350 ± 0.005 | 0.349526 |
| ts = 4 against ts = 1, at tr/ts = 0.1, 1 and 2 | within 0.002 | +5.4e-5, +2.0e-5, +1.5e-5 |

The fraction at tr/ts = 0.1 lies 0.0044 from the reference value, close to its bound. tests/test_rd.py
therefore pins the solver's own three fractions to 1e-4 (0.76741, 0.45146, 0.34953), so that a change
in the start or the step placement shows before the bound is reached.

## Cycled stress

A periodic stress of duty S and period 1 runs for 640 cycles on the graded mesh of t_end = 640, and one
DC run on the same mesh lands a step on every time that the ratios need. The ratio is Nit at the end of
the last stress phase of cycle n against DC Nit at the same time, and it is extrapolated to n → ∞ by a
least-squares line in 1/√n.

| S | n = 10 | n = 40 | n = 160 | n = 640 | n → ∞ | √S | bound |
|---|---|---|---|---|---|---|---|
| 0.25 | 0.59490 | 0.54758 | 0.52413 | 0.51229 | 0.50048 | 0.50000 | 1% |
| 0.5 | 0.77353 | 0.74030 | 0.72400 | 0.71580 | 0.70748 | 0.70711 | 1% |
| 0.75 | 0.90099 | 0.88376 | 0.87524 | 0.87093 | 0.86663 | 0.86603 | 1% |

## The mesh of long solves

| figure | bound | value |
|---|---|---|
| DC Nit against a·t^(1/4) at t = 1, 10, 100, 1000 and 2560, graded mesh of t_end = 2560 | within 0.5% | −0.061%, −0.060%, −0.060%, −0.061%, −0.063% |
| DC Nit(2560) with L doubled against L | within 1e-4 | +2.1e-5 |
| cycled ratio at n = 640 with L doubled against L, S = 0.25, 0.5 and 0.75 | within 1e-4 | −5.4e-6, −4.3e-6, −3.8e-6 |

The uniform [0, 40] mesh of the model check gives Nit(100) 0.50% under a·100^(1/4), while the graded
mesh gives 0.06% under at every time. Most of the model check's shortfall at t = 100 comes from the
far end at x = 40. The same uniform mesh carried on to x = 80 or 120 gave 0.062% under (a run of
`solve` on those meshes on the development machine on 2026-12-20, not committed).

## A second computation

On a half-line with D = 1, Nit(t) is the integral of u(0, s)/√(π(t − s)) over s from 0 to t.
tests/test_rd_second.py evaluates it from the solver's own boundary history, with u(0) held over each
step and the kernel integrated exactly, and shares no code with the solver. In a run of that test's
computation on the development machine on 2026-12-20, it agreed with the solver's Nit within 4.6e-5 at t = 10 of a DC run and within 0.23% at the end of a stress of 1 followed
by a recovery of 1, against a bound of 1%. The same test shows that a boundary history doubled, a
swapped phase order and a kernel taken at the wrong time each missed by 19% or more in the same run.

## The mission profile

A profile (profiles/ten_years.toml is the default) states the lifetime and the conditions of stress.
Every key is required, and hidrift/aging/profile.py refuses an unknown key with the file and the key
named.

| key | default | meaning | refused |
|---|---|---|---|
| lifetime_years | 10 | t_life | not positive |
| reference_shift_mv | 40 (assumption) | ΔVth,ref, the DC shift after t_ref at T_ref and VDD | not positive |
| reference_years | 10 | t_ref | not positive |
| reference_temperature_c | 125 | T_ref | at or below absolute zero |
| temperature_c | 125 | stress temperature T | at or below absolute zero |
| activation_energy_ev | 0.13 (assumption) | Ea | negative |
| signal_probability.default | 0.5 | P(pin = 1) of every input pin | outside [0, 1] |
| signal_probability.pins | none | P(pin = 1) by pin name, over the default | outside [0, 1], or a pin that no cell of cells/lpflow.toml has |

The kit gives no NBTI data, so the reference shift and the activation energy are assumptions, and
the file says so beside them. A stress temperature above 125 C, the hottest corner of the kit's
models, is accepted, and `hidrift age stress` prints a note that the shifts extrapolate the models.

## Stress from cell states

A PMOS is under NBTI stress while its gate is low and its source is high. The stress stage
(hidrift/aging/stress.py, `hidrift age stress`, `make stress`) takes this as Vgs < −VDD/2 in a DC
state of the cell, where the source is the higher of the two channel terminals. The gate, drain and
source voltages come from ngspice.

- A combinational cell is read in the operating point (`op`) of every input state.
- The latch is read in every state of SLEEP_B, D and the stored value IQ. A short transient writes
  the stored value with the latch open, SLEEP_B then takes its state at 1 ns and D at 3 ns, and the
  nets are read at 8 ns. The stored value is not left to `.nodeset`.
- Inputs are independent with the profile's probabilities, and the stored value is 1 as often as D
  is. A transparent latch ignores its stored value, so its two states of IQ give the same operating
  point and together carry the probability of their input state.
- The duty S of a PMOS is the summed probability of the states in which it is stressed.

All states of all cells are instances of one circuit in decks/stress.sp, so the models are loaded
once, and the run goes to its own folder (build/runs/stress_tt_025C_1v80/). Every output must sit
within 10% of its swing of the level that the cell's function gives, and the latch's output must
move by less than 1 mV over the last 2 ns. A state that misses either stops the run with the cell
and the state named. When the run of all states fails, each state is run on its own to name the
first one that fails. A missing ngspice, a device that the netlist does not hold and a profile pin
that no cell has stop the run too. The outputs of an earlier run are removed when the stage starts, and
nothing is written to build/aging/ until every output is ready.

| file | holds |
|---|---|
| build/aging/stress.csv | a row per PMOS: cell, device, gate net, model, duty, ΔVth in mV and the implied Nit |
| build/aging/states.csv | a row per state: its probability, the output's voltage and the PMOS stressed in it |
| build/aging/netlists/CELL.sp | the aged netlist of each cell |

## Threshold shift

ΔVth = ΔVth,ref · r(S) · (t_life/t_ref)^(1/4) · exp(−(Ea/k)(1/T − 1/T_ref)), with r(S) = √S from
`stress_ratio` of the solver, k in eV/K from scipy.constants and the temperatures in kelvin.

The Nit that each shift implies, q·Nit = ΔVth·Cox, is printed beside it as a sanity figure. Cox is
εox·ε0/toxe with toxe and epsrox read from the kit's model of each device: the stage follows the
includes of the corner's section of libs.tech/combined/sky130.lib.spice to the file that defines the
device's subcircuit and requires every bin to give the same values. For sky130_fd_pr__pfet_01v8_hvt
that is continuous/models_fet.spice, with toxe = 4.23 nm and epsrox = 3.9 (tests/test_shift.py reads
them from the kit), so 40 mV implies 2.04e11 cm⁻², as the same test works out by hand.

The tests of tests/test_stress.py work the duty and the shift out by hand for a profile at
P(A) = 0.9, P(SLEEP) = 0.2, 3 years and 85 C, and compare them with what the stress stage reports on
the kit's netlists. A swapped stress sense, a missed series stack or a factor of 2 fails them.

| cell | PMOS | S by hand | ΔVth by hand |
|---|---|---|---|
| clkinvkapwr_2 | all three (gate A) | 0.1 | 6.13 mV |
| clkbufkapwr_8 | first stage (gate A) | 0.1 | 6.13 mV |
| clkbufkapwr_8 | output stage | 0.9 | 18.39 mV |
| isobufsrc_4 | on SLEEP | 0.8 | 17.34 mV |
| isobufsrc_4 | in series below them, gate a_419_21# | 0.72, stressed only while the SLEEP pair conducts | 16.45 mV |

## Aged netlists

build/aging/netlists/CELL.sp is the fresh subcircuit of build/netlists/CELL.sp (the kit's SPICE, or our
CDL conversion for the level shifter) with a voltage source in series with the gate of each stressed
PMOS, so that V(gate inside) = V(gate) + ΔVth (hidrift/spice/aged.py). A PMOS with S = 0 is left as
it is. The subcircuit's name, its ports and every other line stay as they were, so signoff and our
decks include the file as it is. The first line names the profile and the fresh netlist.

    Vnbti_X0 X0_nbti_gate a_419_21# 0.02
    X0 a_27_297# X0_nbti_gate X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

## The Id-Vg check

`hidrift check idvg` (`make check-idvg`, hidrift/checks/idvg.py) proves each shift in ngspice. For
every PMOS of stress.csv, decks/idvg.sp holds two one-device subcircuits: the fresh twin as the fresh
netlist holds it, and the aged device with its gate source, written by the same function that writes
the aged netlist. Each is biased with source and bulk at VDD and its drain 0.05 V below, and one DC
sweep takes every gate from VDD down to 0 in 1 mV steps. Vth is the gate-source voltage at which the
drain current reaches 100 nA·W/L (W includes the multiplier m).

| requirement | bound |
|---|---|
| \|Vth\| aged − \|Vth\| fresh of a shifted PMOS, against its ΔVth in stress.csv | within 1 mV |
| the same difference for a PMOS with no shift | under 1 mV |
| each aged netlist against what the writer gives for stress.csv, below its first line | identical |

The last row ties the sweep to the files on disk. A missing netlist, a stress row for a device that the
fresh netlist does not hold, a PMOS with no row, and a missing or garbled sweep result fail the check
with the cell and device named. tests/test_idvg.py holds the bound with errors of 0.9 mV and 1.1 mV
on either side and runs a deck in which the test writes the source on the drain instead of the
gate, which misses (7.98 mV measured for 6.1 mV asked, in a run of that test on the development
machine on 2026-12-20).

## The stress table of the default profile

`make stress` and `make check-idvg` on the development machine on 2026-12-20, from the working tree of
the commit that added the stress stage, with profiles/ten_years.toml (every pin at P = 0.5, 10 years,
125 C, so ΔVth = 40 mV·√S). PMOS of one cell with the same gate net and duty share a row.

| cell | PMOS | gate | S | ΔVth (mV) | Nit (cm⁻²) |
|---|---|---|---|---|---|
| clkinvkapwr_2 | X0, X1, X2 | A | 0.5 | 28.284 | 1.441e11 |
| clkbufkapwr_8 | X1, X3 | A | 0.5 | 28.284 | 1.441e11 |
| clkbufkapwr_8 | X7, X8, X9, X12 to X16 | a_110_47# | 0.5 | 28.284 | 1.441e11 |
| inputiso1p_1 | X0 | SLEEP | 0.5 | 28.284 | 1.441e11 |
| inputiso1p_1 | X4 | A | 0.25 | 20.000 | 1.019e11 |
| inputiso1p_1 | X5 | a_68_297# | 0.75 | 34.641 | 1.765e11 |
| isobufsrc_4 | X2, X3, X6, X7 | SLEEP | 0.5 | 28.284 | 1.441e11 |
| isobufsrc_4 | X0, X4, X10, X14 | a_419_21# | 0.25 | 20.000 | 1.019e11 |
| isobufsrc_4 | X13 | A | 0.5 | 28.284 | 1.441e11 |
| lsbuf_lh_isowell_4 | XMI2, XMI28 | cross1 | 0.5 | 28.284 | 1.441e11 |
| lsbuf_lh_isowell_4 | XMI3 | net72 | 0.5 | 28.284 | 1.441e11 |
| lsbuf_lh_isowell_4 | XMI20 | A | 0.5 | 28.284 | 1.441e11 |
| lsbuf_lh_isowell_4 | XMI24 | net60 | 0.5 | 28.284 | 1.441e11 |
| inputisolatch_1 | X0 | a_629_21# | 0.5 | 28.284 | 1.441e11 |
| inputisolatch_1 | X1, X14 | a_476_47# | 0.5 | 28.284 | 1.441e11 |
| inputisolatch_1 | X3 | a_193_47# | 0.25 | 20.000 | 1.019e11 |
| inputisolatch_1 | X7 | D | 0.5 | 28.284 | 1.441e11 |
| inputisolatch_1 | X8 | SLEEP_B | 0.5 | 28.284 | 1.441e11 |
| inputisolatch_1 | X9 | a_27_47# | 0.5 | 28.284 | 1.441e11 |
| inputisolatch_1 | X15 | a_27_47# | 0.25 | 20.000 | 1.019e11 |

Every PMOS of the six cells is stressed in some state, so none is left unshifted on this profile. The
PMOS in series below another (isobufsrc_4 X0, X4, X10 and X14, inputiso1p_1 X4, inputisolatch_1 X3
and X15) have a quarter: their gate is low half the time, and their source is high only while the
device above conducts. The Id-Vg check passed all 38 PMOS in the same run, with the largest error
0.001 mV. The stress run took 14 s and the Id-Vg run 10 s, most of each in loading the models.

The clean-clone CI run of commit bfb7eaa on two cores on 2026-12-20 printed the same stress table,
line for line, and the same Id-Vg summary. There the stress step took 12 s and the Id-Vg step 8 s.

## The aged session

The aged session is the fresh session on the aged netlists: `hidrift characterize --netlists
build/aging/netlists --profile P --name tt_025C_1v80_aged --lib build/aging` (`make aged-session`). It
runs the same plan from the same files as the fresh one, so it has the same grids (cells/grids.toml),
midpoints and unseen points, in its own run folder, build/runs/tt_025C_1v80_aged/. Each netlist must
name the given profile on its first line, or the run is refused before ngspice starts. The session
writes the aged tables, pin capacitances and constraints as measured to
build/aging/tt_025C_1v80_aged/ as a library of their own (hidrift_lpflow_tt_025C_1v80_aged_ten_years_direct),
with its checkpoints.csv and a session.json that records each aged netlist with its sha256.

`make -j2` runs the fresh and the aged session side by side, one ngspice thread each, and both print
their progress as they go.

## Derates

`hidrift age derates` (`make derates`, hidrift/aging/derates.py) reads the fresh library and the aged
session's library and divides aged by fresh at every grid point of every delay and slew table
(cell_rise, cell_fall, rise_transition, fall_transition). The step reads only Liberty, so it knows
nothing of sessions. Tables are paired by cell, pin, related_pin, timing_type and `when`.

| input | handling |
|---|---|
| a negative fresh or aged value, or a factor far from 1 | kept (finding R4) |
| a fresh value of 0 | refused with the cell, arc and point, because it has no derate |
| a table in one library only, a grid that differs, a garbled table | refused with the cell and arc |
| a library not in 1ns | refused |

The factors go to build/aging/tt_025C_1v80_aged/derate_points.csv, a row a point with the fresh and aged
values beside the factor, written to the last digit so that they read back exactly. The step prints a
summary of each table: the median, smallest and largest derate over the points whose fresh value is at
least 20 ps, how many points that rule leaves out, and the largest shift in ps over every point with
where it lies.

## The aged library

`hidrift age library` (`make aged-library`, hidrift/aging/library.py) takes each fresh cell file of
build/lib/tt_025C_1v80/cells/ and multiplies each delay and slew table by its factor table with the
scale operation, narrowed to that one table by cell, pin, related_pin, table type, timing_type and
`when`. The edit operation then sets the pin capacitances (capacitance, rise_capacitance,
fall_capacitance) and the constraint tables to the aged session's own, which are never derated,
because setup and hold pass through zero. Per-cell files go to build/lib/tt_025C_1v80_aged/cells/ and the
joined library to build/lib/tt_025C_1v80_aged/hidrift_lpflow_tt_025C_1v80_aged_ten_years.lib, each headed
as generated by hidrift with the fresh library, the derates, the aged session and the profile named.

Before anything is left on disk, the joined library is read back and every table is compared with the
aged session's at its grid points (within 1e-9 relative, the ten digits of the written numbers), and
every capacitance and constraint must equal the session's. A factor table applied to the wrong edge or
arc, a capacitance left fresh, or a table one part in a million off fails the step and removes what it
wrote (tests/test_aged_library.py). session.json beside the aged library carries the aged session's
record of netlists, so the second benches check the aged library on the aged netlists.

| check of the aged library | bound | run by |
|---|---|---|
| interpolated tables against the aged session's direct runs at the midpoints and unseen points | 5% or 2 ps | `make aged-check-points`, CI |
| pin capacitance against decks/pincap.sp on the aged netlists | 0.1 fF or 5% | `make aged-check-capacitance`, CI |
| setup, hold and pulse width against decks/constraint_bench.sp on the aged netlist | the session's step | `make aged-check-constraints`, CI |
| liberty, logic, arcs and reference on the aged netlists | signoff's | `signoff run signoff/aged.toml`, CI |
| Yosys maps synth/lpflow.v | no unmapped cell | `make mapping`, CI |

The reference check is kept for the aged library, so its median error against the shipped tt tables
is reported beside the fresh one in doc/results.md.


## Derate views

`hidrift age views` (`make derate-views`, hidrift/aging/derates.py) reads the fresh and the aged library
back from their Liberty files and writes two views of the derates into build/aging/, and with
`RUN="..."` a plot of them.

| file | holds |
|---|---|
| derates.csv | a row per cell, arc and table kind: the points of at least 20 ps fresh and those left out, the median, smallest and largest derate over the first, the largest shift in ps over every point with where it lies, and for delay tables the cell's early and late derate with the largest optimism that each leaves at any point of the table |
| derates.tcl | `set_timing_derate` for OpenSTA on the fresh library, described below |
| derates.png | every arc's cell_rise and cell_fall derate over its slew and load grid, one panel a table, with the points under 20 ps greyed; it needs the optional extra `plots` (matplotlib) |

`hidrift check derate-rows` (`make check-derate-rows`, hidrift/checks/derate_rows.py) recomputes every
row of derates.csv from the two libraries with code of its own, which reads the tables without the
derate module, and requires each figure within half a unit of its last printed decimal. A row given to
the wrong arc or edge fails it (tests/test_derate_rows.py, with the table kinds of two rows swapped).

## derates.tcl

Each cell gets a `-cell_delay -late` derate, its largest aged/fresh delay over the points of all its
delay tables whose fresh value is at least 20 ps, and an `-early` derate, its smallest. Both are cut at
six decimals away from the optimistic side. The early derate matters because ageing makes some arcs
faster: a weaker PMOS moves an inverter's switching point, so on a slow input its output falls earlier
(doc/method.md, S3). The isolation latch also gets `-cell_check` derates. OpenSTA scales a setup margin
by the `-late` cell_check derate and a hold margin by the `-early` one (tests/test_slack.py sets each to 2
in turn on the kit's inputisolatch_1 and finds only the setup or only the hold margin doubled), so both
carry the largest aged/fresh constraint of
at least 20 ps, because a larger margin is the pessimistic one for setup and for hold alike.

A multiplier cannot follow a table whose aged value moves by a nearly fixed amount through zero. For
every delay table where the cell's early derate times the fresh value is later than the aged value, or
the late derate times the fresh value earlier, and for every constraint table whose aged margin exceeds
the derated fresh one, derates.tcl names the table beside its cell with its largest optimism and the
point where it lies. Setup (late) or hold (early) through such a table must be timed on the aged
library. derates.tcl also gives each cell's largest aged/fresh output transition, because
set_timing_derate scales delays only, and a cell driven by an aged cell sees its fresh slew.

## Slack with derates.tcl against the aged library

`hidrift check slack` (`make slack`, hidrift/checks/slack.py, sta/derate_slack.tcl) times the two
modules of synth/paths.v under sta/paths.sdc and synth/small.v under sta/small.sdc twice each: once on
the fresh library with derates.tcl sourced, and once on the aged library. small.v is mapped onto the
kit's library of the corner by synth/map.tcl, and the kit cells that it uses beside the lpflow cells are
cut from the kit's file into a library of their own, so that every lpflow cell links to the library
under test. small.v clocks its flops through clkbufkapwr_8, opens the isolation latch (an endpoint with
setup and hold checks) through clkinvkapwr_2, and clamps the output less through isobufsrc_4, whose
SLEEP input arrives early at a 1.5 ns transition with a load of 0.5 fF, where SLEEP→X cell_fall moves
through zero.

OpenSTA reports the worst path of every endpoint, max and min, with both clock paths expanded, to five
decimals of a nanosecond. Any output of `sta` (a warning while derates.tcl loads, a black box, an
unconstrained endpoint) fails the check, so derates.tcl is shown to load on the fresh library with no
warning on every run. For each endpoint and check the slack with derates.tcl must be no better than on
the aged library, compared in steps of the last printed decimal (0.01 ps). An endpoint that is better
with derates.tcl is a miss only when signoff/pending lists it by name (hidrift:miss:slack:DESIGN:
ENDPOINT:CHECK) with an optimism at least as large as measured, and the report says whether its path
runs through a table that derates.tcl names. Any other fails CI.

## Aged timed paths

`make aged-paths` times the paths of synth/paths.v on the aged library in OpenSTA and on the aged
netlists in ngspice, with the same decks and the same 10% bound as the fresh paths (doc/method.md), and
prints each path delay beside the fresh one.

## The ageing report

`hidrift age report` (`make aged-report`, hidrift/aging/report.py) writes build/aging/report.md from the
profile and what the stress stage, the R-D and Id-Vg checks, signoff, the check points, the timed paths
and the slack check left in build/, and names the run that made it. Every input must be present and
whole, or no report is written. CI prints the report.

doc/aging_report.md is the report of the default profile, committed. `make report-sample` writes the
same report into build/aging/report.sample.md, naming its run as `make rebuild` of the commit that holds
the file rather than by the commit's hash, and signoff's rebuilt check (signoff/fresh.toml) requires it
to equal the committed file byte for byte, so CI fails when the report goes stale. `make rebuild` copies
it to doc/aging_report.md with the per-cell library files of lib/hd/.

## The derate check and the planted fault

`hidrift check derate` (`make check-derate`, hidrift/checks/derate.py) is one command that needs
nothing built before it. For each output-rise arc of an inverting single-stage path, clkinvkapwr_2 A→Y
and isobufsrc_4 SLEEP→X with A = 1, it:

1. runs the stress stage on a check profile stated in the module: the lifetime, temperatures and
   reference shift of the profile given (profiles/ten_years.toml by default), with P(A) = 0 for
   clkinvkapwr_2 and P(A) = 1, P(SLEEP) = 0 for isobufsrc_4. The check fails unless every PMOS on the
   output-rise path (those reached from the output through PMOS channels without passing a supply) has a
   duty of 1 and one shift, so the series stack of isobufsrc_4 shifts as one device;
2. writes the aged netlist with the stress stage's own writer (`write_outputs`), into the check's folder;
3. sweeps the fresh output PMOS at |Vds| = VDD (decks/saturation.sp, |Vgs| in steps of VDD/36) and fits
   Id = k·(|Vgs| − |Vth|)^α by least squares in ln Id over |Vgs| from 2/3 VDD to VDD, failing when the
   fit's rms in ln Id is over 0.01. The α-power law describes strong inversion, and at the smallest slew
   the gate sits at its rail through the whole output edge, so the fit takes the top of the curve;
4. runs its own fresh and aged transients from the DC state (decks/settled_edge.sp) at the smallest slew
   and the largest load of the arc's grid in cells/grids.toml, where the output stage sets the delay;
5. compares the measured excess, aged/fresh − 1, with the estimated excess
   ((VDD − |Vth|)/(VDD − |Vth| − ΔVth))^α − 1, where ΔVth is the shift that the stress stage requested.
   The ratio must lie within 0.67 to 1.5, the specification's band.

It prints each arc's measured and estimated excess and their ratio, writes build/derate_check/report.csv,
and on a failure ends with a line naming every arc outside the band. No Id-Vg gate stands on its path, so
a patched copy fails the check rather than crashing.

tests/faults/shift_on_nmos.patch is the planted fault: it moves each PMOS's shift in the aged-netlist
writer to the NMOS that share its gate net. signoff cannot see it, because the aged session runs the same
netlists that the aged library then follows. signoff/aged.toml plants it in a copy of the project and runs
the derate check there, which must fail and name both arcs; signoff also runs the check on a clean copy,
where it must pass. The Id-Vg check does not catch this fault either: it compares the aged netlists with
what the (patched) writer gives and sweeps devices that it shifts itself.
