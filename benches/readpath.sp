* readpath.sp: RCLK to RBL and RD through the clock gate and word-line driver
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
*   met2    0.32     17.5        37.76        81.12       50,       0.30
*   met3    0.33 um  12.37       40.99        86.06       74,       0.40
*
* The clock line is met2 on the decode bus, over eight rows and the seven
* control cells below row 0 (six rf_abuf and the write rf_cgate, taking the
* read gate as the lower one), 15 x 4.30 um = 64.5 um. Bus tracks sit at a
* 0.40 um pitch, so both neighbours are 0.26 um away (89.29 aF/um each).
* The word lines are met3 over eight rf_stcell, 8 x 4.92 um = 39.36 um, beside
* WWL (0.485 um, 83.62 aF/um), each other (1.03 um, 51.75 aF/um) and the RWLB
* of the mirrored row above (1.93 um, 31.76 aF/um).
*
* The read bit line is cut between rows 3 and 4. RBL0 is met2 0.32 um wide over
* rows 0 to 3, 4 x 4.30 um = 17.2 um, and RBL1 runs over rows 4 to 7 and then
* down over rows 0 to 3 to the output latch, 34.4 um. Over rows 0 to 3 the two
* lie 1.05 um apart centre to centre, a spacing of 0.73 um (48.54 aF/um).
*
*   ck_wire        64.5 um x (77.97 + 2 x 89.29) aF/um           = 16.55 fF
*   rwl_wire       39.36 um x (86.06 + 83.62) aF/um               =  6.68 fF
*   rwlb_wire      39.36 um x (86.06 + 31.76) aF/um               =  4.64 fF
*   rwl_rwlb_wire  39.36 um x 51.75 aF/um                         =  2.04 fF
*   rbl0_wire      17.2 um x 81.12 aF/um                          =  1.40 fF
*   rbl1_wire      34.4 um x 81.12 aF/um                          =  2.79 fF
*   rbl_pair_wire  17.2 um x 48.54 aF/um                          =  0.83 fF
.param ck_wire       = 16.55f
.param rwl_wire      = 6.68f
.param rwlb_wire     = 4.64f
.param rwl_rwlb_wire = 2.04f
.param rbl0_wire     = 1.40f
.param rbl1_wire     = 2.79f
.param rbl_pair_wire = 0.83f

* RD carries the load of the access figure
.param rd_load       = 10f

* The eight rf_olatch clock inputs take 103.8 fF on the clock line, 12.98 fF each
* by charge over swing in lib/rf8x8_tt.lib (12.83 fF at ss). The latch of column 0
* is an instance, so the other seven are lumped as 7/8 of the total.
.param olatch_clock  = 103.8f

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
* one column: the two halves of its read bit line
* ------------------------------------------------------------------------------

.subckt halves rbl0 rbl1
cwire0  rbl0 0    {rbl0_wire}
cwire1  rbl1 0    {rbl1_wire}
cpair   rbl0 rbl1 {rbl_pair_wire}
.ends halves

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

* Column 0 reads 1 at read1_at and 0 at read0_at. Row 7 holds the value, and
* rows 0 to 6 hold its opposite in every column. The data change in the low
* phase, as a write would leave them.
vqbsel  qbsel 0 pwl(0 0     {data_at} 0     {data_at + edge} {vdd})
vqbinv  qbinv 0 pwl(0 {vdd} {data_at} {vdd} {data_at + edge} 0)

* Values held on columns 1 to 7, each the opposite of the coming read. They
* change while the holders are off in the read of 1.
vheld   held  0 pwl(0 0     {held_at} 0     {held_at + edge} {vdd})
vheldb  heldb 0 pwl(0 {vdd} {held_at} {vdd} {held_at + edge} 0)

* ------------------------------------------------------------------------------
* clock gate and clock line
* ------------------------------------------------------------------------------

xgate   vdd rclk ck vdd 0 rf_cgate
cwck    ck  0    {ck_wire}
colatch ck  0    {olatch_clock * 7 / 8}

* ------------------------------------------------------------------------------
* rows, row 7 selected
* ------------------------------------------------------------------------------

* Rows 0 to 3 sit on the RBL0 halves and rows 4 to 7 on the RBL1 halves. Row 7
* is read, because RBL1 also runs down over rows 0 to 3 and is the slower half.
*       R0  R1  R2  RCK RWL   RWLB   RBL half of columns 0 to 7                          QB even, odd
xrow0   0   vdd vdd ck  rwl0  rwlb0  rbl0_0 rbl0_1 rbl0_2 rbl0_3 rbl0_4 rbl0_5 rbl0_6 rbl0_7 qbinv qbsel vdd readrow
xrow1   0   vdd vdd ck  rwl1  rwlb1  rbl0_0 rbl0_1 rbl0_2 rbl0_3 rbl0_4 rbl0_5 rbl0_6 rbl0_7 qbinv qbsel vdd readrow
xrow2   0   vdd vdd ck  rwl2  rwlb2  rbl0_0 rbl0_1 rbl0_2 rbl0_3 rbl0_4 rbl0_5 rbl0_6 rbl0_7 qbinv qbsel vdd readrow
xrow3   0   vdd vdd ck  rwl3  rwlb3  rbl0_0 rbl0_1 rbl0_2 rbl0_3 rbl0_4 rbl0_5 rbl0_6 rbl0_7 qbinv qbsel vdd readrow
xrow4   0   vdd vdd ck  rwl4  rwlb4  rbl1_0 rbl1_1 rbl1_2 rbl1_3 rbl1_4 rbl1_5 rbl1_6 rbl1_7 qbinv qbsel vdd readrow
xrow5   0   vdd vdd ck  rwl5  rwlb5  rbl1_0 rbl1_1 rbl1_2 rbl1_3 rbl1_4 rbl1_5 rbl1_6 rbl1_7 qbinv qbsel vdd readrow
xrow6   0   vdd vdd ck  rwl6  rwlb6  rbl1_0 rbl1_1 rbl1_2 rbl1_3 rbl1_4 rbl1_5 rbl1_6 rbl1_7 qbinv qbsel vdd readrow
xrow7   vdd vdd vdd ck  rwl   rwlb   rbl1_0 rbl1_1 rbl1_2 rbl1_3 rbl1_4 rbl1_5 rbl1_6 rbl1_7 qbsel qbinv vdd readrow

* ------------------------------------------------------------------------------
* column 0: output latch
* ------------------------------------------------------------------------------

* HALF is held high, so the latch reads RBL1. RBH0 and RBH1 are joined to their
* halves as the tiler joins them.
xhalves0 rbl0_0 rbl1_0 halves
xlatch   rbl0_0 rbl1_0 vdd ck rd rbl0_0 rbl1_0 vdd 0 rf_olatch
crd      rd     0      {rd_load}

* The latch starts holding 0, the opposite of the first read.
.ic v(rd)=0

* ------------------------------------------------------------------------------
* columns 1 to 7: ideal holders
* ------------------------------------------------------------------------------

* Each holder drives one half with the held value while CK is low and lets go
* as CK rises, as the output latch does through RBH0 and RBH1.
.model holder sw vt={vdd / 2} vh=0 ron=1meg roff=1e15

xhalves1 rbl0_1 rbl1_1 halves
xhalves2 rbl0_2 rbl1_2 halves
xhalves3 rbl0_3 rbl1_3 halves
xhalves4 rbl0_4 rbl1_4 halves
xhalves5 rbl0_5 rbl1_5 halves
xhalves6 rbl0_6 rbl1_6 halves
xhalves7 rbl0_7 rbl1_7 halves

*        RBL half  held   control
shold0_1 rbl0_1    heldb  vdd ck holder
shold1_1 rbl1_1    heldb  vdd ck holder
shold0_2 rbl0_2    held   vdd ck holder
shold1_2 rbl1_2    held   vdd ck holder
shold0_3 rbl0_3    heldb  vdd ck holder
shold1_3 rbl1_3    heldb  vdd ck holder
shold0_4 rbl0_4    held   vdd ck holder
shold1_4 rbl1_4    held   vdd ck holder
shold0_5 rbl0_5    heldb  vdd ck holder
shold1_5 rbl1_5    heldb  vdd ck holder
shold0_6 rbl0_6    held   vdd ck holder
shold1_6 rbl1_6    held   vdd ck holder
shold0_7 rbl0_7    heldb  vdd ck holder
shold1_7 rbl1_7    heldb  vdd ck holder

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
let rbl    = v(rbl1_0)
let rd     = v(rd)
set wr_singlescale
set wr_vecnames
wrdata readpath.dat supply rclk ck rwlb rwl rbl rd
.endc

.end
