# kaspuftiles

kaspuftiles is a library of hand-drawn Magic leaf cells for an SRAM PUF array on IHP SG13G2 (1.2 V, sg13_lv devices). Its bit cell is a pair of cross-coupled NOR gates with two access devices. It is written and read like an ordinary SRAM cell, and after a reset each cell settles to a value set by its own mismatch, so the array also gives the chip a power-up fingerprint without a stored key. Every leaf is drawn from a Tcl procedure, a tiler abuts the leaves into arrays, and ngspice benches with tclsh statistics characterise the arrays.

## Cells

| Cell | Contents | Ports | State |
|---|---|---|---|
| puf_pair | The two cross-coupled pull-down NMOS of the latch with a dummy gate at each end of the diffusion, and a substrate tie | Q, QB, VSS | Drawn, clean in DRC and LVS |
| puf_bitcell | The NOR-latch bit cell around puf_pair, with its own well and substrate ties | Q, QB, R, WL, BL, BLB, VDD, VSS | Drawn, clean in DRC and LVS |
| puf_column | Bitline precharge and equaliser, write driver and the buffer from RST to the column's R line | BL, BLB, R, PRE_N, WE, D, RST, VDD, VSS | Drawn, clean in DRC and LVS |
| puf_rowdriver | Buffer from a row select to its wordline | SEL, WL, VDD, VSS | Drawn, clean in DRC and LVS |
| puf_tap | Well and substrate tap with the supply rails and a VDD strap | VDD, VSS | Drawn, clean in DRC; LVS open as a tool row (no device) |
| puf_guard | Closed substrate-tie ring of corner, horizontal and vertical pieces | VSS | Drawn, clean in DRC; LVS open as a tool row (no device) |
| puf_array8x8 | 8x8 array tiled by layout/tiler.tcl from layout/puf_array8x8.plan, 27.60 by 56.40 um, with Metal2 loads on QB of the edge columns and the bottom row that balance every cell like an inner one | RST, SEL[0:7], PRE_N, WE, D[0:7], BL[0:7], BLB[0:7], VDD, VSS | Tiled, clean in DRC and LVS. Its pattern, reset_to_resolved, ones_fraction, inter_hd and array_bias rows are met, and its noise and trim rows are open |

signoff/pending lists every part that is not built or not signed off yet, and doc/design.md describes the cells, the array and the figures measured on them.

## Building and testing

On a fresh machine you build and test the library from the repository root with two commands:

    make
    make test

`make` runs Magic in batch on the layout sources. It draws every leaf, tiles puf_array8x8, and writes the GDS of every cell to build/gds/, the tiler's records to build/layout/ and the array's netlist to build/spice/. Every leaf has its own Magic run, and the block has one, so a change remakes only the cells whose sources it touches (a leaf source remakes that leaf and the block, the tiler or the plan remakes the block alone). `make test` runs the tests, then `make check-layout` (the project's guard ring, dummy and supply check), then `signoff run signoff/puf8x8.toml`, then the two readers of the power-up responses that the sign-off wrote (`tclsh bench/ones.tcl` for the ones fraction by column and row and the Hamming distance against 2 p (1 - p), and `python3 tests/check/responses.py` for a numpy count of every printed response), and it fails when any of them fails. `make schematic` copies the tiler's netlist over the committed schematic/puf_array8x8.spice, which a test holds equal to a fresh build. `make clean` removes build/. Nothing under build/ is committed.

The Makefile finds the kit under `PDK_ROOT` (default /opt/pdk) and always sets `PDK` to ihp-sg13g2, because the library is drawn for that kit alone. The kit's ngspice start-up file reads `PDK` too, so set `PDK=ihp-sg13g2` before you run a deck by hand.

A block is signed off only when the last line of `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints on every run. An open run does not fail CI, but it signs nothing off.

## Tools

| Tool | Used for |
|---|---|
| Magic | Drawing the leaves and writing their GDS |
| Netgen | LVS, run by signoff |
| KLayout | The kit's DRC deck, run by signoff |
| ngspice | Benches |
| tclsh 8.6 with tcllib | Build scripts, statistics and tests |
| python3 with numpy and scipy | Cross-checks of the statistics |
| GNU make | The build |
| signoff | The machine's sign-off command |

Magic, Netgen, KLayout, ngspice and signoff come with the machine. .ci/run installs the rest. It takes make, patch, git, Tcl and tcllib from Debian, and numpy and scipy from PyPI for the python3 that PATH gives, because Debian's python3-scipy serves only the system interpreter.

## Tests

`tclsh tests/all.tcl` runs every tests/*.test file in its own tclsh, and every tests/check/*.py with python3. A test file whose first line is `# run: magic` runs in Magic batch instead. The runner reads the tcltest summary of each file, prints a line a file, and ends with `N passed, M failed`.

A file fails as a whole when it crashes, exits with a non-zero status, prints no tcltest summary or runs for more than 900 s. A test file must therefore end with `cleanupTests` and must not exit with a status of its own. A skipped test counts as a failure, and a check passes only on exit status 0.

A test that is known to fail is kept and listed in tests/misses.txt, one a line, as its name, a tab and the reason. A check is listed by its path below tests/ (check/NAME.py). Listed misses are printed and do not fail the run. A listed test that passes is reported, so that its row can be removed.
