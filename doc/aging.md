# Ageing

The ageing stage turns a mission profile into a threshold shift for every PMOS of the cells and runs
the characterisation again on netlists that carry those shifts. This note describes the part built so
far, the reaction-diffusion (R-D) solver of hidrift/aging/rd.py. Stress duties, the shifts and the aged
library come with later releases and stand on signoff/pending until then.

The figures below were made by `hidrift rd check` on 2026-12-20 on the development machine, from the
working tree of the commit that added the solver. The check has no input that varies, and CI prints
the same rows on every run.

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
