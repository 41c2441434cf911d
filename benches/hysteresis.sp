* hysteresis.sp: ST inverter thresholds and ramp lag
* ------------------------------------------------------------------------------

* The triangle takes 1 s per half at 0.40 V and slows by e for every 40 mV
* below, so that the cell settles at each point down to 0.15 V. A plain
* inverter of the same devices sees the same triangle, and its difference of
* thresholds is the lag of the ramp.
.param half = {1.0 * exp((0.40 - vdd) / 0.04)}
.param step = {half / 4000}

* supplies and bit lines, word line off
Vdd   vdd  0 {vdd}
Vwwl  wwl  0 0
Vwbl  wbl  0 0
Vwblb wblb 0 0

* forced storage node Q, triangle from 0 to the supply and back
Vtri  tri  0 PWL(0 0 {half} {vdd} {2 * half} 0)

* cell under test: Q forced, QB is the output of the QB-side ST inverter
Xcell wbl wblb wwl tri qb vdd 0 rf_stcell

* lag reference
.subckt ref_inverter in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends ref_inverter
Xref tri refout vdd 0 ref_inverter

* Backward Euler, because the second-order methods overshoot by several mV
* when a node switches within one step, and the sweep is quasi-static. The
* default gmin of 1e-12 carries as much current as the devices at -40 C and
* took the ss margin from about 240 mV to 49 mV there.
.option method=gear maxord=1 gmin=1e-15
.tran {step} {2 * half} 0 {step}

.control
run
let supply  = v(vdd)
let st_in   = v(tri)
let st_out  = v(qb)
let ref_in  = v(tri)
let ref_out = v(refout)
set wr_singlescale
set wr_vecnames
wrdata hysteresis.dat supply st_in st_out ref_in ref_out
.endc

.end
