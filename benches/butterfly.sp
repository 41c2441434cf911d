* butterfly.sp: hold and read noise margins of the storage latches
* ------------------------------------------------------------------------------

* Each storage node is forced by a slow ramp that starts at the stored state
* and moves away from it, 1 s from rail to rail, so the cell settles at each
* point. Every state has its own pair of instances, because the ST inverters
* have no single transfer curve. The bit lines hold the opposite data, so the
* access leakage pushes towards a flip. In the read cases rf_rport is enabled
* on QB with RBL held at one rail.
.param ramp = {1.0 * exp((0.40 - vdd) / 0.04)}
.param step = {ramp / 4000}

* supplies
Vdd   vdd  0 {vdd}

* forcing ramps
Vup   up   0 PWL(0 0 {ramp} {vdd})
Vdown down 0 PWL(0 {vdd} {ramp} 0)

* ------------------------------------------------------------------------------
* rf_stcell
* ------------------------------------------------------------------------------

*           WBL  WBLB WWL Q        QB       VDD VSS
Xsths0q     vdd  0    0   up       sths0q   vdd 0   rf_stcell
Xsths0qb    vdd  0    0   sths0qb  down     vdd 0   rf_stcell
Xsths1q     0    vdd  0   down     sths1q   vdd 0   rf_stcell
Xsths1qb    0    vdd  0   sths1qb  up       vdd 0   rf_stcell

Xstr0s0q    vdd  0    0   up       str0s0q  vdd 0   rf_stcell
Xstr0s0qb   vdd  0    0   str0s0qb down     vdd 0   rf_stcell
Xstr0s1q    0    vdd  0   down     str0s1q  vdd 0   rf_stcell
Xstr0s1qb   0    vdd  0   str0s1qb up       vdd 0   rf_stcell

Xstr1s0q    vdd  0    0   up       str1s0q  vdd 0   rf_stcell
Xstr1s0qb   vdd  0    0   str1s0qb down     vdd 0   rf_stcell
Xstr1s1q    0    vdd  0   down     str1s1q  vdd 0   rf_stcell
Xstr1s1qb   0    vdd  0   str1s1qb up       vdd 0   rf_stcell

*           QB       RWL RWLB RBL VDD VSS
Xpstr0s0q   str0s0q  vdd 0    0   vdd 0   rf_rport
Xpstr0s0qb  down     vdd 0    0   vdd 0   rf_rport
Xpstr0s1q   str0s1q  vdd 0    0   vdd 0   rf_rport
Xpstr0s1qb  up       vdd 0    0   vdd 0   rf_rport
Xpstr1s0q   str1s0q  vdd 0    vdd vdd 0   rf_rport
Xpstr1s0qb  down     vdd 0    vdd vdd 0   rf_rport
Xpstr1s1q   str1s1q  vdd 0    vdd vdd 0   rf_rport
Xpstr1s1qb  up       vdd 0    vdd vdd 0   rf_rport

* ------------------------------------------------------------------------------
* rf_6tcell
* ------------------------------------------------------------------------------

*           WBL  WBLB WWL Q        QB       VDD VSS
Xsixhs0q    vdd  0    0   up       sixhs0q  vdd 0   rf_6tcell
Xsixhs0qb   vdd  0    0   sixhs0qb down     vdd 0   rf_6tcell
Xsixhs1q    0    vdd  0   down     sixhs1q  vdd 0   rf_6tcell
Xsixhs1qb   0    vdd  0   sixhs1qb up       vdd 0   rf_6tcell

Xsixr0s0q   vdd  0    0   up       sixr0s0q vdd 0   rf_6tcell
Xsixr0s0qb  vdd  0    0   sixr0s0qb down    vdd 0   rf_6tcell
Xsixr0s1q   0    vdd  0   down     sixr0s1q vdd 0   rf_6tcell
Xsixr0s1qb  0    vdd  0   sixr0s1qb up      vdd 0   rf_6tcell

Xsixr1s0q   vdd  0    0   up       sixr1s0q vdd 0   rf_6tcell
Xsixr1s0qb  vdd  0    0   sixr1s0qb down    vdd 0   rf_6tcell
Xsixr1s1q   0    vdd  0   down     sixr1s1q vdd 0   rf_6tcell
Xsixr1s1qb  0    vdd  0   sixr1s1qb up      vdd 0   rf_6tcell

*           QB        RWL RWLB RBL VDD VSS
Xpsixr0s0q  sixr0s0q  vdd 0    0   vdd 0   rf_rport
Xpsixr0s0qb down      vdd 0    0   vdd 0   rf_rport
Xpsixr0s1q  sixr0s1q  vdd 0    0   vdd 0   rf_rport
Xpsixr0s1qb up        vdd 0    0   vdd 0   rf_rport
Xpsixr1s0q  sixr1s0q  vdd 0    vdd vdd 0   rf_rport
Xpsixr1s0qb down      vdd 0    vdd vdd 0   rf_rport
Xpsixr1s1q  sixr1s1q  vdd 0    vdd vdd 0   rf_rport
Xpsixr1s1qb up        vdd 0    vdd vdd 0   rf_rport

* Backward Euler, because the second-order methods overshoot by several mV
* when a node switches within one step, and the sweep is quasi-static. The
* default gmin of 1e-12 carries as much current as the devices at -40 C and
* took the ss margin from about 240 mV to 49 mV there.
.option method=gear maxord=1 gmin=1e-15
.tran {step} {ramp} 0 {step}

.control
run
let supply = v(vdd)

* curves by cell, mode and state: the q sweep forces Q, the qb sweep forces QB
let st_hold_s0_q_in    = v(up)
let st_hold_s0_q_out   = v(sths0q)
let st_hold_s0_qb_in   = v(down)
let st_hold_s0_qb_out  = v(sths0qb)
let st_hold_s1_q_in    = v(down)
let st_hold_s1_q_out   = v(sths1q)
let st_hold_s1_qb_in   = v(up)
let st_hold_s1_qb_out  = v(sths1qb)
let st_rbl0_s0_q_in    = v(up)
let st_rbl0_s0_q_out   = v(str0s0q)
let st_rbl0_s0_qb_in   = v(down)
let st_rbl0_s0_qb_out  = v(str0s0qb)
let st_rbl0_s1_q_in    = v(down)
let st_rbl0_s1_q_out   = v(str0s1q)
let st_rbl0_s1_qb_in   = v(up)
let st_rbl0_s1_qb_out  = v(str0s1qb)
let st_rbl1_s0_q_in    = v(up)
let st_rbl1_s0_q_out   = v(str1s0q)
let st_rbl1_s0_qb_in   = v(down)
let st_rbl1_s0_qb_out  = v(str1s0qb)
let st_rbl1_s1_q_in    = v(down)
let st_rbl1_s1_q_out   = v(str1s1q)
let st_rbl1_s1_qb_in   = v(up)
let st_rbl1_s1_qb_out  = v(str1s1qb)
let six_hold_s0_q_in   = v(up)
let six_hold_s0_q_out  = v(sixhs0q)
let six_hold_s0_qb_in  = v(down)
let six_hold_s0_qb_out = v(sixhs0qb)
let six_hold_s1_q_in   = v(down)
let six_hold_s1_q_out  = v(sixhs1q)
let six_hold_s1_qb_in  = v(up)
let six_hold_s1_qb_out = v(sixhs1qb)
let six_rbl0_s0_q_in   = v(up)
let six_rbl0_s0_q_out  = v(sixr0s0q)
let six_rbl0_s0_qb_in  = v(down)
let six_rbl0_s0_qb_out = v(sixr0s0qb)
let six_rbl0_s1_q_in   = v(down)
let six_rbl0_s1_q_out  = v(sixr0s1q)
let six_rbl0_s1_qb_in  = v(up)
let six_rbl0_s1_qb_out = v(sixr0s1qb)
let six_rbl1_s0_q_in   = v(up)
let six_rbl1_s0_q_out  = v(sixr1s0q)
let six_rbl1_s0_qb_in  = v(down)
let six_rbl1_s0_qb_out = v(sixr1s0qb)
let six_rbl1_s1_q_in   = v(down)
let six_rbl1_s1_q_out  = v(sixr1s1q)
let six_rbl1_s1_qb_in  = v(up)
let six_rbl1_s1_qb_out = v(sixr1s1qb)

set wr_singlescale
set wr_vecnames
wrdata butterfly.dat supply
+ st_hold_s0_q_in st_hold_s0_q_out st_hold_s0_qb_in st_hold_s0_qb_out
+ st_hold_s1_q_in st_hold_s1_q_out st_hold_s1_qb_in st_hold_s1_qb_out
+ st_rbl0_s0_q_in st_rbl0_s0_q_out st_rbl0_s0_qb_in st_rbl0_s0_qb_out
+ st_rbl0_s1_q_in st_rbl0_s1_q_out st_rbl0_s1_qb_in st_rbl0_s1_qb_out
+ st_rbl1_s0_q_in st_rbl1_s0_q_out st_rbl1_s0_qb_in st_rbl1_s0_qb_out
+ st_rbl1_s1_q_in st_rbl1_s1_q_out st_rbl1_s1_qb_in st_rbl1_s1_qb_out
+ six_hold_s0_q_in six_hold_s0_q_out six_hold_s0_qb_in six_hold_s0_qb_out
+ six_hold_s1_q_in six_hold_s1_q_out six_hold_s1_qb_in six_hold_s1_qb_out
+ six_rbl0_s0_q_in six_rbl0_s0_q_out six_rbl0_s0_qb_in six_rbl0_s0_qb_out
+ six_rbl0_s1_q_in six_rbl0_s1_q_out six_rbl0_s1_qb_in six_rbl0_s1_qb_out
+ six_rbl1_s0_q_in six_rbl1_s0_q_out six_rbl1_s0_qb_in six_rbl1_s0_qb_out
+ six_rbl1_s1_q_in six_rbl1_s1_q_out six_rbl1_s1_qb_in six_rbl1_s1_qb_out
.endc

.end
