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

The bit cell is 2.60 um wide and 5.23 um tall. From the bottom it holds the WL line, the reset gate bridge with its contact to the R line, the access and reset strip (BL, WL gate, Q, R gate, VSS, and the mirror image), puf_pair with the substrate tie under its VSS bar, the cross-coupling, the PMOS strip, the R contacts of the PMOS gates with a Metal2 tee, and the VDD rail over the well tie. The gate lines of puf_pair run straight up through the PMOS strip, so one poly line is the gate of both the pull-down and the pull-up of each side. Q and QB reach the access strip on Metal2. Cells are meant to be mirrored on alternate columns, so every shape of a net that differs between neighbours keeps half a spacing from the side edges.

### Symmetry

Every shape of both leaves is the mirror image of another about the vertical axis between Q and QB, except the cross-coupling. A cross-coupled pair cannot be drawn wholly mirror-symmetric. A shape of Q that crosses the axis would meet its own mirror image, which belongs to QB, so Q would have to stay on its side, and then the gate of the Q-side pull-down (net QB) would have to touch its drain (net Q) along the axis, where the other device's drain already lies. The cross-coupling is therefore drawn as a half turn about a point on the axis. The gate contact of Q lands on the right gate 1.46 um above the pair's base and the gate contact of QB lands on the left gate at 1.94 um, each with its Metal1 wire across the axis. Both nets then have the same shapes, shifted by 0.48 um.

`kp::asymmetric_layers` checks this on the recorded shapes. It compares the area of every layer's union with the area of the union of the layer and its mirror image, and it holds the crossover shapes to their half turn. tests/layout.test runs it on both leaves and on copies with a Metal1 stub added on one side, on the other, on both, and with one crossover shape unmatched.

The half turn puts the Q wire nearer the pair and the QB wire nearer the PMOS strip, so the two nodes see different neighbours. The PMOS strip is raised 0.2 um above its rule minimum, which was found by extracting the cell at five heights of the strip (wiring difference Q minus QB of -29.1, -9.3, -5.9, -3.1 and 0.0 aF at 0, 0.10, 0.13, 0.16 and 0.20 um). `tclsh bench/balance.tcl` on the extracted cell gives the figures below.

| Figure | Value | Run |
|---|---|---|
| Q wiring | 1521.06 aF | `signoff extract signoff/puf8x8.toml puf_bitcell`, then `tclsh bench/balance.tcl` |
| QB wiring | 1521.09 aF | the same |
| Q minus QB | -0.03 aF | the same |
| Q to R minus QB to R | -5.9 aF | the same netlist, read from its Cw lines |

The coupling to R is the one imbalance left, and it matters because R falls by VDD at the start of every evaluation. It is 0.4 percent of the node's wiring.

### Ties

The bit cell carries its own ties. The substrate tie lies under the VSS bar of puf_pair, because puf_pair is checked alone by the kit's deck too, and the well tie lies under the VDD rail. The question of review finding O1 was settled by two runs of `signoff run signoff/puf8x8.toml --only drc,lvs` (6 s each):

| Variant | drc | lvs | Bit cell area |
|---|---|---|---|
| With ties (the drawn leaves) | pass | pass | 13.598 um2 |
| Without ties (tests/cases/tie_study/tapless.patch applied to a clone) | LU.a at the PMOS strip, LU.b at both NMOS strips and at puf_pair | untied substrate and well bodies | 13.598 um2 |

A tapless bit cell therefore needs the row-cell route with puf_tap. That variant was not drawn. From this layout it could drop about 0.4 um of height (the well tie band and part of the substrate tie), about 1.0 um2 of the bit cell, but it needs a tap column of about 1.1 um by 4.8 um in every row, and eight columns then save about 3 percent of the array. That estimate is too small to outweigh a leaf that is clean alone, so the ties stay in the cell. puf_tap is still on the pending list for the periphery.

### Area

The bit cell's bounding box is 13.598 um2, against the 10 um2 of the stretch row cell_area, which is missed. The pair is 5.088 um2 with its substrate tie. The array's area per bit is reported once the tiler exists.

## Sign-off

`signoff run signoff/puf8x8.toml` ends in SIGNOFF OPEN. drc, lvs and pex pass for puf_pair and puf_bitcell, and every spec row is open under signoff/pending because its bench (eval, pair, noise, trim, pattern) is a later step. The run takes 6 s wall time and 12 s of CPU on this machine.
