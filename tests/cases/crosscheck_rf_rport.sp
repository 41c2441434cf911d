* crosscheck_rf_rport.sp: QB capacitance, off device and QB-RBL energy
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include @NETLIST@

.param supply = 0.40
.param slew   = @SLEW@
.param load   = @LOAD@
.param ramp   = {slew/0.6}
.param first  = {5u-ramp/2}
.param second = {25u-ramp/2}
.param stop   = 45u

vvdd      vdd         0  {supply}
vvss      vss         0  0

* ------------------------------------------------------------------------------
* QB capacitance, port enabled
* ------------------------------------------------------------------------------

xpin      qb rwl rwlb rbl vdd vss  rf_rport
vqb       qb          0  dc 0 ac 1
vrwl      rwl         0  {supply}
vrwlb     rwlb        0  0
crbl      rbl         0  1f

* ------------------------------------------------------------------------------
* pull-up off device alone
* ------------------------------------------------------------------------------

xoff      off_drain off_source off_source off_source  sky130_fd_pr__pfet_01v8  w=2 l=0.15
voff      off_source  0  {supply}
voffd     off_drain   0  0

* ------------------------------------------------------------------------------
* QB-RBL edges, on a supply of their own
* ------------------------------------------------------------------------------

xedge     edge_qb edge_rwl edge_rwlb edge_rbl edge_vdd vss  rf_rport
vedge     edge_vdd    0  {supply}
vedgeqb   edge_qb     0  pwl(0 0 {first} 0 {first+ramp} {supply}
+                            {second} {supply} {second+ramp} 0)
vedgerwl  edge_rwl    0  {supply}
vedgerwlb edge_rwlb   0  0
cedge     edge_rbl    0  {load}

* supply energy of each RBL edge, less leakage and the load charge
.meas tran charge_fall  integ i(vedge) from={first}  to={second}
.meas tran charge_rise  integ i(vedge) from={second} to={stop}
.meas tran current_low  find  i(vedge) at={first}
.meas tran current_high find  i(vedge) at={second}
.meas tran current_end  find  i(vedge) at={stop}
.meas tran energy_fall  param='-supply*charge_fall + supply*(current_low+current_high)/2*(second-first)'
.meas tran energy_rise  param='-supply*charge_rise + supply*(current_high+current_end)/2*(stop-second) - load*supply*supply'

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=8e-14

.control
set num_threads=1

* sweep counters, kept in the const plot so that they outlive each analysis
let points = 160
let index  = 0
let bias   = 0

* off current at the leakage gmin
option gmin=1e-15
op
let off_current = -i(voff)
echo off_current $&off_current
option gmin=1e-12

* QB capacitance sweep
* The 2.5 mV steps resolve the Miller peak where RBL switches, and at 100 Hz
* the slow RBL node still follows QB.
while const.index <= const.points
  let const.bias = const.index * 0.40 / const.points
  alter vqb dc = $&bias
  ac lin 1 100 100
  let capacitance = -imag(i(vqb)) / (2 * pi * 100)
  echo qb_capacitance $&bias $&capacitance
  let const.index = const.index + 1
end

* QB rises at 5 us and falls at 25 us
* The run goes 1 us past stop because find fails on the last point.
tran 5n 46u 0 50n
quit
.endc

.end
