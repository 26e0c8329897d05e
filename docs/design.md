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

Every shape of both leaves is the mirror image of another about the vertical axis between Q and QB, except the cross-coupling. A cross-coupled pair cannot be drawn wholly mirror-symmetric. A shape of Q that crosses the axis would meet its own mirror image, which belongs to QB, so Q would have to stay on its side, and then the gate of the Q-side pull-down (net QB) would have to touch its drain (net Q) along the axis, where the other device's drain already lies. The cross-coupling is therefore drawn as a half turn about a point on the axis. The gate contact of Q lands on the right gate 1.46 um above the pair's base and the gate contact of QB lands on the left gate at 1.94 um, each with its Metal1 wire across the axis. Both nets then have the same shapes, shifted by 0.48 um.

`kp::asymmetric_layers` checks this on the recorded shapes. It compares the area of every layer's union with the area of the union of the layer and its mirror image, and it holds the crossover shapes to their half turn. tests/layout.test runs it on both leaves and on copies with a Metal1 stub added on one side, on the other, on both, and with one crossover shape unmatched.

The half turn puts the Q wire nearer the pair and the QB wire nearer the PMOS strip, so the two nodes see different neighbours. Two imbalances follow. QB couples more to R, which falls by VDD at the start of every evaluation and kicks QB lower, and the two nodes carry different wiring. Both move the decision of a cell with no mismatch. The height of the PMOS strip above the crossover sets both, so it was chosen by measuring the decision itself.

`tclsh bench/bias.tcl NETLIST CORNER` bisects the DC current into Q at which a cell without mismatch changes its decision after R falls (16 steps between -1 and +1 uA, 12 ns transients, a pair 0.1 V apart counts as decided). A negative current means that the cell favours Q. The heights were compared with a first form of the same bisection (4 ns transients, 14 steps, run in a scratch folder) on the extracted cell at tt:

| Raise (um) | Q minus QB wiring (aF) | Q to R minus QB to R (aF) | Flip current (nA) |
|---|---|---|---|
| 0 | -29.1 | -7.6 | not run |
| 0.10 | -9.3 | -6.5 | -79.7 |
| 0.20 | 0.0 | -5.9 | -43.5 |
| 0.30 | 5.5 | -5.4 | -21.4 |
| 0.40 | 9.1 | -5.0 | -6.8 |
| 0.45 | 10.5 | -4.8 | -1.2 |
| 0.50 | 11.6 | -4.7 | 3.7 |

The layout uses 0.45 um. The flip currents of the drawn cell at the three CI corners are below. For scale, 20 fixed-seed Monte Carlo samples of the same bisection at tt on the 0.20 um layout (ngspice rndseed 1 to 20, mos_tt_mismatch) spread with an RMS of 0.36 uA, so the remaining bias is under 0.02 of the random spread at every corner.

| Corner | Flip current (nA) | Run time (s) |
|---|---|---|
| tt | -1.1 | 17 |
| ss_cold | -6.0 | 19 |
| ff_hot | 7.3 | 17 |

Each was made by `tclsh bench/bias.tcl build/extracted/puf_bitcell.spice CORNER` after `signoff extract signoff/puf8x8.toml puf_bitcell`. tests/bias_sim.test runs the same bisection on the schematic cell, which is symmetric by construction, and on copies with 20 and 40 aF added to QB. It holds the plain cell under 0.5 nA (measured -0.015 nA), the sense of the shift (a load on QB needs current drawn out of Q, measured -80.9 nA for 20 aF) and its proportion (-161.1 nA for 40 aF).

`tclsh bench/balance.tcl` sums the wiring of the extracted cell:

| Figure | Value |
|---|---|
| Q wiring | 1577.64 aF |
| QB wiring | 1567.19 aF |
| Q minus QB | 10.45 aF |

### Ties

The bit cell carries its own ties. The substrate tie lies under the VSS bar of puf_pair, because puf_pair is checked alone by the kit's deck too, and the well tie lies under the VDD rail. The question of review finding O1 was settled by two runs of `signoff run signoff/puf8x8.toml --only drc,lvs` (6 s each, made with the PMOS strip 0.20 um lower than now, which changes no tie):

| Variant | drc | lvs |
|---|---|---|
| With ties (the drawn leaves) | pass | pass |
| Without ties (tests/cases/tie_study/tapless.patch applied to a clone) | LU.a at the PMOS strip, LU.b at both NMOS strips and at puf_pair | untied substrate and well bodies |

A tapless bit cell therefore needs the row-cell route with puf_tap. That variant was not drawn. From this layout it could drop about 0.4 um of height (the well tie band and part of the substrate tie), about 1.0 um2 of the bit cell, but it needs a tap column of about 1.1 um by 4.8 um in every row, and eight columns then save about 3 percent of the array. That estimate is too small to outweigh a leaf that is clean alone, so the ties stay in the cell. puf_tap is still on the pending list for the periphery.

### Area

The bit cell's bounding box is 14.248 um2, against the 10 um2 of the stretch row cell_area, which is missed. About 1.2 um2 of it is the raise of the PMOS strip that cancels the decision bias. The pair is 5.088 um2 with its substrate tie. The array's area per bit is reported once the tiler exists.

## Sign-off

`signoff run signoff/puf8x8.toml` ends in SIGNOFF OPEN. drc, lvs and pex pass for puf_pair and puf_bitcell, and every spec row is open under signoff/pending because its bench (eval, pair, noise, trim, pattern) is a later step. The run takes 6 s wall time and 12 s of CPU on this machine.
