* readpath.sp: RCLK to RBL through the clock gate and word-line driver
* ------------------------------------------------------------------------------

.param rclk_slew = 70n
.param rclk_ramp = {rclk_slew / 0.6}
.param edge      = 10n
.param max_step  = 20n

* At ss the word lines take 7 to 13 us to turn off after RCLK falls, because
* the NAND outputs that end a read (ckb in the clock gate, ry and RWLB in the
* driver) rise through 0.65 um pfets into wide gates. The low phase allows for
* that, and the data change only 5 us before the read of 0.
.param high      = 20u
.param low       = 40u
.param read1_at  = 2u
.param held_at   = {read1_at + high / 2}
.param read0_at  = {read1_at + high + low}
.param data_at   = {read0_at - 5u}
.param stop      = {read0_at + high}

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

* Wire capacitance from the nominal extract style of the kit's Magic tech file,
* $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech. Each wire is taken over field
* oxide (defaultareacap and defaultperimeter on both edges), plus sidewall
* coupling of cap / (spacing + offset) to the lines beside it. Quiet neighbours
* count as ground, and RWL to RWLB is a capacitor of its own because the two
* move in opposite directions.
*
*   layer   width    area        fringe       ground      sidewall, offset
*   met2    0.14 um  17.5 aF/um2 37.76 aF/um  77.97 aF/um 50 aF/um, 0.30 um
*   met3    0.33 um  12.37       40.99        86.06       74,       0.40
*
* The clock line is met2 on the decode bus, over eight rows and the seven
* control cells below row 0 (six rf_abuf and the write rf_cgate, taking the
* read gate as the lower one), 15 x 4.30 um = 64.5 um. Bus tracks sit at a
* 0.40 um pitch, so both neighbours are 0.26 um away (89.29 aF/um each).
* The word lines are met3 over eight rf_stcell, 8 x 4.92 um = 39.36 um, beside
* WWL (0.485 um, 83.62 aF/um), each other (1.03 um, 51.75 aF/um) and the RWLB
* of the mirrored row above (1.93 um, 31.76 aF/um).
.param ck_wire       = 16.55f
.param rwl_wire      = 6.68f
.param rwlb_wire     = 4.64f
.param rwl_rwlb_wire = 2.04f
.param rbl_periphery = 10f

* The gated read clock also reaches the eight rf_olatch cells, which are not drawn
* yet. Their clock inputs are taken at about the 5 fF of the rf_abuf clock pin.
.param olatch_clock  = 40f

* ------------------------------------------------------------------------------
* one row: driver, eight read ports and its word-line tracks
* ------------------------------------------------------------------------------

* Even columns store the value of qbeven on QB, odd columns that of qbodd.
.subckt readrow r0 r1 r2 ck rwl rwlb rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbeven qbodd vdd
xdriver 0      0   0    0    r0  r1  r2  ck wwl rwl rwlb vdd 0 rf_wldrv
xport0  qbeven rwl rwlb rbl0 vdd 0 rf_rport
xport1  qbodd  rwl rwlb rbl1 vdd 0 rf_rport
xport2  qbeven rwl rwlb rbl2 vdd 0 rf_rport
xport3  qbodd  rwl rwlb rbl3 vdd 0 rf_rport
xport4  qbeven rwl rwlb rbl4 vdd 0 rf_rport
xport5  qbodd  rwl rwlb rbl5 vdd 0 rf_rport
xport6  qbeven rwl rwlb rbl6 vdd 0 rf_rport
xport7  qbodd  rwl rwlb rbl7 vdd 0 rf_rport
cwl     rwl    0    {rwl_wire}
cwlb    rwlb   0    {rwlb_wire}
cpair   rwl    rwlb {rwl_rwlb_wire}
.ends readrow

* ------------------------------------------------------------------------------
* supply, read clock and data
* ------------------------------------------------------------------------------

vsupply vdd   0 {vdd}

vrclk   rclk  0 pwl(0 0
+                   {read1_at - rclk_ramp / 2}        0
+                   {read1_at + rclk_ramp / 2}        {vdd}
+                   {read1_at + high - rclk_ramp / 2} {vdd}
+                   {read1_at + high + rclk_ramp / 2} 0
+                   {read0_at - rclk_ramp / 2}        0
+                   {read0_at + rclk_ramp / 2}        {vdd})

* Column 0 reads 1 at read1_at and 0 at read0_at. Row 0 holds the value, and
* rows 1 to 7 hold its opposite in every column. The data change in the low
* phase, as a write would leave them.
vqbsel  qbsel 0 pwl(0 0     {data_at} 0     {data_at + edge} {vdd})
vqbinv  qbinv 0 pwl(0 {vdd} {data_at} {vdd} {data_at + edge} 0)

* Values held by the output latches, each the opposite of the coming read.
* They change while the latches are open in the read of 1.
vheld   held  0 pwl(0 0     {held_at} 0     {held_at + edge} {vdd})
vheldb  heldb 0 pwl(0 {vdd} {held_at} {vdd} {held_at + edge} 0)

* ------------------------------------------------------------------------------
* clock gate and clock line
* ------------------------------------------------------------------------------

xgate   vdd rclk ck vdd 0 rf_cgate
cwck    ck  0    {ck_wire}
colatch ck  0    {olatch_clock}

* ------------------------------------------------------------------------------
* rows, row 0 selected
* ------------------------------------------------------------------------------

*       R0  R1  R2  RCK RWL  RWLB  RBL0 .. RBL7                          QB even, odd
xrow0   vdd vdd vdd ck  rwl  rwlb  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbsel qbinv vdd readrow
xrow1   0   vdd vdd ck  rwl1 rwlb1 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbinv qbsel vdd readrow
xrow2   0   vdd vdd ck  rwl2 rwlb2 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbinv qbsel vdd readrow
xrow3   0   vdd vdd ck  rwl3 rwlb3 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbinv qbsel vdd readrow
xrow4   0   vdd vdd ck  rwl4 rwlb4 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbinv qbsel vdd readrow
xrow5   0   vdd vdd ck  rwl5 rwlb5 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbinv qbsel vdd readrow
xrow6   0   vdd vdd ck  rwl6 rwlb6 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbinv qbsel vdd readrow
xrow7   0   vdd vdd ck  rwl7 rwlb7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 qbinv qbsel vdd readrow

* ------------------------------------------------------------------------------
* read bit lines and output-latch holders
* ------------------------------------------------------------------------------

* The holder drives RBL with the held value while CK is low and lets go as CK
* rises, as the output latch does through RBH.
.model holder sw vt={vdd / 2} vh=0 ron=1meg roff=1e15

cbl0    rbl0 0 {rbl_periphery}
cbl1    rbl1 0 {rbl_periphery}
cbl2    rbl2 0 {rbl_periphery}
cbl3    rbl3 0 {rbl_periphery}
cbl4    rbl4 0 {rbl_periphery}
cbl5    rbl5 0 {rbl_periphery}
cbl6    rbl6 0 {rbl_periphery}
cbl7    rbl7 0 {rbl_periphery}

shold0  rbl0 held  vdd ck holder
shold1  rbl1 heldb vdd ck holder
shold2  rbl2 held  vdd ck holder
shold3  rbl3 heldb vdd ck holder
shold4  rbl4 held  vdd ck holder
shold5  rbl5 heldb vdd ck holder
shold6  rbl6 held  vdd ck holder
shold7  rbl7 heldb vdd ck holder

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.tran 1n {stop} 0 {max_step}

.control
run
let supply = v(vdd)
let rclk   = v(rclk)
let ck     = v(ck)
let rwlb   = v(rwlb)
let rwl    = v(rwl)
let rbl    = v(rbl0)
set wr_singlescale
set wr_vecnames
wrdata readpath.dat supply rclk ck rwlb rwl rbl
.endc

.end
