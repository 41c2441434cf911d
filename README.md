# irvane rf8x8

## 1. Design

The rf8x8 is an 8-word by 8-bit register file for SKY130 with one write port and one read port, built to keep working with the supply near 0.40 V. Every bit is a latch of two cross-coupled Schmitt-trigger inverters (rf_stcell) with a decoupled three-state read port (rf_rport) beside it, so a read never loads the storage nodes. The leaf cells are custom blocks that are pitch-matched and tiled by abutment into one slice. Only two devices are used, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8_lvt, both at L = 0.15 um.

This revision holds the storage cell, the read port, a plain 6T comparison latch (rf_6tcell), the row side of the periphery (the word-line driver rf_wldrv, the address latch and buffer rf_abuf and the clock gate rf_cgate) and the column side (the write driver rf_wdrv and the output latch rf_olatch). Every cell has the views that sign-off reads: layout, schematic, LEF, Liberty at the tt and ss corners, and a Verilog model whose specify delays come from Liberty. Six benches measure the noise margins, the hysteresis, the read bit-line level, the write of the storage latches, the read path from RCLK to RD and the hold of the read bit line through an idle, on extracted netlists. The read bit line of each column is split into two halves of four rows, merged in the output latch (section 2.2). The tiled slice follows, and is listed in signoff/pending until it exists.

## 2. Leaf cells

Every cell is one or more rows of 4.30 um, with VDD and VSS rails on met1 at the row edges, its own well and substrate taps, and the n-well band at the same height so that wells and rails continue across a shared edge. Rows are mirrored vertically in the slice. Bit lines run vertically on met2 and the word lines horizontally on met3, each cell drawing the tracks of its own word lines.

The cells and their figures are listed below. The areas come from `signoff run signoff/rf8x8.toml` of 2026-12-20 (lvs figures), the kit cells from the sky130_fd_sc_hd LEF. Each finger of a wide device is counted as a device. rf_6tcell has the ports, pins, rails and outline of rf_stcell, so it can take the place of rf_stcell in the array for comparison.

| Cell | Devices | Size (um) | Area (um2) | Nearest kit cell |
|---|---|---|---|---|
| rf_stcell | 6 pfet 0.42 um, 6 lvt nfet 0.42 um, 2 lvt nfet 2.0 um | 4.92 x 4.30 | 21.156 | sky130_fd_sc_hd__dlxtp_1, 15.014 um2 |
| rf_rport | 2 pfet 2.0 um, 2 lvt nfet 2.0 um | 3.81 x 4.30 | 16.383 | sky130_fd_sc_hd__einvp_1, 6.256 um2 |
| rf_6tcell | 2 pfet 0.42 um, 2 lvt nfet 0.42 um, 2 lvt nfet 2.0 um | 4.92 x 4.30 | 21.156 | sky130_fd_sc_hd__dlxtp_1, 15.014 um2 |
| rf_wldrv | 37 pfet 0.65 um, 8 lvt nfet 1.0 um, 20 lvt nfet 1.5 um | 25.74 x 4.30 | 110.682 | sky130_fd_sc_hd__and4_4, 11.261 um2, for each word line |
| rf_abuf | 13 pfet 0.65 um, 3 lvt nfet 0.42 um, 5 lvt nfet 1.0 um | 25.74 x 4.30 | 110.682 | sky130_fd_sc_hd__dlxbn_1, 18.768 um2 |
| rf_cgate | 33 pfet 0.65 um, 6 lvt nfet 0.42 um, 16 lvt nfet 1.5 um | 25.74 x 4.30 | 110.682 | sky130_fd_sc_hd__dlclkp_1, 17.517 um2 |
| rf_wdrv | 2 pfet 2.0 um, 4 lvt nfet 2.0 um | 8.73 x 4.30 | 37.539 | sky130_fd_sc_hd__inv_4 and buf_4, 13.763 um2 |
| rf_olatch | 11 pfet 0.65 um, 10 pfet 0.97 or 0.98 um, 4 pfet 1.0 um, 9 lvt nfet 0.42 um, 8 lvt nfet 0.63 um, 2 lvt nfet 0.84 um, 8 lvt nfet 1.0 um, 2 lvt nfet 1.26 um | 8.73 x 12.90 | 112.617 | sky130_fd_sc_hd__dlxtp_1, mux2_1 and two einvn_1, 38.786 um2 |

The pins of each cell are given in the table below.

| Cell | Pin | Layer | Direction | Place |
|---|---|---|---|---|
| rf_stcell, rf_6tcell | WBL, WBLB | met2 | input | vertical bit lines, full height |
| rf_stcell, rf_6tcell | WWL | met3 | input | horizontal track, full width |
| rf_stcell, rf_6tcell | Q, QB | met1 | output | right edge, shared with rf_rport |
| rf_rport | QB | met1 | input | left edge, shared with rf_stcell |
| rf_rport | RWL, RWLB | met3 | input | horizontal tracks, full width |
| rf_rport | RBL | met2 | output | vertical bit line, full height |
| rf_wldrv | W0, W1, W2, WCK, R0, R1, R2, RCK | met1 | input | stripes across the decode-bus channel |
| rf_wldrv | WWL, RWL, RWLB | met3 | output | horizontal tracks, to the right edge |
| rf_abuf | A, CLK | met1 | input | stripes across the decode-bus channel |
| rf_abuf | AT, AF | met1 | output | stripes across the decode-bus channel |
| rf_cgate | EN, CLK | met1 | input | stripes across the decode-bus channel |
| rf_cgate | CK | met1 | output | stripe across the decode-bus channel |
| rf_wdrv | WD | met2 | input | vertical line, full height |
| rf_wdrv | WBL, WBLB | met2 | output | the bit lines of rf_stcell, full height |
| rf_olatch | RBL0, RBL1 | met2 | input | vertical lines from the top edge |
| rf_olatch | HALF, RCK | met3 | input | horizontal tracks, full width |
| rf_olatch | RD | met2 | output | vertical line to the bottom edge |
| rf_olatch | RBH0, RBH1 | met2 | output | in line with RBL0 and RBL1, for the tiler to join |
| all | VDD, VSS | met1 | supply | top and bottom rails |

WBL and WBLB are a complementary pair, and so are RWL and RWLB. The sign-off configuration declares both pairs with `legal`, and the Verilog models return an unknown value for the other combinations. The power-up content of the storage cells is not defined, because it depends on WD and on device mismatch, so a word must be written before it is read. The Verilog models and the sign-off configuration start with Q low by convention.

### 2.1 Driver and control columns

rf_wldrv, rf_abuf and rf_cgate share one width, so that the word-line drivers form a column at the left of the rows and six rf_abuf and two rf_cgate stack under it with mirrored rails. The left 6.80 um of that column is the decode-bus channel. The tiler draws the bus there as sixteen vertical met2 lines at a 0.40 um pitch (floorplan.py), and joins each pin with one via1 where its line crosses the pin's met1 stripe. Inside the channel a cell has no met2 or via1 of its own and no met1 but its rails and one stripe per bus pin across the whole channel, so the literal of each address bit in each row (true or complement line) is chosen only by where the tiler places that via. The word lines leave rf_wldrv on the met3 tracks of rf_stcell and rf_rport. rf_stcell carries WWL and rf_rport carries RWL and RWLB, so the tiler joins each track across the cell that does not draw it.

The literals of each side settle while the clock is low, so rf_wldrv combines them first (a NAND3 and an inverter) and each clock edge passes only a NAND2 and at most one inverter. RWLB is driven by its own NAND2, and RWL and WWL each by a NAND2 and an inverter. rf_abuf is a static latch, transparent while CLK is low, with an inverter onto each of its two bus lines. rf_cgate latches EN while CLK is low and drives CK = CLK & EN through a NAND2 and an inverter. Wide pfets are drawn as 0.65 um fingers, where pfet_01v8 carries the most current per um at 0.40 V (12 nA/um at tt against 4.7 nA/um at 4 um). Each line inverter holds its idle line with at least two nfet fingers, because the off pfet fingers leak enough at fs when hot to lift a line held by one (finding P3 of doc/design_review.rst).

### 2.2 Column cells and the split read bit line

rf_wdrv and rf_olatch have the width of one bit pair (rf_stcell and rf_rport, 8.73 um) and stack under each bit column. rf_wdrv is mirrored under row 0 to share its VSS rail, and rf_olatch stands under rf_wdrv with VDD on its top edge. Its three rows fit beside the control column, which is eight rows high, so the column cells cost the block no height.

rf_wdrv drives WBL = WD and WBLB = !WD at all times through two inverters with two 2.0 um nfet fingers and one 2.0 um pfet each, on the met2 lines of rf_stcell. WD passes through rf_olatch on met2, so both WD and RD reach the bottom edge of the block.

The read bit line is cut between rows 3 and 4, because RCLK to RBL over eight rows took 2,782 ns at tt against the 2,500 ns of finding DR12. RBL0 carries rows 0 to 3 on the rf_rport line, and RBL1 carries rows 4 to 7 and runs down over rows 0 to 3 on a second met2 track at 5.65 um in the bit pair (floorplan.RBL1_X), which the tiler draws. Both lines pass through rf_wdrv to rf_olatch. HALF selects the half, high for rows 4 to 7. In the block it is the latched RA[2], taken from a seventh rf_abuf whose clock is the gated read clock, so that HALF stands still while RCK is high and changes only after the output latches have closed (finding S4 of doc/design_review.rst). The tiler of step 5 places that rf_abuf, and until then the row irvane:review:S4_half_latch stands in signoff/pending.

In rf_olatch each half drives only the gates of its own clocked input inverter, which is enabled while RCK is high and HALF selects that half, through a NAND2 and an inverter. The two drive the storage node, which an output inverter drives onto RD and a clocked feedback inverter holds while RCK is low. An inverter from RD drives two holders, clocked inverters that drive the held value onto RBH0 and RBH1 while RCK is low. The tiler joins each RBH to its half, so both halves stay at the last value read through an idle (finding DR9), and a read of the same value opens the latch onto its own level. The holders let go as RCK rises, about when the word line of the read row turns its port on, so port and holder overlap only briefly (section 5.3). A first layout with transmission gates from the halves into the storage node put 17.3 fF of the latch on each half, and in a sign-off run of it RD followed RBL by 2.9 us at tt (2,503 ns from RCLK to RBL, 5,378 ns to RD), so it was replaced (finding S3). The feedback nfets are 1.26 um and the holder nfets 2.0 um, so that at fs a stored 0 still holds at 70 °C and both halves stay within 40 mV of the rail up to 40 °C (findings S1 and S2).

## 3. Building and testing

The project is built and tested with two commands.

| Command | Result |
|---|---|
| `make` | a Python environment in build/venv, every layout in build/gds, every LEF in build/lef, the extracted netlists in build/extracted, Liberty and the figures outside Liberty in build/lib, Verilog models in build/verilog, an abutment array in build/abut, and a run-time copy of the kit's KLayout deck with its front-end rules on |
| `make test` | the project's pytest tests, the kit's full KLayout deck on every cell and on the abutment arrays (any marker fails), and `signoff run signoff/rf8x8.toml` |

`make corners` runs the benches at the corners outside CI and writes doc/corners.rst (section 6.4). `bash .ci/run` runs `make` and `make test` on a fresh clone and prints the open rows of signoff/pending. The committed views in lef/, lib/ and cells/*.v must equal the rebuilt ones, which sign-off checks (Liberty figures within 1 %). After a change that moves them, `make update-views` copies the rebuilt LEF and Liberty over the committed files and regenerates the Verilog models from the new Liberty.

The project needs the tools below on PATH, with the SKY130A kit under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| /usr/bin/python3 (3.13) with venv | PDKMaster generators, post-processing, LEF writer, tests |
| klayout | the kit's full DRC deck |
| signoff | the project's sign-off: DRC, LVS, extraction, LEF, logic, specification rows, faults |
| ngspice 45 with libngspice | characterisation (irvane/char), and called by signoff |
| iverilog | generated Verilog models in the tests |
| magic, netgen | called by signoff |
| make | the build |

The project is run with Python 3.13, the interpreter of Debian 13 at /usr/bin/python3 (3.13.5 on this machine), which makes build/venv. The Makefile names it by path (PYTHON_SYSTEM), because the python3 first on PATH can be another version, such as the 3.11 of a pyenv install. `.ci/run` installs python3-venv when the venv module is missing and prints the interpreter's version in its log.

The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row.

## 4. Layout flow

Each cell is generated in Python with PDKMaster 0.12.1 and the technology of c4m-pdk-sky130 0.2.7 (irvane/layout/stcell.py, sixtcell.py, rport.py, wldrv.py, abuf.py, cgate.py, wdrv.py and olatch.py), and every generator takes its outline, rails, tracks and pin places from the cell records of irvane/layout/floorplan.py. The generator builds the cell's circuit and places its devices, contacts and wires through the PDKMaster layouter. The schematics in cells/ are written by hand and are never derived from the layout.

The GDS that this stack writes for sky130A needs one post-processing step (irvane/layout/postprocess.py), because it writes taps on diff (65/20) instead of tap (65/44), draws no npc (95/20) and writes no cell boundary (235/4). The step moves diffusion that touches no poly to tap, adds npc with 0.1 um enclosure over every poly contact, raises the lvtn enclosure of every lvt gate to 0.18 um (rule lvtn.4b, where the stack draws 0.125 um along the width), and writes the boundary. The stack has no LEF writer, so irvane/layout/lef.py writes the abstract from the finished GDS.

c4m-flexcell 0.4.7 is installed with the stack but not used. It builds only fixed-height row cells (5.6 um), and its generators reject a 0.42 um lvt nfet.

The kit's KLayout deck, sky130A.lydrc, is shipped with its front-end switch off, and the sign-off deck leaves out rules such as lvtn.4b and n/psdm.8 that this layout style can break. `make` therefore writes a copy with the switch on into build/drc, and `make test` runs it on every cell. It also runs on two abutment arrays (irvane/layout/abut.py), one with rf_stcell and one with rf_6tcell beside rf_rport, because sign-off judges abutment only for row cells. Each holds three rows of rf_wldrv and two bits, with the control column of six rf_abuf and two rf_cgate under the driver column, rf_wdrv and rf_olatch under each bit column, and every other row mirrored so that neighbouring rows share a rail.

## 5. Characterisation

### 5.1 Method

The Liberty files lib/rf8x8_tt.lib and lib/rf8x8_ss.lib are written by irvane/char from the netlists that `signoff extract` writes (build/extracted), with the models of libs.tech/combined and the simulator options of sign-off's own runs. Each cell and corner runs in one ngspice process through libngspice, because loading the models takes about 10 s, and two such processes run at a time, each with one thread and its own folder in build/char. Inputs are straight ramps centred on their 50 % time. Delays are taken at 50 % of the supply and slews from 20 % to 80 %.

The index grids are sized for 0.40 V and scale with the corner, as given below.

| Corner | Process | VDD | Temperature | Input slews (ns) | Loads of rf_stcell (fF) | Loads of rf_rport (fF) |
|---|---|---|---|---|---|---|
| tt | tt | 0.40 V | 25 °C | 20, 70, 250, 900, 3000 | 1, 2, 5, 12, 30 | 1, 4, 12, 40, 120 |
| ss | ss | 0.40 V | 25 °C | 80, 280, 1000, 3600, 12000 | 1, 2, 5, 12, 30 | 1, 4, 12, 40, 120 |

The periphery cells take the same slews and the loads below at both corners, which bracket the real load of every line they drive (section 5.3).

| Cell | Outputs | Loads (fF) |
|---|---|---|
| rf_wldrv | WWL, RWL, RWLB | 4, 12, 24, 38, 60 |
| rf_abuf | AT, AF | 2, 5, 12, 30, 60 |
| rf_cgate | CK | 20, 50, 100, 200, 300 |
| rf_wdrv | WBL, WBLB | 5, 12, 25, 50, 100 |
| rf_olatch | RD | 2, 5, 10, 20, 40 |
| rf_olatch | RBH0, RBH1 | 5, 10, 20, 40, 80 |

The constraint tables use the first, middle and last slew of the grid for both the clock and the data pin. rf_abuf and rf_cgate are latches on the inverse of CLK, so A and EN have setup and hold at the rising edge of CLK, where the latch closes, and CLK carries a minimum low pulse width (a min_pulse_width group with a fall_constraint, as the kit's latches write it). rf_olatch is a latch on RCK with data_in "(RBL0&!HALF)|(RBL1&HALF)", so RBL0, RBL1 and HALF have setup and hold at the falling edge of RCK, and RCK carries a minimum high width (a rise_constraint). WWL of rf_stcell and rf_6tcell carries a minimum high width too, because a word line shorter than the write does not write the cell (finding F1).

### 5.2 Definitions

The figures of the Liberty files are defined as follows.

| Figure | Definition |
|---|---|
| Delay and transition | From the input at 50 % to the output at 50 %, and the output from its last pass through 20 % before it reaches 80 % (falling edges alike), because a node of the latches can level off at the first threshold and dip back. While one output of rf_stcell is measured at a table load, the other carries the smallest load of the grid. Delay and transition tables must not fall with load, or the run stops. |
| Setup of WBL | Least time from WBL at 50 % to WWL falling through 50 % at which Q and QB end within 10 % of the supply from their new rails. Bisected to 1/500 of the time unit (2 ns at tt, 8 ns at ss) and written 5 % of its magnitude plus that resolution later. |
| Hold of WBL | Least time from WWL falling through 50 % to WBL leaving the written value at which Q and QB keep within 10 % of the supply of a run where WBL stays, and end at the written value. The WWL edge alone moves Q by about 40 mV, hence the comparison with that run. Written with the margin of setup, in the table of the edge of WBL, which is the opposite of the written value. |
| Three-state enable | From RWL at 50 % to RBL at 50 %, with RBL held at the other rail until the RWL ramp starts. |
| Three-state disable | From RWL falling through 50 % until the conduction current of the driving stack into RBL, held at VDD/2, has fallen to 10 % of its value. A run with RBL held at the driven rail, where the stack carries no current, is subtracted, because the RWL and RWLB edges couple into RBL about as strongly as the stack drives it. The transition is the time from 90 % to 10 % of that current. The delays are negative, because the stack is off before RWL has fallen halfway. Sign-off does not simulate these arcs. |
| Pin capacitance | Charge that the input source delivers over a ramp of the smallest slew and the settling after it, less its steady current, divided by VDD. The larger value over the legal states of the other inputs is written, for rise and fall apart. WBL and WBLB are measured with WWL low, and RBL with the port disabled. |
| Leakage | Power of the supply and of every input source, at gmin 1e-15. rf_stcell with WWL low gives the mean over both stored values, and the cell figure is the mean over the listed states. |
| Setup and hold of A and EN | As for WBL, against CLK rising through 50 %. The stored value is judged on AT and AF, or on CK while CLK stays high, and the hold tables are named by the edge of the data. |
| Minimum low width of CLK | Least low pulse of CLK, from 50 % to 50 %, after which the outputs settle to the value waiting at the data pin, the worse of both values. Bisected and written with the margin of setup, so that the cell works at the figure and fails 30 % short of it. |
| Minimum high width of WWL | As for CLK, a high pulse of WWL onto a cell that holds the complement of WBL, which must end within 10 % of the supply from its new rails and hold them. A trial whose first write did not take is an error, not a short pulse. |
| Setup, hold and RCK width of rf_olatch | As for rf_abuf, against RCK falling, judged on RD with the lightest load on RD and the holders. RBL0 is timed with HALF low and RBL1 with HALF high. HALF is timed with RBL0 low and RBL1 high, so that it stores its own level. The width is the worse of the RBL0 and RBL1 runs. |
| Delays of rf_olatch | Each data arc in every side state that lets it through, the slowest written: RBL0 with RBL1 at either level, RBL1 with RBL0 at either level, HALF with the halves at opposite levels (non-unate), and RCK rising onto a held value of either polarity with HALF at either level. |
| Holder enable and disable | From RCK falling through 50 % to RBH0 or RBH1 at 50 %, each output held at the rail opposite the latched value until the ramp starts. The disable is taken as for rf_rport, from the holder's conduction current into its output held at mid-rail as RCK rises. The holder capacitance is charge over swing with RCK high, so with the holder off. |
| Internal energy | Energy from VDD over the output edge, less the mean of the steady power before and after it over the same window, and less C·VDD² of the load for a rising output. The energy of rf_stcell is written on Q only, so that a write is counted once. |

### 5.3 Figures

The table below gives the middle entry of each table (input slew 250 ns at tt and 1000 ns at ss, 5 fF on Q and QB, 12 fF on RBL), from lib/rf8x8_tt.lib and lib/rf8x8_ss.lib, which the CI run of section 7 rebuilt within sign-off's 1 %.

| Cell | Figure | tt | ss |
|---|---|---|---|
| rf_stcell | WWL rising to Q, rise / fall | 874 / 264 ns | 3,267 / 1,031 ns |
| rf_stcell | WBL to Q while WWL is high, rise / fall | 846 / 263 ns | 3,129 / 1,029 ns |
| rf_stcell | Setup of WBL, rise / fall | 475 / 473 ns | 1,859 / 1,854 ns |
| rf_stcell | Hold of WBL, rise / fall | -55 / -53 ns | -154 / -140 ns |
| rf_stcell | Write-to-read time | 1,906 ns | 7,009 ns |
| rf_stcell | Minimum high width of WWL | 483 ns | 1,898 ns |
| rf_stcell | Pin capacitance WBL / WBLB / WWL | 2.59 / 2.69 / 4.36 fF | 2.71 / 2.81 / 4.28 fF |
| rf_stcell | Leakage, mean of states | 2.46 pW | 0.29 pW |
| rf_6tcell | WWL rising to Q, rise / fall | 553 / 251 ns | 2,099 / 985 ns |
| rf_6tcell | Setup of WBL, rise / fall | 446 / 445 ns | 1,759 / 1,754 ns |
| rf_6tcell | Hold of WBL, rise / fall | -65 / -64 ns | -173 / -164 ns |
| rf_6tcell | Write-to-read time | 791 ns | 2,549 ns |
| rf_6tcell | Minimum high width of WWL | 453 ns | 1,795 ns |
| rf_6tcell | Pin capacitance WBL / WBLB / WWL | 2.58 / 2.67 / 4.34 fF | 2.70 / 2.79 / 4.25 fF |
| rf_6tcell | Leakage, mean of states | 1.38 pW | 0.16 pW |
| rf_rport | QB to RBL, rise / fall | 937 / 554 ns | 2,722 / 2,048 ns |
| rf_rport | RWL enable to RBL, rise / fall | 713 / 483 ns | 2,136 / 1,802 ns |
| rf_rport | RWL disable, 0 to Z / 1 to Z | -82 / -25 ns | -342 / -186 ns |
| rf_rport | Pin capacitance QB / RWL / RWLB / RBL (disabled) | 4.52 / 3.24 / 2.48 / 3.72 fF | 4.35 / 3.07 / 2.48 / 3.90 fF |
| rf_rport | Leakage, mean of states | 0.73 pW | 0.11 pW |

The column cells are given in the table below at the same input slews, with 25 fF on WBL and WBLB, 10 fF on RD and 20 fF on RBH0 and RBH1.

| Cell | Figure | tt | ss |
|---|---|---|---|
| rf_wdrv | WD to WBL, rise / fall | 1,067 / 1,740 ns | 3,441 / 5,130 ns |
| rf_wdrv | WD to WBLB, rise / fall | 853 / 317 ns | 2,554 / 1,226 ns |
| rf_wdrv | Pin capacitance WD | 8.30 fF | 8.08 fF |
| rf_wdrv | Leakage, mean of states | 3.69 pW | 0.51 pW |
| rf_olatch | RBL0 to RD / RBL1 to RD, rise / fall | 1,410 / 1,082 and 1,419 / 1,118 ns | 6,626 / 3,387 and 6,681 / 3,592 ns |
| rf_olatch | HALF to RD, rise / fall | 3,293 / 2,742 ns | 17,830 / 14,962 ns |
| rf_olatch | RCK rising to RD, rise / fall | 2,987 / 2,489 ns | 16,947 / 14,515 ns |
| rf_olatch | Setup of RBL0 / RBL1 to RCK falling, rise / fall | 691 / 474 and 699 / 523 ns | 4,331 / 1,150 and 4,404 / 1,407 ns |
| rf_olatch | Hold of RBL0 / RBL1, rise / fall | -474 / -349 and -489 / -388 ns | -3,385 / -873 and -3,474 / -1,064 ns |
| rf_olatch | Setup / hold of HALF, rise / fall | 2,402 / 2,310 and -2,034 / -1,998 ns | 15,472 / 13,384 and -13,487 / -11,654 ns |
| rf_olatch | Minimum high width of RCK | 2,359 ns | 15,211 ns |
| rf_olatch | RCK falling to RBH0, rise / fall | 1,334 / 1,350 ns | 3,740 / 4,870 ns |
| rf_olatch | RCK rising to RBH0 off, 0 to Z / 1 to Z | 520 / -9 ns | 3,260 / -126 ns |
| rf_olatch | Pin capacitance RBL0 / RBL1 / HALF / RCK | 5.15 / 5.33 / 5.44 / 12.98 fF | 5.00 / 5.18 / 5.35 / 12.83 fF |
| rf_olatch | Pin capacitance RBH0 / RBH1, holder off | 2.49 / 2.36 fF | 2.59 / 2.45 fF |
| rf_olatch | Leakage, mean of states | 17.5 pW | 2.77 pW |

The select and the clock reach the input inverters through the enable NAND2 and inverter, so HALF and RCK take about twice as long to RD as the halves, and HALF needs a long setup. Both settle before the port drives its half in a read, because the word line of the row rises one rf_wldrv delay after RCK and HALF stands from the low phase on. The holders turn off as RCK rises, 520 ns for a holder of 0 at tt by the conduction current, and the word line of the read row turns its port on about 550 ns after RCK (section 6.2), so a holder and a port drive a half together only briefly. The read-path bench includes that overlap.

A write is closed by the falling WWL, but the storage nodes settle for longer than the setup time, because the ST latch regenerates slowly near 0.4 V. That settling is kept out of setup, so that the cell still fails 30 % short of its setup time, and is given as the write-to-read time: with WBL arriving at the setup time of the middle constraint entry, the time from WWL falling through 50 % until both Q and QB are within 10 % of the supply from their rails, the worse of the two written values. A read of a cell must not start earlier than that after its write. Liberty has no place for this figure, so the characteriser writes it, with the settling of each node after each write, to build/lib/rf8x8_tt.figures and rf8x8_ss.figures.

The periphery cells are judged at the loads of the lines they drive in the slice, listed in the table below. Each load is the pin capacitance of the cells on the line, from Liberty, plus the wire from the nominal extract style of the kit's Magic tech file (benches/readpath.sp gives the figures per um). The read clock line also carries the RCK inputs of the eight output latches, 12.98 fF each at tt.

| Line | Driver | Load at tt / ss |
|---|---|---|
| Read clock | rf_cgate CK | 8 rf_wldrv and 8 rf_olatch RCK inputs, 64.5 um of met2: 269.4 / 266.1 fF |
| Write clock | rf_cgate CK | 8 rf_wldrv WCK inputs, 64.5 um of met2: 75.0 / 73.8 fF |
| RWLB, RWL | rf_wldrv | 8 rf_rport inputs, met3 over 8 rf_stcell: 26.5 / 26.5 fF and 34.6 / 33.3 fF |
| WWL | rf_wldrv | 8 rf_stcell inputs, met3 over 8 rf_rport: 40.1 / 39.4 fF |
| Read address | rf_abuf AT, AF | 4 rf_wldrv R0 inputs, 64.5 um of met2: 42.4 / 42.2 fF |

The stage delays at those loads, read from lib/rf8x8_tt.lib and rf8x8_ss.lib by `python -m irvane.study.stages` (bilinear, refused outside the grid), are given below. The CI run of section 7 rebuilt both files within sign-off's 1 %. The clock edge is 70 ns at tt and 280 ns at ss, and each word-line driver sees the CK edge that the clock gate gives it. The budgets are those of the access time at tt, about four times longer at ss. The stages over budget stand in signoff/pending.

| Stage | tt | ss | Budget at tt / ss |
|---|---|---|---|
| rf_cgate, CLK to CK rising, read clock line | 688.0 ns | 2,237.2 ns | about 400 / 1,600 ns |
| rf_cgate, CLK to CK rising, write clock line | 439.6 ns | 1,555.2 ns | about 400 / 1,600 ns |
| rf_wldrv, RCK to RWLB falling | 551.1 ns | 1,782.1 ns | about 500 / 2,000 ns |
| rf_wldrv, RCK to RWL rising | 822.9 ns | 2,617.1 ns | about 500 / 2,000 ns |
| rf_wldrv, WCK to WWL rising | 631.0 ns | 2,105.3 ns | about 500 / 2,000 ns |
| rf_abuf, CLK falling to AT, rise / fall | 1,958 / 1,580 ns | 7,017 / 5,950 ns | |
| rf_abuf, CLK falling to AF, rise / fall | 1,590 / 2,430 ns | 4,868 / 9,783 ns | |

RWLB enables the pull-up of the read port, which is the slower read (section 6.2), so it takes the widest NAND2. It held its budget until the output latches joined the read clock line, whose slower edge now takes it 10 % over. The clock line is dominated by the RCK inputs of the eight drivers (18.6 fF each) and of the eight output latches (13.0 fF each), where the two NAND2 of each row take the clock on 9 um of nfet gate and three pfet fingers. The address latch takes longest, through its clocked input inverter and storage inverter, whose devices were widened to 1.0 um nfets and two pfet fingers for that reason (finding F13 of doc/design_review.rst). Its delay falls in the clock's low phase and so sets the minimum low width of the block clocks (finding P1), not the access time.

The latch figures of the two control cells, the middle entries of their tables, are listed below.

| Cell | Figure | tt | ss |
|---|---|---|---|
| rf_abuf | Setup of A to CLK rising, rise / fall | 746 / 824 ns | 2,845 / 2,564 ns |
| rf_abuf | Hold of A, rise / fall | -394 / -695 ns | -1,486 / -2,177 ns |
| rf_abuf | Minimum low width of CLK | 859 ns | 3,042 ns |
| rf_cgate | Setup of EN to CLK rising, rise / fall | 1,093 / 1,003 ns | 7,809 / 5,207 ns |
| rf_cgate | Hold of EN, rise / fall | -918 / -632 ns | -6,439 / -2,117 ns |
| rf_cgate | Minimum low width of CLK | 1,272 ns | 8,317 ns |
| rf_wldrv | Pin capacitance RCK / WCK / R0 / W0 | 18.6 / 7.3 / 6.5 / 3.8 fF | 18.2 / 7.2 / 6.4 / 3.8 fF |
| rf_abuf | Pin capacitance A / CLK | 5.2 / 6.4 fF | 5.1 / 6.4 fF |
| rf_cgate | Pin capacitance EN / CLK | 7.1 / 18.9 fF | 7.0 / 18.4 fF |
| rf_wldrv, rf_abuf, rf_cgate | Leakage, mean of states | 55.8, 10.6, 49.1 pW | 9.0, 1.7, 8.0 pW |

The row side of one slice (eight rf_wldrv, six rf_abuf, two rf_cgate) thus leaks about 610 pW at tt, three times the 64 storage cells and read ports (about 200 pW), because its many 0.65 um pfet fingers leak more per um than wide devices (finding P6).

### 5.4 Verilog models

The behavioural models are written by hand in irvane/char/models. irvane/char/verilog.py adds to each a specify block taken from the committed Liberty files and writes cells/NAME.v. Each delay, setup and hold is the middle entry of its table, as a min:typ:max triplet with min and typ from tt and max from ss. Setup and hold take the larger of the rise and fall constraint. The latches of rf_abuf and rf_cgate are transparent while CLK is low, so their setup and hold are checked against posedge CLK, and the minimum low width of CLK is a $width check on negedge CLK. rf_olatch is transparent while RCK is high, so RBL0, RBL1 and HALF are checked against negedge RCK and its width is a $width check on posedge RCK, as WWL of rf_stcell and rf_6tcell is on posedge WWL. The opening of a latch (CLK falling to AT and AF) is written as a path from CLK.

## 6. Benches

### 6.1 Method

Six benches in benches/ measure the storage latches, the read bit line, the read path and the idle of the output latch. Each is a plain ngspice deck that sign-off runs at every corner of its configuration on the extracted netlists, with the models, temperature, supply and cells in front of it, and each prints its figures as name = number. The butterfly, hysteresis, read-path and idle benches write their waveforms, and irvane/study/butterfly.py, hysteresis.py, readpath.py and idle.py compute the figures from them. Every bench sets gmin to 1e-15, because the default of 1e-12 carries as much current as the devices at -40 °C.

| Bench | Circuit | Stimulus | Figures |
|---|---|---|---|
| butterfly | rf_stcell and rf_6tcell, each alone and with rf_rport enabled and RBL at 0 or at VDD, bit lines holding the opposite data | For each stored state, Q forced in one instance and QB in another, each by a ramp of 1 s from the stored state to the other rail | hold_snm_mv, read_snm_mv, and the same with _6t, the lesser of the two states, and each state apart |
| hysteresis | rf_stcell with Q forced, and a plain inverter of minimum devices on the same node | Triangle from 0 to VDD and back, 1 s per half at 0.40 V and e times slower for every 40 mV below | rising_mv, falling_mv, hysteresis_mv, hysteresis_lag_mv |
| readlevel | Eight rf_rport on one RBL with 10 fF, one enabled and seven disabled holding the opposite value, a column for each read value | RWL and RWLB switched at 100 ns with 10 ns edges, RBL starting at the opposite rail, 10 ms window | rbl_read1_mv, rbl_read0_mv at the end of the window, read1_ns and read0_ns from the enable edge to RBL at 50 %, drift over the last fifth |
| readpath | rf_cgate with EN high, its clock line with 64.5 um of met2 and the RCK inputs of eight rf_olatch (one an instance), eight rf_wldrv rows on it (row 7 selected), an 8 by 8 array of rf_rport with the met3 of each row over its rf_stcell, split into RBL0 halves (rows 0 to 3) and RBL1 halves (rows 4 to 7) with their met2, and the rf_olatch of column 0 with HALF high and its holders joined, 10 fF on RD; the other ports hold the opposite value and the other columns have ideal holders | RCLK rising with a 70 ns edge, 20 us high and 40 us low, a read of 1 and then of 0, RBL and RD starting at the opposite rail | rclk_rbl1_ns, rclk_rbl0_ns and their worse, rclk_rbl_ns, from RCLK at 50 % to RBL1 at 50 %, rclk_rd1_ns and rclk_rd0_ns to RD at 50 %, and the stage times clk_ck, ck_rwlb and ck_rwl with the slews of CK, RWLB and RWL |
| write | A column of eight rf_stcell, and one of eight rf_6tcell, driven by a pair of inverters of 2.0 um devices (the driver as first planned), and a column of eight rf_stcell driven by rf_wdrv with the met2 of the bit lines over eight rows, written in row 7 at the far end | WD set 590 us ahead of a 300 us WWL pulse, a write of 1 and then of 0 into a cell whose column holds the opposite data; the rf_wdrv column repeats the sequence after the first two | write1_ns, write0_ns from WWL at 50 % to Q crossing QB, and Q and QB 1 us after WWL falls through 50 %, with _6t for rf_6tcell and _wdrv for the column on rf_wdrv |
| idle | rf_olatch with RBH0 and RBH1 joined to RBL0 and RBL1, four disabled rf_rport on each half holding the value opposite to the read (the read row holding it), the met2 of both halves | A read of 1 from row 0 and of 0 from row 4, each followed by RCK low for 200 us and a second read of the same value, with the word line 2.5 us behind RCK | rbl0 and rbl1 distance from the rail as the idle ends, the greatest distance of RD from its rail from the opening of the second read to its close, and their worst, rbl_idle_mv and rd_glitch_mv |

The butterfly margin of a state is the side of the largest square that fits in that state's lobe, found along the lines QB - Q = k. A butterfly whose curves leave no lobe for a state gives 0 mV, and data that cannot be read stops the run with an error. The hysteresis thresholds are the input levels at which the output crosses half the supply while the triangle rises and while it falls. The plain inverter has no hysteresis of its own, so its difference of thresholds is the lag of the triangle. The sweeps run with backward Euler, because the second-order methods overshoot by several mV when a node switches within one time step.

### 6.2 Figures

The figures below were printed by the sign-off run in `bash .ci/run` on commit 4b772af (section 7). The rows hold_snm, read_snm and hysteresis of the specification pass at both corners. The readlevel and write figures are bounded by rows of signoff/rf8x8.toml: RBL within 10 % of its rail, and Q and QB on their new sides of half the supply 1 us after a write.

| Figure | tt | ss | Bound |
|---|---|---|---|
| Hold margin of rf_stcell, hold_snm_mv | 202.1 mV | 201.7 mV | at least 150 mV |
| Read margin of rf_stcell, read_snm_mv | 202.1 mV | 201.7 mV | at least 150 mV |
| Hold margin of rf_6tcell | 137.3 mV | 136.4 mV | stretch, at least 150 mV |
| ST thresholds, rising / falling | 272.7 / 192.0 mV | 275.4 / 189.1 mV | |
| ST hysteresis | 80.7 mV | 86.3 mV | at least 50 mV |
| Lag of the triangle on a plain inverter | 0.0 mV | 0.0 mV | |
| RBL settled, read of 1 / read of 0 | 399.9 / 0.2 mV | 399.9 / 0.1 mV | within 40 mV of the rail |
| Read time, read of 1 / read of 0 | 1,565 / 832 ns | 4,368 / 3,041 ns | |
| Write time of rf_stcell, write of 1 / of 0 | 218 / 228 ns | 778 / 804 ns | |
| Write time of rf_6tcell, write of 1 / of 0 | 161 / 162 ns | 581 / 577 ns | |
| Q and QB 1 us after a write of 1, rf_stcell | 400.0 / -0.1 mV | 400.0 / -15.3 mV | on the new side of 200 mV |

The write through rf_wdrv, into row 7 at the far end of the bit lines, gave the figures below in the sign-off run in `bash .ci/run` on commit d6457f6. Its levels are bounded by the same rows as those of the first column.

| Figure | tt | ss | Bound |
|---|---|---|---|
| Write time through rf_wdrv, write of 1 / of 0 | 172 / 174 ns | 611 / 628 ns | |
| Q and QB 1 us after a write of 1 | 400.0 / -0.1 mV | 399.9 / -15.5 mV | on the new side of 200 mV |
| Q and QB 1 us after a write of 0 | -0.1 / 400.0 mV | -15.4 / 400.0 mV | on the new side of 200 mV |

The write through rf_wdrv is about a fifth faster than through the driver as first planned, because each of its lines has two 2.0 um nfet fingers.

The read margin equals the hold margin, because rf_rport loads QB with gates only. The ST latch holds about 1.5 times the margin of the 6T latch at both corners. Its write takes 1.3 to 1.4 times as long as that of the 6T latch. At tt it takes about twice as long as with ideal bit lines, because the planned driver lets the low bit line rise during the write (finding F5 of doc/design_review.rst).

On commit c8bfaf2, before the split, the read-path bench gave 2,782 ns from RCLK to RBL at tt for a read of 1 over eight rows, against the 2,500 ns of its row read_path_tt, so RBL was split (section 2.2). On the split column, with row 7 read on RBL1 and the output latch in place, the sign-off run in `bash .ci/run` on commit d6457f6 gave the figures below. The row read_path_tt passes.

| Figure | tt | ss |
|---|---|---|
| RCLK to RBL, read of 1 / read of 0 | 2,442 / 2,129 ns | 7,566 / 6,933 ns |
| RCLK to RD, read of 1 / read of 0 | 4,719 / 3,551 ns | 19,723 / 16,520 ns |
| RCLK to CK (rf_cgate into the read clock line) | 645 ns | 1,974 ns |
| CK to RWLB / CK to RWL (rf_wldrv) | 550 / 836 ns | 1,740 / 2,647 ns |
| RWLB or RWL to RBL, read of 1 / read of 0 | 1,247 / 648 ns | 3,852 / 2,310 ns |

The split took the RBL stage of a read of 1 from 1,739 to 1,247 ns, while the clock gate and the word line grew by 78 and 73 ns under the RCK inputs of the output latches. RD follows RBL by 2.3 us for a read of 1 and 1.4 us for a read of 0 at tt, because RBL ramps for 1,420 ns (read of 1) and 680 ns (read of 0) from 20 to 80 % and an inverter at 0.40 V moves its output only as its input nears the rail. The path to RD is therefore 4,719 ns at tt and 19,723 ns at ss, against the access limits of 3,000 and 12,000 ns of step 6, so the built read path already misses both rows, by 57 % at tt and 64 % at ss. The tiled block adds wire and load to that path. The output-latch stage and the rows access_tt and access_ss stand in signoff/pending with these figures (finding S3).

The idle bench gave the figures below in the same run. Both are bounded by goals of 40 mV, 10 % of the supply, as a read is (finding DR9).

| Figure | tt | ss |
|---|---|---|
| RBL0 / RBL1 from the rail after a read of 1 and 200 us idle | 0.0 / 0.1 mV | 0.0 / 0.1 mV |
| RBL0 / RBL1 from the rail after a read of 0 and 200 us idle | 0.2 / 0.3 mV | 0.1 / 0.2 mV |
| RD glitch in the next read, of 1 / of 0 | 0.4 / 0.5 mV | 1.1 / 1.9 mV |
| rbl_idle_mv / rd_glitch_mv | 0.3 / 0.5 mV | 0.2 / 1.9 mV |

### 6.3 Cross-checks

Each kind of bench figure is compared at tt with a second simulation or a hand calculation in tests/test_study_crosscheck.py and tests/test_bench_crosscheck.py. The table gives the bound of each test and the figures of the pytest run in `bash .ci/run` on commit 4b772af.

| Figure | Second figure | Bench | Second | Bound |
|---|---|---|---|---|
| Margin of each state, rf_stcell | DC sweep of series noise sources in both inverter inputs of the extracted cell, to the flip | 202.1 mV | 201.9 mV | 2 % |
| Margin of each state, rf_6tcell | the same | 137.3 mV | 137.3 mV | 2 % |
| Rising and falling thresholds | DC sweeps up and down of the forced node, without the HSPICE mode | 272.7 / 192.0 mV | 272.5 / 192.3 mV | 3 mV each |
| Hysteresis | the same | 80.7 mV | 80.2 mV | 5 % |
| RBL settled, read of 1 / read of 0 | Operating point of the same column | 399.9 / 0.215 mV | 399.9 / 0.215 mV | 5 % of the distance from the rail |
| Read time, read of 1 / read of 0 | Integral of C(V) dV / I(V) from a DC sweep of the column current and a charging run | 1,565 / 832 ns | 1,562 / 787 ns | 15 % |
| Write time of rf_stcell, write of 1 / of 0 | The same column measured with TRIG and TARG on a difference node | 218.4 / 228.1 ns | 218.1 / 227.8 ns | 1 % |
| Levels after a write | The rails | within 0.11 mV | | 4 mV |

Two characterisation figures that sign-off does not simulate again are compared at tt in tests/test_char_crosscheck.py in the same way, against lib/rf8x8_tt.lib and build/lib/rf8x8_tt.figures. The disable arc of rf_rport is taken at the middle slew of 250 ns. Its second figure comes from a DC sweep of RWL, with RWLB as its complement, of the stack current into RBL held at mid-rail less the current with RBL at the driven rail, laid over the straight RWL ramp of the characteriser. The write-to-read time is measured again with .meas on the setup case of tests/cases/crosscheck_rf_stcell.sp, as the last entry of each node into its band. The table gives the figures of the runs on commit dba32fb.

| Figure | Characteriser | Second | Bound |
|---|---|---|---|
| Disable of rf_rport, 0 to Z, delay / transition | -82.3 / 123.2 ns | -79.2 / 119.9 ns | 30 % / 10 % |
| Disable of rf_rport, 1 to Z, delay / transition | -25.3 / 180.4 ns | -20.0 / 173.7 ns | 30 % / 10 % |
| Write-to-read time of rf_stcell after a write of 1, Q / QB | 1,726 / 1,906 ns | 1,741 / 1,926 ns | 3 % |
| Write-to-read time of rf_stcell after a write of 0, Q / QB | 1,901 / 1,737 ns | 1,924 / 1,754 ns | 3 % |

The 1-to-Z delay is the difference of two nearly equal times on the 417 ns ramp, the 10 % point of the current at 183 ns and RWL at 50 % at 208 ns, so it agrees only within 21 %, while the 10 % point itself agrees within 3 %. Both writes settle within 0.3 % of each other at tt, but in each the node that falls settles about 10 % later than the one that rises, so the comparison node by node tells the two writes apart.

The read-path figure is compared at tt with the sum of the Liberty arcs of its three stages in tests/test_readpath_crosscheck.py, each arc read at the load and input slew that the bench gives it: rf_cgate CLK to CK into the read clock line, rf_wldrv RCK to RWLB (read of 1) or to RWL (read of 0), and the rf_rport enable arc into the RBL1 half with three disabled ports, the RBL1 and RBH1 pins of rf_olatch and the wire. The sum is held within 20 % and each stage within 30 %, so a stage or a path off by a factor of 2 fails. The figures below come from the bench output of the sign-off run in `bash .ci/run` on commit d6457f6 and lib/rf8x8_tt.lib.

| Read | Bench, gate / driver / port | Liberty, gate / driver / port | Bench total | Liberty sum |
|---|---|---|---|---|
| 1 | 645 / 550 / 1,247 ns | 688 / 518 / 1,164 ns | 2,442 ns | 2,370 ns |
| 0 | 643 / 838 / 648 ns | 688 / 789 / 660 ns | 2,129 ns | 2,136 ns |

The idle figures are compared at tt in tests/test_study_idle.py with a second deck, tests/cases/crosscheck_idle.sp, on the schematics. The bench runs with its holders cut, so that both halves drift, and the second deck starts from the bench's levels as the word line of the read of 0 turns off and lets the column float until the idle ends. The bench gives 393.1 mV for RBL0 and 195.6 mV for RBL1 from the rail of the read, and the second deck 392.4 and 204.0 mV, within the bound of 6 %. RBL1 ends near half the supply, where a figure taken from the wrong rail would be only 4 % off, so RBL0, which ends 6.9 mV from the other rail, is compared too.

Sign-off's arcs check simulates none of the setup, hold and RCK width entries of rf_olatch. Its note says that no allowed input sequence shows them, because RBH0 and RBH1 stand at high impedance while the latch is open. tests/test_olatch_constraints.py stands in, on the extracted netlist at tt and ss. At the first grid point of each table it runs the characteriser's own trials and requires the latch to store at the figure for both values and to be disturbed 30 % short of it for at least one. The check is listed in signoff/pending under irvane:tool:olatch_constraints.

### 6.4 Corners

`make corners` runs the benches through signoff/rf8x8_corners.toml, which includes the sign-off configuration and adds ff, sf and fs at 25 °C and all five processes at -40 °C and 125 °C, all at 0.40 V. irvane/study/corners.py writes every figure at every corner into doc/corners.rst, with the run that made it, and lists the figures that miss the rows of the configuration. The run on commit 4b772af gives the misses below for rf_stcell and the read port, which stand in signoff/pending.

| Corner | Miss |
|---|---|
| sf, fs, sf at -40 °C, fs at -40 °C, fs at 125 °C | hold and read margins of 144.7, 112.7, 136.3, 148.7 and 75.9 mV |
| sf and fs at 125 °C | hysteresis of 46.8 and 45.0 mV |
| fs at 125 °C | RBL at 352.3 mV in a read of 0 |
| fs at -40 °C | the write through the planned driver does not finish within 300 us |

The read holds within 10 % of the rail at every process corner at 25 °C and at -40 °C, and at 125 °C at every corner but fs. At -40 °C the 1 s sweeps of the butterfly and hysteresis benches run faster than the ST inverter settles, so the margins and hysteresis printed there are above the static figures. The hysteresis at sf -40 °C fails 50 mV when swept slowly, and it is listed under irvane:corners:hysteresis_hot in signoff/pending. The idle bench, the write through rf_wdrv and the read path on the split column joined the configuration in this revision, and `make corners` has not run on them yet.

## 7. CI time

The budget for CI is 60 minutes on 2 cores. The step times below were measured by `bash .ci/run` on a fresh clone of commit d6457f6 under `taskset -c 0,1` with an empty HOME, on 2026-12-21. Each step prints its own time in the CI log.

| Step | Time |
|---|---|
| `make` (Python environment, layouts, LEF, extraction, characterisation, Verilog, abutment arrays, deck copy) | 909 s |
| of which characterisation, 16 cells and corners with 2 workers | 866 s |
| pytest (784 tests, of which the cross-checks and the rf_olatch constraint check run ngspice) | 428 s |
| full KLayout deck on the eight cells and the two abutment arrays | 141 s |
| `signoff run signoff/rf8x8.toml`, with the six benches at tt and ss and the cut_feedback fault | 394 s |
| whole run | 1,873 s |

The characterisation of one cell and corner took the processor times below in that run. The characteriser starts the longest, rf_olatch, rf_stcell and rf_cgate, first, so that no worker is left with one of them at the end.

| Cell | Runs | tt | ss |
|---|---|---|---|
| rf_olatch | 1,979 | 368 s | 381 s |
| rf_stcell | 870 | 156 s | 153 s |
| rf_6tcell | 870 | 81 s | 80 s |
| rf_rport | 105 | 10 s | 10 s |
| rf_wldrv | 281 | 61 s | 61 s |
| rf_abuf | 679 | 48 s | 47 s |
| rf_cgate | 679 | 110 s | 113 s |
| rf_wdrv | 27 | 8 s | 7 s |

The setup, hold and pulse-width searches make most of the runs. The time of rf_stcell has varied between CI runs by up to a factor of two with the same netlist, the same Liberty and the same ngspice commands (101 to 222 s on commits 8f49398 to 4b772af), so it follows the machine and its load. The characteriser prints the processor time of each cell and corner beside its wall time.

## 8. Status

The open rows, with their reasons, are in signoff/pending. The findings of the design review and their coverage are in doc/design_review.rst.
