# irvane rf8x8

## 1. Design

The rf8x8 is an 8-word by 8-bit register file for SKY130 with one write port and one read port, built to keep working with the supply near 0.40 V. Every bit is a latch of two cross-coupled Schmitt-trigger inverters (rf_stcell) with a decoupled three-state read port (rf_rport) beside it, so a read never loads the storage nodes. The leaf cells are custom blocks that are pitch-matched and tiled by abutment into one slice. Only two devices are used, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8_lvt, both at L = 0.15 um.

This revision holds the storage cell, the read port and a plain 6T comparison latch (rf_6tcell) with every view that sign-off reads: layout, schematic, LEF, Liberty at the tt and ss corners, and a Verilog model whose specify delays come from Liberty. Four benches measure the noise margins, the hysteresis, the read bit-line level and the write of the storage latches on extracted netlists. The word-line driver, write driver, output latch, address latches, clock gates and the tiled slice follow, and are listed in signoff/pending until they exist.

## 2. Leaf cells

Every cell is 4.30 um high, with VDD and VSS rails on met1 at the top and bottom edges, their own well and substrate taps, and the n-well band at the same height so that wells and rails continue across a shared edge. Rows are mirrored vertically in the slice. Bit lines run vertically on met2 and the word lines horizontally on met3, each cell drawing the tracks of its own word lines.

The cells and their figures are listed below. The areas come from `signoff run signoff/rf8x8.toml` of 2026-12-20 (lvs figures), the kit cells from the sky130_fd_sc_hd LEF. rf_6tcell has the ports, pins, rails and outline of rf_stcell, so it can take the place of rf_stcell in the array for comparison.

| Cell | Devices | Size (um) | Area (um2) | Nearest kit cell |
|---|---|---|---|---|
| rf_stcell | 6 pfet 0.42 um, 6 lvt nfet 0.42 um, 2 lvt nfet 2.0 um | 4.92 x 4.30 | 21.156 | sky130_fd_sc_hd__dlxtp_1, 15.014 um2 |
| rf_rport | 2 pfet 2.0 um, 2 lvt nfet 2.0 um | 3.81 x 4.30 | 16.383 | sky130_fd_sc_hd__einvp_1, 6.256 um2 |
| rf_6tcell | 2 pfet 0.42 um, 2 lvt nfet 0.42 um, 2 lvt nfet 2.0 um | 4.92 x 4.30 | 21.156 | sky130_fd_sc_hd__dlxtp_1, 15.014 um2 |

The pins of each cell are given in the table below.

| Cell | Pin | Layer | Direction | Place |
|---|---|---|---|---|
| rf_stcell, rf_6tcell | WBL, WBLB | met2 | input | vertical bit lines, full height |
| rf_stcell, rf_6tcell | WWL | met3 | input | horizontal track, full width |
| rf_stcell, rf_6tcell | Q, QB | met1 | output | right edge, shared with rf_rport |
| rf_rport | QB | met1 | input | left edge, shared with rf_stcell |
| rf_rport | RWL, RWLB | met3 | input | horizontal tracks, full width |
| rf_rport | RBL | met2 | output | vertical bit line, full height |
| all | VDD, VSS | met1 | supply | top and bottom rails |

WBL and WBLB are a complementary pair, and so are RWL and RWLB. The sign-off configuration declares both pairs with `legal`, and the Verilog models return an unknown value for the other combinations. Both latches power up with Q low.

## 3. Building and testing

The project is built and tested with two commands.

| Command | Result |
|---|---|
| `make` | a Python environment in build/venv, every layout in build/gds, every LEF in build/lef, the extracted netlists in build/extracted, Liberty in build/lib, Verilog models in build/verilog, an abutment array in build/abut, and a run-time copy of the kit's KLayout deck with its front-end rules on |
| `make test` | the project's pytest tests, the kit's full KLayout deck on every cell and on the abutment arrays (any marker fails), and `signoff run signoff/rf8x8.toml` |

`make corners` runs the benches at the corners outside CI and writes doc/corners.rst (section 6.4). `bash .ci/run` runs `make` and `make test` on a fresh clone and prints the open rows of signoff/pending. The committed views in lef/, lib/ and cells/*.v must equal the rebuilt ones, which sign-off checks (Liberty figures within 1 %). After a change that moves them, `make update-views` copies the rebuilt LEF and Liberty over the committed files and regenerates the Verilog models from the new Liberty.

The project needs the tools below on PATH, with the SKY130A kit under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| python3 (3.11) with venv | PDKMaster generators, post-processing, LEF writer, tests |
| klayout | the kit's full DRC deck |
| signoff | the project's sign-off: DRC, LVS, extraction, LEF, logic, specification rows, faults |
| ngspice 45 with libngspice | characterisation (irvane/char), and called by signoff |
| iverilog | generated Verilog models in the tests |
| magic, netgen | called by signoff |
| make | the build |

The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row.

## 4. Layout flow

Each cell is generated in Python with PDKMaster 0.12.1 and the technology of c4m-pdk-sky130 0.2.7 (irvane/layout/stcell.py, sixtcell.py and rport.py). The generator builds the cell's circuit and places its devices, contacts and wires through the PDKMaster layouter. The schematics in cells/ are written by hand and are never derived from the layout.

The GDS that this stack writes for sky130A needs one post-processing step (irvane/layout/postprocess.py), because it writes taps on diff (65/20) instead of tap (65/44), draws no npc (95/20) and writes no cell boundary (235/4). The step moves diffusion that touches no poly to tap, adds npc with 0.1 um enclosure over every poly contact, raises the lvtn enclosure of every lvt gate to 0.18 um (rule lvtn.4b, where the stack draws 0.125 um along the width), and writes the boundary. The stack has no LEF writer, so irvane/layout/lef.py writes the abstract from the finished GDS.

c4m-flexcell 0.4.7 is installed with the stack but not used. It builds only fixed-height row cells (5.6 um), and its generators reject a 0.42 um lvt nfet.

The kit's KLayout deck, sky130A.lydrc, is shipped with its front-end switch off, and the sign-off deck leaves out rules such as lvtn.4b and n/psdm.8 that this layout style can break. `make` therefore writes a copy with the switch on into build/drc, and `make test` runs it on every cell. It also runs on two abutment arrays of three bits by three rows (irvane/layout/abut.py), one with rf_stcell and one with rf_6tcell beside rf_rport, with every other row mirrored so that neighbouring rows share a rail, because sign-off judges abutment only for row cells.

## 5. Characterisation

### 5.1 Method

The Liberty files lib/rf8x8_tt.lib and lib/rf8x8_ss.lib are written by irvane/char from the netlists that `signoff extract` writes (build/extracted), with the models of libs.tech/combined and the simulator options of sign-off's own runs. Each cell and corner runs in one ngspice process through libngspice, because loading the models takes about 10 s, and two such processes run at a time, each with one thread and its own folder in build/char. Inputs are straight ramps centred on their 50 % time. Delays are taken at 50 % of the supply and slews from 20 % to 80 %.

The index grids are sized for 0.40 V and scale with the corner, as given below.

| Corner | Process | VDD | Temperature | Input slews (ns) | Loads of rf_stcell (fF) | Loads of rf_rport (fF) |
|---|---|---|---|---|---|---|
| tt | tt | 0.40 V | 25 °C | 20, 70, 250, 900, 3000 | 1, 2, 5, 12, 30 | 1, 4, 12, 40, 120 |
| ss | ss | 0.40 V | 25 °C | 80, 280, 1000, 3600, 12000 | 1, 2, 5, 12, 30 | 1, 4, 12, 40, 120 |

The constraint tables use the first, middle and last slew of the grid for both WWL and WBL.

### 5.2 Definitions

The figures of the Liberty files are defined as follows.

| Figure | Definition |
|---|---|
| Delay and transition | From the input at 50 % to the output at 50 %, and the output from its last pass through 20 % before it reaches 80 % (falling edges alike), because a node of the latches can level off at the first threshold and dip back. While one output of rf_stcell is measured at a table load, the other carries the smallest load of the grid. Delay and transition tables must not fall with load, or the run stops. |
| Setup of WBL | Least time from WBL at 50 % to WWL falling through 50 % at which Q and QB end within 10 % of the supply from their new rails. Bisected to 1/500 of the time unit (2 ns at tt, 8 ns at ss) and written 5 % of its magnitude plus that resolution later. |
| Hold of WBL | Least time from WWL falling through 50 % to WBL leaving the written value at which Q and QB keep within 10 % of the supply of a run where WBL stays, and end at the written value. The WWL edge alone moves Q by about 40 mV, hence the comparison with that run. Written with the margin of setup. |
| Three-state enable | From RWL at 50 % to RBL at 50 %, with RBL held at the other rail until the RWL ramp starts. |
| Three-state disable | From RWL falling through 50 % until the conduction current of the driving stack into RBL, held at VDD/2, has fallen to 10 % of its value. A run with RBL held at the driven rail, where the stack carries no current, is subtracted, because the RWL and RWLB edges couple into RBL about as strongly as the stack drives it. The transition is the time from 90 % to 10 % of that current. The delays are negative, because the stack is off before RWL has fallen halfway. Sign-off does not simulate these arcs. |
| Pin capacitance | Charge that the input source delivers over a ramp of the smallest slew and the settling after it, less its steady current, divided by VDD. The larger value over the legal states of the other inputs is written, for rise and fall apart. WBL and WBLB are measured with WWL low, and RBL with the port disabled. |
| Leakage | Power of the supply and of every input source, at gmin 1e-15. rf_stcell with WWL low gives the mean over both stored values, and the cell figure is the mean over the listed states. |
| Internal energy | Energy from VDD over the output edge, less the mean of the steady power before and after it over the same window, and less C·VDD² of the load for a rising output. The energy of rf_stcell is written on Q only, so that a write is counted once. |

### 5.3 Figures

The table below gives the middle entry of each table (input slew 250 ns at tt and 1000 ns at ss, 5 fF on Q and QB, 12 fF on RBL), from lib/rf8x8_tt.lib and lib/rf8x8_ss.lib, which the CI run of section 7 rebuilt within sign-off's 1 %.

| Cell | Figure | tt | ss |
|---|---|---|---|
| rf_stcell | WWL rising to Q, rise / fall | 874 / 264 ns | 3,267 / 1,031 ns |
| rf_stcell | WBL to Q while WWL is high, rise / fall | 846 / 263 ns | 3,129 / 1,029 ns |
| rf_stcell | Setup of WBL, rise / fall | 475 / 473 ns | 1,859 / 1,854 ns |
| rf_stcell | Hold of WBL, rise / fall | -53 / -55 ns | -140 / -154 ns |
| rf_stcell | Write-to-read time | 1,906 ns | 7,009 ns |
| rf_stcell | Pin capacitance WBL / WBLB / WWL | 2.59 / 2.69 / 4.36 fF | 2.71 / 2.81 / 4.28 fF |
| rf_stcell | Leakage, mean of states | 2.46 pW | 0.29 pW |
| rf_6tcell | WWL rising to Q, rise / fall | 553 / 251 ns | 2,099 / 985 ns |
| rf_6tcell | Setup of WBL, rise / fall | 446 / 445 ns | 1,759 / 1,754 ns |
| rf_6tcell | Hold of WBL, rise / fall | -64 / -65 ns | -164 / -173 ns |
| rf_6tcell | Write-to-read time | 791 ns | 2,549 ns |
| rf_6tcell | Pin capacitance WBL / WBLB / WWL | 2.58 / 2.67 / 4.34 fF | 2.70 / 2.79 / 4.25 fF |
| rf_6tcell | Leakage, mean of states | 1.38 pW | 0.16 pW |
| rf_rport | QB to RBL, rise / fall | 937 / 554 ns | 2,722 / 2,048 ns |
| rf_rport | RWL enable to RBL, rise / fall | 713 / 483 ns | 2,136 / 1,802 ns |
| rf_rport | RWL disable, 0 to Z / 1 to Z | -82 / -25 ns | -342 / -186 ns |
| rf_rport | Pin capacitance QB / RWL / RWLB / RBL (disabled) | 4.52 / 3.24 / 2.48 / 3.72 fF | 4.35 / 3.07 / 2.48 / 3.90 fF |
| rf_rport | Leakage, mean of states | 0.73 pW | 0.11 pW |

A write is closed by the falling WWL, but the storage nodes settle for longer than the setup time, because the ST latch regenerates slowly near 0.4 V. That settling is kept out of setup, so that the cell still fails 30 % short of its setup time, and is given as the write-to-read time: with WBL arriving at the setup time of the middle constraint entry, the time from WWL falling through 50 % until both Q and QB are within 10 % of the supply from their rails, the worse of the two written values. A read of a cell must not start earlier than that after its write.

### 5.4 Verilog models

The behavioural models are written by hand in irvane/char/models. irvane/char/verilog.py adds to each a specify block taken from the committed Liberty files and writes cells/NAME.v. Each delay, setup and hold is the middle entry of its table, as a min:typ:max triplet with min and typ from tt and max from ss. Setup and hold take the larger of the rise and fall constraint.

## 6. CI time

The budget for CI is 60 minutes on 2 cores. The step times below were measured by `bash .ci/run` on a fresh clone of commit 8f49398 under `taskset -c 0,1` with an empty HOME, on 2026-12-20. Each step prints its own time in the CI log.

| Step | Time |
|---|---|
| `make` (Python environment, layouts, LEF, extraction, characterisation, Verilog, abutment array, deck copy) | 146 s |
| of which characterisation, 4 cells and corners with 2 workers | 110 s |
| pytest (420 tests) | 51 s |
| full KLayout deck on rf_stcell, rf_rport and the abutment array | 18 s |
| `signoff run signoff/rf8x8.toml` | 11 s |
| whole run | 226 s |

The characterisation of one cell and corner took 101 to 102 s for rf_stcell, which makes 774 runs (most of them the setup and hold searches), and 7 to 8 s for rf_rport, which makes 105.

## 7. Status

The open rows, with their reasons, are in signoff/pending. The findings of the design review and their coverage are in doc/design_review.rst.
