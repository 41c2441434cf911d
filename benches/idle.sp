* idle.sp: RBL hold and RD glitch across a 200 us read idle
* ------------------------------------------------------------------------------

* Edges and word-line delay are taken from the read path at ss, where CK
* swings in about 1 us and rf_wldrv answers in 1.6 to 2.5 us. The same times
* serve tt, where the longer gap before the port drives is the harder case.
.param rck_ramp  = 1u
.param wl_delay  = 2.5u
.param wl_ramp   = 1u
.param edge      = 10n
.param max_step  = 100n

* Each value is read twice, the second time after the idle. The first read
* of 1 follows a read of 0 that is under way at time 0, so the latch starts
* from a known state without an initial condition inside it.
.param high      = 20u
.param idle      = 200u
.param settle    = 10u
.param first_off = 2u
.param data1_at  = 10u
.param read1_at  = 20u
.param again1_at = {read1_at + high + idle}
.param data0_at  = {again1_at + high + settle}
.param read0_at  = {data0_at + settle}
.param again0_at = {read0_at + high + idle}
.param stop      = {again0_at + high + 2u}

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

* Read bit-line halves in met2 0.32 um wide, with the method and nominal Magic
* figures of benches/readpath.sp. RBL0 runs over rows 0 to 3, RBL1 over rows
* 4 to 7 and down over rows 0 to 3 beside RBL0, 1.05 um apart centre to centre.
*
*   rbl0_wire      17.2 um x (0.32 x 17.5 + 2 x 37.76) aF/um     =  1.40 fF
*   rbl1_wire      34.4 um x 81.12 aF/um                          =  2.79 fF
*   rbl_pair_wire  17.2 um x 50 / (0.73 + 0.30) aF/um             =  0.83 fF
.param rbl0_wire     = 1.40f
.param rbl1_wire     = 2.79f
.param rbl_pair_wire = 0.83f
.param rd_load       = 10f

* ------------------------------------------------------------------------------
* supply and control
* ------------------------------------------------------------------------------

vsupply vdd   0 {vdd}

* RCK is high at time 0 and every edge is centred on its time
vrck    rck   0 pwl(0 {vdd}
+                   {first_off - rck_ramp / 2}         {vdd}
+                   {first_off + rck_ramp / 2}         0
+                   {read1_at - rck_ramp / 2}          0
+                   {read1_at + rck_ramp / 2}          {vdd}
+                   {read1_at + high - rck_ramp / 2}   {vdd}
+                   {read1_at + high + rck_ramp / 2}   0
+                   {again1_at - rck_ramp / 2}         0
+                   {again1_at + rck_ramp / 2}         {vdd}
+                   {again1_at + high - rck_ramp / 2}  {vdd}
+                   {again1_at + high + rck_ramp / 2}  0
+                   {read0_at - rck_ramp / 2}          0
+                   {read0_at + rck_ramp / 2}          {vdd}
+                   {read0_at + high - rck_ramp / 2}   {vdd}
+                   {read0_at + high + rck_ramp / 2}   0
+                   {again0_at - rck_ramp / 2}         0
+                   {again0_at + rck_ramp / 2}         {vdd}
+                   {again0_at + high - rck_ramp / 2}  {vdd}
+                   {again0_at + high + rck_ramp / 2}  0)

* Row 0 is read for the value 1 on RBL0, and row 4 for the value 0 on RBL1.
* HALF changes with the data, while RCK is low.
vhalf   half  0 pwl(0 0 {data0_at} 0 {data0_at + edge} {vdd})

* row 0 word lines, one driver delay behind RCK
vrwl0   rwl0  0 pwl(0 {vdd}
+                   {first_off + wl_delay - wl_ramp / 2}         {vdd}
+                   {first_off + wl_delay + wl_ramp / 2}         0
+                   {read1_at + wl_delay - wl_ramp / 2}          0
+                   {read1_at + wl_delay + wl_ramp / 2}          {vdd}
+                   {read1_at + high + wl_delay - wl_ramp / 2}   {vdd}
+                   {read1_at + high + wl_delay + wl_ramp / 2}   0
+                   {again1_at + wl_delay - wl_ramp / 2}         0
+                   {again1_at + wl_delay + wl_ramp / 2}         {vdd}
+                   {again1_at + high + wl_delay - wl_ramp / 2}  {vdd}
+                   {again1_at + high + wl_delay + wl_ramp / 2}  0)
erwlb0  rwlb0 0 vol='vdd - v(rwl0)'

* row 4 word lines
vrwl4   rwl4  0 pwl(0 0
+                   {read0_at + wl_delay - wl_ramp / 2}          0
+                   {read0_at + wl_delay + wl_ramp / 2}          {vdd}
+                   {read0_at + high + wl_delay - wl_ramp / 2}   {vdd}
+                   {read0_at + high + wl_delay + wl_ramp / 2}   0
+                   {again0_at + wl_delay - wl_ramp / 2}         0
+                   {again0_at + wl_delay + wl_ramp / 2}         {vdd}
+                   {again0_at + high + wl_delay - wl_ramp / 2}  {vdd}
+                   {again0_at + high + wl_delay + wl_ramp / 2}  0)
erwlb4  rwlb4 0 vol='vdd - v(rwl4)'

* Row 0 holds 0 for the first read, then 1. Row 4 holds 0 throughout. The
* other rows hold the opposite of the value read.
vqb0    qb0   0 pwl(0 {vdd} {data1_at} {vdd} {data1_at + edge} 0)
vqbrest qbrest 0 pwl(0 {vdd} {data0_at} {vdd} {data0_at + edge} 0)

* ------------------------------------------------------------------------------
* column
* ------------------------------------------------------------------------------

*       QB     RWL  RWLB  RBL
xport0  qb0    rwl0 rwlb0 rbl0 vdd 0 rf_rport
xport1  qbrest 0    vdd   rbl0 vdd 0 rf_rport
xport2  qbrest 0    vdd   rbl0 vdd 0 rf_rport
xport3  qbrest 0    vdd   rbl0 vdd 0 rf_rport
xport4  vdd    rwl4 rwlb4 rbl1 vdd 0 rf_rport
xport5  qbrest 0    vdd   rbl1 vdd 0 rf_rport
xport6  qbrest 0    vdd   rbl1 vdd 0 rf_rport
xport7  qbrest 0    vdd   rbl1 vdd 0 rf_rport

cwire0  rbl0  0    {rbl0_wire}
cwire1  rbl1  0    {rbl1_wire}
cpair   rbl0  rbl1 {rbl_pair_wire}

* RBH0 and RBH1 are joined to their halves as the tiler joins them
xlatch  rbl0 rbl1 half rck rd rbl0 rbl1 vdd 0 rf_olatch
crd     rd    0    {rd_load}

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* Leakage sets the idle levels, and the default gmin of 1e-12 would add 0.4 pA
* on every node, as much as the disabled ports leak.
.option gmin=1e-15

.tran 10n {stop} 0 {max_step}

.control
run
let supply = v(vdd)
let rck    = v(rck)
let rbl0   = v(rbl0)
let rbl1   = v(rbl1)
let rd     = v(rd)
set wr_singlescale
set wr_vecnames
wrdata idle.dat supply rck rbl0 rbl1 rd
.endc

.end
