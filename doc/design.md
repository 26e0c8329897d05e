# kaspuftiles design notes

## Bit cell

The bit cell is the NOR-based SRAM PUF cell of the SRAM PUF chapter (Gebali and Mamun, SRAM Physically Unclonable Functions for Smart Home IoT Telehealth Environments, section 3.6). Two 2-input NOR gates are cross-coupled, and two access devices connect the storage nodes to the bitlines. With R high both storage nodes are held at VSS. When R falls both nodes rise together and the latch resolves to the side that its mismatch favours. With R low the cell is written and read like a 6T cell.

| Device | Type | W/L (um) | Gate | Between |
|---|---|---|---|---|
| XNQ, XNQB (in puf_pair) | sg13_lv_nmos | 0.5/0.13 | QB, Q | Q, QB and VSS |
| XDQ, XDQB (in puf_pair) | sg13_lv_nmos | 0.5/0.13 | VSS | Q, QB and VSS (end dummies) |
| XRQ, XRQB | sg13_lv_nmos | 0.3/0.13 | R | Q, QB and VSS |
| XAQ, XAQB | sg13_lv_nmos | 0.3/0.13 | WL | Q and BL, QB and BLB |
| XPXQ, XPXQB | sg13_lv_pmos | 0.3/0.13 | QB, Q | VDD and the stack node |
| XPRQ, XPRQB | sg13_lv_pmos | 0.3/0.13 | R | the stack node and Q, QB |

The R-gated PMOS sits next to the storage node, so that during reset it isolates the node from a stack node that is already at VDD. The cell ratio is 0.5/0.3 = 1.67 (pull-down over access, equal lengths). The end dummies of puf_pair are real devices with gate and outer diffusion on VSS, so they are in the schematic and LVS compares them. They add the same junction and leakage to Q and QB.

| Port | Direction | Meaning |
|---|---|---|
| Q, QB | inout | Storage nodes (probed by benches) |
| R | in | Reset, active high, a column line on Metal2 |
| WL | in | Wordline, a row line on Metal1 |
| BL, BLB | inout | Bitlines, column lines on Metal2 |
| VDD, VSS | supply | Row rails on Metal1 |

## Layout

Both leaves are drawn by Tcl procedures (layout/puf_pair.tcl and layout/puf_bitcell.tcl) through the small drawing library in layout/draw.tcl. Every rule value comes from layout/rules.tcl. The library refuses a coordinate off the 5 nm grid, a rectangle under its layer's minimum width, an unknown layer and a rule that the rules file lacks, and it records every shape it paints. `make` writes build/gds/puf_pair.gds and build/gds/puf_bitcell.gds.

The bit cell is 2.60 um wide and 5.48 um tall. From the bottom it holds the WL line, the reset gate bridge with its contact to the R line, the access and reset strip (BL, WL gate, Q, R gate, VSS, and the mirror image), puf_pair with the substrate tie under its VSS bar, the cross-coupling, the PMOS strip, the R contacts of the PMOS gates with a Metal2 tee, and the VDD rail over the well tie. The gate lines of puf_pair run straight up through the PMOS strip, so one poly line is the gate of both the pull-down and the pull-up of each side. Q and QB reach the access strip on Metal2. Cells are meant to be mirrored on alternate columns, so every shape of a net that differs between neighbours keeps half a spacing from the side edges.

### Symmetry

Every shape of both leaves is the mirror image of another about the vertical axis between Q and QB, except the cross-coupling. A cross-coupled pair cannot be drawn wholly mirror-symmetric. A shape of Q that crosses the axis would meet its own mirror image, which belongs to QB, so Q would have to stay on its side, and then the gate of the Q-side pull-down (net QB) would have to touch its drain (net Q) along the axis, where the other device's drain already lies. The cross-coupling is therefore drawn as a half turn about a point on the axis. The gate contact of Q lands on the right gate 1.46 um above the pair's base and the gate contact of QB lands on the left gate at 1.94 um, each with its Metal1 wire across the axis. Both nets then have the same shapes, the crossover of one turned half a turn against the other.

`kp::asymmetric_layers` checks this on the recorded shapes. It compares the area of every layer's union with the area of the union of the layer and its mirror image, and it holds the crossover shapes to their half turn. tests/layout.test runs it on both leaves and on copies with a Metal1 stub added on one side, on the other, on both, and with one crossover shape unmatched.

The half turn puts the Q wire nearer the pair and the QB wire nearer the PMOS strip, so the two nodes see different neighbours. Two imbalances follow. QB couples more to R, which falls by VDD at the start of every evaluation and kicks QB lower, and the two nodes carry different wiring. Both move the decision of a cell with no mismatch. The height of the PMOS strip above the crossover sets both, so it was chosen by measuring the decision itself.

The bias bench (bench/bias.tcl, run by `signoff sim signoff/puf8x8.toml bias --corner CORNER`) bisects the DC current into Q at which the cell changes its decision after R falls (19 halvings of -5 to +5 uA, 12 ns transients, a pair 0.1 V apart counts as decided). A negative current means that the cell favours Q. The heights were compared with a first form of the same bisection (4 ns transients, 14 steps, run in a scratch folder) on the extracted cell at tt:

| Raise (um) | Q minus QB wiring (aF) | Q to R minus QB to R (aF) | Flip current (nA) |
|---|---|---|---|
| 0 | -29.1 | -7.6 | not run |
| 0.10 | -9.3 | -6.5 | -79.7 |
| 0.20 | 0.0 | -5.9 | -43.5 |
| 0.30 | 5.5 | -5.4 | -21.4 |
| 0.40 | 9.1 | -5.0 | -6.8 |
| 0.45 | 10.5 | -4.8 | -1.2 |
| 0.50 | 11.6 | -4.7 | 3.7 |

The layout uses 0.45 um. The flip currents of the drawn cell without mismatch at the three CI corners are below. For scale, the same bench on 40 fixed-seed Monte Carlo samples at tt (`signoff sim signoff/puf8x8.toml bias --corner tt --samples 40 -j 8`, 2.0 min wall and 14 min CPU on 8 cores) gives a sigma of 0.90 uA and a mean of +0.24 uA, which is 1.7 standard errors from zero. The bias left by the layout is about 0.001 of the random spread at tt and under 0.01 at the other corners.

| Corner | Flip current (nA) | Run time (s) |
|---|---|---|
| tt | -1.15 | 21 |
| ss_cold | -6.02 | 24 |
| ff_hot | 7.28 | 23 |

Each was made by `signoff sim signoff/puf8x8.toml bias --corner CORNER`. An earlier 20-sample spread of 0.36 uA is not used. Its draws came from ngspice's rndseed in a scratch folder, which is not known to repeat the kit's agauss draws, and 11 of the 40 fixed-seed samples fell outside the first bench's range of 1 uA, so that spread was too small.

tests/bias_sim.test runs the same bisection on the schematic cell, which is symmetric by construction, and on copies with 20 and 40 aF added to QB. It holds the plain cell under 0.5 nA (measured -0.015 nA), the sense of the shift (a load on QB needs current drawn out of Q, measured -80.9 nA for 20 aF) and its proportion (-161.1 nA for 40 aF).

`tclsh bench/balance.tcl` sums the wiring of the extracted cell:

| Figure | Value |
|---|---|
| Q wiring | 1577.64 aF |
| QB wiring | 1567.19 aF |
| Q minus QB | 10.45 aF |

### Ties

The bit cell carries its own ties. The substrate tie lies under the VSS bar of puf_pair, because puf_pair is checked alone by the kit's deck too, and the well tie lies under the VDD rail. The question of review finding O1 was settled by two runs of `signoff run signoff/puf8x8.toml --only drc,lvs` (6 s each, both made with the PMOS strip 0.25 um lower than now, which changes no tie). The drawn leaves pass drc and lvs again in every CI run.

| Variant | drc | lvs |
|---|---|---|
| With ties (the drawn leaves) | pass | pass |
| Without ties (tests/cases/tie_study/tapless.patch applied to a clone) | LU.a at the PMOS strip, LU.b at both NMOS strips and at puf_pair | untied substrate and well bodies |

A tapless bit cell therefore needs the row-cell route with puf_tap. That variant was not drawn. From this layout it could drop about 0.4 um of height (the well tie band and part of the substrate tie), about 1.0 um2 of the bit cell, but it needs a tap column of about 1.1 um by 5.1 um in every row, and eight columns then save about 2 percent of the array. That estimate is too small to outweigh a leaf that is clean alone, so the ties stay in the cell. puf_tap is still on the pending list for the periphery.

### Area

The bit cell's bounding box is 14.248 um2, against the 10 um2 of the stretch row cell_area, which is missed. About 1.2 um2 of it is the raise of the PMOS strip that cancels the decision bias. The pair is 5.088 um2 with its substrate tie. The array's area per bit is reported once the tiler exists.

## Cell characterisation

The cell and latch benches characterise the extracted bit cell at tt (1.2 V, 27 C) and ss_cold (ss, 1.08 V, -40 C). signoff supplies the models, the corner, the mismatch seed and the netlist:

    signoff sim signoff/puf8x8.toml cell latch --corner ss_cold
    signoff sim signoff/puf8x8.toml latch --corner tt --samples 40 -j 4
    tclsh bench/sigma.tcl build/signoff/puf8x8.sim.latch/spec/latch

You can also run a bench outside signoff with `tclsh bench/latch.tcl -corner tt -netlist extracted -dir FOLDER`, which copies the kit's start-up file into FOLDER. The figures of the cell and latch benches below were made on the layout of commit f5c9a53, whose leaf geometry is that of this tree.

### Reset, write and read

A write is judged with the bitline driven by an ideal source and the wordline pulsed for 0.5 ns with 50 ps edges. A read is judged with both bitlines held at VDD, which is the worst case for the low node. The nominal runs add a bench-only current of g times 1 mV into Q, so that the resolution time is defined. The Monte Carlo runs carry none.

| Figure | tt | ss_cold | Meaning |
|---|---|---|---|
| Write of 0, write of 1, read | pass, pass, pass | pass, pass, pass | Each write from the opposite state |
| Write time | 58 ps | 88 ps | WL rising to the flip |
| Write margin | 402 mV | 299 mV | Highest BL level that still writes 0 with BLB and WL at VDD (DC sweep) |
| Write margin, worst of 40 samples | 368 mV | 264 mV | |
| Read disturb | 135 mV | 94 mV | Largest low-node voltage during the read |
| Read disturb, worst of 40 samples | 149 mV | 108 mV | |
| Reset level | 0.22 mV | 0.04 mV | Larger node voltage when R starts to fall after a 1 ns reset |
| Resolution | 0.41 ns | 1.76 ns | R falling through 50 percent to a split of 0.8 VDD |
| Resolution, worst of 40 samples | 0.48 ns | 2.25 ns | With each sample's own mismatch |

The read disturb at ff_hot is 194 mV (the same bench, one run). A 1 ns reset from either stored value leaves the nodes within about 1e-5 uV of each other, which is numerical noise, so the cell keeps no memory of its data through a reset.

### Metastable point, tau and offset

The offset is the differential voltage v(q) - v(qb) of the unstable equilibrium with R low. The latch bench finds it where the current of a floating source between Q and QB crosses zero, so it compares directly with the noise sigma at the same point. The hand figure (Pelgrom) weights the threshold sigma of each device, A/sqrt(W L) with A = 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos from the kit's mismatch file, by its transconductance at the operating point. It also takes the kit's mobility, width and length terms, and the stacked PMOS pass their share through the stack node.

| Figure | tt | ss_cold |
|---|---|---|
| Metastable level | 0.554 V | 0.515 V |
| g, from the sweep slope and from the gm's | 92.0 uS, 92.0 uS | 14.2 uS, 14.2 uS |
| tau, transient growth from 2 to 20 mV | 54 ps | 336 ps |
| tau, from the pole of the small-signal response | 54 ps | 340 ps |
| tau over 40 samples | 49 to 59 ps | 251 to 462 ps |
| Node capacitance, g times tau | 4.98 fF | 4.82 fF |
| Offset sigma, hand | 15.4 mV | 14.3 mV |
| Offset sigma, 40 samples (99 percent interval) | 17.8 mV (13.7 to 24.9) | 16.6 mV (12.8 to 23.1) |
| Monte Carlo over hand | 1.16 | 1.16 |
| Noise sigma, integrated .noise of v(q, qb) from f/100 to 100 f of the pole | 1.45 mV | 1.16 mV |
| Noise sigma, sqrt(kT/C) | 0.91 mV | 0.82 mV |
| Offset sigma over noise sigma, 40 samples | 12.3 | 14.2 |

At tt the hand figure splits into the pull-down pair (13.75 mV), the QB-gated PMOS (6.41 mV), the R-gated PMOS (0.28 mV), and the mobility, width and length terms (1.78, 1.06 and 1.50 mV). The reset, access and dummy devices add nothing. The threshold spread of the pair alone, sqrt(2) times 3.9 mV um over sqrt(0.5 um times 0.13 um), is 21.6 mV, and referred to v(q) - v(qb) through the latch it is 13.75 mV. A second draw at tt (`--seed 2`) gives 13.8 mV, 0.90 of the hand figure, and the two draws together give 15.9 mV. `bench/sigma.tcl` fails when the hand figure lies outside the 99 percent interval of the measured sigma, which for 40 samples is 0.77 to 1.40 times the measured value, so a factor of two is always caught. tests/check/bench_offset.py repeats the sigma and the interval with numpy and scipy.

tau is two to three times the early estimate of 20 to 25 ps because each storage node carries about 5 fF, much of it overlap and junction capacitance of the pull-down, the end dummy and the access device. The noise step, the evaluation window and the budget of the noise and trim benches must be planned from these figures (review finding O2). At ss_cold the slowest of 64 cells in 40 chips starts a few uV from balance and needs about 12 tau, or about 5.3 ns after R falls, which is inside the 10 ns cycle but leaves less room than the plan assumed.

### Decision in current terms

The trim of a later step measures code weights, cell offsets and noise as the current at Q that changes the decision after R falls. In those terms the offset-to-noise ratio is smaller than the static one, because the pull-up stacks, not the pull-down pair, set most of the decision. On the extracted cell at tt the flip current spreads with a sigma of 0.90 uA over 40 samples (the bias run above), and g times the noise sigma is 92.0 uS times 1.45 mV, or 133 nA, which gives a ratio of 6.8 against 12.3 from the static offset. On the schematic cell the study of the second review found 4.4 by the same measure and 6.5 against a fitted noise current (doc/design_review.rst). Both are near the plan's floor of five, which bears on the kept_alg3 row, so the noise and trim benches must use the current form.

The bisection of the bias bench was compared with the study's own bench (bench/study/skew_step.tcl), which finds the constant current that cancels an ideal load. For 20 aF on one node of the schematic cell the two give 80.9 nA (tests/bias_sim.test, load on QB) and 85.3 nA (load on Q).

### Project rows

signoff/puf8x8.toml adds rows of the project's own that hold the bit cell to these results on every run. A row once met fails CI when missed.

| Row | Figure | Limit | Samples | Corners |
|---|---|---|---|---|
| cell_write0, cell_write1 | cell.write0_ok, cell.write1_ok | 1 | none | tt, ss_cold, ff_hot |
| cell_read | cell.read_ok | 1 | none | tt, ss_cold, ff_hot |
| cell_ratio | cell.cell_ratio | at least 1.5 | none | tt, ss_cold, ff_hot |
| decision_bias | bias.bias_current_na | -20 to 20 nA | none | tt, ss_cold, ff_hot |
| offset_over_noise | latch.offset_noise (offset over its own .noise sigma) | sigma at least 5 | 40 | tt |
| offset_against_hand | latch.offset_hand_units (offset over the sample's hand figure) | sigma 0.7 to 1.4 | 40 | tt |

The planted fault pmos_strip_lowered (tests/faults/pmos_strip_lowered.patch) puts the PMOS strip back at its rule minimum, and sign-off catches it through decision_bias with -258 nA at ff_hot and -65 to -258 nA over the three corners.

## Sign-off

`signoff run signoff/puf8x8.toml` ends in SIGNOFF OPEN. drc, lvs and pex pass for puf_pair and puf_bitcell, the project rows above pass, the planted fault is caught, and every row of the specification is open under signoff/pending because its bench (eval, pair, noise, trim, pattern) is a later step. The stretch row cell_area is printed as missed.

## Run times

Every time below was measured on this machine (8 cores) unless it names 2 cores.

| Run | Wall | CPU |
|---|---|---|
| `make` (both leaves) | 0.3 s | 0.3 s |
| `signoff run signoff/puf8x8.toml --only drc,lvs,pex` | 8.5 s | 15 s |
| cell bench, one corner | 4.5 s | 4.8 s |
| latch bench, one corner | 1.9 s | 2.3 s |
| bias bench, one corner | 21 to 24 s | 21 to 24 s |
| latch bench, 40 samples on 4 cores | 10 s | 33 s |
| cell bench, 40 samples on 4 cores (not in CI) | 34 s | 124 s |
| bias bench, 40 samples on 8 cores (not in CI) | 2.0 min | 14 min |
| Fault pmos_strip_lowered (rebuild and the bias bench at three corners) | 37 s | 2.2 min |
| `tclsh tests/all.tcl` on 2 cores | 68 s | 66 s |
| tests/bias_sim.test (three bisections) on 2 cores | 57 s | 56 s |
| Whole `signoff run signoff/puf8x8.toml` | 46 s | 2.9 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone, empty HOME | 2.9 min | 3.9 min |

The CI total is 3.9 CPU minutes against the 100 of the budget. The benches of later steps (eval, pair, noise, trim, pattern and the fault re-runs) are not measured yet. Note that tau at ss_cold (336 ps) is far above the 25 ps that the plan's noise-bench estimate assumed, so the noise and trim budgets must be worked out again from it before step 4.
