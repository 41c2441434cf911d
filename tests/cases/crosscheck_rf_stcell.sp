* crosscheck_rf_stcell.sp: setup, hold and settling of WBL at falling WWL
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include @NETLIST@

.param supply      = 0.40
.param clock_slew  = @CLOCK_SLEW@
.param data_slew   = @DATA_SLEW@
.param setup_rise  = @SETUP_RISE@
.param setup_fall  = @SETUP_FALL@
.param hold_rise   = @HOLD_RISE@
.param hold_fall   = @HOLD_FALL@
.param preset_ramp = {100n/0.6}
.param clock_ramp  = {clock_slew/0.6}
.param data_ramp   = {data_slew/0.6}
.param close       = 30u
.param stop        = 60u

vvdd   vdd  0  {supply}
vvss   vss  0  0

* WWL high from 2 us, crossing 50 % falling at close
vwwl   wwl  0  pwl(0 0 {2u-preset_ramp/2} 0 {2u+preset_ramp/2} {supply}
+                  {close-clock_ramp/2} {supply} {close+clock_ramp/2} 0)

* ------------------------------------------------------------------------------
* test cases
* ------------------------------------------------------------------------------

* the cell first takes the other value, then WBL crosses 50 % offset before close
.subckt setup_case wwl q qb vdd vss value=1 offset=0
vwbl   wbl  0  pwl(0 {(1-value)*supply} {close-offset-data_ramp/2} {(1-value)*supply}
+                  {close-offset+data_ramp/2} {value*supply})
vwblb  wblb 0  pwl(0 {value*supply} {close-offset-data_ramp/2} {value*supply}
+                  {close-offset+data_ramp/2} {(1-value)*supply})
xcell  wbl wblb wwl q qb vdd vss  rf_stcell
cq     q    0  1f
cqb    qb   0  1f
.ends setup_case

* the cell takes the value at 6 us, then WBL crosses 50 % leaving it offset after close
.subckt hold_case wwl q qb vdd vss value=1 offset=0
vwbl   wbl  0  pwl(0 {(1-value)*supply} {6u-preset_ramp/2} {(1-value)*supply}
+                  {6u+preset_ramp/2} {value*supply}
+                  {close+offset-data_ramp/2} {value*supply}
+                  {close+offset+data_ramp/2} {(1-value)*supply})
vwblb  wblb 0  pwl(0 {value*supply} {6u-preset_ramp/2} {value*supply}
+                  {6u+preset_ramp/2} {(1-value)*supply}
+                  {close+offset-data_ramp/2} {(1-value)*supply}
+                  {close+offset+data_ramp/2} {value*supply})
xcell  wbl wblb wwl q qb vdd vss  rf_stcell
cq     q    0  1f
cqb    qb   0  1f
.ends hold_case

* each figure as given, then moved by half its magnitude towards failure
xsetup_rise_at    wwl q1 qb1 vdd vss  setup_case value=1 offset={setup_rise}
xsetup_rise_short wwl q2 qb2 vdd vss  setup_case value=1 offset={setup_rise-abs(setup_rise)/2}
xsetup_fall_at    wwl q3 qb3 vdd vss  setup_case value=0 offset={setup_fall}
xsetup_fall_short wwl q4 qb4 vdd vss  setup_case value=0 offset={setup_fall-abs(setup_fall)/2}
xhold_rise_at     wwl q5 qb5 vdd vss  hold_case  value=1 offset={hold_rise}
xhold_rise_short  wwl q6 qb6 vdd vss  hold_case  value=1 offset={hold_rise-abs(hold_rise)/2}
xhold_fall_at     wwl q7 qb7 vdd vss  hold_case  value=0 offset={hold_fall}
xhold_fall_short  wwl q8 qb8 vdd vss  hold_case  value=0 offset={hold_fall-abs(hold_fall)/2}

* the WWL edge alone moves Q and QB, so a hold case is judged against a cell whose WBL
* does not leave the value before the end of the run
xhold_rise_keep   wwl qk1 qbk1 vdd vss hold_case  value=1 offset=40u
xhold_fall_keep   wwl qk0 qbk0 vdd vss hold_case  value=0 offset=40u
bdev5  dev5  0  v=max(abs(v(q5)-v(qk1)), abs(v(qb5)-v(qbk1)))
bdev6  dev6  0  v=max(abs(v(q6)-v(qk1)), abs(v(qb6)-v(qbk1)))
bdev7  dev7  0  v=max(abs(v(q7)-v(qk0)), abs(v(qb7)-v(qbk0)))
bdev8  dev8  0  v=max(abs(v(q8)-v(qk0)), abs(v(qb8)-v(qbk0)))

* ------------------------------------------------------------------------------
* final levels
* ------------------------------------------------------------------------------

.meas tran setup_rise_at_q     find v(q1)  at={stop}
.meas tran setup_rise_at_qb    find v(qb1) at={stop}
.meas tran setup_rise_short_q  find v(q2)  at={stop}
.meas tran setup_rise_short_qb find v(qb2) at={stop}
.meas tran setup_fall_at_q     find v(q3)  at={stop}
.meas tran setup_fall_at_qb    find v(qb3) at={stop}
.meas tran setup_fall_short_q  find v(q4)  at={stop}
.meas tran setup_fall_short_qb find v(qb4) at={stop}
.meas tran hold_rise_at_q      find v(q5)  at={stop}
.meas tran hold_rise_at_qb     find v(qb5) at={stop}
.meas tran hold_rise_short_q   find v(q6)  at={stop}
.meas tran hold_rise_short_qb  find v(qb6) at={stop}
.meas tran hold_fall_at_q      find v(q7)  at={stop}
.meas tran hold_fall_at_qb     find v(qb7) at={stop}
.meas tran hold_fall_short_q   find v(q8)  at={stop}
.meas tran hold_fall_short_qb  find v(qb8) at={stop}

* largest departure from the kept cell once WWL starts to fall
.meas tran hold_rise_at_departure    max v(dev5) from={close-clock_ramp/2} to={stop}
.meas tran hold_rise_short_departure max v(dev6) from={close-clock_ramp/2} to={stop}
.meas tran hold_fall_at_departure    max v(dev7) from={close-clock_ramp/2} to={stop}
.meas tran hold_fall_short_departure max v(dev8) from={close-clock_ramp/2} to={stop}

* ------------------------------------------------------------------------------
* settling after a write at the setup time
* ------------------------------------------------------------------------------

* WWL through 50 %, then the last entry of Q and QB into the band within 10 % of the
* supply from their new rails
.meas tran settle_close    when v(wwl)={supply/2} fall=1
.meas tran settle_rise_q   when v(q1)={0.9*supply}  rise=last
.meas tran settle_rise_qb  when v(qb1)={0.1*supply} fall=last
.meas tran settle_fall_q   when v(q3)={0.1*supply}  fall=last
.meas tran settle_fall_qb  when v(qb3)={0.9*supply} rise=last

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=8e-14

.control
set num_threads=1

* find needs the run to go past stop
tran 5n 61u 0 50n
quit
.endc

.end
