# irvane rf8x8

## 1. Design

The rf8x8 is an 8-word by 8-bit register file for SKY130 with one write port and one read port, built to keep working with the supply near 0.40 V. Every bit is a latch of two cross-coupled Schmitt-trigger inverters (rf_stcell) with a decoupled three-state read port (rf_rport) beside it, so a read never loads the storage nodes. The leaf cells are custom blocks that are pitch-matched and tiled by abutment into one slice. Only two devices are used, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8_lvt, both at L = 0.15 um.

This revision holds the storage cell and the read port with every view that sign-off reads: layout, schematic, LEF and a behavioural Verilog model. The word-line driver, write driver, output latch, address latches, clock gates and the tiled slice follow, and are listed in signoff/pending until they exist.

## 2. Leaf cells

Both cells are 4.30 um high, with VDD and VSS rails on met1 at the top and bottom edges, their own well and substrate taps, and the n-well band at the same height so that wells and rails continue across a shared edge. Rows are mirrored vertically in the slice. Bit lines run vertically on met2 and the word lines horizontally on met3, each cell drawing the tracks of its own word lines.

The cells and their figures are listed below. The areas come from `signoff run signoff/rf8x8.toml` of 2026-12-20 (lvs figures), the kit cells from the sky130_fd_sc_hd LEF.

| Cell | Devices | Size (um) | Area (um2) | Nearest kit cell |
|---|---|---|---|---|
| rf_stcell | 6 pfet 0.42 um, 6 lvt nfet 0.42 um, 2 lvt nfet 2.0 um | 4.92 x 4.30 | 21.156 | sky130_fd_sc_hd__dlxtp_1, 15.014 um2 |
| rf_rport | 2 pfet 2.0 um, 2 lvt nfet 2.0 um | 3.81 x 4.30 | 16.383 | sky130_fd_sc_hd__einvp_1, 6.256 um2 |

The pins of each cell are given in the table below.

| Cell | Pin | Layer | Direction | Place |
|---|---|---|---|---|
| rf_stcell | WBL, WBLB | met2 | input | vertical bit lines, full height |
| rf_stcell | WWL | met3 | input | horizontal track, full width |
| rf_stcell | Q, QB | met1 | output | right edge, shared with rf_rport |
| rf_rport | QB | met1 | input | left edge, shared with rf_stcell |
| rf_rport | RWL, RWLB | met3 | input | horizontal tracks, full width |
| rf_rport | RBL | met2 | output | vertical bit line, full height |
| both | VDD, VSS | met1 | supply | top and bottom rails |

WBL and WBLB are a complementary pair, and so are RWL and RWLB. The sign-off configuration declares both pairs with `legal`, and the Verilog models return an unknown value for the other combinations. The storage cell powers up with Q low.

## 3. Building and testing

The project is built and tested with two commands.

| Command | Result |
|---|---|
| `make` | a Python environment in build/venv, every layout in build/gds, every LEF in build/lef, an abutment array in build/abut, and a run-time copy of the kit's KLayout deck with its front-end rules on |
| `make test` | the project's pytest tests, the kit's full KLayout deck on every cell and on the abutment array (any marker fails), and `signoff run signoff/rf8x8.toml` |

`bash .ci/run` runs both on a fresh clone and prints the open rows of signoff/pending.

The project needs the tools below on PATH, with the SKY130A kit under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| python3 (3.11) with venv | PDKMaster generators, post-processing, LEF writer, tests |
| klayout | the kit's full DRC deck |
| signoff | the project's sign-off: DRC, LVS, extraction, LEF, logic, specification rows, faults |
| magic, netgen, ngspice | called by signoff |
| make | the build |

The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row.

## 4. Layout flow

Each cell is generated in Python with PDKMaster 0.12.1 and the technology of c4m-pdk-sky130 0.2.7 (irvane/layout/stcell.py and rport.py). The generator builds the cell's circuit and places its devices, contacts and wires through the PDKMaster layouter. The schematics in cells/ are written by hand and are never derived from the layout.

The GDS that this stack writes for sky130A needs one post-processing step (irvane/layout/postprocess.py), because it writes taps on diff (65/20) instead of tap (65/44), draws no npc (95/20) and writes no cell boundary (235/4). The step moves diffusion that touches no poly to tap, adds npc with 0.1 um enclosure over every poly contact, raises the lvtn enclosure of every lvt gate to 0.18 um (rule lvtn.4b, where the stack draws 0.125 um along the width), and writes the boundary. The stack has no LEF writer, so irvane/layout/lef.py writes the abstract from the finished GDS.

c4m-flexcell 0.4.7 is installed with the stack but not used. It builds only fixed-height row cells (5.6 um), and its generators reject a 0.42 um lvt nfet.

The kit's KLayout deck, sky130A.lydrc, is shipped with its front-end switch off, and the sign-off deck leaves out rules such as lvtn.4b and n/psdm.8 that this layout style can break. `make` therefore writes a copy with the switch on into build/drc, and `make test` runs it on every cell. It also runs on an abutment array of three bits by three rows (irvane/layout/abut.py), with every other row mirrored so that neighbouring rows share a rail, because sign-off judges abutment only for row cells.

## 5. CI time

The budget for CI is 60 minutes on 2 cores. The step times below were measured by `bash .ci/run` on a fresh clone of commit 4864d27 under `taskset -c 0,1` with an empty HOME, on 2026-12-20. Each step prints its own time in the CI log.

| Step | Time |
|---|---|
| `make` (Python environment, layouts, LEF, abutment array, deck copy) | 44 s |
| pytest (184 tests) | 52 s |
| full KLayout deck on rf_stcell, rf_rport and the abutment array | 20 s |
| `signoff run signoff/rf8x8.toml` | 6 s |
| whole run | 122 s |

## 6. Status

The open rows, with their reasons, are in signoff/pending. The findings of the design review and their coverage are in doc/design_review.rst.
