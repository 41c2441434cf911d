* crosscheck_idle.sp: RBL halves left floating after a read of 0
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include @PORT@
.include @LATCH@

.param vdd   = 0.40
.param float = @FLOAT@
.param stop  = {float + 1u}

* met2 0.32 um wide: RBL0 over four rows, RBL1 over eight, side by side over four
.param rbl0_wire     = 1.40f
.param rbl1_wire     = 2.79f
.param rbl_pair_wire = 0.83f

vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* column between the reads of 0, holders cut
* ------------------------------------------------------------------------------

* Rows 0 to 3 and 5 to 7 hold 1, row 4 holds 0, and every port is off. The latch
* selects RBL1 and holds 0 with RCK low.
xport0  0    0 vdd rbl0 vdd 0 rf_rport
xport1  0    0 vdd rbl0 vdd 0 rf_rport
xport2  0    0 vdd rbl0 vdd 0 rf_rport
xport3  0    0 vdd rbl0 vdd 0 rf_rport
xport4  vdd  0 vdd rbl1 vdd 0 rf_rport
xport5  0    0 vdd rbl1 vdd 0 rf_rport
xport6  0    0 vdd rbl1 vdd 0 rf_rport
xport7  0    0 vdd rbl1 vdd 0 rf_rport

cwire0  rbl0 0    {rbl0_wire}
cwire1  rbl1 0    {rbl1_wire}
cpair   rbl0 rbl1 {rbl_pair_wire}

xlatch  rbl0 rbl1 vdd 0 rd rbh0 rbh1 vdd 0 rf_olatch
crd     rd   0    10f

* levels of the bench as the word line of row 4 has turned off
.ic v(rbl0)=@RBL0@ v(rbl1)=@RBL1@ v(rd)=0

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.option gmin=1e-15

.tran 10n {stop} 0 100n

.meas tran rbl0_end_mv find par('1000*v(rbl0)') at={float}
.meas tran rbl1_end_mv find par('1000*v(rbl1)') at={float}

.end
