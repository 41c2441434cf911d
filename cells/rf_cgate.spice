* ------------------------------------------------------------------------------
* rf_cgate.spice: clock gate schematic
* ------------------------------------------------------------------------------

.subckt rf_cgate EN CLK CK VDD VSS

* CLK inverter
XKN   clkb CLK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XKP   clkb CLK  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* input clocked inverter, on while CLK is low
XIP0  ia   EN   VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XIP1  n1   CLK  ia  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XIN1  n1   clkb ib  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XIN0  ib   EN   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* storage inverter
XQN   q    n1   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQP   q    n1   VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* feedback clocked inverter, on while CLK is high
XFP0  fa   q    VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XFP1  n1   clkb fa  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XFN1  n1   CLK  fb  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XFN0  fb   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* NAND2 of CLK and the latched enable, CLK nearest the output
XGC0  ckb  CLK  gm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGC1  ckb  CLK  gm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGC2  ckb  CLK  gm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGC3  ckb  CLK  gm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGC4  ckb  CLK  gm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGC5  ckb  CLK  gm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGE0  gm   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGE1  gm   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGE2  gm   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGE3  gm   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGE4  gm   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGE5  gm   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XGP0  ckb  CLK  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XGP1  ckb  CLK  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XGP2  ckb  q    VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* clock-line inverter
XCN0  CK   ckb  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XCN1  CK   ckb  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XCN2  CK   ckb  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XCN3  CK   ckb  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XCP0  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP1  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP2  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP3  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP4  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP5  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP6  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP7  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP8  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP9  CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP10 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP11 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP12 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP13 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP14 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP15 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP16 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP17 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP18 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP19 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP20 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP21 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP22 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XCP23 CK   ckb  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

.ends rf_cgate
