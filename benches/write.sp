* write.sp: rf_stcell and rf_6tcell write through the bit-line drivers
* ------------------------------------------------------------------------------

* Data lead and word-line pulse are sized for -40 C, where the driver takes
* hundreds of us to swing the loaded column at ss, and a write with ideal bit
* lines takes about 100 us at fs.
.param edge       = 10n
.param data1_at   = 10u
.param write1_at  = 600u
.param data0_at   = 1000u
.param write0_at  = 1600u
.param pulse      = 300u
.param settle     = 1u

* The rf_wdrv column repeats the sequence once the other two are done, so that
* it leaves their time steps, and so their figures, as they were.
.param later      = 2000u
.param stop       = 4000u

.param write1_mid = {write1_at + edge/2}
.param write0_mid = {write0_at + edge/2}
.param hold1_at   = {write1_mid + pulse + settle}
.param hold0_at   = {write0_mid + pulse + settle}
.param hold1_late = {hold1_at + later}
.param hold0_late = {hold0_at + later}

* ------------------------------------------------------------------------------
* write driver
* ------------------------------------------------------------------------------

.subckt write_driver wd wbl wblb vdd vss

* WD to WBLB
xpb wblb wd   vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.53 pd=4.53 as=0.53 ps=4.53
xnb wblb wd   vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.53 pd=4.53 as=0.53 ps=4.53

* WBLB to WBL
xpt wbl  wblb vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.53 pd=4.53 as=0.53 ps=4.53
xnt wbl  wblb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.53 pd=4.53 as=0.53 ps=4.53

.ends write_driver

* ------------------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------------------

vsupply vdd     0 {vdd}

vwd     wd      0 pwl(0 0 {data1_at} 0 {data1_at + edge} {vdd}
+                         {data0_at} {vdd} {data0_at + edge} 0)

vwwl    wwl     0 pwl(0 0 {write1_at} 0 {write1_at + edge} {vdd}
+                         {write1_at + pulse} {vdd} {write1_at + pulse + edge} 0
+                         {write0_at} 0 {write0_at + edge} {vdd}
+                         {write0_at + pulse} {vdd} {write0_at + pulse + edge} 0)

* Ramps of 1 V per ns from the 50 % point of each word-line rise. Reading them
* with find gives the write times in ns, with no measure in seconds printed.
vsince1 since1  0 pwl(0 {-write1_mid*1e9} {stop} {(stop - write1_mid)*1e9})
vsince0 since0  0 pwl(0 {-write0_mid*1e9} {stop} {(stop - write0_mid)*1e9})

vwdl    wdl     0 pwl(0 0 {data1_at + later} 0 {data1_at + later + edge} {vdd}
+                         {data0_at + later} {vdd} {data0_at + later + edge} 0)

vwwll   wwll    0 pwl(0 0 {write1_at + later} 0 {write1_at + later + edge} {vdd}
+                         {write1_at + later + pulse} {vdd} {write1_at + later + pulse + edge} 0
+                         {write0_at + later} 0 {write0_at + later + edge} {vdd}
+                         {write0_at + later + pulse} {vdd} {write0_at + later + pulse + edge} 0)

vsince1l since1l 0 pwl(0 {-(write1_mid + later)*1e9} {stop} {(stop - write1_mid - later)*1e9})
vsince0l since0l 0 pwl(0 {-(write0_mid + later)*1e9} {stop} {(stop - write0_mid - later)*1e9})

* ------------------------------------------------------------------------------
* rf_stcell column
* ------------------------------------------------------------------------------

xdrv_st wd wbl_st wblb_st vdd 0 write_driver

* written row
xst_0   wbl_st wblb_st wwl q_st0 qb_st0 vdd 0 rf_stcell

* unselected rows
xst_1   wbl_st wblb_st 0   q_st1 qb_st1 vdd 0 rf_stcell
xst_2   wbl_st wblb_st 0   q_st2 qb_st2 vdd 0 rf_stcell
xst_3   wbl_st wblb_st 0   q_st3 qb_st3 vdd 0 rf_stcell
xst_4   wbl_st wblb_st 0   q_st4 qb_st4 vdd 0 rf_stcell
xst_5   wbl_st wblb_st 0   q_st5 qb_st5 vdd 0 rf_stcell
xst_6   wbl_st wblb_st 0   q_st6 qb_st6 vdd 0 rf_stcell
xst_7   wbl_st wblb_st 0   q_st7 qb_st7 vdd 0 rf_stcell

* written row holds 0, the others 1
.ic v(q_st0)=0     v(qb_st0)={vdd}
.ic v(q_st1)={vdd} v(qb_st1)=0
.ic v(q_st2)={vdd} v(qb_st2)=0
.ic v(q_st3)={vdd} v(qb_st3)=0
.ic v(q_st4)={vdd} v(qb_st4)=0
.ic v(q_st5)={vdd} v(qb_st5)=0
.ic v(q_st6)={vdd} v(qb_st6)=0
.ic v(q_st7)={vdd} v(qb_st7)=0

* ------------------------------------------------------------------------------
* rf_6tcell column
* ------------------------------------------------------------------------------

xdrv_6t wd wbl_6t wblb_6t vdd 0 write_driver

* written row
xsix_0  wbl_6t wblb_6t wwl q_6t0 qb_6t0 vdd 0 rf_6tcell

* unselected rows
xsix_1  wbl_6t wblb_6t 0   q_6t1 qb_6t1 vdd 0 rf_6tcell
xsix_2  wbl_6t wblb_6t 0   q_6t2 qb_6t2 vdd 0 rf_6tcell
xsix_3  wbl_6t wblb_6t 0   q_6t3 qb_6t3 vdd 0 rf_6tcell
xsix_4  wbl_6t wblb_6t 0   q_6t4 qb_6t4 vdd 0 rf_6tcell
xsix_5  wbl_6t wblb_6t 0   q_6t5 qb_6t5 vdd 0 rf_6tcell
xsix_6  wbl_6t wblb_6t 0   q_6t6 qb_6t6 vdd 0 rf_6tcell
xsix_7  wbl_6t wblb_6t 0   q_6t7 qb_6t7 vdd 0 rf_6tcell

* written row holds 0, the others 1
.ic v(q_6t0)=0     v(qb_6t0)={vdd}
.ic v(q_6t1)={vdd} v(qb_6t1)=0
.ic v(q_6t2)={vdd} v(qb_6t2)=0
.ic v(q_6t3)={vdd} v(qb_6t3)=0
.ic v(q_6t4)={vdd} v(qb_6t4)=0
.ic v(q_6t5)={vdd} v(qb_6t5)=0
.ic v(q_6t6)={vdd} v(qb_6t6)=0
.ic v(q_6t7)={vdd} v(qb_6t7)=0

* ------------------------------------------------------------------------------
* rf_stcell column on rf_wdrv
* ------------------------------------------------------------------------------

* The bit lines are met2 over eight rows, 8 x 4.30 um = 34.4 um, taken to ground
* only with the met2 figures of benches/readpath.sp and the sheet resistance of
* the same tech file (0.125 ohm per square).
*
*   row_wire_c     4.30 um x 77.97 aF/um                          = 0.335 fF
*   row_wire_r     4.30 um / 0.14 um x 0.125 ohm                  = 3.84 ohm
*   whole line     8 x 0.335 fF                                   = 2.68 fF
.param row_wire_c = 0.335f
.param row_wire_r = 3.84

.subckt bitrow wbl_in wblb_in wbl wblb
rwbl    wbl_in  wbl  {row_wire_r}
rwblb   wblb_in wblb {row_wire_r}
cwbl    wbl     0    {row_wire_c}
cwblb   wblb    0    {row_wire_c}
.ends bitrow

xwdrv   wdl wbl_wd wblb_wd vdd 0 rf_wdrv

*       from driver or row below   this row
xline_0 wbl_wd   wblb_wd           wbl_wd0 wblb_wd0 bitrow
xline_1 wbl_wd0  wblb_wd0          wbl_wd1 wblb_wd1 bitrow
xline_2 wbl_wd1  wblb_wd1          wbl_wd2 wblb_wd2 bitrow
xline_3 wbl_wd2  wblb_wd2          wbl_wd3 wblb_wd3 bitrow
xline_4 wbl_wd3  wblb_wd3          wbl_wd4 wblb_wd4 bitrow
xline_5 wbl_wd4  wblb_wd4          wbl_wd5 wblb_wd5 bitrow
xline_6 wbl_wd5  wblb_wd5          wbl_wd6 wblb_wd6 bitrow
xline_7 wbl_wd6  wblb_wd6          wbl_wd7 wblb_wd7 bitrow

* unselected rows
xwd_0   wbl_wd0 wblb_wd0 0   q_wd0 qb_wd0 vdd 0 rf_stcell
xwd_1   wbl_wd1 wblb_wd1 0   q_wd1 qb_wd1 vdd 0 rf_stcell
xwd_2   wbl_wd2 wblb_wd2 0   q_wd2 qb_wd2 vdd 0 rf_stcell
xwd_3   wbl_wd3 wblb_wd3 0   q_wd3 qb_wd3 vdd 0 rf_stcell
xwd_4   wbl_wd4 wblb_wd4 0   q_wd4 qb_wd4 vdd 0 rf_stcell
xwd_5   wbl_wd5 wblb_wd5 0   q_wd5 qb_wd5 vdd 0 rf_stcell
xwd_6   wbl_wd6 wblb_wd6 0   q_wd6 qb_wd6 vdd 0 rf_stcell

* written row, at the far end of the bit lines
xwd_7   wbl_wd7 wblb_wd7 wwll q_wd7 qb_wd7 vdd 0 rf_stcell

* written row holds 0, the others 1
.ic v(q_wd7)=0     v(qb_wd7)={vdd}
.ic v(q_wd0)={vdd} v(qb_wd0)=0
.ic v(q_wd1)={vdd} v(qb_wd1)=0
.ic v(q_wd2)={vdd} v(qb_wd2)=0
.ic v(q_wd3)={vdd} v(qb_wd3)=0
.ic v(q_wd4)={vdd} v(qb_wd4)=0
.ic v(q_wd5)={vdd} v(qb_wd5)=0
.ic v(q_wd6)={vdd} v(qb_wd6)=0

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* The default chgtol is far above the charge on these nodes, and with it the
* write times came out up to 5 % long at tt. The default gmin of 1e-12 moved
* them by up to 5 % at ss and -40 C.
.option chgtol=1e-18 trtol=1 gmin=1e-15

.tran 10n {stop} 0 1u

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------

* write times
.meas tran write1_ns          find v(since1) when v(q_st0)=v(qb_st0) rise=1 td={write1_at}
.meas tran write0_ns          find v(since0) when v(q_st0)=v(qb_st0) fall=1 td={write0_at}
.meas tran write1_6t_ns       find v(since1) when v(q_6t0)=v(qb_6t0) rise=1 td={write1_at}
.meas tran write0_6t_ns       find v(since0) when v(q_6t0)=v(qb_6t0) fall=1 td={write0_at}
.meas tran write1_wdrv_ns     find v(since1l) when v(q_wd7)=v(qb_wd7) rise=1 td={write1_at + later}
.meas tran write0_wdrv_ns     find v(since0l) when v(q_wd7)=v(qb_wd7) fall=1 td={write0_at + later}

* levels 1 us after the word line falls
.meas tran q_write1_mv        find par('1000*v(q_st0)')  at={hold1_at}
.meas tran qb_write1_mv       find par('1000*v(qb_st0)') at={hold1_at}
.meas tran q_write0_mv        find par('1000*v(q_st0)')  at={hold0_at}
.meas tran qb_write0_mv       find par('1000*v(qb_st0)') at={hold0_at}
.meas tran q_write1_6t_mv     find par('1000*v(q_6t0)')  at={hold1_at}
.meas tran qb_write1_6t_mv    find par('1000*v(qb_6t0)') at={hold1_at}
.meas tran q_write0_6t_mv     find par('1000*v(q_6t0)')  at={hold0_at}
.meas tran qb_write0_6t_mv    find par('1000*v(qb_6t0)') at={hold0_at}
.meas tran q_write1_wdrv_mv   find par('1000*v(q_wd7)')  at={hold1_late}
.meas tran qb_write1_wdrv_mv  find par('1000*v(qb_wd7)') at={hold1_late}
.meas tran q_write0_wdrv_mv   find par('1000*v(q_wd7)')  at={hold0_late}
.meas tran qb_write0_wdrv_mv  find par('1000*v(qb_wd7)') at={hold0_late}

.end
