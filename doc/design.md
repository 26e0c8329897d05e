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

`tclsh bench/wiring.tcl` sums the wiring of the extracted cell:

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

The bit cell's bounding box is 14.248 um2, against the 10 um2 of the stretch row cell_area, which is missed. About 1.2 um2 of it is the raise of the PMOS strip that cancels the decision bias. The pair is 5.088 um2 with its substrate tie. The array's area per bit, 24.3 um2 with its periphery and ring, is given under Array.

## Periphery

The periphery leaves are drawn with the same library as the bit cell and carry their own ties. Each passes drc, lvs and pex alone in `signoff run signoff/puf8x8.toml`, except the lvs of the two tie-only leaves (see Sign-off).

| Cell | Devices, W/L in um | Ports |
|---|---|---|
| puf_rowdriver | Inverter 0.65/0.65 (NMOS/PMOS), wordline inverter 1.3/3.32 in two fingers each | SEL, WL, VDD, VSS |
| puf_column | Precharge PMOS to BL and BLB and equaliser, 1.1 each, gate PRE_N. Write stacks BL to VSS through D-bar and WE, BLB to VSS through D and WE, four NMOS of 0.58. D inverter 0.41/0.41. RST buffer 0.76/1.66, then 2.52/1.1 onto R | BL, BLB, R, PRE_N, WE, D, RST, VDD, VSS |
| puf_tap | No device. Substrate tie under the VSS rail, well tie under the VDD rail, and a Metal2 VDD strap (x 0.50 to 0.80) with a via onto the rail | VDD, VSS |
| puf_guard | No device. A closed ring of the three pieces puf_guard_corner (0.80 by 0.80 um), puf_guard_h (1.30 um long) and puf_guard_v (2.74 um long), 0.80 um thick, around an empty 2.60 by 5.48 um area | VSS |

The row driver is 2.60 um wide and one row pitch tall. The column cell is 2.60 by 10.96 um, two row pitches, with the rails of the row frame in each tier. Its horizontal Metal1 lines are RST (y -1.26 to -1.10), WE (5.10 to 5.26) and PRE_N (7.12 to 7.28) in the cell's own frame, and D is a Metal2 stub at (0.535, 4.92). A write is made by pulling one bitline low: D = 1 pulls BLB low and writes v(Q) > v(QB).

### Driver sizing

Each driver is sized against the load it sees in the tiled array. The loads come from Magic extractions of eight tiled bit cells and from the gate charge of the kit's sg13_lv devices over a full swing (the op-point Cgg probe leaves the overlap capacitance out and reads about a quarter of it). The device currents come from short ngspice runs of single devices with cornerMOSlv. Each hand figure was checked by a transient of the extracted leaf driving the same load. These runs were made in scratch folders and are not part of CI. The pattern bench of the next step checks them on the extracted array.

| Line | Load | Hand figure, tt / ss_cold | Simulated, tt / ss_cold |
|---|---|---|---|
| WL rise, 10 to 90 percent | 16 access gates 8.2 fF, wiring 6.3 fF, driver drains 2.7 fF, 17.2 fF in all | 34 / 48 ps (17.2 fF x 0.8 VDD over 478 / 303 uA of the 3.32 um PMOS) | 51 / 68 ps |
| WL fall, 90 to 10 percent | the same | 42 / 62 ps (392 / 233 uA of the 1.3 um NMOS) | 70 / 102 ps |
| Bitline restore from a 0.2 V split to 5 mV | 19 fF (wiring 13.6 fF, 8 access drains 2.3 fF, the cell's own 3.1 fF) | 125 / 156 ps (3.7 times 1.8 / 2.2 kOhm x 19 fF) | 79 / 103 ps |
| Bitline restore from 0 V | the same | 207 / 276 ps | 208 / 269 ps |
| Write, cell node against the two-PMOS stack | driver 2.7 / 3.4 kOhm and access 3.2 / 4.3 kOhm against a stack of 34 / 58 kOhm | Q held at 0.177 / 0.127 V, ratio 0.17 / 0.13, trip point 0.580 / 0.521 V | |
| Write, bitline fall to 0.1 VDD | 19 fF | 239 / 384 ps (0.8 of 107 / 60 uA of the stack) | 260 / 401 ps |
| R fall, 90 to 10 percent | 8 cells of 4 gates 14.1 / 13.3 fF, wiring 18.0 fF, drains and own wiring 5.4 fF, 37.5 / 36.7 fF in all | 51 / 77 ps (887 / 518 uA of the 2.52 um NMOS) | 53 / 78 ps |

The simulated wordline edges are slower than the step figures because the internal node of the row driver carries 7.5 fF, and its 0.65 um PMOS pulls it up in about 105 ps at ss_cold. Every edge fits a read cycle of about 1 ns at ss_cold.

Note that the bitline which is not pulled low floats during a write, and the cell discharges it through its own access device. WE must therefore be asserted at least 0.2 ns before the wordline rises. With that lead the cell flips 98 ps (tt) and 271 ps (ss_cold) after WL rises. Raised together, the write fails at ss_cold. The pattern bench must keep this order.

R falls in 53 ps at tt, about one regeneration time constant (54 ps) and 1.3 times the 40 ps that the cell benches used (a 50 ps linear edge). At ss_cold it falls in 0.23 tau. A faster fall at tt needs more PMOS width in the RST input stage than the lower NWell band of the column cell holds. The eval bench measures the cycle with this edge in place (section Power-up evaluation).

## Array

### Floorplan

puf_array8x8 is tiled by layout/tiler.tcl from the plan layout/puf_array8x8.plan. From left to right, every row holds a tap, the row driver, eight bit cells and a mirrored tap. The column cells sit under the columns, and the two tiers of the column-cell strip hold taps at both ends and under the row driver. The guard ring closes around everything. Odd columns, bit cells and column cells alike, are mirrored in x. Rows are stacked at the bit cell's pitch of 5.48 um in one orientation.

| Item | Value |
|---|---|
| Outline | 27.60 by 56.40 um, 1556.6 um2 |
| Area per bit | 24.3 um2 |
| Bit cell alone | 14.248 um2 |
| Kit SRAM macro, 1024x64 (RM_IHPSG13_1P_1024x64, from its LEF outline) | 4.0 um2 per bit |
| Kit SRAM macro, 64x64 (RM_IHPSG13_1P_64x64, from its LEF outline) | 12.3 um2 per bit |
| Ring pieces | 84 (4 corners, 2 x 20 horizontal, 2 x 20 vertical) |
| Matched pairs | 64 |
| QB loads | 22, on the bit cells of columns 0 and 7 and of row 0 (section Edge loads) |
| Devices (Magic's extraction, before parallel fingers are merged) | 936 |

The periphery and the ring take 41 percent of the block, which is why the 8x8 array is larger per bit than either macro. The kit's macros are peers for area only and none of their cells is used.

Taps sit at both ends of every row and at both ends of both strip tiers. None sits between the data columns or between the column cells. Every leaf with devices carries its own ties, so every diffusion lies within the latch-up distances without taps inside the array, and a tap between column cells would break the 2.60 um pitch that they share with the bit cells. This departs from the plan's text, which places taps between the column cells. The change was reviewed while the leaves were being drawn, and its findings were worked before the array was signed off (doc/design_review.rst, fourth round).

### Edge loads

In the first and the last column Q is the outer node, because odd columns are mirrored. It faces the row driver (column 0) or the mirrored end tap (column 7) and couples to static nets there, while the Q of an inner cell couples 48.4 aF to its neighbour's Q, which rises with it after R falls and so is no load in the decision. Every net but the R lines and the storage nodes counts as static here, because the bitlines are held at VDD during an evaluation. The cause and the measured bias are given under Array balance.

Every bit cell of these two columns and of row 0 therefore carries a load on QB. It is a cell of Metal2 only (puf_qb_load_E_B, where E and B are its two runs in nm), placed over the bit cell in the same orientation. The load widens the Metal2 strap of QB towards BLB:

| Load | Cells | Widening | Run in the plan |
|---|---|---|---|
| left | column 0 | 0.07 um, from the strap's lower end | 1.080 um |
| right | column 7 | 0.07 um, from the strap's lower end | 0.825 um |
| bottom | row 0 | 0.01 um, from the strap's upper end | 0.500 um |

A corner cell carries both of its runs. Where the gap between them would be a notch under M2.b (0.21 um), the bottom run is drawn down to meet the edge run, which happens in the corner of column 0. Most of the added coupling goes to BLB, the rest to VSS, WL and VDD, a little to R and none to a storage node. A wider step would reach the same load over a shorter run, but its coupling to R grows with the width (5.1 aF for 42.3 aF of load at the full 0.145 um to M2.b from BLB, against 2.6 aF for 38.7 aF at 0.07 um). A run of 0 places no load, and with all three at 0 the GDS is that of the array before the key existed.

The runs were set by the balance bench, not by the capacitance alone, because the R coupling of a load moves the decision about three times as much as its static coupling, and the loads of row 0 couple less to R. The change of QB's coupling against the array without loads is below (`tclsh bench/study/edge_coupling.tcl -base NETLIST build/extracted/puf_array8x8.spice` on the extraction of commit e2cccf5).

| Cell | Static coupling added (aF) | Coupling to R added (aF) |
|---|---|---|
| Rows 1 to 7 of column 0 | 41.13 | 2.66 |
| Rows 1 to 7 of column 7 | 31.52 | 2.55 |
| Row 0, column 0 | 45.19 | 1.20 |
| Row 0, column 7 | 34.75 | 1.11 |
| Row 0, columns 1 to 6 | at most 2.25 | |

Before the runs were set, runs of 0.20 to 1.76 um of the 0.07 um widening were measured in row 3. They add 36.7 aF of static coupling a um (8.44 aF at 0.20 um, 38.74 aF at 1.02 um, 66.04 aF at 1.76 um) and 2.3 to 3.0 aF to R. Both sides give the same figures for the same run, and the coupling of Q and of the other columns does not change. The loads add about 0.3 fF to the 15.1 fF of wiring of BLB[0] and BLB[7].

To set a run again, you change edge_loads in the plan, run `make` and `signoff extract signoff/puf8x8.toml puf_array8x8`, and run the balance bench at the three CI corners.

### Row frame

Every row-pitch leaf and each tier of the column cell shares one frame, so neighbours join by abutment. Coordinates are in the bit cell's frame, whose outline runs from y -1.50 to 3.98.

| Shape | Layer | y (um) |
|---|---|---|
| VSS rail, substrate tie under it | Metal1 | 0.00 to 0.30 |
| VDD rail, well tie under it | Metal1 | 3.44 to 3.74 |
| NWell band | NWell | 1.70 to 3.98 |
| WL (bit cell both sides, row driver right side) | Metal1 | -1.34 to -1.18 |
| BL, R, BLB column lines (bit cell and column cell) | Metal2 | full height, x -1.165 to -0.965, -0.10 to 0.10, 0.965 to 1.165 |

Every other shape keeps half a spacing from the side edges. Towards the bottom edge of a row-pitch leaf, Metal1 keeps 0.16 um, N+ active 0.31 um and substrate-tie active 0.24 um clear, and towards its top edge Metal1 keeps 0.24 um, P+ active 0.31 um and well-tie active 0.24 um clear, so that the NWell of the row below or the ring's Metal1 above can meet the edge. The column cell keeps the top clearances at its top edge, and Metal1 0.24 um clear of its bottom edge, which meets the ring. The frame-* cases of tests/layout.test hold every leaf to these clearances. The VDD rail of a tap stops 0.25 um short of its outer side, where the ring's Metal1 reaches the block. The first tap under the row driver is therefore turned round, so that its VDD rail meets the end tap and the second meets the column cells.

VSS is joined by the ring's Metal1, which meets the VSS rail of every end tap. VDD is joined by the Metal2 straps of the end taps. Note that Magic's GDS output grows the pSD of abutting ties across the 0.18 um gap between cells, which merges them, so the block's GDS must be written by Magic.

### Pins and labels

The tiler labels every pin of the pin table on metal in the top cell, on a copy of the leaf's own shape, because a label of the top cell attaches only to paint of the top cell.

| Pin | Placed on |
|---|---|
| SEL[r] | Metal2 input pad of the row driver of row r |
| D[c], BL[c], BLB[c] | Metal2 pins of the column cell of column c |
| RST, PRE_N, WE | Metal1 lines of column cell 0, shared by every column |
| VDD, VSS | Metal1 rails of the left tap of row 0 |
| q_R_C, qb_R_C | Metal1 storage rails of the bit cell in row R and column C (labels, not ports) |

The same plan writes the block's netlist, schematic/puf_array8x8.spice, whose first line names its generator. Internal nets are wl_r and r_c. tests/tiler.test holds the committed netlist equal to a fresh one, so after a change of the tiler or of a leaf's ports you run `make schematic` and commit the result.

### Plans

A plan is a file of keys and values: name, rows, columns, test_columns, leaves (the cell that fills each role) and edge_loads (the run in um of the QB load on the left, on the right and in the bottom row). The tiler stops with a message on a row or column count that is not a whole number from 1 to 64, a test column outside the columns or listed twice, an unknown key, role, side or leaf, or leaf sizes that do not add up to whole ring pieces. It also stops on an edge load that is negative, no number or off the 5 nm grid, and on a load on the right with an odd column count, because the last column is then not mirrored and its Q faces the array. A run above 0 but shorter than 0.20 um (M2.a), or two runs of a corner cell longer together than the QB strap (1.76 um), stop the tiling. A plan with a test column stops because puf_skew is not drawn yet. The tiler accepts a row driver of one or two tap widths.

### Build

Every leaf is drawn in a Magic run of its own, which writes only its GDS and record, and the block has one run that draws the leaves in memory, tiles them and writes only the block's GDS, record and netlist. The Makefile gives each run the sources it reads: a leaf depends on its own layout/CELL.tcl (puf_bitcell also on layout/puf_pair.tcl, because it places puf_pair), on the drawing library (build.tcl, draw.tcl, rules.tcl, symmetry.tcl, record.tcl) and on the magicrc. The block depends on those, every leaf source, the tiler, its plan and the leaf schematics. A patch therefore remakes only the cells it touches. A fault copy of signoff keeps the file times of build/, so the build of storage_bitline_short and of pmos_strip_lowered makes two Magic runs (puf_bitcell and puf_array8x8), and that of guard_ring_removed one (puf_array8x8). tests/make.test holds these rules by dry runs of make in a scratch tree.

### Structural check

`make check-layout` judges the built layouts of puf_pair and puf_array8x8 in Magic, one Magic run a cell, against the record that the build wrote for each (build/layout/CELL.record). The tiler's record holds the pairs, ring pieces and edge loads that it placed and the names of the pair, ring and load cells. The check fails when:

- the record or the GDS is missing or does not parse, the GDS holds no such cell, or a cell of its hierarchy is empty;
- the count of puf_pair instances differs from the record;
- the leftmost or rightmost device of the extracted puf_pair is not a dummy (gate tied to its own diffusion), the pair does not hold exactly two active devices, or an end dummy shares no diffusion with the pair;
- the count of ring pieces differs from the record, or a ring piece holds no substrate contact;
- the count of edge loads (instances of the load cells in the block's top cell) differs from the record;
- the space outside the block, flooded through every gap in the substrate-tie layers of the flattened block, reaches a device of its extraction;
- a VDD or VSS label of any placed leaf is not joined to the block's own pin through Metal1, Metal2 and Via1 alone, or VDD and VSS are joined.

Supplies are traced through metal only, because Magic's extraction joins every substrate tie to VSS, so that LVS cannot see a ring cut off from the rails. A record without the keys of the loads fails. tests/structure.test draws a two-by-three array with loads in its left column and bottom row and faulty variants of it and of the pair, one of them with a load left out, and runs the check on each. tests/structure_units.test covers the parsing, the dummy rules, the flood and the metal tracing on small hand-made cases. The fault guard_ring_removed patches the tiler to leave the ring out, and the check catches it with the message "no closed substrate-tie ring".

### Wire resistance

The blocks are extracted with capacitance only. Array lines run up to 55 um of Metal2, about 24 ohms, against device resistances of kilohms, and one run of each array bench at tt with wire resistance ("rc", 6288 resistors in the extracted array) checks this. The configuration takes the array's parasitics from a variable, so `signoff sim signoff/puf8x8.toml eval --corner tt --samples 4 -D parasitics=rc` runs the eval bench on the rc netlist. The pattern bench with rc ran past signoff's time-out of 30 minutes, so it was run directly (`tclsh bench/pattern.tcl -corner tt -netlist FILE -dir FOLDER` on the netlist that `signoff extract signoff/puf8x8.toml puf_array8x8 -D parasitics=rc` wrote). Both runs used the layout of commit 2ce3632 and are not part of CI.

| Figure at tt | c | rc |
|---|---|---|
| cycle_ns, samples 1 to 4 | 1.601, 1.549, 1.621, 1.506 | 1.507, 1.574, 1.548, 1.504 |
| Bits that differ from the c response, samples 1 to 4 | | 0, 1, 2, 0 of 64 |
| energy_fj, samples 1 to 4 | 18.45, 18.49, 18.57, 18.30 | 18.21, 18.33, 18.34, 18.13 |
| Pattern errors | 0 | 0 |
| Pattern least split | 210.6 mV | 201.5 mV |
| Pattern worst read to 0.1 vdd | 116.6 ps | 119.4 ps |
| pattern_read_margin | 1.286 | 1.256 |

The cycle moves by -94 to +25 ps (at most 6 percent), the bitline split by 4 percent and the read by 2.4 percent, so the capacitance-only extraction stands for the binding rows. The three bits that change are cells whose decision is set by a few nA, which any added detail of the extraction can move. An eval run with rc takes 218 to 285 s and the pattern run took 62 minutes, against 7 to 16 s and about 70 s with capacitance only.

## SRAM mode

The array is used as ordinary SRAM through its own pins. RST is held low. Every operation takes one cycle of four phases, the same for a write and a read.

| Phase | Pins |
|---|---|
| precharge | PRE_N low. For a write, D[c] takes the new word at the start of the cycle |
| lead | PRE_N high. For a write, WE rises with PRE_N |
| wordline | SEL[r] high |
| off | SEL[r] low. WE falls at the end of the cycle |

A read is sampled a sense delay after SEL[r] passes vdd/2. A bit reads 1 when v(BL[c]) - v(BLB[c]) is at least 0.1 vdd at that moment, and 0 when v(BLB[c]) - v(BL[c]) is. The testbench samples the bitlines itself, because the sense path is a later release. Every edge of the testbench takes 30 ps, and every phase is counted between the vdd/2 points of its edges. The phases hold only for a strong drive on PRE_N, which drives the precharge and equaliser gates of all eight column cells directly. With the kit's sg13g2_buf_4 on PRE_N, WE and RST they hold at every corner, and with sg13g2_buf_1 on PRE_N the cycle fails at tt.

### Cycle at each corner

Each phase holds one event of the extracted array:

| Phase | Event | Measured by |
|---|---|---|
| precharge | PRE_N falling to every bitline within 0.02 vdd of vdd, after a write | sram bench |
| lead | WE rising to the written bitline below 0.1 vdd (drive) | sram bench |
| wordline | SEL rising to the written storage pair 0.8 vdd apart (write) | sram bench |
| off | SEL falling to the wordline below 0.1 vdd | sram bench |
| sense | SEL rising to a 0.1 vdd split, worst bit of every read (read) | pattern bench |

The sram bench (bench/sram.tcl) writes a word into row 7, writes its complement and reads it back, with long phases, and times every event as the worst of the eight columns. The read of the pattern bench is slower than that single read, because its precharge is short and its words put falling bitlines beside floating ones, so the sense delay is set from the pattern's own worst read. The events are kept in bench/pattern.tcl, and pattern::phases makes every phase its event times 1.25, rounded up to 10 ps. Both benches print their events, so you can measure a new corner, enter its events and derive its cycle.

| Corner | Precharge | Drive | Write | Off | Read | Phases (precharge, lead, wordline, off; sense) | Cycle |
|---|---|---|---|---|---|---|---|
| tt | 128.0 | 204.3 | 274.6 | 126.2 | 116.6 | 160, 260, 350, 160; 150 ps | 0.93 ns |
| ss_cold | 172.8 | 314.6 | 435.2 | 194.2 | 187.0 | 220, 400, 550, 250; 240 ps | 1.42 ns |
| ff_hot | 100.7 | 175.3 | 231.4 | 94.9 | 88.3 | 130, 220, 290, 120; 120 ps | 0.76 ns |
| ss_hot | 189.2 | 335.2 | 440.6 | 194.4 | 189.8 | 240, 420, 560, 250; 240 ps | 1.47 ns |
| ff_cold | 86.9 | 142.7 | 188.1 | 85.9 | 78.1 | 110, 180, 240, 110; 100 ps | 0.64 ns |
| sf_cold | 106.6 | 214.2 | 267.7 | 120.6 | 119.4 | 140, 270, 340, 160; 150 ps | 0.91 ns |
| sf_hot | 121.6 | 245.6 | 295.9 | 128.3 | 128.6 | 160, 310, 370, 170; 170 ps | 1.01 ns |
| fs_cold | 130.2 | 184.1 | 267.8 | 125.1 | 109.3 | 170, 240, 340, 160; 140 ps | 0.91 ns |
| fs_hot | 152.2 | 214.0 | 316.1 | 132.7 | 117.7 | 200, 270, 400, 170; 150 ps | 1.04 ns |

Events are in ps. They were measured on the extracted array of commit 5a0ae33, whose layout is that of this tree, by `tclsh bench/sram.tcl` and `tclsh bench/pattern.tcl` run outside signoff at every corner of signoff/puf8x8_corners.limits.toml (`-corner C -netlist build/extracted/puf_array8x8.spice -dir FOLDER`). The project rows sram_margin and pattern_read_margin hold the least ratio of a phase to its event to at least 1.2 at the CI corners, so a change of the layout that slows an event by more than about 4 percent fails CI until its event is measured again.

### Pattern test

The pattern bench (bench/pattern.tcl) runs the schedule of bench/pattern_schedule.tcl on the extracted puf_array8x8, one operation a cycle, and drives only RST, PRE_N, WE, D[0:7] and SEL[0:7]. It is a tclsh command bench rather than a plain deck, because the cycle is chosen by corner and the reads are judged in Tcl from the sampled bitlines.

The schedule has 16 write cycles and 31 reads. Every row gets its own word, (0x5A + 37 r) mod 256, and the second half writes the complements, so the 16 words are all different and every cell stores and returns both values. The first half writes rows 1 to 7 and then row 0, and the second half writes rows 7 down to 0. After each write the row written one cycle before is read back, and all eight rows are read after cycles 8 and 16 before any further write. Because the first half ends on row 0 and the second starts on row 7, the first-half word of row 0 is read back after a write to another row.

The write of cycle 16 is the one value that is read back without a write to another row in between, because the schedule ends with the read of every row. A cell of row 0 that loses only its second-half value while other rows are written therefore passes. tests/pattern.test lists that case as a miss (tests/misses.txt). The behavioural model bench/pattern_alias.tcl counts the errors of the schedule with a select that also raises a second row, and with a cell that falls, rises or inverts whenever another row is written. Every one of the 56 select aliases and every inverting cell is caught. Falling and rising cells are caught except the four cells of row 0 whose second-half value is the one they lose.

The bench prints errors, the least split in the expected sense over every bit read (least_split_mv), its worst read time (read_ps), the read margin and the cycle. It steps with a cap of 50 ps. At the cycles first set (sense delays 5 to 10 ps shorter than now, the other phases within 10 ps), a cap of 10 ps gave the same errors and a least split 2 to 4 percent larger (171.8 against 175.8 mV at tt, 157.5 against 163.0 mV at ff_hot). The sram bench steps with a cap of 10 ps, and a cap of 2 ps moved every event by 1 ps or less at the three CI corners (scratch runs with the read word 10100101 of an earlier form).

| Corner | errors | Least split | Threshold (0.1 vdd) |
|---|---|---|---|
| tt | 0 | 210.6 mV | 120 mV |
| ss_cold | 0 | 186.8 mV | 108 mV |
| ff_hot | 0 | 247.9 mV | 132 mV |
| ss_hot | 0 | 179.7 mV | 108 mV |
| ff_cold | 0 | 230.9 mV | 132 mV |
| sf_cold | 0 | 197.4 mV | 120 mV |
| sf_hot | 0 | 211.2 mV | 120 mV |
| fs_cold | 0 | 213.4 mV | 120 mV |
| fs_hot | 0 | 204.8 mV | 120 mV |

These figures come from the runs that measured the read events, judged again at the final sense delays (the sense delay moves only the sample, not the waveforms). The six corners outside CI are not part of any signoff run yet.

### Bitline split against a hand figure

The sram bench compares the split of column 0 at the sense delay with I t / C. I is the cell's read current with the wordline and both bitlines at vdd, measured by the cell bench's method on the array's own cell (77.12 uA at tt, the same as the cell bench's read_current_ua for the extracted bit cell alone). t runs from the wordline crossing vdd/2 to the sample. C is the extracted wiring of BL[0] (9.06 fF) plus the junction and overlap capacitance of the eleven devices on it, from their extracted areas and perimeters and the junction constants of the typical lv models (3.12 fF), 12.18 fF in all. The split of column 0 is the fall of BL[0] alone, because BLB[1] beside BLB[0] holds its level in that read.

| Corner | t | Split | Hand figure | Ratio |
|---|---|---|---|---|
| tt | 92.9 ps | 490.0 mV | 588.3 mV | 0.833 |
| ss_cold | 153.3 ps | 442.0 mV | 529.7 mV | 0.834 |
| ff_hot | 76.1 ps | 564.1 mV | 666.3 mV | 0.847 |

These come from the whole `signoff run signoff/puf8x8.toml` of commit eacb029 (read currents 77.12, 42.17 and 106.53 uA). The hand figure reads about 20 percent high, because the access device carries little current until the wordline is well above vdd/2. The project row split_against_hand holds the ratio to 0.7 to 1.4 at tt, which catches a factor of 2 and a split of the wrong sense. The ratio cannot see an error of the sampling time, which the sample and the hand figure share, so the split-instant case of tests/sram.test holds that time on a made-up waveform.

Note that odd columns are mirrored, so neighbouring columns have two bitlines 0.27 um apart over the full height, coupled by 8.5 fF (BLB[0] to BLB[1]). In a read, a floating high bitline follows a falling neighbour by about 40 percent of its swing, which halves the split of such a column against the hand figure (a ratio of 0.51 at every CI corner with the read word 10100101, in scratch runs of the sram bench). The sense delay is set by the slowest of these columns, and the least split of the pattern includes them. A shield line between the columns would remove the effect, at the cost of pitch.

## Power-up evaluation

An evaluation is one reset and release of every cell through the RST pin. The eval bench (bench/eval.tcl) runs one evaluation of the extracted array, and the pair bench (bench/pair.tcl) runs one of two arrays in the same deck, which are two chips because every device instance draws its own mismatch. Both are tclsh command benches like the pattern bench. They write one deck, run ngspice once with one thread, and compute every figure in Tcl from the waveforms that the deck writes, so the analysis is tested on made-up waveforms (tests/eval.test).

### Stimulus

| Pin | Drive |
|---|---|
| SEL[0:7], WE, D[0:7] | 0 |
| PRE_N | 0, so the bitlines are held at VDD |
| RST | 0 until 50 ps, a 30 ps rise, 0.9 ns high, a 30 ps fall |
| BL[0:7], BLB[0:7] | left to the column cells, each instance on its own nodes |

The storage nodes start from a stored checkerboard, set with .ic on the labelled nodes (cell r, c holds v(q) = vdd and v(qb) = 0 when r + c is odd, and the opposite when it is even). RST is low at t = 0, so the operating point is a latch that holds this data, and the reset must erase data that disagrees with half the cells. A behavioural source in the testbench carries the least abs(v(q) - v(qb)) over every pair as one node (a balanced tree of min()). A `stop when` ends the run once that node passes 0.8 vdd after the RST fall edge. Otherwise the run lasts 12 ns from the RST 50 percent rise. The step cap is 10 ps at every corner (see Step cap).

### Figures

| Figure | Definition |
|---|---|
| cycle_ns | From the RST 50 percent rise to the first time after the RST 50 percent fall at which the least split reaches 0.8 vdd, interpolated. With no such time it is 12 ns, the run's length |
| ones_fraction | Share of the 64 cells with v(q) > v(qb) at the end of the run. The bench prints the response as `response BITS`, bit 8 row + column |
| energy_fj | vdd times the charge drawn from the VDD source from the RST 50 percent rise to the end of the cycle, over 64 (trapezoid over the written current) |
| reset_residual_uv | Largest abs(v(q) - v(qb)) over the pairs where the RST fall edge begins |
| cycle_hand_ratio | cycle_ns over its hand figure (see Second figures) |
| hd_percent (pair) | 100 times the number of positions where the two responses differ, over 64. The bench prints both responses |

The residual is read where the fall edge begins, not at its 50 percent point, because the column buffer starts to move the R line as soon as RST moves, and the R edge couples into Q and QB through the overlap capacitance of the reset devices. In a scratch run of the prototype (seed 1, 1 ns reset) every node moved by about -390 uV at tt by the 50 percent point, and the pairs differed by up to 25 uV at tt and 54 uV at ss_cold there, the same for resets of 0.6 to 1.5 ns. That kick is the same in every evaluation and is part of the cell's decision bias (the decision_bias row), not memory of stored data.

### Reset width

The reset width is the shortest on a 0.1 ns grid whose worst residual at ss_cold, the slowest CI corner, is at most 5 uV, a factor of ten inside the 50 uV goal of the project. `tclsh bench/study/eval_sweep.tcl -corner ss_cold -widths "0.6e-9 0.7e-9 0.8e-9 0.9e-9" -jobs 3 -dir FOLDER` ran the eval bench on samples 1 to 8 (seeds 1 to 8, the seeds of signoff's samples 1 to 8):

| Width | Worst residual of 8 samples at ss_cold |
|---|---|
| 0.6 ns | 215.2 uV |
| 0.7 ns | 38.7 uV |
| 0.8 ns | 9.9 uV |
| 0.9 ns | 2.6 uV |

The residual falls by about four times every 0.1 ns, and 0.9 ns is chosen. Over the 40 samples of the signoff run the worst residual is 0.68 uV at tt, 4.34 uV at ss_cold and 23.1 uV at ff_hot. At ff_hot the residual no longer depends on the width. It is a static imbalance of the leakage into the two nodes held by the reset devices, and a DC operating point with RST high gives 19.35 uV for sample 1 against 18.9 uV in the evaluation. The margin on the goal is therefore about 2.2 at ff_hot. The review of this bench (doc/design_review.rst, seventh round) found that complemented stored data moves no cell by more than 0.92 uV at ff_hot, so the figure there measures leakage, not memory. Note that the figures at tt lie below ngspice's default voltage tolerance of 1 uV.

### Step cap

The 10 ps cap was checked once against a cap five times finer at ss_cold, where the slowest pairs start closest to balance. `tclsh bench/study/eval_sweep.tcl -corner ss_cold -widths 0.9e-9 -seeds "1 2 ... 40" -cap 2p -jobs 2 -dir FOLDER` ran the 40 samples at 2 ps, and they were compared with the 10 ps runs of the signoff run of commit 2ce3632. No decision of the 2560 changed. The cycle moved by -27 to +255 ps (the largest move in sample 3, from 3.931 to 4.186 ns), and the worst cycle of the 40 samples moved from 4.782 to 4.810 ns. A cap of 50 ps at ss_cold, tried to cut the bench's cost, read residuals of 227 to 238 uV in place of 1.8 to 3.6 uV and cycles up to 1.2 ns longer in samples 1 to 9, so it was not taken.

### Results

The whole `signoff run signoff/puf8x8.toml` of commit 2ce3632 gave, over 40 samples at each corner:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| cycle_ns, worst | 1.777 | 4.782 | 1.421 | at most 10 ns (reset_to_resolved) |
| cycle_ns, mean | 1.556 | 3.409 | 1.294 | |
| ones_fraction, mean | 0.4777 | 0.4879 | 0.4746 | 0.42 to 0.58 at tt (ones_fraction) |
| hd_percent, mean | 50.12 | | | 45 to 55 at tt (inter_hd) |
| energy_fj, mean | 18.38 | 14.13 | 24.73 | at most 50 at tt (energy_per_eval, stretch) |
| reset_residual_uv, worst | 0.68 | 4.34 | 23.1 | at most 50 (reset_residual and the goal) |
| cycle_hand_ratio | 1.010 to 1.021 | | | 0.8 to 1.25 at tt (cycle_against_hand) |

Only the limits named in the last column are judged. The ones fraction at ss_cold and ff_hot and the energy away from tt are printed for information.

### Second figures

The cycle is compared with a hand figure for the slowest pair of every sample at tt. The hand figure takes the time from the RST rise of the stimulus to the moment the slowest pair's split last rises through 0.1 vdd, and adds tau ln 8 for the regeneration to 0.8 vdd, with tau = 54 ps, the extracted cell's time constant at tt. cycle_ns comes from the behavioural node and the hand figure from the storage probes. For sample 1 the slowest pair is cell 7 (row 0, column 7), the hand figure is 1.585 ns and cycle_ns is 1.601 ns, a ratio of 1.010. A cycle counted from the RST fall would read about 0.4, and a factor of two would read 0.5 or 2, so the project row cycle_against_hand (0.8 to 1.25 in every sample at tt) catches both. The hand figure does not check the first part of the cycle, which it shares with cycle_ns through the stimulus.

The energy is compared with the capacitance charged from VDD in one cycle, times vdd squared, at tt:

| Charged node | Capacitance a cell | Source |
|---|---|---|
| R line, rises once | 37.5 fF / 8 = 4.69 fF | Driver sizing (32 gates, wiring and drains of one column) |
| Winning storage node, to vdd | 4.98 fF | g tau of the extracted cell |
| Losing storage node, to the metastable level 0.554 V | 4.98 fF x 0.554 / 1.2 = 2.30 fF | The same |
| RST buffer inner node, rises at the RST fall | 7.8 fF / 8 = 0.97 fF | Gates of 3.62 um at 1.47 fF/um from the R line load, 0.98 fF of extracted wiring, about 1.5 fF of drains |
| PMOS stack node of the losing side | about 0.2 fF | Junction and overlap |
| Sum | 13.1 fF | |

The hand figure is 13.1 fF x 1.44 V2 = 18.9 fJ against a mean of 18.38 fJ over the 40 samples (a ratio of 0.97). The crowbar current during regeneration is not in the hand figure. The charge integration itself is tested on made-up currents (energy-* and charge-* in tests/eval.test), including the sign of a current that returns charge.

hd_percent is compared after the signoff run by bench/ones.tcl with 2 p (1 - p), where p is the ones fraction of the 80 responses of the same pair runs. The two may differ by at most 4 standard errors of the mean hd. The run of commit 2ce3632 gave a mean hd of 50.12 percent (standard error 0.88) against 49.86 percent at p = 0.4732, 0.30 standard errors apart. tests/check/responses.py counts the printed bits of every eval and pair run with numpy, and every ones_fraction and hd_percent agreed with its count. Both readers run in `make test` after the sign-off, and both fail on a missing, garbled or miscounted log (their own cases are in tests/cases/eval/).

The first array of the pair bench draws the same mismatch as the eval bench's array of the same sample, and its response was equal to the eval response in all 40 samples at tt.

### Ones fraction by column and row

bench/ones.tcl prints the ones fraction of each column and row over the 40 samples at tt, each with its standard error over the samples, so that a bias of the tiling shows up before a fault finds it. It also prints the mirrored against the unmirrored columns and the edge columns (0 and 7) against the inner ones, each difference taken sample by sample. tests/check/responses.py recounts every figure of these tables with numpy. The figures below come from the whole signoff run of commit e2cccf5, after the edge repair (section Array balance).

| Group | Ones fraction | Standard error |
|---|---|---|
| Unmirrored columns (0, 2, 4, 6) | 0.5109 | 0.0114 |
| Mirrored columns (1, 3, 5, 7) | 0.4875 | 0.0115 |
| Mirrored minus unmirrored | -0.0234 | 0.0153 |
| Edge columns (0, 7) | 0.4906 | 0.0191 |
| Inner columns (1 to 6) | 0.5021 | 0.0102 |
| Edge minus inner | -0.0115 | 0.0227 |

| Index | Column | Standard error | Row | Standard error |
|---|---|---|---|---|
| 0 | 0.4750 | 0.0301 | 0.5344 | 0.0329 |
| 1 | 0.4719 | 0.0263 | 0.5312 | 0.0328 |
| 2 | 0.5031 | 0.0302 | 0.4875 | 0.0264 |
| 3 | 0.4781 | 0.0322 | 0.4812 | 0.0299 |
| 4 | 0.5312 | 0.0293 | 0.5281 | 0.0247 |
| 5 | 0.4938 | 0.0297 | 0.4156 | 0.0277 |
| 6 | 0.5344 | 0.0224 | 0.5125 | 0.0227 |
| 7 | 0.5062 | 0.0276 | 0.5031 | 0.0327 |

The edge columns lie 0.50 standard errors below the inner ones, and the mirrored columns 1.5 below the unmirrored ones. The mean over all cells is 0.4992. Before the repair (run of commit 2ce3632) columns 0 and 7 read 0.3875 and 0.4344 against 0.4656 to 0.5312 for the inner columns, and the mean was 0.4777. The inner columns did not change, because the draws are fixed by the seeds and the loads change no inner cell.

Row 5 reads 3.0 standard errors below the mean, as it did before the repair (0.4031). The seeds are fixed, so both runs draw the same mismatch, and the two figures are one observation, not two. The nominal balance map of row 5 equals that of rows 1 to 6 at every CI corner, so no systematic cause of row 5 was found. The larger sample counts of `make mc` will decide it.

### Faults of the evaluation

Both faults of the evaluation are caught by the ones_fraction row, re-run over the 40 samples at tt on the faulty array (whole signoff run of commit e2cccf5):

| Fault | Patch | Ones fraction, mean of 40 |
|---|---|---|
| nor_pulldown_doubled | XNQ, the pull-down of Q in puf_pair, 1.0 um wide in place of 0.5 um (a diffusion rectangle on the Q side of the axis) | 0.2785 |
| storage_stub | A Metal2 stub 0.12 um long on the Q strap of the bit cell | 0.3746 |

The doubled pull-down of Q lets QB win, so the fraction falls, which is the sense expected of the labels. The bias bench on the faulty bit cell reads +478.3 nA at tt against a limit of 20 nA (a run in a scratch clone, not part of CI), so decision_bias would catch it too.

The stub size was found by runs. `tests/cases/stub_study/make_stub.tcl LENGTH` writes the patch for a length, and each length was applied to a clone, built, extracted and run with `signoff sim signoff/puf8x8.toml eval --corner tt --samples 40`. The added capacitance is the sum of every capacitor on Q in the extracted bit cell (`tclsh bench/wiring.tcl`) minus that of the sound cell (1577.64 aF), and the flip-current shift is the bias bench's figure at tt minus that of the sound cell (-1.15 nA). The runs below used the repaired layout of commit 7eafda4, which is that of e2cccf5, where the sound array gives 0.4992.

| Stub | Added on Q | Flip-current shift | Ones fraction, mean of 40 | Caught |
|---|---|---|---|---|
| 0.07 um | not extracted | not run | 0.4277 | no |
| 0.075 um | not extracted | not run | 0.4238 | no |
| 0.08 um | 21.66 aF | +155.9 nA | 0.4176 | yes |
| 0.1 um | not extracted | not run | 0.3961 | yes |
| 0.12 um | 32.61 aF | +234.3 nA | 0.3746 | yes |

The eval bench's sensitivity is therefore a load of about 22 aF on one storage node of every cell, or a flip-current shift of about 156 nA (0.17 of the 0.90 uA spread). It is coarser than before the repair (16 aF and 117 nA), because the repair moved the mean from 0.478 to 0.499, further from the limit. The planted stub is 0.12 um. Its mean lies 0.045 past the limit, 5.5 standard errors of that mean (0.0083, from the sigma of 0.0524 over its 40 samples), so an unrelated change that redraws the mismatch cannot let it escape by chance (review finding E4). Most of the added capacitance couples Q to the R and BL lines beside the stub, and the coupling to R, which falls at every evaluation, is why the shift is about 7.2 nA per aF rather than the 4 nA per aF of a plain load.

## Array balance

Every cell of the array must decide as an inner cell does, because a systematic difference between Q and QB moves the ones fraction just as it does in the cell. The balance bench (bench/balance.tcl) measures the balancing current of every cell of the extracted puf_array8x8 at once, without mismatch, and the project row array_bias holds the largest of them to 20 nA at tt, ss_cold and ff_hot, the bound of the cell's own decision_bias row.

### Balance bench

The bench inserts a DC current source from VSS into Q of every cell (Ibal_R_C) into a copy of the array's netlist, the same form as the bias bench's source on the cell alone, so a positive current helps Q and a cell that favours Q balances at a negative current. It starts one ngspice in pipe mode, so the netlist and models are loaded once, and runs eight noise-free evaluations in that session. Before each evaluation it sets every source with `alter`, and after it reads the end voltages of every storage pair. Each cell's current is bisected by its own decision.

| Item | Value |
|---|---|
| Range | -500 to +500 nA |
| Evaluations | 8, one a halving, so the last interval is 3.9 nA and the printed current is its middle (an odd multiple of 1.95 nA) |
| Stimulus | RST high from the operating point, falling at the pin at 0.2 ns with a 30 ps edge. WL low, PRE_N low, WE and D low |
| Step cap | 10 ps, as the eval bench |
| End | once every pair is 0.1 V apart after RST has fallen (`stop when`), or 12 ns after the start |
| Decision | 1 where v(q) > v(qb). A pair under 0.1 V at the end fails the run |
| Figure | bias_worst_na, the largest absolute current of the 64 cells |
| Map | balance_map.txt in the run's folder, a row of the array a line, in nA, also printed on stderr |

A cell whose decision never changes in the eight evaluations has no flip inside the range, and the bench fails. A flip within 3.9 nA of an end counts the same way. You can run the bench outside signoff with `tclsh bench/balance.tcl -corner tt -netlist build/extracted/puf_array8x8.spice -dir FOLDER`, add `-seed N` for a sample with mismatch, and widen the range with `-span 5e-6 -steps 12` for such a sample.

The evaluations start from reset rather than from the eval bench's stored checkerboard, which needs a 0.9 ns reset before every release. Both starts gave the same current in every cell at all three CI corners on the array of commit 05fcb44, and the start from reset took 30.7, 65.1 and 25.5 s against 49.4, 89.7 and 51.5 s at tt, ss_cold and ff_hot. At ss_cold ngspice printed "Too many iterations without convergence" with the pause of the stop condition. The same deck without the stop ran to 12 ns without the message and with the same decisions, so the bench takes such a message as part of the pause when it stands on the line of the stop condition or on the next one, and as a failure anywhere else (the read-* cases of tests/balance.test).

### Cause

With the nominal models, the first array (commit 05fcb44) balanced the inner cells of rows 1 to 7 at -1.95 to 13.67 nA, but the cells of column 0 at 45 to 260 nA and those of column 7 at 33 to 213 nA, depending on the corner (maps below). The extracted coupling of the storage nodes in row 3 shows why. The sums count the static nets, which are every net but the R lines and the storage nodes, because the bitlines are held at VDD during an evaluation.

| Cell | Q static (aF) | QB static (aF) | Q minus QB (aF) | Q to the neighbour's Q (aF) | QB to the neighbour's QB (aF) |
|---|---|---|---|---|---|
| Column 2 (inner) | 860.5 | 845.1 | 15.4 | 48.4 | 48.4 |
| Column 0 | 902.6 | 848.4 | 54.2 | none | 48.4 |
| Column 7 | 898.9 | 854.7 | 44.2 | none | 48.4 |

In an inner cell Q and QB each couple 48.4 aF to the same node of the neighbouring cell, which rises with them after R falls and so carries no current during the decision. The outer node of an edge cell is Q in both edge columns, because odd columns are mirrored, and it couples instead to static nets of the next leaf. In column 0 that is the row driver, whose WL output and VDD nets add 13.2 aF (wl_3), 25.5 aF (VDD) and 6.3 aF (VSS) to Q against an inner cell. In column 7 it is the mirrored end tap, whose VSS and VDD nets add 31.1 aF and 11.6 aF. QB of column 7 also couples 8.3 aF more to VSS. The extra static load slows Q during the common rise, so QB wins more often.

Two probes on copies of the extracted netlist confirmed this (`tclsh bench/study/edge_probe.tcl`, then the balance bench on each copy). The first gave Q of every edge cell the static coupling of an inner cell of the same orientation. The second added capacitors from QB of every edge cell to VSS. Rows 1 to 6 read:

| Netlist | tt, columns 0 / 7 (nA) | ss_cold | ff_hot |
|---|---|---|---|
| Extracted, inner cells for comparison | 1.95 | -1.95 | 13.67 |
| Extracted | 134.77 / 111.33 | 44.92 / 33.20 | 248.05 / 201.17 |
| Q of the edge cells given an inner cell's static coupling | -13.67 / -29.30 | -9.77 / -13.67 | not run |
| 38.8 / 28.8 aF from QB to VSS | 9.77 / 17.58 | not run | not run |
| 41.2 / 33.6 aF from QB to VSS | 1.95 / 1.95 | -1.95 / -1.95 | 9.77 / 5.86 |

A static load on QB balances the static load on Q alike at the three corners, to within one or two steps of the bisection, so the repair is drawn as static loads and needs no dummy column of live cells. The last probe left row 0 at 25.39 nA in columns 2 to 5 at ff_hot. Row 0 sits on the column-cell strip, where Q couples 6.1 aF more to VDD and QB 3.1 aF more to D and PRE_N than in an inner row, and its cells of columns 1 to 6 balance 7.8 nA (tt) and 11.7 nA (ff_hot) higher than those of rows 1 to 6. A further 2.0 aF from QB of row 0 to VSS brought the worst cell to 5.86, 1.95 and 13.67 nA at tt, ss_cold and ff_hot.

### Repair

The repair is the set of Metal2 loads on QB of section Edge loads, with runs set by the balance bench on the extracted array: 1.080 um in column 0, 0.825 um in column 7 and 0.500 um in row 0. The loads couple mostly to BLB, and a little to R, whose fall at every evaluation moves the decision about three times as much per aF as a static load does, so the runs were set by measuring the balance, not the capacitance. They add no device (Magic extracts 936 devices as before, and lvs matches 920 devices and 37 ports) and leave the outline at 27.60 by 56.40 um, so the area per bit stays 24.3 um2.

Balancing currents in nA, before the repair (commit 05fcb44) and after it (commit e2cccf5). Rows 1 to 6 are equal in every map, and columns 2 to 5 differ only where the table shows a range.

| Corner | Row | Column 0 | Column 1 | Columns 2 to 5 | Column 6 | Column 7 |
|---|---|---|---|---|---|---|
| tt, before | 0 | 142.58 | 9.77 | 9.77 | 9.77 | 115.23 |
| | 1 to 6 | 134.77 | 1.95 | 1.95 | 1.95 | 111.33 |
| | 7 | 138.67 | 1.95 | 5.86 | 1.95 | 111.33 |
| tt, after | 0 | 1.95 | -1.95 | 1.95 | -1.95 | 5.86 |
| | 1 to 6 | -9.77 | 1.95 | 1.95 | 1.95 | -5.86 |
| | 7 | -9.77 | 1.95 | 5.86 | 1.95 | -5.86 |
| ss_cold, before | 0 | 44.92 | 1.95 | -1.95 | 1.95 | 37.11 |
| | 1 to 6 | 44.92 | -1.95 | -1.95 | -1.95 | 33.20 |
| | 7 | 44.92 | -1.95 | -1.95 | -1.95 | 37.11 |
| ss_cold, after | 0 | -5.86 | -5.86 | -5.86 | -5.86 | -1.95 |
| | 1 to 6 | -9.77 | -1.95 | -1.95 | -1.95 | -9.77 |
| | 7 | -9.77 | -1.95 | -1.95 | -1.95 | -9.77 |
| ff_hot, before | 0 | 259.77 | 25.39 | 25.39 | 25.39 | 212.89 |
| | 1 to 6 | 248.05 | 13.67 | 13.67 | 9.77 | 201.17 |
| | 7 | 248.05 | 13.67 | 13.67 | 13.67 | 201.17 |
| ff_hot, after | 0 | 5.86 | 9.77 | 9.77 | 5.86 | 13.67 |
| | 1 to 6 | -5.86 | 9.77 | 13.67 | 9.77 | -5.86 |
| | 7 | -5.86 | 13.67 | 13.67 | 13.67 | -1.95 |

The worst cell moved from 142.58, 44.92 and 259.77 nA to 9.77, 9.77 and 13.67 nA, and array_bias passes at the three CI corners. The maps after the repair are those of the whole signoff run of commit e2cccf5, and the same maps came from runs outside signoff on the same netlist. The runs of the edge columns were set so that the corner cells of row 0, whose loads couple 1.5 aF less to R, stay inside the row as well, which leaves rows 1 to 7 of the edge columns 8 to 20 nA below the inner cells. That is 1 to 2 percent of the 0.90 uA spread of the flip current.

Over the 40 samples at tt the edge columns now read 0.4906 ones against 0.5021 for the inner columns, 0.50 standard errors apart, where the repair is accepted within 2 (section Ones fraction by column and row). Before the repair columns 0 and 7 read 0.3875 and 0.4344.

### Second figures

The balancing current of an array cell is compared with the bias bench on the cell alone, with a load of 20 aF from QB to VSS in both, at tt. A floating source between Q and QB would read half the current, and a source on QB the opposite sign.

| Netlists | Array cell 3 3, shift against its neighbours | Cell alone, shift against the unloaded cell | Ratio |
|---|---|---|---|
| Schematic (tests/bias_sim.test, in every CI run) | -82.03 nA | -80.91 nA | 1.014 |
| Extracted, commit 05fcb44 (runs outside CI) | -66.40 nA (-64.45 against 1.95) | -65.71 nA (-66.86 against -1.15) | 1.010 |

tests/bias_sim.test holds the ratio to 0.8 to 1.25 and the unloaded cells of the symmetric schematic array to within 4 nA. tests/balance.test checks the bisection on made-up decisions: cells at known flip currents, a cell that never flips either way, a cell whose decision runs the wrong way, a dropped or garbled decision, the worst cell in both orders, and logs with a missing, doubled, garbled or unknown node, a missing end time, an ngspice error and the 0.1 V limit on both sides.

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

### Noise reference and source

The latch bench also gives the noise reference of the noise and trim benches. At the metastable point it integrates the .noise output of v(q, qb) from a thousandth to a hundred times the pole frequency 1/(2 pi tau), which leaves 0.70 percent of a one-pole integral outside, and prints it as sigma_meta_mv. The bench fails when the band leaves more than 1 percent outside (bench/noisesource.tcl, tests/noisesource.test). The integral is taken again in Tcl from the written spectrum, and it agrees with ngspice's onoise_total to four digits.

Each cell of the noise bench gets one differential current source between Q and QB. Its density is the output density over the squared transfer of the same floating source, measured by the AC run at the same point, and it is fitted as a white part plus K/f between a thousandth of the pole and the pole. The white amplitude of a series of step NT is sqrt(S / (2 NT)), divided by the square root of the variance that a linearly interpolated series keeps behind the pole (0.861 at NT = tau/3, the same integral as scipy's quad to four digits).

| Figure | tt, nominal | tt, 40 samples |
|---|---|---|
| sigma_meta | 1.455 mV | 1.452 to 1.462 mV |
| Band left outside | 0.70 percent | 0.70 percent |
| White density of the source | 0.898 pA/sqrt(Hz) | 0.854 to 0.945 pA/sqrt(Hz) |
| Flicker part K | 1.77e-17 A^2 | 1.48e-17 to 2.22e-17 A^2 |
| Low-frequency transfer over 2/g | 1.000 | 1.000 |

The nominal column is `tclsh bench/latch.tcl -corner tt -netlist extracted -dir FOLDER` and the sample column `signoff sim signoff/puf8x8.toml latch --corner tt --samples 40 -j 8`, both on the extraction of commit 52070d8 (the layout of this tree). The floating source sees the two node admittances in series, so its transfer is 2/g at low frequency, and the measured value agrees with 2/g from the slope of the sweep. The flicker corner of the source lies near 20 MHz, and the 1/f part adds about 2 percent to the band's variance.

The AC run starts at 1 kHz, because the band of the slow corner begins below 1 MHz. At the other two CI corners the nominal figures are as follows (`tclsh bench/latch.tcl -corner CORNER -netlist extracted -dir FOLDER`, same extraction). The noise bench runs at tt only.

| Figure | ss_cold | ff_hot |
|---|---|---|
| tau from the AC pole | 340 ps | 27 ps |
| sigma_meta | 1.167 mV | 1.800 mV |
| White density of the source | 0.288 pA/sqrt(Hz) | 1.559 pA/sqrt(Hz) |
| Flicker part K | 2.9e-19 A^2 | 1.35e-16 A^2 |
| Low-frequency transfer over 2/g | 1.000 | 1.000 |

The repeatable series are drawn in Tcl (bench/noisesource.tcl). Each white stretch comes from the seed, the evaluation and the cell, hashed into the seed of Tcl's generator, and the 1/f part is a sum of Lorentzian components, two a decade, drawn from the seed and the cell so that it runs on through every evaluation. A series is written as a behavioural current pwl(time, ...) with flat zeros at both ends, because ngspice extrapolates pwl() from its end segments. tests/noisesource.test draws each series twice and requires identical values, and a second seed must change them.

### Static case

The static bench (bench/static.tcl) checks the source sizing and the repeatable form on a circuit whose variance .noise gives exactly. It copies the extracted bit cell with the gates of each half's pulldown and upper device moved to the half's own node, so each half is an inverter tied to itself and sits at its trip point (0.554 V at tt) with R low. The half is sized by the same rules as the latch, from its own pole and its own .noise, and one current source into Q drives a transient of 0.5 us. The variance after the first 5 ns, weighted by time, is divided by the band's .noise variance. The bench runs the repeatable series, written as behavioural pwl(time, ...) sources of 1000 grid steps each, and trnoise of the same amplitude, both at the noise step and step cap of the noise bench at the corner. These are set as ratios in bench/noisesource.tcl: the step is half the latch's regeneration time constant (54 ps at tt, so 27 ps), and the cap is two thirds of the step (18 ps).

At tt the half has its pole at 5.42 GHz (tau 29 ps), 1.183 mV in the band, 1.27 pA/sqrt(Hz) white and K = 3.5e-17 A^2. Its pole is twice as fast as the latch's, so a step loses more to interpolation here than in the noise bench (a loss of 0.68 at 27 ps against 0.80 behind the latch). The project row noise_static holds the ratio of the repeatable form within 0.9 to 1.1 at tt. The trnoise ratio is printed under the stretch row noise_static_trnoise, because ngspice's trnoise draws change from run to run whatever rndseed is set.

| Step | Step cap | Points of the series run | Series ratio, seeds 1, 2, 3 | trnoise ratio, three runs |
|---|---|---|---|---|
| 18 ps | 12 ps | 41,674 | 0.976, 0.978, 0.966 | 0.974, 0.969, 1.007 |
| 18 ps | 18 ps | 27,786 | 0.914, 0.915, 0.904 | 0.986, 1.017, 0.999 |
| 27 ps | 13.5 ps | 37,044 | 0.977, 0.969, 0.962 | 0.986, 0.989, 0.999 |
| 27 ps | 18 ps (chosen) | 27,785 | 0.969, 0.963, 0.954 | 0.967, 0.959, 0.936 |
| 27 ps | 27 ps | 18,527 | 0.891, 0.885, 0.877 | 1.012, 0.997, 0.979 |
| 36 ps | 24 ps | 20,841 | 0.963, 0.949, 0.961 | 0.955, 0.977, 0.960 |

Each row is `tclsh bench/static.tcl -corner tt -netlist extracted -dir FOLDER -step STEP -cap CAP` with the series seed set to 1, 2 and 3 (static::noise_seed), on the extraction of commit 52070d8 and with the 1/f draws of commit 175458b. A cap equal to the step loses a further 9 to 12 percent, because ngspice samples the series only at its own time points and so interpolates it a second time. A cap of two thirds of the step passes at every step tried, up to 1.23 times the half's tau. The bench takes 13 to 18 s, of which the series and trnoise runs take 6 to 8 s each.

A first trial before the bench ran 2 us transients with scratch scripts on the same circuit at an 18 ps step. trnoise at an 18 ps cap gave 1.006 (490,444 points, 110 s), and the behavioural form gave 0.905 at an 18 ps cap, 0.968 at 12 ps and 0.972 at 9 ps, in line with the bench.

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

The planted fault pmos_strip_lowered (tests/faults/pmos_strip_lowered.patch) puts the PMOS strip back at its rule minimum, and sign-off catches it through decision_bias with -244.3 nA at ff_hot and -61.9 to -244.3 nA over the three corners (the whole `signoff run signoff/puf8x8.toml` of commit 6634e70). The patch leaves the well tie and the outline of the cell in place, so that the faulty bit cell still tiles into the array. An earlier form that moved the well tie down as well made a shorter cell, which the tiler refused, and that build failure is no catch.

## Sign-off

`signoff run signoff/puf8x8.toml` ends in SIGNOFF OPEN (commit e2cccf5 in a clone without shared/ beside it, so lock was not applicable, 11.8 min wall and 60.4 CPU minutes on 8 cores). These items pass:

- drc, lvs and pex of puf_pair, puf_bitcell, puf_column, puf_rowdriver and puf_array8x8, where lvs of the array matches 920 devices and 37 ports with sizes;
- drc and pex of puf_tap and puf_guard;
- the binding rows pattern (0 errors at tt, ss_cold and ff_hot), reset_to_resolved (worst 1.657, 4.649 and 1.364 ns), ones_fraction (0.4992) and inter_hd (50.66 percent);
- the project rows of the bit cell, of SRAM mode (sram_margin, pattern_read_margin, split_against_hand) and of the evaluation (reset_residual, cycle_against_hand), the array row array_bias (worst 9.77, 9.77 and 13.67 nA at tt, ss_cold and ff_hot), and the goal on spec.reset_residual;
- all six planted faults.

| Fault | Patch | Caught by | Figure |
|---|---|---|---|
| pmos_strip_lowered | PMOS strip of the bit cell at its rule minimum | spec:decision_bias | -244.3 nA at ff_hot |
| storage_bitline_short_lvs | Metal1 strap and Via1 joining Q to BL in the bit cell | lvs:puf_array8x8 | 285 nets in the layout against 349 in the schematic |
| storage_bitline_short_pattern | the same | spec:pattern | 124 errors at each of tt, ss_cold and ff_hot |
| guard_ring_removed | the tiler leaves the ring out | `make check-layout` | "no closed substrate-tie ring" |
| nor_pulldown_doubled | XNQ of puf_pair 1.0 um wide | spec:ones_fraction | 0.2785 |
| storage_stub | Metal2 stub of 0.12 um on Q | spec:ones_fraction | 0.3746 |

The pattern and eval benches still print their figures on a faulty array, so every fault is caught by its figure, not by a crash. The lvs items of puf_tap and puf_guard are open as 'tool:' rows of signoff/pending, because signoff refuses lvs on a cell whose schematic holds no device. The lvs of puf_array8x8, with every tap and ring piece in place, and the structural check stand in for them. The rows raw_ber, kept_alg3 and noise_sigma are open under signoff/pending because their benches (noise, trim) are later steps. The stretch row cell_area is printed as missed, and energy_per_eval as met.

A goal of signoff reads only the figures of the run, and a bench figure reaches the run only as the worst value of a row. The residual is therefore held by the project row reset_residual in every sample, and the goal bounds spec.reset_residual, the worst of them.

The pending list names every open specification row on its own, so a project row that regresses fails CI. A copy of commit 10f883a with tests/faults/pmos_strip_lowered.patch applied was run through the whole sign-off beside the lock. lock passed, decision_bias failed at ff_hot with -258.1 nA, no pending row covered it, and the run ended in SIGNOFF FAIL with exit status 1.

After the sign-off, `make test` runs bench/ones.tcl and tests/check/responses.py on the eval and pair runs at tt (section Power-up evaluation), and fails when either fails.

## Budget

CI must end within 60 minutes on 2 cores, and signoff runs the samples of a bench side by side, one a core, so CI is held to 90 CPU minutes, and 100 CPU minutes is the hard line. The plan's table was built on about 9 ms a time point, measured on the array with ideal drivers. The cost a point of the extracted array with its periphery was measured again by `tclsh bench/study/point_cost.tcl -dir FOLDER` (one sample, seed 1, one thread, two passes on the 8-core machine while other runs shared it). The transient time is taken over the accepted points, and the operating point at t = 0 (1.0 to 1.4 s) and the load of the netlist and models (2.1 to 2.9 s) are paid once a run.

| Corner | Sources | Step cap | Window | Points | ms a point |
|---|---|---|---|---|---|
| tt | none | 18 ps | 2 ns | 124 | 17.9 to 19.8 |
| tt | 64 differential PWL currents on one 18 ps grid | 18 ps | 2 ns | 505 | 20.1 to 20.2 |
| tt | none | 10 ps | 2 ns | 212 | 21.5 to 25.3 |
| ss_cold | none | 112 ps | 6 ns | 73 | 25.0 to 28.4 |
| ss_cold | 64 differential PWL currents on one 112 ps grid | 112 ps | 6 ns | 253 | 48.9 to 51.9 |
| ss_cold | none | 10 ps | 6 ns | 612 | 17.3 to 21.4 |

Note two costs of the noise sources. ngspice restarts its step at about 1 ps after every PWL breakpoint, so a run with sources takes about 4.5 points for every grid interval, four times the points of the same run without them. At ss_cold the sparse solver also takes a much worse pivot order with the sources in place (29877 fill-ins against 3302), which doubles the cost a point.

The table below is rebuilt from these costs. Measured lines come from the whole signoff run of commit 2ce3632, as the sum of the ngspice times of their runs, and the eval, pair and balance lines from that of commit e2cccf5. The noise line is estimated for 40 evaluations a sample of about 0.5 ns at tt, each about 125 points at 20 ms, with one netlist load and one tau run a sample.

| Item | Runs in CI | Each | CPU minutes | Plan |
|---|---|---|---|---|
| Layout build, drc, lvs, pex, structural check | all cells and the block | | 0.6 | 5 |
| Bit cell benches | cell and bias at 3 corners, latch 40 samples | | 1.7 | 2 |
| sram and pattern | 3 corners each | 11 s and 65 to 75 s | 4.6 | 5 |
| eval | 40 samples at tt, ss_cold and ff_hot | 9.1, 15.3 and 7.6 s | 21.3 | 9 |
| pair | 40 samples at tt | 21.1 s | 14.1 | 4 |
| balance | nominal models at tt, ss_cold and ff_hot, 8 evaluations each in one ngspice session | 26.0, 57.4 and 21.2 s | 1.7 | 2 |
| Faults | pmos_strip_lowered 1.1, nor_pulldown_doubled 5.4, storage_stub 5.4, storage_bitline_short 3.4, builds | | 15.5 | 13 |
| Own tests and readers | tests/all.tcl (with the array balance of tests/bias_sim.test), bench/ones.tcl, tests/check/responses.py | | about 4 | 6 |
| Measured so far | | | 63.5 | |
| static | nominal models at tt, one run | 13 to 18 s | 0.3 | |
| noise (measured projection of the chosen form, subsection Noisy evaluations) | 40 samples at tt | 75 to 78 s | 49.8 to 52.0 | 20 |
| trim (step 5, the plan's estimate, not measured again) | 40 samples at tt | 37 s | 25 | 25 |
| Views (step 6, the plan's estimate) | characterisation at 3 corners, Icarus | | about 3 | |
| Total | | | about 143 | 99 |

The eval and pair lines are over the plan, because the plan costed an evaluation at 3 s and the measured one takes 7 to 16 s at 10 ps (about 23 ms a point, 180 to 480 points, and 3 to 4 s of load and operating point a run). Two cuts of simulated time were tried and not taken. The pair bench started from the operating point with RST high, without stored data and without the 0.9 ns reset, and ngspice stopped with "Too many iterations without convergence" 0.74 ns into the run at tt (sample 1). A 50 ps cap at ss_cold read the residual and the cycle wrongly (section Step cap). The measured lines still fit the budget (the whole CI of commit a4e086c took 49.7 CPU minutes and 27.3 minutes on 2 cores, section Run times), but with the noise bench at its estimated cost CI would take about 160 CPU minutes. The noise bench of step 4 must therefore be designed around its own cost (fewer breakpoints than one a grid interval, or evaluations that share one loaded circuit), before it lands, and the table must be rebuilt again from its measured time. Note that the failed release from RST high is also the start that the plan gives the noisy evaluations.

The balance bench releases every evaluation from RST high and met the same message at ss_cold. There it was printed with the pause of the `stop when` condition, not by a failed analysis: the same deck without the stop ran to 12 ns with no message and the same decisions (section Array balance). ngspice prints the last message of its step control with a pause, and that can be a convergence failure that a smaller step had already cured. Whether the pair bench's stop at 0.74 ns was such a pause was not checked, and its release from RST high was not run again.

### Noisy evaluations

The cost of the noise bench's form was measured before the bench is built, by `tclsh bench/study/noise_cost.tcl -dir FOLDER` with the options of each row (results and every command in bench/study/noise_cost.txt). The run holds the extracted puf_array8x8 with mismatch at tt (sample seed 1, noise seed 1) and 40 evaluations in one transient on one ngspice thread. RST is pulsed once an evaluation, and each cell carries one behavioural current between Q and QB, sized from the latch bench's source at tt. The series of an evaluation is non-zero from two noise steps before RST falls to the end of its window, which is 6 tau (324 ps) from the RST fall at the pin. The next RST rise waits until the series is back at zero, so every reset runs noise-free.

The reset width follows the 50 uV rule from the state that a resolved window leaves, read on a held reset after two evaluations. The largest split is 49.5 uV at 0.44 ns and 45.2 uV at 0.45 ns, so the rule allows 0.45 ns. Over 40 evaluations without sources the residual is 32.7 uV at most after a window at 0.47 ns, and 45.0 uV at 0.45 ns.

| Form | Step | Cap | Reset | Solver | Points | Transient | ngspice total | CPU, 40 samples |
|---|---|---|---|---|---|---|---|---|
| One source a cell | 18 ps | 12 ps | 0.47 ns | sparse | 3295 | 96.2 to 101.3 s | 100.1 to 105.6 s | 73.6 to 78.1 min |
| One source a cell and evaluation | 18 ps | 12 ps | 0.47 ns | sparse | 3295 | 103.7 s | 107.7 s | 78.8 min |
| One source a cell | 18 ps | 12 ps | 0.47 ns | KLU | 3295 | 85.3 s | 88.6 s | 65.1 min |
| One source a cell | 18 ps | 12 ps | 0.45 ns | KLU | 3215 | 91.2 s | 94.8 s | 69.9 min |
| One source a cell | 27 ps | 18 ps | 0.47 ns | sparse | 2453 | 73.2 s | 77.6 s | 53.1 min |
| One source a cell | 27 ps | 18 ps | 0.47 ns | KLU | 2453 | 69.2 s | 72.5 s | 49.8 min |
| One source a cell | 27 ps | 18 ps | 0.45 ns | KLU | 2413 | 70.3 to 72.1 s | 73.6 to 75.5 s | 50.6 to 52.0 min |

The load of the netlist and models takes 2.7 to 3.3 s and the operating point 0.6 to 1.3 s a run. The CPU of a sample adds the Tcl that draws the series (1.6 to 3.1 s, two thirds of it for the 1/f part), the reading of the waveforms (0.3 to 0.5 s) and the repeated evaluations. Sample 1 repeats one evaluation at the 18 ps step and none at 27 ps, and a repeat is costed at 5.7 to 7.7 s, as a run of its own with one evaluation of twice the window. No repeat was simulated. The machine was shared with a sign-off run throughout (load average 0.6 to 3.1), so the seconds vary by about 10 percent between passes, while the points and decisions do not.

The two source forms gave the same 2560 decisions, and one source a cell is 2 to 7 percent cheaper. KLU gave the same decisions as the sparse solver at tt, ss_cold and ff_hot (each at its own tau) and halves the factor and solve time, but device evaluation takes 85 percent of the transient, so it saves about 5 s a sample. The cap decides the points. At a 12 ps cap each evaluation takes about 29 points in the window, 43 in the reset and 11 at the four breakpoints of the RST pulse. A 50 ps cap halves the points of a run without sources, but it reads the residual as 645 and 1017 uV, so it is no cut.

The noise bench therefore takes one source a cell, a step of half the latch's tau and a cap of two thirds of the step, a 0.47 ns reset (20 ps of margin over the rule), and KLU. The static case passes at that step and cap (subsection Static case). Even so, the projected line is 49.8 CPU minutes at that reset and 50.6 to 52.0 at 0.45 ns, 2.5 times the 20 CPU minutes of the line. The windows alone take about 20 points an evaluation at 18 ps, or about 23 s of the 30 s that the line allows a sample, before any reset is simulated. No cut that carries no information brings this form within the line, so the noise bench of the next step must change its form, and this projection is the figure that it starts from. One form that was not measured is the balance bench's, one loaded ngspice session that releases every evaluation from the operating point with RST high. It leaves out the reset's points, but every release pays an operating point of its own (0.6 to 1.3 s here).

The same runs measured two facts that bear on the window. The R lines of the columns rise 137 ps and fall 58 ps after the RST pin at tt, 103 ps and 43 ps at ff_hot. The reset therefore does nothing for its first 150 ps, and the cells regenerate for only 266 ps (4.9 tau) of the 324 ps window. Without sources, 7 pairs of sample 1 end every window under 0.1 V (the least at 7.4 mV), and with sources 7.6 pairs an evaluation do. The floor of the repeat rule, 20 sigma_meta exp(-x), takes x from the pin, which makes it three times lower at tt than x taken from the fall of R. At ff_hot a window of 6 tau (162 ps) leaves 950 of 2560 decisions under 0.1 V. The noise bench must count its window from the fall of R.

The runs above drew the 1/f part with the component-major layout of commit 47a485e, in which the values at early times changed when the run grew longer. This was found by the cost runs and fixed in commit 175458b (tests flicker-prefix in tests/noisesource.test and series-prefix in tests/noise_cost.test). The fix changes the 1/f values, not their statistics or the point counts, and the runs were not made again.

## Run times

Every time below was measured on this machine (8 cores) unless it names 2 cores. CPU is user time.

| Run | Wall | CPU |
|---|---|---|
| `make` from clean (seven Magic runs) | 2.6 s | 2.3 s |
| `make` after a change of layout/puf_bitcell.tcl (two Magic runs) | 1.0 s | |
| drc of puf_array8x8 alone (`signoff run --only drc` on a configuration of the array) | 6.9 s | 16.7 s |
| lvs of all seven cells (`signoff run signoff/puf8x8.toml --only lvs`) | 2.2 s | 4.1 s |
| pex of all seven cells (`--only pex`) | 2.1 s | 4.7 s |
| `make check-layout` (puf_pair 0.4 s, puf_array8x8 8.0 s) | 8.4 s | 8.2 s |
| cell bench, one corner | 4.5 s | 4.8 s |
| latch bench, one corner | 1.9 s | 2.3 s |
| static bench at tt (series and trnoise runs 6 to 8 s each) | 13 to 18 s | 13 to 18 s |
| bias bench, one corner | 21 to 24 s | 21 to 24 s |
| latch bench, 40 samples on 4 cores | 10 s | 33 s |
| sram bench, one corner (transient 21.9 to 25.0 s, read current 2.9 to 3.6 s) | 25 to 29 s | 25 to 29 s |
| pattern bench, one corner (tt 82 s, ss_cold 87 s, ff_hot 71 s) | 71 to 87 s | 71 to 87 s |
| Fault storage_bitline_short_pattern (three pattern runs of 63 to 83 s) | 139 s | about 220 s |
| Faults storage_bitline_short_lvs, guard_ring_removed and pmos_strip_lowered (builds of 1 to 2 s) | 5, 3 and 53 s | |
| eval bench, one run (tt 9.4 s, ss_cold 15.6 s, ff_hot 7.3 s on average, commit 2ce3632) | 7 to 16 s | 7 to 16 s |
| pair bench, one run at tt (commit 2ce3632) | 20.5 s | 20.5 s |
| eval bench, one run with wire resistance (parasitics "rc") at tt (not in CI) | 218 to 285 s | 218 to 285 s |
| Faults nor_pulldown_doubled and storage_stub (40 eval runs at tt each, commit 2ce3632) | | 5.4 min each |
| Whole `signoff run signoff/puf8x8.toml` (commit eacb029) | 3.9 min | 13.0 min |
| Whole `signoff run signoff/puf8x8.toml` (commit 2ce3632, 8 cores shared with other runs) | 11.3 min | 54.1 min |
| Whole `signoff run signoff/puf8x8.toml` (commit e2cccf5, 8 cores) | 11.8 min | 60.4 min |
| balance bench, one corner (tt 26.0 s, ss_cold 57.4 s, ff_hot 21.2 s, commit e2cccf5) | 21 to 57 s | 21 to 57 s |
| balance bench started from stored data, one corner on the array of commit 05fcb44 (not in CI) | 49 to 90 s | 49 to 90 s |
| cell bench, 40 samples on 4 cores (not in CI) | 34 s | 124 s |
| bias bench, 40 samples on 8 cores (not in CI) | 2.0 min | 14 min |
| pattern and sram benches at the six corners outside CI, one run each (not in CI) | 70 to 78 s and about 25 s a run | |
| `tclsh tests/all.tcl` on 2 cores, inside CI | 106 s | |
| tests/bias_sim.test (three bisections) on 2 cores | 69 s | |
| tests/bias_sim.test (three bisections and one array balance) on 8 cores | 88 s | |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit 8012ba7 beside a read-only copy of shared/, empty HOME | 8.9 min | 13.2 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit efdfe00 beside a read-only copy of shared/, empty HOME (sign-off rows 995 s, faults 431 s, tests 103 s) | 25.7 min | 46.6 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit a4e086c beside a read-only copy of shared/, empty HOME (sign-off rows 1019 s, faults 528 s, tests 80 s) | 27.3 min | 49.7 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit f017b9c beside a read-only copy of shared/, empty HOME (sign-off rows 1415 s, faults 579 s) | 36.7 min | 66.2 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit f84b45a beside a read-only copy of shared/, empty HOME (sign-off rows 1646 s, faults 701 s) | 41.9 min | 77.0 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit 933d3ce beside a read-only copy of shared/, empty HOME (faults 860 s, tests/model.test 43 s) | 47.0 min | 84.1 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit 73f7095 beside a read-only copy of shared/, empty HOME (sign-off rows 1577 s with the static bench, faults 614 s, tests 244 s) | 41.0 min | 73.5 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit 147a77b beside a read-only copy of shared/, empty HOME, no other run on the machine (sign-off rows 878 s, faults 387 s, tests/bias_sim.test 53 s) | 22.8 min | 40.9 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit bbde3d3 beside a read-only copy of shared/, empty HOME, no other run on the machine (sign-off rows 748 s, faults 340 s, tests 91 s) | 19.8 min | 35.4 min |
| `bash .ci/run` on 2 cores (taskset), fresh clone of commit 6193bd8 beside a read-only copy of shared/, empty HOME, no other run on the machine, after a restart of the machine (sign-off rows 1071 s, faults 489 s, tests 169 s) | 29.2 min | 52.0 min |

The CI run of commit efdfe00 ran every step, and it failed in tests/ones.test and tests/check/responses.py only, because the generated logs of their cases had not been committed (the log pattern of .gitignore hid them). The CI run of commit a4e086c, with those logs committed, exited 0 with 566 tests passed, all six faults caught and SIGNOFF OPEN. The CI runs of commits f017b9c and f84b45a, with the balance bench and the edge repair, exited 0 with 635 tests passed, all six faults caught and SIGNOFF OPEN. They made the same simulations, and f84b45a changed only the printing of the ones tables and the counting of the structural check, yet they took 66.2 and 77.0 CPU minutes. The cause of that spread was not found, as for the earlier runs. The CI runs of commits 933d3ce and 73f7095 exited 0 with 751 and 768 tests passed, all six faults caught and SIGNOFF OPEN, and 73f7095 added the static bench, yet it took 10.6 CPU minutes less, most of it in the faults (614 s against 860 s). The CI run of commit 147a77b exited 0 with 787 tests passed, all six faults caught and SIGNOFF OPEN, with noise_static met (variance ratio 0.9694, trnoise ratio 0.978). It ran the same benches as 73f7095 apart from the static bench's step and cap, yet took 40.9 CPU minutes against 73.5. It was the only run on the machine (load average 0.00 just after it), while every earlier CI run on this page shared the 8 cores with other sign-off runs or studies. The CI run of commit bbde3d3, which changed only this page, exited 0 with 787 tests passed, all six faults caught and SIGNOFF OPEN, again alone on the machine, in 35.4 CPU minutes (0.8 more of system time). The CI run of commit 6193bd8, whose benches differ from bbde3d3 only in how the static bench builds its testbench, was also alone on the machine, after the machine had been restarted. It exited 0 with 787 tests passed, all six faults caught and SIGNOFF OPEN, in 52.0 CPU minutes (1.1 more of system time), and every part grew alike: the sign-off rows by 1.43 times, the faults by 1.44 and the tests by 1.85. Sharing the machine therefore does not explain the whole spread, and the host's own speed varies between restarts; the cause was not found. The budget of CI against these times is in the section Budget, which keeps the higher figures of the shared runs.
