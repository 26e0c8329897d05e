Design review cases
===================

The cases below come from a second review of the plan (kaspuftiles
architecture), made by reading the plan and the specification. Each was
checked against the bit cell as it stands, the schematic puf_bitcell with
its puf_pair at tt (1.2 V, 27 C), by the shortest run that decides it. The
parts that the cases are about (the pattern bench, puf_skew, puf_testcolumn
and the calibration trim) are not built yet, so every rule that follows
from a case is held by the reason of an existing row of signoff/pending.

Bit cell at its balance point
-----------------------------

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
-----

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
       puf8x8:spec:* and kaspuftiles:block:puf_array8x8.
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
----------------------------

The pattern bench is not built, so the case was worked through a
behavioural model of the array (``tclsh bench/study/pattern_alias.tcl``).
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
------------------------------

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
---------------------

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
--------------------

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
-------------------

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
   * - ``tclsh bench/study/pattern_alias.tcl``
     - printed figures
     - 0.1

The run times are wall times on one core. None of these runs is part of
CI. ``tclsh tests/study.test`` runs in about 2 s and covers the arithmetic,
the parsing, the limits of each check and one short ngspice run of
cell_point against tests/cases/study/point_tt.txt.
