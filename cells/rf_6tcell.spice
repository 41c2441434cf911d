* ------------------------------------------------------------------------------
* rf_6tcell.spice: cross-coupled 6T comparison cell schematic
* ------------------------------------------------------------------------------

.subckt rf_6tcell WBL WBLB WWL Q QB VDD VSS

* Q-side inverter, input QB
XPQ  Q    QB  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XNQ  Q    QB  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* QB-side inverter, input Q
XPB  QB   Q   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
XNB  QB   Q   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* write access
XAQ  Q    WWL WBL  VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15
XAB  QB   WWL WBLB VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15

.ends rf_6tcell
