* ------------------------------------------------------------------------------
* rf_abuf.spice: address latch and buffer schematic
* ------------------------------------------------------------------------------

.subckt rf_abuf A CLK AT AF VDD VSS

* CLK inverter
XKN   clkb CLK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XKP   clkb CLK  VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* input clocked inverter, on while CLK is low
XIP0A ia   A    VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XIP0B ia   A    VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XIP1A n1   CLK  ia  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XIP1B n1   CLK  ia  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XIN1  n1   clkb ib  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XIN0  ib   A    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15

* storage inverter
XQN   q    n1   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XQP0  q    n1   VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XQP1  q    n1   VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* feedback clocked inverter, on while CLK is high
XFP0  fa   q    VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XFP1  n1   clkb fa  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XFN1  n1   CLK  fb  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XFN0  fb   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* decode-bus buffers
XTN   AT   n1   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XTP0  AT   n1   VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XTP1  AT   n1   VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XAN   AF   q    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XAP0  AF   q    VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XAP1  AF   q    VDD VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

.ends rf_abuf
