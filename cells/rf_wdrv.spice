* ------------------------------------------------------------------------------
* rf_wdrv.spice: column write driver schematic
* ------------------------------------------------------------------------------

.subckt rf_wdrv WD WBL WBLB VDD VSS

* WD to WBLB, two nfet fingers of the access device width
XBN0  WBLB WD   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15
XBN1  WBLB WD   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15
XBP0  WBLB WD   VDD VDD sky130_fd_pr__pfet_01v8     w=2.0 l=0.15

* WBLB to WBL
XTN0  WBL  WBLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15
XTN1  WBL  WBLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15
XTP0  WBL  WBLB VDD VDD sky130_fd_pr__pfet_01v8     w=2.0 l=0.15

.ends rf_wdrv
