* crosscheck_disable.sp: rf_rport disable from a DC sweep of the enables
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include @NETLIST@

.param supply = 0.40

vvdd      vdd         0  {supply}
vvss      vss         0  0
vrwl      rwl         0  {supply}
erwlb     rwlb        0  vdd rwl 1
vqbhigh   qb_high     0  {supply}
vqblow    qb_low      0  0

* ------------------------------------------------------------------------------
* driving stacks, RBL at mid-rail and at the driven rail
* ------------------------------------------------------------------------------

* read of 0, n stack
xzero     qb_high rwl rwlb zero_rbl vdd vss  rf_rport
vzero     zero_rbl    0  {supply/2}
xzeroref  qb_high rwl rwlb zero_ref vdd vss  rf_rport
vzeroref  zero_ref    0  0

* read of 1, p stack
xone      qb_low rwl rwlb one_rbl vdd vss  rf_rport
vone      one_rbl     0  {supply/2}
xoneref   qb_low rwl rwlb one_ref vdd vss  rf_rport
voneref   one_ref     0  {supply}

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=8e-14

.control
set num_threads=1

* RWL rising from 0, so the first point is the disabled port and the last the enabled one
dc vrwl 0 0.4 0.5m
let zero = abs(i(vzero) - i(vzeroref))
let one  = abs(i(vone) - i(voneref))
let last = length(zero) - 1

let zero_upper = zero[0] + 0.9 * (zero[last] - zero[0])
let zero_lower = zero[0] + 0.1 * (zero[last] - zero[0])
let one_upper  = one[0] + 0.9 * (one[last] - one[0])
let one_lower  = one[0] + 0.1 * (one[last] - one[0])
let zero_ratio = zero[last] / zero[0]
let one_ratio  = one[last] / one[0]
print zero_ratio one_ratio

meas dc zero_rwl_upper when zero=zero_upper
meas dc zero_rwl_lower when zero=zero_lower
meas dc one_rwl_upper  when one=one_upper
meas dc one_rwl_lower  when one=one_lower
quit
.endc

.end
