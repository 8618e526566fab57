Design review
=============

This table lists every finding of the design review of the plan (R1 to R15) and every case of a second review of the plan filed later (S1 to S6), H1, a finding on the built session, and H5 and V10 of the fifth review, on the model loading of every deck but the session, each with its fix and the test or run that covers it. Its status is that of the Liberty core of release 1, the build of six cells at tt_025C_1v80 (sky130_fd_sc_hd__lpflow_clkinvkapwr_2, clkbufkapwr_8, inputiso1p_1, isobufsrc_4, inputisolatch_1 and lsbuf_lh_isowell_4) and the R-D solver, the stress stage, the aged netlists, the Id-Vg check, the aged session, the derates, the aged library, the derate views, the slack check, the ageing report, the derate check and its planted fault of release 3, and the flat model copy. A test marked "no" under exists is planned and not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 27 27 6

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - R1
     - With all six cells in one circuit, every transient evaluates every device, so a session would run for about an hour.
     - high
     - One session per corner sources each cell's own bench and removes it with ``remcirc`` after that cell's points.
     - tests/test_deck.py (``num_threads=1``, each bench sourced and followed by ``remcirc``). CI prints the wall time, model-load time and transient count of the session.
     - yes
   * - R2
     - Latch setup and hold are bisected on an enable-to-Q delay that the closing edge never produces, so the window shrinks to one bisection step.
     - high
     - Setup passes when Q settles to the new D with the D to Q delay within 10% of its long-offset value, hold when Q keeps the old value with an excursion under 10% of VDD, and the pulse width on the SLEEP_B to Q delay (hidrift/characterize/constraints.py, decks/char_constraint.sp). Every step of the session's bisection is judged again by those rules.
     - tests/test_constraints.py (each rule with a case on each side of its limit and missing or garbled input, and the search on synthetic curves). Setup + hold > 0 at every point of both tables is checked in every session. signoff's arcs check passes setup, hold and pulse width on the latch, and ``make check-constraints`` agrees with a second bench within 1 ps (doc/results.md).
     - yes
   * - R3
     - The periodic R-D solve runs long enough for much of the hydrogen to pass the end of the oxide at x = 40, so r(S) belongs to a truncated problem.
     - high
     - Periodic and long solves use a graded mesh (hidrift/aging/rd.py, ``graded_mesh``): dx = 0.02 at the interface, each interval 1.02 times the last, out to at least 6√(t_end). The model check keeps the uniform [0, 40].
     - ``hidrift rd check`` in CI, whose mesh rows require that doubling L moves DC Nit(2560) and the cycled ratio at n = 640 for each duty by less than 1e-4, and that DC Nit on the graded mesh stays within 0.5% of a·t^(1/4) at t = 1, 10, 100, 1000 and 2560. tests/test_rd.py runs the whole check and the pass rule of each row just inside and just outside its bound. Figures in doc/aging.md.
     - yes
   * - R4
     - A single derate factor breaks where the fresh delay is near zero (isobufsrc_4 SLEEP to X fall at a slow slew and light load), because the aged delay can turn negative.
     - high
     - The aged session runs the full grid, and the derate is aged over fresh at every grid point (hidrift/aging/derates.py). The scale operation (hidrift/liberty/operations.py) multiplies each table by its factor table, narrowed to that one table, and accepts any finite factor, negative ones included. Summaries use only points whose fresh value is at least 20 ps and give the largest shift in ps beside them.
     - tests/test_derates.py (a negative fresh entry, a zero refused, the 20 ps rule just under and just over) and tests/test_operations.py (a factor table with a negative entry). (1.5 ns, 0.5 fF) and (0.65 ns, 1.4 fF) are grid points of isobufsrc_4 SLEEP to X, where ``hidrift age library`` requires the aged library to equal the aged session within 1e-9 relative. ``make aged-check-points`` holds its midpoints and unseen points to 5% or 2 ps in CI (doc/results.md).
     - yes
   * - R5
     - A garbled number inside a table passes, because table rows stay text and a statement token carries only its first line.
     - high
     - The lexer checks number syntax in index_*, values and numeric attributes and names the line of the offending character.
     - tests/test_liberty_parse.py on the garbled files in tests/cases/liberty/ (a bad digit in row 3, a missing quote in row 5 and a cut in row 6 of a 7×7 table, an unbalanced brace and a bad attribute statement), each raising LibertyError with the file and the row's own line, and tests/test_roundtrip.py, which also requires that no copy is left behind.
     - yes
   * - R6
     - signoff/aged.toml would have no locked limits file to include, which signoff requires of every configuration.
     - high
     - aged.limits.toml joined the lock with the aged library, and signoff/aged.toml includes it and names the aged netlists with the ``netlist`` key.
     - ``signoff lock`` and the whole ``signoff run signoff/aged.toml`` in CI, whose lock check passes.
     - yes
   * - R7
     - The planted fault has no build of its own, so the derate check reads results from before the patch, and a full aged rebuild would stop at the Id-Vg gate as a crash.
     - medium
     - Built (release 3e). ``hidrift check derate`` (hidrift/checks/derate.py) runs the stress stage on its own check profile, writes the aged netlists through the stress stage's writer, and runs its own saturation sweep and fresh and aged transients, with no Id-Vg gate and nothing built before it on its path. signoff/aged.toml plants tests/faults/shift_on_nmos.patch and runs the check in the copy. Tests: tests/test_derate_check.py (the check passes on the product; a missing profile fails and leaves no report).
     - ``signoff run`` catches shift_on_nmos and names both arcs, and the same check passes on a clean copy.
     - yes
   * - R8
     - The hand estimate takes α from the linear region while the output PMOS works in saturation, and its band of 0.5 to 2 lets a factor of 2 through.
     - medium
     - Built (release 3e). α and \|Vth\| come from a sweep of the fresh output PMOS at \|Vds\| = VDD, fitted over \|Vgs\| from 2/3 VDD to VDD, and the band is 0.67 to 1.5 times the estimate. Tests in tests/test_derate_check.py: the band just inside and just outside each end; the fit of a synthetic curve of known \|Vth\| and α, and its rms limit just inside and just past; missing or garbled sweep and transient results; the estimate worked out by hand from the printed \|Vth\|, α and ΔVth at clkinvkapwr_2 A→Y; and a copy patched by tests/faults/doubled_shift.patch, whose netlists take twice the requested shift, which fails on both arcs.
     - The check prints measured and estimated excess for both arcs, and a copy with ΔVth doubled must fail it.
     - yes
   * - R9
     - Merge compares only part of the header, so per-cell files of two corners that differ in temperature or default_arc_mode would be joined silently.
     - medium
     - Merge (hidrift/liberty/operations.py) compares every library-level attribute and group but the cells, and refuses a difference naming the attribute and both files, and a cell given twice. The build joins its per-cell files with it.
     - tests/test_merge.py on tests/cases/merge/: files differing only in temperature and only in default_arc_mode, each refused in both orders, and a cell given twice.
     - yes
   * - R10
     - The pin-capacitance bound is tighter than the gap between two integration windows, so a second method with another window would miss it.
     - medium
     - One definition. Charge is taken over the input ramp (0% to 100%) at the smallest slew and load index, largest over side states, and capacitance is the mean of rise and fall. decks/pincap.sp measures the same quantity through a 0 V ammeter, apart from the session.
     - ``hidrift check capacitance`` in CI prints the library value, the bench value and the settled charge for every input pin of the six cells, the latch's enable from each stored value. tests/test_capacitance.py runs it with the window changed in a copy of the deck, and with the latch's data moved before the enable closes, and each must fail.
     - partly
   * - R11
     - The kit ships 18 sky130_fd_sc_hd Liberty files, not the 17 that the plan counted.
     - low
     - ``hidrift roundtrip`` takes every .lib of the kit's folder by glob and prints the count.
     - ``make roundtrip`` in CI, which prints "round trip of 18 files" and a line for each file.
     - yes
   * - R12
     - One fixed timed path through five cells cannot be timed once any of its cells leaves the library.
     - low
     - synth/paths.v holds one module a path, and ``hidrift check paths`` times each path whose cells are all in the library (hidrift/characterize/paths.py).
     - ``make paths`` in CI prints the paths it timed and, for a path left out, the cells that the library lacks. tests/test_paths.py leaves out the isolation path of a library without the level shifter and times the clock path.
     - yes
   * - R13
     - The recovery fraction at tr/ts = 0.1 sits just inside its bound, and the start time or step placement can move it by about the whole bound.
     - low
     - rd.py starts every solve at t0 = 1e-6 with no hydrogen in the oxide and lands a step exactly on every phase end, ts among them.
     - tests/test_rd.py pins the solver's own fractions (0.76741, 0.45146, 0.34953) to 1e-4 beside the check's rows against 0.763, 0.453 and 0.350, and tests that every phase end is a step end.
     - yes
   * - R14
     - ngspice simulates at 27 C by default, not at the 25 C of the tt corner.
     - medium
     - Every deck sets ``.temp`` from its corner.
     - tests/test_deck.py renders the bench and the session deck for tt_025C_1v80 and finds each title line and ``.temp 25``, and ``.temp -40`` for ss_n40C_1v60.
     - yes
   * - R15
     - The kit's 7×7 grids are too coarse for 5% or 2 ps between points. On them a midpoint of clkinvkapwr_2 missed by 1.71 times the bound in the first round of our grid study (doc/results.md).
     - high
     - ``hidrift grid`` (hidrift/characterize/grid.py) adds index points until every midpoint interpolates within half the bound. Its grids are generated into cells/grids.toml, for every delay arc of the six cells.
     - tests/test_grid.py and tests/test_points.py. CI runs ``hidrift check points`` on the session's fixed midpoints and seeded unseen points.
     - yes
   * - S1
     - No check covers the stress duty or the size of the threshold shift, so a swapped stress sense or a factor of 2 would pass.
     - high
     - The stress stage (hidrift/aging/stress.py) reads each PMOS's gate and channel terminals in ngspice in every state of each cell and counts it stressed where Vgs < −VDD/2 against the higher terminal, so a series PMOS is stressed only while the devices above it conduct. The shift takes r(S) = √S from the solver.
     - tests/test_stress.py works out by hand the duty and ΔVth of clkinvkapwr_2 (S = 0.1, 6.13 mV), clkbufkapwr_8 (0.1 and 0.9) and isobufsrc_4 (0.8 on SLEEP, 0.72 in series below) at P(A) = 0.9, P(SLEEP) = 0.2, 3 years and 85 C, and compares them with the stress stage on the kit's netlists. It also holds the stress rule just inside and just outside −VDD/2 with either channel terminal higher. tests/test_shift.py works out the shift and the implied Nit by hand and shows that a duty of 0.9 and a doubled shift miss.
     - yes
   * - S2
     - r(S) tends to √S over many cycles, the probe's 0.66 had not settled, and the planned cycle count cannot meet the 0.001 settling test.
     - high
     - Lifetime shifts will use r(S) = √S (``stress_ratio`` in hidrift/aging/rd.py, which refuses S outside [0, 1]). The cycled solve stays as a check, with each step at most a tenth of its phase.
     - The cycled rows of ``hidrift rd check`` in CI: the end-of-stress ratio at n = 10, 40, 160 and 640, extrapolated against 1/√n, is within 1% of √S for S = 0.25, 0.5 and 0.75. tests/test_rd.py (the rule just inside and outside, r(S) refused at −0.1 and 1.1).
     - yes
   * - S3
     - derates.tcl holds only late derates, so a path that gets faster with age passes hold.
     - high
     - derates.tcl writes ``-early`` with each cell's smallest delay derate beside ``-late`` with its largest, ``-cell_check`` derates for the latch's setup and hold, and names beside each cell the tables that no multiplier follows (hidrift/aging/derates.py).
     - ``make slack`` in CI (``hidrift check slack``) times synth/paths.v and synth/small.v with derates.tcl on the fresh library and on the aged library and requires no endpoint to be better with derates.tcl unless signoff/pending lists it with its optimism. tests/test_slack.py (one endpoint better and worse by the smallest printed step, an endpoint missing from either report, a garbled line, a listed optimism just exceeded), tests/test_derates.py (each cell's derates from a hand calculation, the largest optimism found in both orders, the fall through zero named), tests/test_derate_rows.py (every row of derates.csv recomputed from the two libraries, two rows' edges swapped).
     - yes
   * - S4
     - Minimum pulse width accepts a pulse after which Q arrives far later than its table says.
     - medium
     - A pulse passes only if Q settles to the new D and the SLEEP_B to Q delay stays within 10% of its long-pulse value, and the larger width over D = 0 and D = 1 is kept (hidrift/characterize/constraints.py).
     - tests/test_constraints.py (the larger data level picked in both orders). ``make check-constraints`` in CI runs the pulse width again in decks/constraint_bench.sp, a bench written apart from the session, within 1 ps.
     - yes
   * - S5
     - The second setup and hold bisection repeats the edge mapping of the session, so swapped rise and fall constraints pass.
     - high
     - Both D edges are measured in decks/constraint_bench.sp, written apart from the session, at the point where rise_constraint and fall_constraint of the written library differ most, and compared with each within 1 ps.
     - ``make check-constraints`` in CI, which also prints what a swapped edge would give (more than 500 ps in doc/results.md). tests/test_constraint_bench.py.
     - yes
   * - S6
     - The unseen points were the midpoints on which the grid study stopped, so the gate passed by construction.
     - high
     - The session also runs seeded points at 0.15 to 0.38 and 0.62 to 0.85 of an interval in both axes, the first in the last interval of both axes. Midpoints are reported apart as "midpoint".
     - tests/test_points.py, and ``hidrift check points`` in CI.
     - yes
   * - H1
     - Both edges of a point ran in one transient, so the second edge started after a hold of 2 ramps + 0.5 ns + 25 kΩ × load, before a node that settles only through leakage had settled. isobufsrc_4 SLEEP→X rise at 0.122474 ns and 1.41285 fF was 85.40 ps in the table against 87.82 ps from the DC state (2.8% fast).
     - high
     - Each edge of every combinational arc runs in a transient of its own from the DC operating point at the input's starting level (decks/char_point.sp). The latch's enable arc runs two transients from the DC state of the open latch (decks/char_edge.sp), each storing its value with its own closing edge.
     - ``make check-settled`` in CI runs that isobufsrc_4 point from the DC state in decks/settled_edge.sp, a deck written apart from the session, and requires the written table within 1%. tests/test_edges.py renders both point blocks and runs a made-up inverter with a 1 ms leakage node against a hand calculation.
     - yes
   * - H5
     - Release 4 does not fit CI as the flow stands. The ngspice processes outside the sessions each load the models with ``.lib`` of the combined file, which reads the includes of all 19 of its sections (7.1 to 8.4 s a load in doc/results.md, Model loading outside the session).
     - high
     - Every deck but the characterisation session includes a flat copy of its corner's section, written by ``hidrift models --section SECTION`` (hidrift/spice/models.py) into build/models/ with every ``.include`` expanded in place. The session keeps ``.lib``.
     - tests/test_models.py runs an edge of clkinvkapwr_2 and the Id-Vg deck at tt, ss and ff with ``.lib`` and with the copy and requires byte-identical raw files less the Date line, and a copy with one parameter moved by 1e-8 relative must differ. It also refuses a missing include, a section with no ``.endl``, an analysis, ``.control``, ``.lib``, ``.end`` or ``.endl`` line inside the section and an unknown section, each with its file and line. doc/results.md gives the load times, the test suite's time and the CI step times before and after.
     - yes
   * - V10
     - The flat copy is not tied to the models that the session read. After a kit update the session loads the new models by ``.lib`` while build/models/ keeps the old copy, and every bench then simulates old models.
     - medium
     - The copy's header records the sha256 of every file read and of its own body. Every deck renderer takes the copy through ``Models.include``, which refuses a stale or edited copy and names the changed file. The generator writes a make rule that lists every file read, which the Makefile includes. session.json records the model files of the section, and the capacitance and constraint benches and the timed paths refuse a copy made from other files.
     - tests/test_models.py (a copied kit with one included file changed is refused, as are a removed file, an edited body and a copy of another section or file), and the tests of the three benches, which refuse a session whose model record is missing or differs from the copy.
     - yes

Second review
-------------

- S1, the hand check of stress duty and threshold shift, is fixed in the stress stage.
- S2, r(S) = √S with the cycled solve as a check, is fixed in the solver, and the stress stage takes its shifts from it.
- S3, early derates in derates.tcl and the slack comparison, is fixed, with the endpoints that derates.tcl leaves optimistic listed on signoff/pending.
- S4, the minimum pulse width held to the setup degradation limit, is fixed.
- S5, the edge bench for rise_constraint and fall_constraint, is fixed.
- S6, seeded unseen points away from interval midpoints, is fixed.
