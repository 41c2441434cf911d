* crosscheck_hysteresis_dc.sp: ST inverter thresholds by DC sweeps up and down
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include @NETLIST@

.option gmin=1e-15

.param vdd = 0.40

Vdd  vdd 0 {vdd}
Vq   q   0 0

* Q forced, QB is the output of the QB-side ST inverter
Xcell 0 0 0 q qb vdd 0 rf_stcell

.control
dc vq 0 0.4 0.0002
meas dc rising_v find v(q) when v(qb)=0.2
let rising_mv = rising_v * 1000
print rising_mv
dc vq 0.4 0 -0.0002
meas dc falling_v find v(q) when v(qb)=0.2
let falling_mv = falling_v * 1000
print falling_mv
.endc

.end
