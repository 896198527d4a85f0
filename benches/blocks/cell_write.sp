krill_col write, read and half-select bench

* ---------------------------------------------------------------------------
* cell_write.sp  Column write, read and half-select bench
* ---------------------------------------------------------------------------

.param tr=0.1n
.param ta=5n  tb=20n  tc=35n  td=45n

* ===========================================================================
* Supplies
* ===========================================================================
VDD   vdd   0  {vdd}
VDDA  vdda  0  {vdda}

* ===========================================================================
* Stimulus through kit buffers
* ===========================================================================
* write 0 at ta, write 1 at tb, read at tc, wordline half-select at td
VWL15  wl15_in  0  PWL(0 0 {ta+0.2n} 0 {ta+0.2n+tr} {vdd} {ta+2.1n} {vdd} {ta+2.1n+tr} 0
+                       {tb+0.2n} 0 {tb+0.2n+tr} {vdd} {tb+2.1n} {vdd} {tb+2.1n+tr} 0)
VWSG   wsg_in   0  PWL(0 0 {ta+0.6n} 0 {ta+0.6n+tr} {vdd} {ta+3.6n} {vdd} {ta+3.6n+tr} 0
+                       {tb+0.6n} 0 {tb+0.6n+tr} {vdd} {tb+3.6n} {vdd} {tb+3.6n+tr} 0)
VWBLN  wbl_in   0  PWL(0 0 {ta} 0 {ta+tr} {vdd} {ta+2.6n} {vdd} {ta+2.6n+tr} 0)
VD     d_in     0  PWL(0 0 {tb-2n} 0 {tb-2n+tr} {vdd} {tb+6n} {vdd} {tb+6n+tr} 0)
VM     m_in     0  PWL(0 {vdd} {td-2n} {vdd} {td-2n+tr} 0)
VPCH   pch_in   0  PWL(0 0 {tc} 0 {tc+tr} {vdd} {tc+2.8n} {vdd} {tc+2.8n+tr} 0)
VRWL   rwl_in   0  PWL(0 0 {tc+0.2n} 0 {tc+0.2n+tr} {vdd} {tc+2.2n} {vdd} {tc+2.2n+tr} 0)
VWLH   wlh_in   0  PWL(0 0 {td+0.2n} 0 {td+0.2n+tr} {vdd} {td+2.1n} {vdd} {td+2.1n+tr} 0)

XBWL15 wl15_in 0 0 vdd vdd wl15  sky130_fd_sc_hd__buf_4
XBWL2  wlh_in  0 0 vdd vdd wl2   sky130_fd_sc_hd__buf_4
XBWL3  wlh_in  0 0 vdd vdd wl3   sky130_fd_sc_hd__buf_4
XBRWL  rwl_in  0 0 vdd vdd rwl15 sky130_fd_sc_hd__buf_4
XBWSG  wsg_in  0 0 vdd vdd wsg   sky130_fd_sc_hd__buf_4
XBD    d_in    0 0 vdd vdd d     sky130_fd_sc_hd__buf_2
XBM    m_in    0 0 vdd vdd m     sky130_fd_sc_hd__buf_2
XBPCH  pch_in  0 0 vdd vdd pchn  sky130_fd_sc_hd__buf_2

* bench WBL driver
XBWBL  wbl_in  0 0 vdd vdd wbl   sky130_fd_sc_hd__inv_4

* bench RBL precharge
XMPCH  rbl pchn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ===========================================================================
* Loads outside the column
* ===========================================================================
* every estimate is scaled by the corner's kwr or kwc (wires.py)
* row lines carry 15 more cells and wire in the core
CWL15  wl15   0  {25e-15*kwc}
CWL2   wl2    0  {25e-15*kwc}
CWL3   wl3    0  {25e-15*kwc}
CRWL   rwl15  0  {25e-15*kwc}
* WSG fans out to 15 more gates
CWSG   wsg    0  {45e-15*kwc}
* sense input
CRBL   rbl    0  {4e-15*kwc}

* ===========================================================================
* Column under test
* ===========================================================================
XW    wsg m d ws wsdn vdd 0  krill_wsgate
XCOL  0 0 wl2 wl3 0 0 0 0 0 0 0 0 0 0 0 wl15
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+     ws wsdn wbl rbl vdda 0  krill_col

* ===========================================================================
* Initial state
* ===========================================================================
* XR15 written, XR0 and XR1 see WS half-select, XR2 and XR3 see WL half-select
.ic v(xcol.xr15.q)={vdda} v(xcol.xr15.qb)=0
.ic v(xcol.xr0.q)=0       v(xcol.xr0.qb)={vdda}
.ic v(xcol.xr1.q)={vdda}  v(xcol.xr1.qb)=0
.ic v(xcol.xr2.q)=0       v(xcol.xr2.qb)={vdda}
.ic v(xcol.xr3.q)={vdda}  v(xcol.xr3.qb)=0

.tran 5p 52n
.save v(vdd) v(vdda) v(ws) v(wsdn) v(wbl) v(rbl) v(rwl15) v(wl15)
+     v(xcol.xr15.q) v(xcol.xr15.qb)
+     v(xcol.xr0.q) v(xcol.xr0.qb) v(xcol.xr1.q) v(xcol.xr1.qb)
+     v(xcol.xr2.q) v(xcol.xr2.qb) v(xcol.xr3.q) v(xcol.xr3.qb)

.control
set num_threads=1
run

* rail levels
meas tran vdd_v  find v(vdd)  at=1n
meas tran vdda_v find v(vdda) at=1n
let vdd_half  = vdd_v/2
let vdd_10    = 0.1*vdd_v
let vdd_90    = 0.9*vdd_v
let vdda_10   = 0.1*vdda_v
let vdda_90   = 0.9*vdda_v
let rbl_trip  = vdd_v-0.5

* write times from WS rising
meas tran t_ws0 when v(ws)=$&vdd_half rise=1
meas tran t_q0  when v(xcol.xr15.q)=$&vdda_10 fall=1
meas tran t_ws1 when v(ws)=$&vdd_half rise=2
meas tran t_q1  when v(xcol.xr15.q)=$&vdda_90 rise=1
let t_write0_ns = (t_q0-t_ws0)*1e9
let t_write1_ns = (t_q1-t_ws1)*1e9

* WS edge at the column
meas tran t_ws_10 when v(ws)=$&vdd_10 rise=2
meas tran t_ws_90 when v(ws)=$&vdd_90 rise=2
let t_ws_rise_ps = (t_ws_90-t_ws_10)*1e12

* read of a stored 1
meas tran t_rwl when v(rwl15)=$&vdd_half rise=1
meas tran t_rbl when v(rbl)=$&rbl_trip fall=1 td=35n
let t_rbl_ns = (t_rbl-t_rwl)*1e9

* half-select moves
define max2(a, b) (a + b + abs(a - b))/2

* stored 0 under WS, footer open on the write of 1
meas tran xr0_q_start find v(xcol.xr0.q) at=4n
meas tran xr0_q_high  max  v(xcol.xr0.q) from=4n to=35n
meas tran xr0_q_low   min  v(xcol.xr0.q) from=4n to=35n
let xr0_q_move = max2(xr0_q_high-xr0_q_start, xr0_q_start-xr0_q_low)
meas tran xr0_qb_start find v(xcol.xr0.qb) at=4n
meas tran xr0_qb_high  max  v(xcol.xr0.qb) from=4n to=35n
meas tran xr0_qb_low   min  v(xcol.xr0.qb) from=4n to=35n
let xr0_qb_move = max2(xr0_qb_high-xr0_qb_start, xr0_qb_start-xr0_qb_low)
let dv_ws0_mv = 1000*max2(xr0_q_move, xr0_qb_move)

* stored 1 under WS
meas tran xr1_q_start find v(xcol.xr1.q) at=4n
meas tran xr1_q_high  max  v(xcol.xr1.q) from=4n to=35n
meas tran xr1_q_low   min  v(xcol.xr1.q) from=4n to=35n
let xr1_q_move = max2(xr1_q_high-xr1_q_start, xr1_q_start-xr1_q_low)
meas tran xr1_qb_start find v(xcol.xr1.qb) at=4n
meas tran xr1_qb_high  max  v(xcol.xr1.qb) from=4n to=35n
meas tran xr1_qb_low   min  v(xcol.xr1.qb) from=4n to=35n
let xr1_qb_move = max2(xr1_qb_high-xr1_qb_start, xr1_qb_start-xr1_qb_low)
let dv_ws1_mv = 1000*max2(xr1_q_move, xr1_qb_move)

* stored 0 under WL, n high
meas tran xr2_q_start find v(xcol.xr2.q) at=44n
meas tran xr2_q_high  max  v(xcol.xr2.q) from=44n to=51n
meas tran xr2_q_low   min  v(xcol.xr2.q) from=44n to=51n
let xr2_q_move = max2(xr2_q_high-xr2_q_start, xr2_q_start-xr2_q_low)
meas tran xr2_qb_start find v(xcol.xr2.qb) at=44n
meas tran xr2_qb_high  max  v(xcol.xr2.qb) from=44n to=51n
meas tran xr2_qb_low   min  v(xcol.xr2.qb) from=44n to=51n
let xr2_qb_move = max2(xr2_qb_high-xr2_qb_start, xr2_qb_start-xr2_qb_low)
let dv_wl0_mv = 1000*max2(xr2_q_move, xr2_qb_move)

* stored 1 under WL, n high
meas tran xr3_q_start find v(xcol.xr3.q) at=44n
meas tran xr3_q_high  max  v(xcol.xr3.q) from=44n to=51n
meas tran xr3_q_low   min  v(xcol.xr3.q) from=44n to=51n
let xr3_q_move = max2(xr3_q_high-xr3_q_start, xr3_q_start-xr3_q_low)
meas tran xr3_qb_start find v(xcol.xr3.qb) at=44n
meas tran xr3_qb_high  max  v(xcol.xr3.qb) from=44n to=51n
meas tran xr3_qb_low   min  v(xcol.xr3.qb) from=44n to=51n
let xr3_qb_move = max2(xr3_qb_high-xr3_qb_start, xr3_qb_start-xr3_qb_low)
let dv_wl1_mv = 1000*max2(xr3_q_move, xr3_qb_move)

echo "t_write0_ns = $&t_write0_ns"
echo "t_write1_ns = $&t_write1_ns"
echo "t_ws_rise_ps = $&t_ws_rise_ps"
echo "t_rbl_ns = $&t_rbl_ns"
echo "dv_ws0_mv = $&dv_ws0_mv"
echo "dv_ws1_mv = $&dv_ws1_mv"
echo "dv_wl0_mv = $&dv_wl0_mv"
echo "dv_wl1_mv = $&dv_wl1_mv"
.endc

.end
