* crosscheck_noise_source.sp: latch hold margin by series noise sources
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include @NETLIST@

.option gmin=1e-15

.param vdd   = 0.40
.param sense = @SENSE@

Vdd  vdd 0 {vdd}
Vn   vn  0 0

* The noise raises the input of one inverter and lowers the other, with the
* sense that pushes the stored state towards a flip. Bit lines hold the
* opposite data, as in the butterfly bench.
Bq   qgate  0 V = v(q) + sense * v(vn)
Bqb  qbgate 0 V = v(qb) - sense * v(vn)
Vwbl  wbl  0 {vdd * (1 + sense) / 2}
Vwblb wblb 0 {vdd * (1 - sense) / 2}

Xcell wbl wblb 0 q qb vdd 0 qgate qbgate @CELL@

.nodeset v(q)=@Q_START@ v(qb)=@QB_START@

.control
dc vn 0 0.3 0.0001
meas dc flip_v when v(q)=v(qb)
let flip_mv = flip_v * 1000
print flip_mv
.endc

.end
