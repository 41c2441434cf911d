* crosscheck_write.sp: rf_stcell write times, driven and ideal bit lines
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include @NETLIST@

.param vdd        = 0.40
.param edge       = 10n
.param data1_at   = 1u
.param write1_at  = 21u
.param data0_at   = 25u
.param write0_at  = 45u
.param pulse      = 2u
.param stop       = 48u

* The driver takes about 2 us to swing the loaded bit lines at tt, so the data
* leads each word-line pulse by 20 us.

* ------------------------------------------------------------------------------
* bit-line driver, 2.0 um devices
* ------------------------------------------------------------------------------

.subckt driver wd wbl wblb vdd vss
xpb wblb wd   vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.53 pd=4.53 as=0.53 ps=4.53
xnb wblb wd   vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.53 pd=4.53 as=0.53 ps=4.53
xpt wbl  wblb vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.53 pd=4.53 as=0.53 ps=4.53
xnt wbl  wblb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.53 pd=4.53 as=0.53 ps=4.53
.ends driver

* ------------------------------------------------------------------------------
* eight-row column, row 0 written
* ------------------------------------------------------------------------------

.subckt column wbl wblb wwl q qb vdd vss
xrow_0 wbl wblb wwl q   qb   vdd vss rf_stcell
xrow_1 wbl wblb vss q_1 qb_1 vdd vss rf_stcell
xrow_2 wbl wblb vss q_2 qb_2 vdd vss rf_stcell
xrow_3 wbl wblb vss q_3 qb_3 vdd vss rf_stcell
xrow_4 wbl wblb vss q_4 qb_4 vdd vss rf_stcell
xrow_5 wbl wblb vss q_5 qb_5 vdd vss rf_stcell
xrow_6 wbl wblb vss q_6 qb_6 vdd vss rf_stcell
xrow_7 wbl wblb vss q_7 qb_7 vdd vss rf_stcell
.ends column

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------

vsupply vdd  0 {vdd}

vwd     wd   0 pwl(0 0 {data1_at} 0 {data1_at + edge} {vdd}
+                      {data0_at} {vdd} {data0_at + edge} 0)
vwdb    wdb  0 pwl(0 {vdd} {data1_at} {vdd} {data1_at + edge} 0
+                      {data0_at} 0 {data0_at + edge} {vdd})

vwwl    wwl  0 pwl(0 0 {write1_at} 0 {write1_at + edge} {vdd}
+                      {write1_at + pulse} {vdd} {write1_at + pulse + edge} 0
+                      {write0_at} 0 {write0_at + edge} {vdd}
+                      {write0_at + pulse} {vdd} {write0_at + pulse + edge} 0)

* ------------------------------------------------------------------------------
* columns
* ------------------------------------------------------------------------------

* through the driver
xdriver  wd         wbl_driven  wblb_driven                      vdd 0 driver
xdriven  wbl_driven wblb_driven wwl         q_driven  qb_driven  vdd 0 column
bdriven  diff_driven 0 v = v(q_driven) - v(qb_driven)

* ideal bit lines, straight from the data sources
xideal   wd         wdb         wwl         q_ideal   qb_ideal   vdd 0 column
bideal   diff_ideal  0 v = v(q_ideal) - v(qb_ideal)

* row 0 holds 0, the others 1
.ic v(q_driven)=0          v(qb_driven)={vdd}    v(q_ideal)=0          v(qb_ideal)={vdd}
.ic v(xdriven.q_1)={vdd}   v(xdriven.qb_1)=0     v(xideal.q_1)={vdd}   v(xideal.qb_1)=0
.ic v(xdriven.q_2)={vdd}   v(xdriven.qb_2)=0     v(xideal.q_2)={vdd}   v(xideal.qb_2)=0
.ic v(xdriven.q_3)={vdd}   v(xdriven.qb_3)=0     v(xideal.q_3)={vdd}   v(xideal.qb_3)=0
.ic v(xdriven.q_4)={vdd}   v(xdriven.qb_4)=0     v(xideal.q_4)={vdd}   v(xideal.qb_4)=0
.ic v(xdriven.q_5)={vdd}   v(xdriven.qb_5)=0     v(xideal.q_5)={vdd}   v(xideal.qb_5)=0
.ic v(xdriven.q_6)={vdd}   v(xdriven.qb_6)=0     v(xideal.q_6)={vdd}   v(xideal.qb_6)=0
.ic v(xdriven.q_7)={vdd}   v(xdriven.qb_7)=0     v(xideal.q_7)={vdd}   v(xideal.qb_7)=0

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.option gmin=1e-15 chgtol=1e-18

.tran 1n {stop} 0 10n

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------

* from the 50 % point of each word-line rise to Q crossing QB
.meas tran write1_s        trig v(wwl) val={vdd/2} rise=1 targ v(diff_driven) val=0 rise=1 td={write1_at}
.meas tran write0_s        trig v(wwl) val={vdd/2} rise=2 targ v(diff_driven) val=0 fall=1 td={write0_at}
.meas tran write1_ideal_s  trig v(wwl) val={vdd/2} rise=1 targ v(diff_ideal)  val=0 rise=1 td={write1_at}
.meas tran write0_ideal_s  trig v(wwl) val={vdd/2} rise=2 targ v(diff_ideal)  val=0 fall=1 td={write0_at}
.meas tran write1_ns       param='1e9 * write1_s'
.meas tran write0_ns       param='1e9 * write0_s'
.meas tran write1_ideal_ns param='1e9 * write1_ideal_s'
.meas tran write0_ideal_ns param='1e9 * write0_ideal_s'

* driven bit lines as each word line rises
.meas tran wbl_write1_mv   find par('1000*v(wbl_driven)')  at={write1_at}
.meas tran wblb_write0_mv  find par('1000*v(wblb_driven)') at={write0_at}

.end
