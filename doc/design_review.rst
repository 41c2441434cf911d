===========================
rf8x8 design review record
===========================

1. Review of the plan
=====================

The plan of the rf8x8 was reviewed once before design work, by reviewers who had no part in it and hunted one kind of failure each. Every finding came with a failing case, and each fix names the test or run that covers it. The table below carries those findings into the project, with the step of the order of work in which the covering test lands and the run that shows it where it has run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step and status
   * - DR1
     - rf_stcell is a Liberty latch and rf_rport reads QB, but Q and QB were not LEF pins, so the pins of the views could not agree and the latch had no output for the logic check.
     - high
     - Q and QB are pins of rf_stcell (outputs) and QB of rf_rport (input), on met1 at their shared edge, in the layout, schematic, LEF and Verilog model.
     - signoff lef and lvs; signoff logic on Q, QB and RBL; signoff liberty once Liberty exists
     - Step 1, covered for lef, lvs and logic by ``signoff run signoff/rf8x8.toml`` of 2026-12-20 (rf_stcell 14 devices and 7 ports match, rf_rport 4 devices and 6 ports). Step 2, covered for Liberty by the sign-off run in ``bash .ci/run`` on commit 8f49398 of 2026-12-20 (liberty: 0 pins disagree for either cell at tt and ss; logic on Q, QB and RBL against Liberty and Verilog).
   * - DR2
     - With RWL = RWLB = 1 and QB = 0 the port leaves RBL floating where the function says 1, and with both at 0 it drives where the function says high impedance.
     - high
     - RWL and RWLB are declared complementary with ``legal``, as WBL and WBLB are.
     - signoff logic on rf_rport
     - Covered. In the sign-off run in ``bash .ci/run`` on commit 8f49398 of 2026-12-20, the logic check of rf_rport passes at tt and ss with the configured ``legal`` against the Liberty function (RBL is !QB, three_state !RWL) and the Verilog model, 10 steps each, and liberty finds no arc missing.
   * - DR3
     - A cut_feedback patch that leaves four gates floating makes a DC sweep stop or settle anywhere, and a single-lobe butterfly was treated as unreadable input.
     - high
     - The patch ties the cut gates to VSS in schematic and layout. A single-lobe butterfly gives 0 mV, and unreadable data stays an error.
     - fault cut_feedback fails spec:hold_snm; unit tests of the butterfly analysis
     - Covered. In the sign-off run in ``bash .ci/run`` on commit 4b772af of 2026-12-20, the faulted copy gives a hold margin of 0 mV at tt and at ss against at least 150 mV, so spec:hold_snm catches cut_feedback. The single-lobe butterfly gives 0 mV and unreadable data exits with an error in test_single_lobe, test_command_single_lobe_prints_zero and the refusal tests of tests/test_study_butterfly.py.
   * - DR4
     - About 3,500 block clock phases per corner at 10 to 20 s each put CI far over 60 minutes on 2 cores.
     - high
     - One ngspice process per cell and corner, at most three block runs per constraint, both Vmin figures from one bisection, faults that rebuild only layout and extraction.
     - CI time of each step, measured on 2 cores and written in the README
     - Step 1 measures the leaf-cell steps (README, section 5). The block steps are measured in step 5 (see R4).
   * - DR5
     - The stage budget gives about 2,700 ns of read access at tt against a limit of 2,000 ns.
     - high
     - Locked limits of 3,000 ns at tt and 12,000 ns at ss, with 1,500 ns at tt as a goal.
     - access bench, rows access_tt and access_ss
     - Step 6, open.
   * - DR6
     - By current ratio a 2.0 um access nfet at fs loses to two series 0.42 um pfets, so the write seemed to fail.
     - high as found, not confirmed
     - No change. A schematic run at fs wrote the cell in 0.76 us.
     - write bench at every process corner (make corners)
     - Run. The write bench of ``make corners`` on commit 4b772af writes rf_stcell at fs and 25 C in 7,686 and 7,909 ns (write of 1 and of 0) through the planned driver. At fs and -40 C the write does not finish within the 300 us word line (finding F5).
   * - DR7
     - Fixed 20 us and 80 us Vmin phases let the bench clock set the figure, so ST and 6T would show the same Vmin.
     - medium
     - Each phase is 20 times the access time at 0.40 V, scaled by exp((0.40 V - V) / (1.55 phi_t)). The bench prints the phase and marks timing failures apart.
     - vmin bench and a unit test of the phase scaling
     - Step 6, open.
   * - DR8
     - The enabled read stack cannot carry ten times the leakage of seven disabled ports at both fs and sf, because the product of the two ratios does not depend on widths.
     - medium
     - RBL must settle within 10 % of the rail at every process corner at 25 C with all four read devices at 2.0 um. The datasheet states the temperature range per corner.
     - readlevel bench in make corners, sf and fs at -40 C and 125 C
     - Run. In the readlevel bench of ``make corners`` on commit 4b772af, RBL settles within 10 % of its rail at every process corner at 25 C and at -40 C (worst 10.4 mV for a read of 0 at fs and 398.0 mV for a read of 1 at sf, 25 C). At 125 C sf reads 1 at 395.9 mV, and fs reads 0 at 352.3 mV, which misses and stands in signoff/pending.
   * - DR9
     - After a long idle at sf the floating RBL leaks low, and the next read of a 1 glitches RD.
     - medium
     - The output latch drives RBL with its held value while the read clock is low.
     - access bench case after a 200 us idle at sf; idle bench (benches/idle.sp)
     - Step 4, run at tt and ss: the idle bench in the sign-off run in ``bash .ci/run`` on commit d6457f6 leaves both halves within 0.3 mV of their rail after 200 us and RD within 1.9 mV in the next read, against goals of 40 mV. The other corners run through ``make corners``, which has not run on this bench yet, and the access bench case is step 6.
   * - DR10
     - A checkerboard lets a decode error between rows of equal parity pass.
     - medium
     - Vectors and the Vmin bench write data unique to each address.
     - Icarus vector test
     - Step 5, open.

2. Second review of the plan
============================

A second reading of the plan and the specification gave four more cases. Each was judged by the shortest run or count that could show it. The cases that need the block are rules for parts not built yet, and stand in signoff/pending until their tests exist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - No.
     - Failing case
     - Severity
     - Fix or rule
     - Covered by
     - Status
   * - R1
     - No minimum clock pulse width is characterised, so a read or write cut short passes timing. At tt a 3.2 us RCLK period at 50 % duty closes the output latch before RBL has changed, and a WCLK pulse shorter than the write time passes when WD is early.
     - high
     - The minimum high width of RCLK and WCLK is characterised on the extracted block at the worst data and row, and is written into the block Liberty (min_pulse_width), the Verilog model ($width) and the datasheet. Schematic runs of the storage cell already show the need (F1 below).
     - block characterisation and the access bench
     - Not built yet (steps 5 and 6), irvane:review:R1_pulse_width.
   * - R2
     - Setup and hold of WA, WEN, RA and REN measured at the closing edge let an address change during the high phase write a second word.
     - high
     - Setup of WA, WEN, RA and REN is taken to the rising clock edge and hold to the falling edge. WD keeps setup and hold at the falling edge of WCLK. The constraint runs also check that no other word changes.
     - block constraint runs
     - Not built yet (step 5), irvane:review:R2_rising_setup.
   * - R3
     - A two-sweep butterfly cannot judge both states of a latch with hysteresis. The lobes of one pair of curves add up to at most VDD, and the verdict depends on the sweep direction.
     - high
     - For each stored state, both sweeps start from that state and move away from it, and only that state's lobe is measured. The lesser of the two states is reported. Ramps are slow enough that the ST inverter itself has converged, which a plain inverter does not show.
     - butterfly bench, with a closed-loop noise-source run as its second simulation
     - Covered. benches/butterfly.sp sweeps each state from that state, and the sign-off run on commit 4b772af gives 202.1 and 201.7 mV at tt and ss. tests/test_study_crosscheck.py holds each state within 2 % of the series noise-source flip of the same extracted cell.
   * - R4
     - The plan counts 380 block phases at 10 to 20 s, which with 24 minutes of other steps puts CI at 65 to 107 minutes on 2 cores once the block grows to 1,500 devices.
     - medium
     - One block run per corner serves the access figure, the Icarus vectors and the constraint points, and the Vmin bench is fixed to one sequence that fits. Block phases are recounted at the cost of the full block when it exists.
     - CI time of each block step, measured in step 5
     - Held by count. Not built yet, irvane:review:R4_block_budget.

The count behind R4 scales the measured cost of a block time point (0.15 s on 1,150 devices) to 1,500 devices, which gives about 0.20 s a point and 13 to 26 s a clock phase. The plan's 380 phases then take 82 to 165 processor-minutes, or 41 to 82 minutes on 2 cores. With the leaf-cell steps at a few minutes (README, section 5), the block steps of steps 5 and 6 must hold about 200 phases or fewer at 26 s each, and that count is the bar for their plan.

The runs behind R3 were two schematic probes of 2026-12-19 and 2026-12-20, each with its own deck and analysis. One forced a storage node of the unchanged cell with a slow triangle, and the other opened the cross-coupling of a copy of the cell. Both drove the converged curves with the gear method. The table below gives the per-state margins and the lesser lobe of one consistent pair (both sweeps in the same direction).

.. list-table::
   :header-rows: 1

   * - Probe
     - Corner
     - Per state, Q=1 / Q=0 (mV)
     - Lesser lobe of one pair (mV)
     - Closed-loop flip (mV)
     - ST hysteresis (mV)
   * - node forced
     - tt
     - 204.5 / 200.5
     - 126.0 (up), 185.0 (down)
     - 204.5 / 200.5
     - 77.9
   * - node forced
     - ss
     - 196.9 / 190.6
     - 129.0 (up), 179.7 (down)
     - 197.0 / 190.7
     - 68.6
   * - loop opened, gmin 1e-15
     - tt
     - 204.8 / 204.8
     - 125.3 (up)
     - 204.9 / 204.8
     - 80.8
   * - loop opened, gmin 1e-15
     - ss
     - 205.8 / 205.8
     - 121.8 (up)
     - 206.1 / 206.3
     - 85.0

The same probes showed that a 1 ms ramp inflates the ST figures. It gives 210 mV for the per-state margin and 98 to 112 mV for the hysteresis at tt, which are the figures of the plan, against about 200 to 205 mV and 78 to 81 mV with converged ramps. A plain inverter on a 1 ms ramp is within 0.6 mV at tt, so it cannot stand for the lag of the ST inverter. Both probes give a per-state margin above the 150 mV limit and a hysteresis above the 50 mV limit at tt and ss, on schematics only.

3. Findings of step 1
=====================

The runs of this step showed the points below. None changes the locked specification.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Case
     - Severity
     - Action
     - Covered by
   * - F1
     - A 100 ns word-line pulse does not write the schematic cell at ss (QB reaches about 161 to 200 mV and the cell falls back). At tt it writes, with Q at 268 to 271 mV 100 ns after the word line falls.
     - high
     - The minimum WCLK high width must cover the write at ss (R1). The write bench measures it at every corner.
     - write bench (step 3), block min_pulse_width (step 6)
   * - F2
     - The extracted rf_stcell writes more slowly than its schematic at ss. 2 us after the word line rises Q is at 229 mV against 390 mV on the schematic, and it settles at 398 mV after 5 us. With 5 us logic steps the sign-off logic check failed at ss (Q at 0.359 V after 4.5 us).
     - medium
     - The cell's logic steps are 10 us (step_ns = 10000), which passes at tt and ss. The write time and write-to-read time are characterised on the extracted cell (step 2).
     - signoff logic; write bench
   * - F3
     - The falling word line pulls both storage nodes down by about 100 mV through the 2.0 um access devices. They recover in about 300 ns at tt and over 1 us at ss.
     - medium
     - Counted in the write-to-read time, not in setup.
     - write bench; write-to-read time in the README (step 2)
   * - F4
     - The plan's write time of 48 ns at tt is the crossing of Q and QB. Q itself crosses 200 mV after 203 ns.
     - low
     - Write times are stated with their threshold.
     - write bench (step 3)

4. Findings of step 3
=====================

The benches of this step, run at every corner by ``make corners`` on commit 4b772af (doc/corners.rst), showed the points below. None changes the locked specification, whose rows hold at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Case
     - Severity
     - Action
     - Covered by
   * - F5
     - The planned write driver (2.0 um devices) roughly halves the current of the access device, because the low bit line rises during the write. At tt the write takes 218 ns against 111 ns with ideal bit lines, and at fs and -40 C it does not finish within 300 us (Q 90.9 mV and QB 345.2 mV 1 us after the word line falls).
     - high
     - The devices of rf_wdrv are sized in step 4 from the write bench at fs and -40 C, not from the width of the access device alone. The miss stands in signoff/pending.
     - write bench (make corners); tests/test_bench_crosscheck.py for the tt figures
   * - F6
     - The default gmin of 1e-12 carries as much current as the devices at -40 C. With it the ss hold margin at -40 C came out at 49 mV and the hysteresis at 2 mV, against 242 mV and 158 mV with gmin 1e-15.
     - high
     - Every bench sets gmin to 1e-15.
     - benches/butterfly.sp, hysteresis.sp, readlevel.sp and write.sp
   * - F7
     - The margin of rf_stcell falls under 150 mV at the skewed corners (sf 144.7, fs 112.7, fs at 125 C 75.9 mV), and its hysteresis under 50 mV at sf and fs at 125 C (46.8 and 45.0 mV). The minimum devices are balanced only at tt and ss (section 1 of the plan).
     - medium
     - The locked rows hold at tt and ss. The misses stand in signoff/pending and the datasheet is to state them. rf_6tcell falls further (25.1 mV at fs, 1.8 mV at fs and 125 C, where it does not hold data).
     - butterfly and hysteresis benches (make corners)
   * - F8
     - A second-order integration overshoots by several mV when a node switches within one time step of a slow sweep, and ngspice in its HSPICE mode restarts every point of a DC sweep of a latch with gmin stepping and loses the branch.
     - low
     - The sweep benches use backward Euler, and reversals of up to 10 mV are clamped in the analysis. The DC sweeps of the cross-checks run without the HSPICE mode.
     - tests/test_study_butterfly.py (noise limit); tests/test_study_crosscheck.py
   * - F9
     - A plain inverter of minimum devices never reaches half the supply at fs and 125 C, so the lag of the hysteresis triangle cannot be measured there.
     - low
     - The hysteresis analysis leaves out the lag figure with a note in that case and keeps every other error.
     - tests/test_study_hysteresis.py


5. Review of the step 4 revision
================================

The plan was revised after step 1: the control cell was split into an address latch (rf_abuf) and a clock gate (rf_cgate), latch enables got a minimum pulse width, address setup moved to the rising edge, the CI budget was recounted and the read stage measured on extracted cells entered the access budget. One reviewer who had no part in the revision worked cases through it. The table below carries those findings into the project with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR11
     - A bidirectional RBL pin on rf_olatch is a load that sign-off never drives, so the latch's only data input is never driven in the logic and arcs checks.
     - high
     - The holder is a separate three-state output (RBH), RBL stays a plain input, and the tiler joins the two in the block.
     - signoff logic, liberty and arcs on rf_olatch
     - Covered for logic, liberty and delay arcs in the sign-off run in ``bash .ci/run`` on commit d6457f6: RBH0 and RBH1 are three-state outputs, and RBL0, RBL1 and HALF are inputs that the logic check drives. Sign-off simulates no setup, hold or width of rf_olatch, which tests/test_olatch_constraints.py checks instead (irvane:tool:olatch_constraints).
   * - DR12
     - The access budget at tt sums to 2,900 ns of the 3,000 ns limit with RBL timed from an ideal enable, while a word-line edge of 0.5 to 1 us into eight 2.0 um gates delays RBL further.
     - high
     - The read path from RCLK to RBL is timed as soon as rf_wldrv exists. Above 2,500 ns at tt, RBL is split into two halves of four rows before the block is tiled.
     - read-path bench (benches/readpath.sp); access bench, row access_tt
     - Run. The read-path bench in the sign-off run in `bash .ci/run` on commit c8bfaf2 gives RCLK to RBL of 2,782 ns (read of 1) and 2,264 ns (read of 0) at tt on extracted cells, so RBL is to be split. The row read_path_tt stands in signoff/pending until the split is built. The word-line edges add 11 to 12 % to the RBL stage, less than the 40 % of the finding. RBL was split (section 8), and on the split column the same bench gives 2,442 ns at tt on commit d6457f6, so read_path_tt passes. RCLK to RD is 4,719 ns, over the access limit, which stands in signoff/pending (irvane:budget:output_latch).
   * - DR13
     - With RCLK tied to the inverse of WCLK, a read of the word written in the preceding phase starts while the cell still settles, so an access arc measured on settled data passes while RD latches stale data.
     - high in that mode
     - The access arc and the minimum RCLK high width are characterised on a read of the word written in the preceding phase.
     - project block run per corner; block Liberty
     - Open. It belongs to the block (steps 5 and 6) and stands in signoff/pending with the block rows.
   * - DR14
     - swap_word_lines rebuilds only layout and extraction, so the Icarus vector test keeps the vectors of the good block and passes. The budget left out block drc, lvs, pex and lef, re-extraction, pytest and model loading.
     - medium
     - The fault fails logic (rf8x8) only. The budget carries the missing rows, and step 5 times a phase first.
     - [[fault]] swap_word_lines; CI step times in the README
     - Open. It belongs to the block (step 5) and stands in signoff/pending (irvane:fault:swap_word_lines, irvane:review:R4_block_budget).
   * - DR15
     - Setup to the rising edge with hold to the falling edge cannot be checked by STA, and an address launched by a rising-edge register overwrites the previous word while both are met.
     - medium
     - WA, WEN, RA and REN are latched inside the block while their clock is low (rf_abuf and rf_cgate), so they have setup and hold at the rising edge only.
     - signoff logic and arcs on rf_abuf and rf_cgate; block constraint points
     - Covered for the cells. In the sign-off run in `bash .ci/run` on commit c8bfaf2, logic and arcs pass for rf_abuf and rf_cgate at tt and ss, with setup and hold of A and EN at the rising edge of CLK and the minimum low width of CLK, where sign-off finds each cell working 5 % past the Liberty figure and disturbed 30 % short of it. The block constraint points are open with R2.

6. Review of the row-side circuits
==================================

The word-line driver of the plan was a NAND of three literals and the clock followed by an inverter, with the NAND output as RWLB. Runs at the real loads put RWL about 1,080 ns after the clock at tt, so the driver was changed: the literals of each side are combined first by a NAND3 and an inverter, which settle while the clock is low, and each clock edge then passes a NAND2 and at most one inverter (RWLB from its own NAND2, RWL and WWL each from a NAND2 and an inverter). The decode bus was placed over a channel at the left of the driver and control columns, with one met1 stripe per pin, instead of beside the column. One reviewer who had no part in the change read the plan and the change and worked cases through them on schematic runs of their own. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - A short clock low phase lets the old row fire again. From the latch opening, the combined literals take about 1.5 us at tt and 5 us at ss, while the clock gate passes the next rising edge in 0.3 to 0.4 us, so with 1.0 us low phases at tt the old word is overwritten and the old RWL still drives RBL. STA passes, because the address met its setup at the rising edge.
     - high
     - WCLK and RCLK carry a minimum low width in the block Liberty and the Verilog model, measured on the block with the old row watched.
     - block constraint runs (steps 5 and 6)
     - Open, irvane:review:P1_low_width.
   * - P2
     - The address setup to the rising edge is set by the decode, not by the closing latch. At tt an address that reaches rf_abuf 0.5 to 0.8 us before the edge is captured, but the old WWL stays above 200 mV for 1.34 us, so both words are written.
     - medium
     - The block setup of WA and RA is the decode time from the latch opening less the clock-gate delay, and each constraint run checks that the old row's word lines stay under 40 mV.
     - block constraint points (step 5)
     - Open, with R2 (irvane:review:R2_rising_setup).
   * - P3
     - One 1.5 um nfet holds an idle word line or clock line against 10 or 12 off pfet fingers. At fs the pfets leak enough when hot that the idle line rises to about 80 mV at 70 °C and 320 mV at 125 °C, which writes an idle cell in standby.
     - medium
     - The WWL and RWL inverters have two 1.5 um nfet fingers, and the CK inverter four against its 24 pfet fingers. In a run of the extracted cells at fs and 125 °C with 30 fF on each line, the idle WWL and RWL sat at 102.6 mV, where the schematic with one finger gave 318.4 mV, and CK at 155.0 mV, where the enable latch of rf_cgate itself no longer holds its low level.
     - a standby bench across temperature at fs (make corners)
     - Fix applied. The bench is not written yet, irvane:review:P3_standby_bench.
   * - P4
     - The clock line also carries the clock inputs of the eight output latches and the junctions of the layout, which take the clock gate and the word-line driver over their tt budgets on schematic estimates.
     - medium
     - The stage delays are read from Liberty on extracted cells at a clock-line load that holds an allowance for the output latches, and the read-path bench carries the same allowance until rf_olatch exists.
     - Liberty of rf_cgate and rf_wldrv; read-path bench
     - Run. With 40 fF for the output latches on the read clock line, rf_cgate takes 607.8 ns into it at tt and rf_wldrv 759.9 ns to RWL and 631.0 ns to WWL, over their budgets, while RWLB holds at 487.8 ns (README, section 5.3). The misses stand in signoff/pending (irvane:budget:clock_gate, irvane:budget:word_line).
   * - P5
     - The word lines turn off more slowly than they turn on (WWL falls about 2 us after WCLK at tt on schematics), and RWL and RWLB switch up to several hundred ns apart, so a read port can stay on after the holder of the output latch drives RBL.
     - low
     - The turn-off delays are stated from Liberty and the WD hold of the block is taken from them. A port against holder case is run when rf_olatch exists.
     - Liberty of rf_wldrv; output-latch bench (second half of step 4)
     - Turn-off delays in the README. In the idle bench the port of the read row stays on for 2.5 us after RCK falls, while the holders drive its half, and both halves and RD stay within 1.9 mV of their rails at tt and ss in the sign-off run in ``bash .ci/run`` on commit d6457f6. The two drive the same value there, because the latch has just taken it from that port.
   * - P6
     - The 0.65 um pfet fingers leak several times more per um than wide pfets, so the row side draws more standby current than the 64 storage cells.
     - low
     - The periphery's share of leakage is reported beside the array's.
     - Liberty leakage of rf_wldrv, rf_abuf and rf_cgate
     - Stated in the README.
   * - P7
     - The channel gives the gated read clock a route to the eight rows only, not to the output latches below the bit columns.
     - low
     - The tiler routes CK of the read clock gate to the output latches, and that route joins the clock-line load.
     - block lvs (step 5)
     - Open with the tiler, irvane:cell:rf8x8.
   * - P8
     - The next address reaches the decode while the clock is still high. No failure was found, but the margin rests on sizes.
     - low, unconfirmed
     - The block runs check that the old and next rows' word lines stay under 40 mV during the low phase.
     - block runs (step 5)
     - Open with the block, irvane:cell:rf8x8.
   * - P9
     - The change did not list every device size.
     - low
     - Every finger is listed with its width and gate in cells/rf_wldrv.spice, rf_abuf.spice and rf_cgate.spice, which lvs holds the layouts to.
     - signoff lvs
     - Covered by lvs of the three cells in the sign-off run of section 5 of the README.

7. Findings of step 4
=====================

The runs and read-backs of this step showed the points below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Case
     - Severity
     - Action
     - Covered by
   * - F10
     - The hold tables of rf_stcell and rf_6tcell were named by the written value, while Liberty names a constraint by the edge of its data pin, and a hold run moves WBL away from the written value. The two tables differ by 2 to 14 ns, so sign-off's arcs check passed either way.
     - low
     - Constraints are named by the edge of the data in one place of the characteriser (cells.constraint_table), which rf_abuf and rf_cgate use too.
     - tests/test_char_cells.py, test_constraint_named_by_the_data_edge
   * - F11
     - On extracted cells the clock gate into its line of eight driver inputs took 709 ns at tt against about 400 ns, because each rf_wldrv takes RCK on 18.6 fF.
     - medium
     - The NAND2 and the CK inverter of rf_cgate were doubled in the unused width of the cell, which brought the stage to 567 ns in the read-path bench, with 40 fF for the output latches added to the line since. The rest stands in signoff/pending (irvane:budget:clock_gate).
     - read-path bench; Liberty of rf_cgate
   * - F12
     - The falling clock takes CK down in about 1.6 us and RWL in about 3.2 us at tt, because the NAND2 outputs that end a phase rise through 0.65 um pfets into wide gates, while the address latches are already open.
     - medium
     - The block runs must show that no old or next row's word line rises above 40 mV in the low phase (finding P8), and the minimum low width of the clocks covers the turn-off (finding P1).
     - block runs (step 5)
   * - F13
     - rf_abuf took 1.8 to 3.2 us at tt and 6.4 to 17.9 us at ss from CLK falling to AT and AF on a 42 fF address line, because its latch had minimum devices. Wider output buffers did not help on schematic runs, while wider latch devices halved the delay at ss.
     - medium
     - The clocked input inverter and the storage inverter of rf_abuf have 1.0 um nfets and two 0.65 um pfet fingers for each device. rf_cgate keeps its latch. On the extracted cell the delays fell to 1.6 to 2.4 us at tt and 4.9 to 9.8 us at ss, and the minimum low width of CLK from 1,496 to 859 ns at tt.
     - Liberty of rf_abuf (README, section 5.3)
   * - F14
     - The documents gave Q low at power-up, the access rows as unmeasured, and -40 °C hysteresis from sweeps faster than the ST inverter settles.
     - low
     - Wording corrected, and sf -40 °C hysteresis listed under irvane:corners:hysteresis_hot.
     - README, sections 2, 6.2 and 6.4

8. Review of the split read bit line
====================================

The read-path bench of step 4 gave 2,782 ns from RCLK to RBL at tt, over the 2,500 ns of finding DR12, so the read bit line of each column is cut between rows 3 and 4 and merged in the output latch. RBL0 carries rows 0 to 3 on the rf_rport line. RBL1 carries rows 4 to 7 and runs down over rows 0 to 3 on a second met2 track (floorplan.RBL1_X), which the tiler draws over the free left part of rf_rport. rf_olatch takes both halves and the half select HALF, the latched RA[2], and holds each half with its own three-state holder output. One reviewer who had no part in the change got the requirements and the plan, with the first schematic of rf_olatch (transmission gates from the selected half into the storage node), and worked cases through it with runs of their own on that schematic. The table below gives the findings and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - At fs and 55 °C or hotter, the closed latch loses a stored 0 to the leakage of the pfets and RD turns to 1 with no read, 3.7 us after RCK falls at 70 °C, even with both halves held at 0.
     - high
     - The nfets of the feedback clocked inverter are 1.26 um instead of 0.42 um.
     - idle bench (benches/idle.sp) at every corner through ``make corners``, where a lost value shows as an RD glitch of the full swing
     - Fix applied in schematic and layout. A run of the extracted cell at fs and 70 °C, a read of 0 and a 200 us idle with four ports holding 1 on each half, left RD at 13 mV.
   * - S2
     - At fs and 40 °C the holders, with 1.0 um nfets, leave RBL0 47 mV and RBL1 61 mV from VSS after a 200 us idle, over the 40 mV bound.
     - medium
     - The holder nfets are 2.0 um, as wide as those of the read port.
     - idle bench through ``make corners``
     - Fix applied. In the same run of the extracted cell both halves ended 12 mV from VSS at 25 °C, 22 mV at 40 °C, 41 mV at 55 °C and 83 mV at 70 °C, so hot fs stays outside the read range that the datasheet states (finding DR8).
   * - S3
     - The latch alone took 1,019 ns from RBL1 to RD at tt on the schematic against a budget of about 400 ns, and a row judged at RBL passes a column that misses the access limit at RD.
     - high
     - The read-path bench also prints RCLK to RD. The transmission gates were taken out of the data path: each half drives only the gates of its own clocked input inverter, enabled by RCK with HALF low or high through a NAND2 and an inverter, so the bit line carries no internal node of the latch.
     - read-path bench (rows read_out_1, read_out_0); Liberty of rf_olatch
     - Fix applied. In a sign-off run of the first layout the latch put 17.3 fF on each half and RCLK to RD took 5,378 ns at tt. With the input inverters the half sees 5.3 fF, and the sign-off run in ``bash .ci/run`` on commit d6457f6 gives 2,442 ns to RBL and 4,719 ns to RD at tt. The miss stands in signoff/pending (irvane:budget:output_latch).
   * - S4
     - HALF comes from the RA[2] address latch, which opens as RCLK falls, while RCK falls one clock-gate delay later, so a new RA[2] can reach the select before the output latch closes and store the other half's stale value.
     - medium
     - HALF is taken from a seventh rf_abuf whose clock is the gated read clock CK, so that it is transparent only while RCK is low and changes only after the output latches have closed. The tiler places it in the control column.
     - block run with RA[2] moved in the high phase (step 5)
     - Open with the tiler (irvane:review:S4_half_latch).
   * - S5
     - A bench that reads row 0 times the faster half. RBL1 also runs over rows 0 to 3, beside RBL0.
     - medium
     - The read-path bench reads row 7 on RBL1, with the wire of that line over eight rows and its coupling to RBL0 over four.
     - read-path bench
     - Fix applied in benches/readpath.sp.
   * - S6
     - The data arcs of RBL0 and RBL1 exist only with HALF at one level, and the plan named no condition for them.
     - medium
     - The characteriser times each data arc in every side state that lets it through and writes the slowest, and sign-off's logic and arcs checks judge the delays without a condition.
     - signoff logic, liberty and arcs on rf_olatch
     - Covered for delays, transitions, capacitance, energy and leakage. Sign-off simulates none of the setup, hold and RCK width entries of rf_olatch, so tests/test_olatch_constraints.py stands in (irvane:tool:olatch_constraints).
   * - S7
     - 28 devices with the widths of the plan do not fit in 8.73 x 4.30 um.
     - medium
     - rf_olatch is three rows high (8.73 x 12.90 um, 40 devices in 54 fingers after the fix of S3), under the rf_wdrv row. The control column beside it is eight rows high, so the column cells cost the block no height.
     - signoff drc and lvs on rf_olatch; the kit's full deck on the abutment arrays
     - Fix applied.
