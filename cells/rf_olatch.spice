* ------------------------------------------------------------------------------
* rf_olatch.spice: column output latch schematic
* ------------------------------------------------------------------------------

.subckt rf_olatch RBL0 RBL1 HALF RCK RD RBH0 RBH1 VDD VSS

* RCK and HALF inverters
XKN   rckb  RCK   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XKP   rckb  RCK   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XHN   halfb HALF  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XHP   halfb HALF  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* enable of the RBL0 half, RCK with HALF low
XE0NA e0b   RCK   e0m  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE0NB e0m   halfb VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE0PA e0b   RCK   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XE0PB e0b   halfb VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XE0N  e0    e0b   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE0P  e0    e0b   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* enable of the RBL1 half, RCK with HALF high
XE1NA e1b   RCK   e1m  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE1NB e1m   HALF  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE1PA e1b   RCK   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XE1PB e1b   HALF  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XE1N  e1    e1b   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE1P  e1    e1b   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* Input clocked inverters, RBL0 or RBL1 into the storage node xb. The bit line
* drives only these gates, so that it slews no slower for the latch on it.
XI0P0 i0a   RBL0  VDD  VDD sky130_fd_pr__pfet_01v8     w=1.95 l=0.15
XI0P1 xb    e0b   i0a  VDD sky130_fd_pr__pfet_01v8     w=1.95 l=0.15
XI0N1 xb    e0    i0b  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XI0N0 i0b   RBL0  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XI1P0 i1a   RBL1  VDD  VDD sky130_fd_pr__pfet_01v8     w=1.95 l=0.15
XI1P1 xb    e1b   i1a  VDD sky130_fd_pr__pfet_01v8     w=1.95 l=0.15
XI1N1 xb    e1    i1b  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XI1N0 i1b   RBL1  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15

* output inverter
XON   RD    xb    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XOP   RD    xb    VDD  VDD sky130_fd_pr__pfet_01v8     w=1.95 l=0.15

* Feedback clocked inverter, on while RCK is low. Its nfets are wide, because at
* fs and above about 55 C narrow ones lose a stored 0 to the leakage of the pfets.
XFP0  fa    RD    VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XFP1  xb    RCK   fa   VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XFN1  xb    rckb  fb   VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XFN0  fb    RD    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15

* held value for the holders, kept off xb so that the read path stays light
XRN   rdb   RD    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRP   rdb   RD    VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* holder of RBL0, on while RCK is low
XA0P0 ha0   rdb   VDD  VDD sky130_fd_pr__pfet_01v8     w=1.0  l=0.15
XA0P1 RBH0  RCK   ha0  VDD sky130_fd_pr__pfet_01v8     w=1.0  l=0.15
XA0N1 RBH0  rckb  hb0  VSS sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15
XA0N0 hb0   rdb   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15

* holder of RBL1, on while RCK is low
XA1P0 ha1   rdb   VDD  VDD sky130_fd_pr__pfet_01v8     w=1.0  l=0.15
XA1P1 RBH1  RCK   ha1  VDD sky130_fd_pr__pfet_01v8     w=1.0  l=0.15
XA1N1 RBH1  rckb  hb1  VSS sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15
XA1N0 hb1   rdb   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15

.ends rf_olatch
