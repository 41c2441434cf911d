* crosscheck_readlevel.sp: RBL operating point, stack current and capacitance
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include @NETLIST@

.param vdd     = 0.40
.param current = @CURRENT@

vsupply vdd   0  {vdd}

* ------------------------------------------------------------------------------
* columns of the readlevel bench
* ------------------------------------------------------------------------------

* row 0 on the given enables, rows 1 to 7 disabled with the opposite value
.subckt read1_column rbl rwl rwlb vdd
xport_0 0   rwl rwlb rbl vdd 0 rf_rport
xport_1 vdd 0   vdd  rbl vdd 0 rf_rport
xport_2 vdd 0   vdd  rbl vdd 0 rf_rport
xport_3 vdd 0   vdd  rbl vdd 0 rf_rport
xport_4 vdd 0   vdd  rbl vdd 0 rf_rport
xport_5 vdd 0   vdd  rbl vdd 0 rf_rport
xport_6 vdd 0   vdd  rbl vdd 0 rf_rport
xport_7 vdd 0   vdd  rbl vdd 0 rf_rport
cperiph rbl 0   10f
.ends read1_column

.subckt read0_column rbl rwl rwlb vdd
xport_0 vdd rwl rwlb rbl vdd 0 rf_rport
xport_1 0   0   vdd  rbl vdd 0 rf_rport
xport_2 0   0   vdd  rbl vdd 0 rf_rport
xport_3 0   0   vdd  rbl vdd 0 rf_rport
xport_4 0   0   vdd  rbl vdd 0 rf_rport
xport_5 0   0   vdd  rbl vdd 0 rf_rport
xport_6 0   0   vdd  rbl vdd 0 rf_rport
xport_7 0   0   vdd  rbl vdd 0 rf_rport
cperiph rbl 0   10f
.ends read0_column

* ------------------------------------------------------------------------------
* port enabled
* ------------------------------------------------------------------------------

* free RBL for the operating point
xlevel1  rbl1   vdd 0 vdd read1_column
xlevel0  rbl0   vdd 0 vdd read0_column

* RBL held for the current sweeps
xswept1  swept1 vdd 0 vdd read1_column
xswept0  swept0 vdd 0 vdd read0_column
vswept1  swept1 0   0
vswept0  swept0 0   {vdd}

* ------------------------------------------------------------------------------
* every port disabled
* ------------------------------------------------------------------------------

* The constant current is about 5000 times the leakage of a disabled column,
* so the rate of RBL gives its capacitance alone.
xcharged1 charged1 0 vdd vdd read1_column
xcharged0 charged0 0 vdd vdd read0_column
icharge1  0        charged1 {current}
icharge0  charged0 0        {current}
.ic v(charged1)=0 v(charged0)={vdd}

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.option gmin=1e-15

.control
op
let rbl_read1_mv = 1000 * v(rbl1)
let rbl_read0_mv = 1000 * v(rbl0)
print rbl_read1_mv rbl_read0_mv

* i(vswept) is the net current that the column drives into RBL
dc vswept1 0 0.2 0.001
wrdata current_read1.txt i(vswept1)
dc vswept0 0.2 0.4 0.001
wrdata current_read0.txt i(vswept0)

tran 0.5n 150n 0 0.5n
wrdata charge_read1.txt v(charged1)
wrdata charge_read0.txt v(charged0)
.endc

.end
