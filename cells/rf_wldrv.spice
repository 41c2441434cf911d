* ------------------------------------------------------------------------------
* rf_wldrv.spice: word-line driver schematic
* ------------------------------------------------------------------------------

.subckt rf_wldrv W0 W1 W2 WCK R0 R1 R2 RCK WWL RWL RWLB VDD VSS

* The literals settle while the clocks are low, so they are combined first and
* each clock edge passes a NAND2 and at most one inverter. Wide pfets are drawn
* as 0.65 um fingers, where pfet_01v8 carries the most current per um.

* write literals, NAND3 and inverter to wd
XWN0  wn   W0  wm1  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XWN1  wm1  W1  wm2  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XWN2  wm2  W2  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XWP0  wn   W0  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWP1  wn   W1  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWP2  wn   W2  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWDN  wd   wn  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XWDP0 wd   wn  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWDP1 wd   wn  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* write clock NAND2 to wx, WCK nearest the output
XWCN0 wx   WCK wxm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XWCN1 wx   WCK wxm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XWEN0 wxm  wd  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XWEN1 wxm  wd  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XWCP  wx   WCK VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWEP  wx   wd  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* WWL inverter
XWLN0 WWL  wx  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XWLN1 WWL  wx  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XWLP0 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP1 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP2 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP3 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP4 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP5 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP6 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP7 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP8 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XWLP9 WWL  wx  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* read literals, NAND3 and inverter to rd
XRN0  rn   R0  rm1  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XRN1  rm1  R1  rm2  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XRN2  rm2  R2  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XRP0  rn   R0  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRP1  rn   R1  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRP2  rn   R2  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRDN  rd   rn  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15
XRDP0 rd   rn  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRDP1 rd   rn  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* RWLB NAND2, driving the word line itself
XBCN0 RWLB RCK rbm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XBCN1 RWLB RCK rbm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XBCN2 RWLB RCK rbm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XBCN3 RWLB RCK rbm  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XBEN0 rbm  rd  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XBEN1 rbm  rd  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XBEN2 rbm  rd  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XBEN3 rbm  rd  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XBCP0 RWLB RCK VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XBCP1 RWLB RCK VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XBEP  RWLB rd  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* RWL NAND2 to ry, then the RWL inverter
XRCN0 ry   RCK rym  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XRCN1 ry   RCK rym  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XREN0 rym  rd  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XREN1 rym  rd  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XRCP  ry   RCK VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XREP  ry   rd  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLN0 RWL  ry  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XRLN1 RWL  ry  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15
XRLP0 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP1 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP2 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP3 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP4 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP5 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP6 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP7 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP8 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XRLP9 RWL  ry  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

.ends rf_wldrv
