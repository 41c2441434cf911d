* readlevel.sp: RBL level and read time against leaking ports
* ------------------------------------------------------------------------------

.param enable_at   = 100n
.param enable_edge = 10n
.param window      = 10m
.param enable_mid  = {enable_at + enable_edge/2}

* The run ends 1 us after the window because find at the last time point can
* fall outside the run.
.param stop        = {window + 1u}

* ------------------------------------------------------------------------------
* supplies and enables
* ------------------------------------------------------------------------------

vsupply  vdd      0  {vdd}
vrwl     rwl      0  pwl(0 0     {enable_at} 0     {enable_at + enable_edge} {vdd})
vrwlb    rwlb     0  pwl(0 {vdd} {enable_at} {vdd} {enable_at + enable_edge} 0)

* Ramp of 1 V per ns from the 50 % point of the enable edge. Reading it with
* find gives the read times in ns, with no measure in seconds printed.
velapsed elapsed  0  pwl(0 {-enable_mid*1e9} {stop} {(stop - enable_mid)*1e9})

* ------------------------------------------------------------------------------
* column reading 1
* ------------------------------------------------------------------------------

* enabled row, QB = 0
xread1_0 0   rwl rwlb rbl1 vdd 0 rf_rport

* disabled rows, QB = vdd
xread1_1 vdd 0   vdd  rbl1 vdd 0 rf_rport
xread1_2 vdd 0   vdd  rbl1 vdd 0 rf_rport
xread1_3 vdd 0   vdd  rbl1 vdd 0 rf_rport
xread1_4 vdd 0   vdd  rbl1 vdd 0 rf_rport
xread1_5 vdd 0   vdd  rbl1 vdd 0 rf_rport
xread1_6 vdd 0   vdd  rbl1 vdd 0 rf_rport
xread1_7 vdd 0   vdd  rbl1 vdd 0 rf_rport

* periphery
cperiph1 rbl1 0 10f

* ------------------------------------------------------------------------------
* column reading 0
* ------------------------------------------------------------------------------

* enabled row, QB = vdd
xread0_0 vdd rwl rwlb rbl0 vdd 0 rf_rport

* disabled rows, QB = 0
xread0_1 0   0   vdd  rbl0 vdd 0 rf_rport
xread0_2 0   0   vdd  rbl0 vdd 0 rf_rport
xread0_3 0   0   vdd  rbl0 vdd 0 rf_rport
xread0_4 0   0   vdd  rbl0 vdd 0 rf_rport
xread0_5 0   0   vdd  rbl0 vdd 0 rf_rport
xread0_6 0   0   vdd  rbl0 vdd 0 rf_rport
xread0_7 0   0   vdd  rbl0 vdd 0 rf_rport

* periphery
cperiph0 rbl0 0 10f

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* RBL at the opposite rail
.ic v(rbl1)=0 v(rbl0)={vdd}

* Leakage sets the settled level. The default gmin of 1e-12 pulled the read
* of 1 down by 8 mV at ss and 25 mV at sf, both at -40 C.
.option gmin=1e-15

.tran 10n {stop} 0 200n

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------

* At fs and 125 C the read of 0 settles near 350 mV and never crosses vdd/2,
* so read0_ns finds nothing there.
.meas tran read1_ns            find v(elapsed) when v(rbl1)={vdd/2} rise=1
.meas tran read0_ns            find v(elapsed) when v(rbl0)={vdd/2} fall=1

* settled levels
.meas tran rbl_read1_mv        find par('1000*v(rbl1)') at={window}
.meas tran rbl_read0_mv        find par('1000*v(rbl0)') at={window}

* drift over the last fifth
.meas tran rbl_read1_early_mv  find par('1000*v(rbl1)') at={0.8*window}
.meas tran rbl_read0_early_mv  find par('1000*v(rbl0)') at={0.8*window}
.meas tran rbl_read1_drift_mv  param='rbl_read1_mv - rbl_read1_early_mv'
.meas tran rbl_read0_drift_mv  param='rbl_read0_mv - rbl_read0_early_mv'

.end
