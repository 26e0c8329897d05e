Design reviews
==============

A review reads the plan (kaspuftiles architecture), and in later rounds the
specification and the cells as built, looking for ways in which the design
or its sign-off can fail. Each finding is checked by hand arithmetic, the
kit's rule decks or the shortest run that decides it before it is taken.
Every finding then gets one row below with its failing case, its severity,
the fix or the reason for none, and the test or run that covers it. A
finding whose fix belongs to a later step of the order of work stays open
with that step, and a rule that cannot be tested yet is held by the reason
of a row of signoff/pending. When you close a finding, replace its open step
with the test or run that covers it.

Severity is judged from the failing case. High means that sign-off would
pass a faulty design or could not pass a sound one. Medium means that the
build, a test or the CI budget fails in plain view. Low means that the
failure is rare, and None that the case did not hold.

Design review of the plan
-------------------------

The first round is the design review of the plan. Findings that it made
twice are listed once, under the name kept there.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - O1. A bit cell that relies on the array's taps fails the latch-up
       rules LU.a and LU.b when sign-off checks it alone against the full
       deck.
     - High
     - Every leaf with devices carries its own ties. The bit cell has a
       substrate tie under the VSS bar of puf_pair and a well tie under its
       VDD rail. puf_tap is drawn.
     - Closed. drc and lvs of every leaf in
       ``signoff run signoff/puf8x8.toml`` in CI, and the tapless run
       recorded in doc/design.md (section Ties).
   * - O2. A noise step of tau/10 at 25 ps implies a tau that does not
       resolve in the evaluation window, and a realistic tau makes the step
       as long as tau.
     - High
     - tau is measured at each run's corner and sample, the window runs
       from R release until every pair is 0.1 V apart, and the step is the
       largest that passes the static case, at most tau/3.
     - Open, step 4
   * - O3. ``make`` on a clean clone cannot write Liberty, Verilog or the
       datasheet, because they read sign-off figures that do not exist yet.
     - Medium
     - ``make`` builds layouts, netlists and LEF. ``make views`` runs after
       ``signoff run`` in ``make test`` and fails when there is no run to
       read.
     - Open, step 6
   * - O4. The trim sweep can leave a sample with no crossing cell, so
       noise_sigma gets no value and its row fails.
     - High
     - A fixed centring load of four units on QB, a unit of about 1.5 noise
       sigma, and a noise-free null of each cell's offset by a bench-only
       current source before the sweep. The fit exits non-zero when nothing
       crosses.
     - Open, step 5
   * - O5. The .noise band starts at the evaluation rate and loses the
       white noise below it, so sigma_ratio reads about 1.8 on a correct
       design.
     - High
     - The band is set by the pole frequency, the sources also carry the
       flicker part, and a test fails when more than 1 percent of a
       one-pole integral lies outside the band. The band's lower end is set
       by A5.
     - Open, step 4
   * - L3. A 2.5 ns eval transient leaves the slowest pair of a sample
       unresolved, so the binding row reports no value for a design that
       resolves in 4 ns.
     - High
     - The transient runs to 12 ns, one behavioural node carries the least
       pair difference, and an unresolved pair gives cycle_ns equal to the
       run's length, which fails the row.
     - Closed in step 3. Cases judge-just-resolved, judge-just-unresolved
       and judge-cut-short in tests/eval.test, and the row
       reset_to_resolved in ``signoff run signoff/puf8x8.toml``
   * - L4. The static noise check cannot pass at a 25 ps step, because the
       interpolated sources of a latch held by a write give a quarter to 85
       percent of the variance.
     - Medium
     - The static case is one half of the latch with R low and its input
       tied to its output, run at the bench's step with sources sized from
       its own .noise, within 10 percent.
     - Open, step 4
   * - L5. Magic creates an empty cell for a missing or unreadable subcell,
       so the dummy check finds no pair and passes.
     - High
     - The structural check compares the pairs and ring segments it judged
       with the tiler's counts, and fails on another count, a newly created
       cell or a Tcl error.
     - Closed in step 2. ``make check-layout``, cases ``structure-*`` in
       tests/structure.test (a missing file, an empty cell, one dummy
       removed, one ring segment left out, and a layout in which no pair is
       found).
   * - C1. A short reset at ss_cold can leave a residual of tens of uV,
       which moves the cells with the smallest offsets toward their old
       value. The noise bench starts from an ideal reset and cannot see it.
     - High
     - eval starts from a stored checkerboard, so the reset must erase data
       that disagrees with half the cells (see A3). It prints
       reset_residual_uv, held to 50 uV by a goal of the project.
     - Closed in step 3. The row reset_residual and the goal (finding R3),
       with the reset width chosen at ss_cold (doc/design.md, section Reset
       width), and cases residual-* in tests/eval.test
   * - B2. A deck with two arrays and faults that re-run all 40 samples
       cost about 47 CPU minutes against the 20 planned.
     - Medium
     - eval holds one array and a separate pair bench holds two, at tt
       only. Faults rebuild only what their patch touches, and the fault
       runs have their own line in the budget.
     - Closed in step 3 for its own lines. eval holds one array and pair
       two, at tt only, and tests/make.test holds the rebuild rules. The
       measured times are in doc/design.md (section Budget), whose total is
       held open by finding R2.
   * - B4. The CI table left out characterisation, the a_p run, the static
       noise transient and the test suites, and came to about 150 CPU
       minutes.
     - Medium
     - The budget is 100 CPU minutes measured, with every item listed. A
       bench over its estimate cuts simulated time that carries no
       information, never samples, corners, evaluations or faults.
     - Open until every bench of the budget is measured, step 4. The run
       times so far are kept in doc/design.md (section Run times).

Second review of the plan
-------------------------

The cases below come from a second review of the plan (kaspuftiles
architecture), made by reading the plan and the specification. Each was
checked against the bit cell as it stands, the schematic puf_bitcell with
its puf_pair at tt (1.2 V, 27 C), by the shortest run that decides it. The
parts that the cases are about (the pattern bench, puf_skew, puf_testcolumn
and the calibration trim) are not built yet, so every rule that follows
from a case is held by the reason of an existing row of signoff/pending.

Bit cell at its balance point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With R low and WL low the schematic cell balances with both storage nodes
at 0.5536 V. The figures below are what the cases are measured against.
They come from ``tclsh bench/study/cell_point.tcl`` and
``tclsh bench/study/flip_spread.tcl``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - How it is found
   * - Node capacitance, differential
     - 4.58 fF
     - AC drive of Q and QB in opposite phase at 100 MHz
   * - Node capacitance, common mode
     - 1.86 fF
     - AC drive in phase
   * - Net regeneration conductance g
     - 92.0 uS
     - Real part of the same admittance
   * - tau
     - 49.8 ps
     - C over g
   * - sigma_meta
     - 1.705 mV
     - .noise of v(q, qb) from a hundredth to a hundred times the pole
   * - sqrt(2kT/C)
     - 1.345 mV
     - Hand figure from the differential capacitance
   * - Static offset, Pelgrom
     - 15.2 mV
     - Each device's current per mV of threshold and per percent of
       mobility at the balance point, weighted by the kit's
       coefficients, over g (pair only 13.7 mV)
   * - Static offset, 40 samples
     - 14.6 mV
     - The same current with the kit's mismatch models
   * - Flip current spread, 40 samples
     - 0.691 uA (7.5 mV over g)
     - Current into Q that changes the decision after R falls, bisected
       for every sample
   * - Flip current spread, hand
     - 0.641 uA
     - Each device's flip current per volt of threshold, times its
       Pelgrom sigma

Note that the decision is set mostly by the pull-up stacks. A threshold
step of the pull-down moves the flip current by 13 uA/V, against 28 uA/V
for the cross-coupled PMOS and 23 uA/V for the R-gated PMOS, although the
pull-down carries the largest share of the static offset. The flip current
and the static offset of a sample correlate by only 0.53.

Cases
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - 1. The pattern test reads each row only straight after its own
       write, so a row select that also raises a second row, and a cell
       that loses its data while other rows are written, both pass.
     - High
     - Held. The pattern bench must give each row its own word, write the
       complements in the second half, write the second half in falling
       row order, and read all eight rows after cycle 8 and after cycle
       16 before any further write, counting those bits in errors. A read
       that raises two rows of unequal data gives no valid bitline
       difference and counts as wrong.
     - ``pattern-*`` in tests/study.test (behavioural model of the
       schedules). The pattern bench is on signoff/pending under
       puf8x8:spec:pattern and kaspuftiles:block:puf_array8x8.
   * - 2. Without the bench-only nulling source, a chip whose test
       column has no cell inside the code sweep gives no fit.
     - Low
     - Held in kind, not in size. With eight cells, the chance that no
       cell lies inside the sweep is 1e-5 to 1e-3 a chip in the
       decision's own terms, not 16 percent. The trim bench must add a
       run without the nulling source that counts, for every sample, the
       cells whose flip current lies inside the code weights, and fail
       on a sample with none. The test column must hold enough cells for
       a chance below 1e-3 at the measured spread (9 at tt on the
       schematic cell).
     - ``coverage-*`` in tests/study.test. The rule is held by
       kaspuftiles:study:trim_fit and kaspuftiles:block:puf_testcolumn.
   * - 3. A switched MOS load cannot be as small as the skew unit.
     - None
     - Did not hold, see below. The suggested pair of swapped loads must
       not be used.
     - ``tclsh bench/study/skew_step.tcl`` and
       ``tclsh bench/study/skew_noise.tcl``. The rule that the step is
       simulated before layout is held by kaspuftiles:cell:puf_skew.

Case 1, the pattern schedule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pattern bench was not built, so the case was worked through a
behavioural model of the array, then bench/study/pattern_alias.tcl. The
model now sits beside the bench as bench/pattern_alias.tcl, and
``tclsh bench/pattern_alias.tcl -schedule review`` runs the schedule of the
rule above again.
A read counts a bit as wrong when the raised rows disagree on it. The plan's
16-cycle checkerboard reads 0 errors with select 2 also raising row 4, and
with select 4 also raising row 2. The schedule of the rule above reads 6
errors in each. A cell of row 5 that falls to 0 whenever another row is
written passes the plan's schedule and fails the rule's.

The rule leaves one gap. The last row written in each half is not followed
by another write before it is read back, so a cell of row 7 is disturbed
only while it holds its second-half value, and a cell of row 0 only while
it holds its first-half value. A fully fragile row 7 gives 3 errors, one
for each 1 in its second-half word, and none for the 1s of its first-half
word.

Case 2, cells inside the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep spans codes -4 to +3 in units of 1.5 noise sigma, that is -6 to
+4.5 noise sigma. A cell lies inside it with the chance
Phi(4.5/r) - Phi(-6/r), where r is the offset spread over the noise sigma,
and no cell of n lies inside with (1 - p)^n. At the case's r = 20 this is
0.207 and 0.157 for n = 8, which reproduces the case (0.21 and 16 percent).
A hand check: Phi(0.225) - Phi(-0.3) = 0.5890 - 0.3821 = 0.2069.

.. list-table::
   :header-rows: 1

   * - Offset and noise taken as
     - r
     - Inside
     - No cell of 8
     - Cells for below 1e-3
   * - Static offset over sigma_meta
     - 8.93
     - 0.442
     - 0.0094
     - 12
   * - Static offset over sqrt(2kT/C)
     - 11.3
     - 0.356
     - 0.029
     - 16
   * - Flip spread over g times sigma_meta
     - 4.41
     - 0.760
     - 1.1e-5
     - 5
   * - Flip spread over the fitted noise current
     - 6.51
     - 0.577
     - 1.0e-3
     - 9

The trim measures code weights and cell offsets as currents that flip the
decision, so the last two rows are the ones that apply. The static rows
overstate r because the pull-down, which dominates the static offset, has
little hold on the decision. The figures are for the schematic cell at tt.
The extracted cell carries about 1.6 fF of wiring on each node (design
notes, section Layout), which changes both the noise and the flip spread, so
the count must be taken again from the extracted cell at every CI corner
before puf_testcolumn is tiled.

Case 3, the skew step
~~~~~~~~~~~~~~~~~~~~~

The case estimates the shift of a load as the balance voltage times its
share of the node capacitance. A constant current that balances an ideal
20 aF load on Q measures 85.3 nA, or 0.93 mV over g, where that estimate
gives 5.9 mV (common-mode capacitance) or 2.4 mV (differential). The load
acts while both nodes rise after R falls, and the nulling current has the
same time to cancel it. The charge the load takes at the balance voltage,
over the 93 ps rise from R at half swing to 95 percent of balance, gives
119 nA, within a factor of 1.4 of the measured current.

.. list-table::
   :header-rows: 1

   * - Load on Q (gate on Q, source and drain on the code bit)
     - Switched capacitance
     - Step over g
     - In sigma_meta
   * - 0.15/0.13 um, code bit 0 V against 1.2 V
     - 90.8 aF (275 aF on, 184 aF off)
     - 1.48 mV
     - 0.87
   * - 0.15/0.13 and 0.16/0.13 um swapped
     - 5.1 aF
     - 0.081 mV
     - 0.048
   * - 0.15/0.13 and 0.17/0.13 um swapped
     - 10.3 aF
     - 0.162 mV
     - 0.095
   * - 0.15/0.13 and 0.15/0.14 um swapped
     - 16.4 aF
     - 0.147 mV
     - 0.086

The planned unit is 1.5 sigma_meta, or 235 nA of flip current. The smallest
switched load gives 136 nA, so the unit needs a load of about 1.7 minimum
devices (near 0.28 um wide at 0.13 um), which can be drawn. The case does
not hold.

Noisy evaluations confirm it without the conversion through g. The noise of
each node is a current source with the white density 2 g C sigma_meta^2,
drawn as a seeded series at a 5 ps step and linearly interpolated. Over 400
evaluations at five currents the probability of a one fits a noise current
of 106 nA. With the nulling current midway between the two states of the
smallest load, 16 of 80 evaluations give a one with the load on and 56 of
80 with it off. The step is 1.28 fitted noise sigma, and both codes give
counts in between.

The suggested pair of swapped loads gives steps of 0.05 to 0.1 sigma_meta,
so three bits would span under one noise sigma. Over 40 samples with the
kit's mismatch models, the swapped capacitance of the 0.15 and 0.16 um pair
spreads by 11.2 aF against its 5.1 aF design value, so the sign of the step
changes from cell to cell.

Found while checking
~~~~~~~~~~~~~~~~~~~~

These are not cases of the review, but they came out of the runs above.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - What was seen
   * - The fitted noise current falls below the noise_sigma row
     - The probit fit of the noisy evaluations gives 0.68 of g times
       sigma_meta, against the row's 0.7 to 1.3. The sources carried only
       the white density and the fit has a standard error of about 8
       percent, so the trim bench may still pass, but the conversion of
       the plan's Calibration trim section is not exact for this cell.
   * - The decision's offset is near the plan's lower bound
     - In the decision's own terms the offset spread is 4.4 times
       g times sigma_meta (6.5 times the fitted noise), against the "at
       least five" of the plan's bit cell section. The static figure
       (8.9) hides this.
   * - set rndseed does not fix the random draws of this ngspice
     - With set rndseed in .spiceinit, agauss and trnoise give new values
       on every run. A .option seed line in the deck fixes agauss. Neither
       that nor setseed fixes trnoise, whose pool is filled at start-up.
       The study decks carry .option seed and draw their noise in Tcl.

Running the studies
~~~~~~~~~~~~~~~~~~~

Each script writes its decks, logs and a figure file into build/study/tt
(``-out`` moves it) and exits non-zero when a deck fails, a figure is
missing or garbled, or a pair is left unresolved. They need PDK_ROOT and set
PDK=ihp-sg13g2 for ngspice themselves. cell_point must run first, and
skew_noise needs the figures of skew_step.

.. list-table::
   :header-rows: 1

   * - Command
     - Writes
     - Run time (s)
   * - ``tclsh bench/study/cell_point.tcl``
     - point.txt
     - 0.4
   * - ``tclsh bench/study/skew_step.tcl``
     - skew.txt
     - 97
   * - ``tclsh bench/study/skew_noise.tcl``
     - noise.txt
     - 165
   * - ``tclsh bench/study/flip_spread.tcl``
     - flip.txt
     - 212
   * - ``tclsh bench/study/trim_coverage.tcl -flip build/study/tt/flip.txt -reference sigma_fit``
     - printed figures
     - 0.1
   * - ``tclsh bench/study/pattern_alias.tcl`` (now
       ``tclsh bench/pattern_alias.tcl -schedule review``)
     - printed figures
     - 0.1

The run times are wall times on one core. None of these runs is part of
CI. ``tclsh tests/study.test`` runs in about 2 s and covers the arithmetic,
the parsing, the limits of each check and one short ngspice run of
cell_point against tests/cases/study/point_tt.txt.

Review of the revised plan
--------------------------

The third round is the section Review of the revised plan of the design
review of the plan. It read the plan as revised after the bit cell was drawn
and measured, and every finding was checked against the plan's own figures.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - A1. The trim converts its fitted current sigma with 1/g, but a
       current at Q also acts through the common rise after R falls. A
       correct cell then reads about 0.68 against the noise_sigma row's 0.7
       to 1.3.
     - High
     - The conversion uses the decision's own weighting, found noise-free
       from the flip charge of a short current pulse into Q at a set of
       delays after R falls. The second round's fit of 0.68 stays as a test
       of the 1/g form.
     - Open, step 5
   * - A2. With mismatch a cell's metastable point lies at its static
       offset, so a check of v(q) = v(qb) within 1 mV rejects almost every
       sample, and raw_ber, kept_alg3 and noise_sigma get no value.
     - High
     - The reference and the sizing come from the extracted bit cell at the
       run's corner and sample, landed on its own metastable point as the
       latch bench does, with the operating point within 0.1 mV of the
       crossing.
     - Open, step 4
   * - A3. From the measured costs a point, the noise, eval and pattern
       benches come to about 130 CPU minutes, or 65 minutes on two cores,
       before the periphery.
     - Medium
     - eval runs one evaluation from a stored checkerboard and stops when
       the last pair resolves. Each cell gets one differential noise source
       on one NT grid. The pattern runs at the SRAM cycle that the
       periphery reaches at each corner. The cost a point is measured again
       on the array with its periphery and the budget is rebuilt from it.
     - Open, steps 2 to 4
   * - A4. With 9 cells a sample has no cell inside the sweep with a chance
       of 6.1e-4, which fails 2.4 percent of CI runs, and the fixed seeds
       make a failing draw fail every later run.
     - High
     - The test column holds 16 cells (2e-6 a sample).
     - Open, step 5
   * - A4. A cell count written into the structural check does not follow
       the column to 16 cells and fails the correct layout.
     - Medium
     - The structural check reads its expected counts from the tiler's
       record, never from a number in the check.
     - Closed in step 2. ``make check-layout`` and the case
       structure-record-mismatch in tests/structure.test.
   * - A5. A one-pole integral leaves 1.27 percent outside a band from a
       hundredth to a hundred times the pole, so the 1 percent band test
       fails on the plan's own band.
     - Medium
     - The band runs from a thousandth to a hundred times the pole, which
       leaves 0.70 percent outside. The upper end stays because the noise
       above it is no longer shaped by the pole and takes no part in
       regeneration.
     - Open, step 4

Review of the bit cell
----------------------

A draw of ten random mutants, each an operator swapped on one line of
``bench/*.tcl``, layout/draw.tcl or layout/symmetry.tcl, was run against
tests/all.tcl. Six were caught. The rows below are the four that were not.
Each mutant is now a patch in tests/faults/mutants/, and tests/mutants.test
applies it to a copy and requires the named test to fail there and to pass
on a clean copy.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - M1. bench/cell.tcl prints reset_memory_uv scaled by 1e-6 instead of
       1e6, and no test reads the figure.
     - Medium
     - The figure is recomputed from the run's own reset waveforms and
       compared to the printed four digits.
     - cell-ss-cold-reset in tests/bench.test, reset_memory_uv.patch in
       tests/mutants.test
   * - M2. bench/cell.tcl takes the resolution threshold as 0.8 / vdd
       instead of 0.8 vdd, which moves resolve_ns by under 2 percent at
       ss_cold.
     - Medium
     - resolve_ns is recomputed from R at half swing to a split of 0.8 vdd
       and compared exactly.
     - cell-ss-cold-reset, resolve_threshold.patch
   * - M3. bench/latch.tcl prints offset_hand_mv scaled by 1e-3 instead of
       1e3. The row reads offset_hand_units, which stays right.
     - Medium
     - offset_hand_mv times offset_hand_units must equal offset_mv, and the
       hand budget is recomputed from the run's operating point.
     - latch-tt-offset and latch-tt-hand, offset_hand_mv.patch
   * - M4. bench/cellnet.tcl takes w / m / l for w * m / l, which changes
       nothing while every m is 1.
     - Low
     - A case with the pull-down drawn as w=0.25u m=2 must give the same
       strength and cell ratio as the 0.5 um device.
     - ratio-multiplier and tests/cases/bench/cell_multiplier.spice,
       strength_multiplier.patch

Review of the periphery and tiler plan
--------------------------------------

The plan of step 2 was changed before the periphery was drawn (doc/design.md,
section Array). Taps sit at both ends of every row and of both tiers of the
column-cell strip and fill the strip under the row drivers, none between
columns. The column cell is two row pitches tall. The ring is abutted from
three piece cells, and puf_tap and puf_guard, which hold no device, keep
their lvs items open as tool rows. One review read the requirements, the
plan and the change while the leaves were being drawn, and worked its cases
by arithmetic on the coordinates and with scratch layouts run through the
kit's DRC decks and Magic's extraction. Its findings were worked before the
array was signed off.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - P1. Magic joins every substrate tie to one node named VSS, so a ring
       whose Metal1 stops 0.11 um short of the rails, or a ring piece with
       no contact, still extracts and matches in LVS. The array's LVS
       cannot stand in for the wiring of the taps and the ring.
     - High
     - The structural check traces VDD and VSS through Metal1, Metal2 and
       Via1 only, from the block's pins to the supply label of every placed
       leaf, and fails on a ring piece without a substrate contact.
     - ``make check-layout``, cases structure-ring-cut and
       structure-ring-contact in tests/structure.test, and supply-* in
       tests/structure_units.test
   * - P2. The row frame limited only Metal1 and poly at the top and bottom
       edges. N+ active 0.15 um above a bottom edge fails NW.d against the
       NWell of the row below, and P+ active 0.15 um under a top edge fails
       NW.c.
     - Medium
     - The frame now keeps N+ active 0.31 um and substrate-tie active
       0.24 um above the bottom edge, and P+ active 0.31 um and well-tie
       active 0.24 um below the top edge (doc/design.md, section Row
       frame).
     - drc of puf_array8x8 in ``signoff run signoff/puf8x8.toml``, which
       holds every abutment of the frame, and the frame-* cases of
       tests/layout.test, which hold every leaf to the clearances
   * - P3. signoff refuses lvs on a cell with no device, so the tool rows
       of puf_tap and puf_guard can never be cleared, and a release cannot
       be cut while they stand.
     - Medium
     - None yet. The rows stay open with their reason. Before the first
       release either signoff serves a tie-only cell, or the two cells leave
       the signed-off list and are judged only inside puf_array8x8 and by
       the structural check.
     - Open, step 7
   * - P4. The expected ring count comes from the tiler's record, so a
       tiler that skips a piece also records one fewer, and a count check
       alone passes an open ring.
     - Medium
     - The ring is judged by its tie, not by its count. The check floods
       the space outside the block through every gap in the substrate tie
       and fails when it reaches a device, so a ring with a corner left out
       fails whatever the record says.
     - Cases structure-ring-corner and structure-ring-open in
       tests/structure.test, and the fault guard_ring_removed, whose record
       holds no segment
   * - P5. The plan's premise that every array line is under 30 um is false
       here. BL, BLB and R run 43.84 um through the rows and 10.96 um
       through the column cell.
     - Low
     - The bound is restated as 55 um of Metal2 (about 24 ohms at the
       extraction's 88 milliohms a square), still small against device
       resistances of kilohms. The rc run at tt stays the check.
     - Closed in step 3. One eval run of 4 samples and one pattern run at
       tt on the rc extraction moved the cycle by at most 6 percent and the
       bitline split by 4 percent, with 0 pattern errors (doc/design.md,
       section Wire resistance)

Review of SRAM mode
-------------------

The sixth round read the request, the plan and the section SRAM mode of
doc/design.md as first written, with the pattern and sram benches and their
tests. The cases were run on the extracted puf_array8x8 of commit 5a0ae33,
at the three CI corners, with faulty netlists made from it (Q joined to BL
in every cell, select 2 also raising row 4, a cell with no pull-up on Q, a
weak write stack in column 5, a slow precharge in column 2) and with
mutants of bench/sram.tcl. The pattern bench read 0 errors on the sound
array, 124 at every corner with Q joined to BL, 6 with the select alias, 2
with the cell without pull-up and 2 with the slow precharge.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - S1. The reviewed configuration held neither the pattern and sram
       benches nor their rows. A write stack of 0.25 um in column 5 gave a
       drive time of 709 ps against a lead of 400 ps at ss_cold (margin
       0.564) and CI stayed open.
     - High
     - signoff/puf8x8.toml runs both benches, the rows pattern,
       sram_margin and split_against_hand, and the fault entries
       storage_bitline_short_lvs and storage_bitline_short_pattern.
     - ``signoff run signoff/puf8x8.toml`` in CI (doc/design.md, section
       Sign-off)
   * - S2. The benches had a cycle only at tt, ss_cold and ff_hot, so the
       pattern row could not run at the six other corners of the full run.
     - Medium
     - The events are measured at all nine corners and every phase is
       derived from its event in code. The sram bench prints its events
       before it needs a cycle, so a new corner can be measured.
     - phases-known and phases-rule in tests/sram.test
   * - S3. The pattern sampled the read the sense delay after the start of
       the SEL edge, while the events were timed from SEL at vdd/2, 15 ps
       later. The pattern's own reads were also 2 to 5 percent slower than
       the sram bench's single read, so the true read margin was 1.08 at
       ff_hot.
     - Medium
     - The read is sampled the sense delay after SEL passes vdd/2, and the
       read event is the worst read of the pattern bench itself, which
       prints read_ps and read_margin. The row pattern_read_margin holds
       the margin to at least 1.2.
     - waves-read, judge-read-time and judge-read-opened in
       tests/sram.test, and the row pattern_read_margin
   * - S4. The split and its hand figure share the integration time, so a
       sample taken at twice the sense delay read a ratio of 0.745 and
       passed split_against_hand.
     - Medium
     - The ratio cannot see a shared time, which is why the sampling
       instant is now held by a test on a made-up waveform with a known
       split. The hand figure checks the current and the capacitance.
     - split-instant in tests/sram.test
   * - S5. Nothing tested sram::analyse, so a doubled sense delay, swapped
       bitline columns or the first word in place of the flipped one all
       left the tests passing.
     - Low
     - sram::analyse is run on made-up waveforms with known crossings, with
       the slow column moved, and with a written bitline that never falls.
     - analyse-events, analyse-order, analyse-open and analyse-missing in
       tests/sram.test
   * - S6. The phase table did not follow its own rule (precharge 170 ps at
       tt where 1.25 times 128.0 ps rounds up to 160 ps), and nothing
       derived it.
     - Low
     - pattern::phases derives every phase from the event table.
     - phases-rule in tests/sram.test
   * - S7. After the round, a 16-cycle pattern on the extracted array,
       driven by kit cells, read 44 of 64 bits wrong at tt with
       sg13g2_buf_1 on PRE_N.
     - Medium
     - doc/design.md, section SRAM mode, names the needed drive.
     - No test, documents only

The review also noted that the write of cycle 16 is never read back after
a write to another row. With exactly 16 write cycles and every row read
straight after cycle 16, no schedule can meet that rule, so it stays a
listed miss (pattern-schedule-readback, pattern-fragile-fall and
pattern-fragile-rise in tests/misses.txt).

Review of the evaluation benches
--------------------------------

The seventh round read the request, the plan and a changed plan for the
eval and pair benches (command benches in place of decks, the stimulus, the
figures and their second figures, the faults and the budget) before they
were built. The cases were worked on a prototype of the evaluation on the
extracted puf_array8x8 in 50 runs: 20 seeds at tt, 6 seeds at ff_hot, one
seed at ss_hot, fs_hot, sf_hot and ff at 1.08 V, complemented stored data
at tt, ss_cold and ff_hot, a DC point with RST high at ff_hot, step caps of
2 ps at ss_cold and ff_hot, and runs with and without the behavioural node
and with KLU. Findings R3 and R5 were reasoned from signoff's source and
the computed responses, not run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - R1. The hand figure of the cycle started where the slowest pair's
       common mode reaches the metastable level. Each cell's balance point
       has its own common mode, so in 9 of 21 samples at tt the slowest
       pair resolved before its common mode reached 0.554 V, and the
       figure had no value.
     - High
     - The hand figure starts where the slowest pair's split last rises
       through 0.1 vdd and adds tau ln 8, with tau of the extracted cell at
       the corner. It is taken from the storage probes, while cycle_ns is
       taken from the behavioural node, and both count from the RST rise of
       the stimulus, so a cycle read from the RST fall reads a ratio of
       about 0.4. eval prints cycle_hand_ratio, and the project row
       cycle_against_hand holds it to 0.8 to 1.25 in every sample at tt.
     - Cases slowest-*, hand-cycle and hand-corner in tests/eval.test, and
       the row cycle_against_hand in ``signoff run signoff/puf8x8.toml``
   * - R2. Carried into the noise and trim benches, the measured cost a
       point (23 ms against the 9 ms of the plan) puts CI at about 117 CPU
       minutes, about 59 minutes on two cores before the serial parts. The
       step-cap check would add 25 CPU minutes if it ran in CI.
     - High
     - The whole budget table is rebuilt in doc/design.md (section Budget)
       from measured costs a point. The step-cap check is made once,
       outside CI. The noise line is over its share, which is a design
       problem of the noise bench of step 4 and is held open there.
     - Open, step 4 (the noise bench's own cost). The table in
       doc/design.md, section Budget, and the run times of CI
   * - R3. signoff's goals read only the figures of the run, and a bench
       figure reaches them only as the worst value of a row (spec.ROW), so
       a goal on eval.reset_residual_uv could not be judged and the run
       would fail.
     - Medium
     - The residual is held by the project row reset_residual (at most
       50 uV in every sample at tt, ss_cold and ff_hot), and the goal
       bounds spec.reset_residual, the worst value of that row.
     - The row reset_residual and the goal in
       ``signoff run signoff/puf8x8.toml``
   * - R4. At ff_hot the residual is a static leakage imbalance of 11.7 to
       21.5 uV at any reset width (a DC point with RST high gives the same
       values within 0.2 uV), and the complemented data moves no cell by
       more than 0.92 uV. The width chosen at ss_cold therefore gives a
       margin of about 2.3 on the goal there, not ten.
     - Medium
     - The figure keeps its definition, the largest split where the RST
       fall begins, because that is what the goal bounds. The width is
       chosen at ss_cold, where the residual still decays with the width
       and bounds the data-dependent part from above. The leakage floor and
       the margin at ff_hot are recorded in doc/design.md (section Reset
       width).
     - The row reset_residual at ff_hot in every CI run
   * - R5. Nothing fixed the sense of a bit. With the q and qb labels
       swapped in the mirrored columns, the ones fraction would move from
       0.475 to 0.515 and every figure would still pass.
     - Low
     - The sram bench writes row 7 and times each write on the labelled
       split v(q) - v(qb) of its column, in the sense of the written bit,
       so a label of the wrong sense in any column fails that bench at
       every CI corner. Rows 0 to 6 are labelled by the same code of the
       tiler and are not simulated this way.
     - Case analyse-label-sense in tests/sram.test, and the sram bench in
       ``signoff run signoff/puf8x8.toml``

The review also measured that a 2 ps step cap changed no decision at
ss_cold (seed 1) or ff_hot (seeds 1 to 3) against 10 ps, and that the
behavioural node costs about 20 percent of an evaluation.

Review of the step 4 changes
----------------------------

The eighth round read the request and the plan as changed for step 4 (the
edge columns' bias, a balance bench with an array_bias row, every noisy
evaluation of a sample in one transient with behavioural PWL sources, and a
budget rebuilt from measured lines). Each finding was checked against the
plan's own figures before it was taken. A random draw of mutants of the
benches and checks was run at the same time, and its survivors are listed
after the table.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - E1. At tt a window of 4.2 tau leaves 21 uV of noise still to come,
       so every pair that started under 6.1 uV misses the exit rule of the
       noise bench, about 50 pairs in the 102,400 decisions of a CI run,
       and a sound design fails.
     - High
     - A window of about 6 tau, and an evaluation with a pair that misses
       the rule is run again alone from the same state and series with a
       window twice as long. The bench exits only when that also misses.
       The cost run of 40 noisy evaluations at tt (sample 1) read the
       rule at a window of 6 tau from the RST pin: 7.6 pairs an evaluation
       ended under 0.1 V, and one evaluation of 40 missed the floor at an
       18 ps step, none at 27 ps. The same run found that R falls 58 ps
       after the pin, so the cells regenerate for only 4.9 tau of that
       window, and the noise bench must count its window from the fall
       of R.
     - Open. The cost run is ``tclsh bench/study/noise_cost.tcl -dir
       FOLDER`` with the options of bench/study/noise_cost.txt (section
       Window), and its reader is tested in tests/noise_cost.test. The
       noise bench of the next step covers the fix with its decision
       reader's tests (an evaluation that misses once and passes on the
       repeat, and one that misses twice) and its count of repeats in
       the whole ``signoff run signoff/puf8x8.toml``
   * - E2. The budget's lines summed to 103.7 CPU minutes, and a dummy
       column of live cells or a mismatch balance run in CI would add about
       15 CPU minutes each.
     - High
     - The noise line is 20 CPU minutes, the edge repair adds no device,
       and the mismatch balance run is a study outside CI. The edge repair
       is drawn in Metal2 only (936 extracted devices before and after),
       and the balance bench costs about 2 CPU minutes a run of CI.
       The cost run of the noise bench's form projects 49.8 to 52.0 CPU
       minutes for its 40 samples with every cut that carries no
       information (one source a cell, a 27 ps step, an 18 ps cap, a
       reset of 0.45 to 0.47 ns and KLU), 2.5 times the line.
     - Open. The cost run is ``tclsh bench/study/noise_cost.tcl -dir
       FOLDER`` with the options of bench/study/noise_cost.txt, recorded
       in doc/design.md (section Budget, subsection Noisy evaluations),
       and the CI of commit 73f7095 took 73.5 CPU minutes without the
       noise bench. The measured noise line and the CI total on 2 cores
       of the next step cover it. The balance line is in doc/design.md,
       section Budget
   * - E3. A floating source between Q and QB reads about half the current
       into Q that decision_bias and the 0.90 uA spread use, so an edge cell
       at 38 nA at Q would read 19 nA and pass array_bias. The edge data also
       disagreed: 60 nA at Q predicts 0.473 ones in the edge columns, and
       the Monte Carlo gave 0.41 over 640 edge cells.
     - High
     - The balance bench drives a current into Q of every cell, as the
       bias bench does. A load of 20 aF on QB of one array cell shifts its
       balancing current by 1.014 times the shift that the bias bench
       measures on the cell alone (schematic, tt), and by 1.01 times on the
       extracted netlists. The sweep's floating current of 55 to 65 nA reads
       111 to 143 nA at Q in the balance bench. The edge columns are
       repaired, and the pooled edge ones fraction is compared with the
       inner columns' over the 40 samples.
     - Cases array-against-cell and array-unloaded in tests/bias_sim.test,
       the row array_bias in ``signoff run signoff/puf8x8.toml``, and the
       column table in doc/design.md (section Array balance)
   * - E4. The planted stub sat on the detection edge (0.4199 against
       0.42, standard error 0.0099), so a change that redraws the mismatch
       lets it escape with a chance near one half.
     - Medium
     - The stub was sized again on the repaired array by the same runs. The
       smallest caught stub is 0.08 um (0.4176) and is reported as the
       sensitivity. The planted stub is 0.12 um, whose mean of 0.3746 lies
       0.045 past the limit.
     - The fault storage_stub in ``signoff run signoff/puf8x8.toml`` and
       the stub table in doc/design.md (section Array balance)
   * - E5. A joint fit of 16 offsets and one sigma is biased low at the
       count that meets the standard error (0.84 of the true sigma at 3
       evaluations a code), so a calibration 45 percent high would pass.
     - High
     - The count is chosen for a bias under 3 percent as well, or the bias
       is removed, and tests/check holds the fit against synthetic columns
       of known sigma.
     - Open, step 5 (the trim)

Five mutants of the draw survived. Three of them are caught by cases that
already stood in tests/sram.test, which the draw did not run: the split
divided by its sign (judge-limit), a column read as 1 - column (judge-read-time
and four more) and a read opened two edges late (waves-read). A missing run
folder passing when the folder count still matches is caught by the new case
sample_renamed of tests/ones.test. These four are planted by
tests/mutants.test on every run. The fifth, the flood grid's top border placed
10 below the top edge of layout/structure.tcl, is an equivalent mutant: the
flood works on grid indices, and neither the interval search nor the search
for a tie edge reads the last grid line, so no case can tell it apart. It was
compared with the original on 20,000 random tie and device sets without a
difference.
