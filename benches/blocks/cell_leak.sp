krill_col standby leakage, both data patterns

* ---------------------------------------------------------------------------
* cell_leak.sp  Column standby leakage per cell
* ---------------------------------------------------------------------------

* ===========================================================================
* Supplies, one set per column
* ===========================================================================
VDDA0  vdda0  0  {vdda}
VWBL0  wbl0   0  {vdd}
VRBL0  rbl0   0  {vdd}
VDDA1  vdda1  0  {vdda}
VWBL1  wbl1   0  {vdd}
VRBL1  rbl1   0  {vdd}
VWSDN  wsdn   0  {vdd}

* ===========================================================================
* Columns in standby, all 0 and all 1
* ===========================================================================
XCOL0  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 wsdn wbl0 rbl0 vdda0 0  krill_col
XCOL1  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 wsdn wbl1 rbl1 vdda1 0  krill_col

* ===========================================================================
* Stored data
* ===========================================================================
.ic v(xcol0.xr0.q)=0       v(xcol0.xr0.qb)={vdda}
.ic v(xcol0.xr1.q)=0       v(xcol0.xr1.qb)={vdda}
.ic v(xcol0.xr2.q)=0       v(xcol0.xr2.qb)={vdda}
.ic v(xcol0.xr3.q)=0       v(xcol0.xr3.qb)={vdda}
.ic v(xcol0.xr4.q)=0       v(xcol0.xr4.qb)={vdda}
.ic v(xcol0.xr5.q)=0       v(xcol0.xr5.qb)={vdda}
.ic v(xcol0.xr6.q)=0       v(xcol0.xr6.qb)={vdda}
.ic v(xcol0.xr7.q)=0       v(xcol0.xr7.qb)={vdda}
.ic v(xcol0.xr8.q)=0       v(xcol0.xr8.qb)={vdda}
.ic v(xcol0.xr9.q)=0       v(xcol0.xr9.qb)={vdda}
.ic v(xcol0.xr10.q)=0       v(xcol0.xr10.qb)={vdda}
.ic v(xcol0.xr11.q)=0       v(xcol0.xr11.qb)={vdda}
.ic v(xcol0.xr12.q)=0       v(xcol0.xr12.qb)={vdda}
.ic v(xcol0.xr13.q)=0       v(xcol0.xr13.qb)={vdda}
.ic v(xcol0.xr14.q)=0       v(xcol0.xr14.qb)={vdda}
.ic v(xcol0.xr15.q)=0       v(xcol0.xr15.qb)={vdda}

.ic v(xcol1.xr0.q)={vdda}  v(xcol1.xr0.qb)=0
.ic v(xcol1.xr1.q)={vdda}  v(xcol1.xr1.qb)=0
.ic v(xcol1.xr2.q)={vdda}  v(xcol1.xr2.qb)=0
.ic v(xcol1.xr3.q)={vdda}  v(xcol1.xr3.qb)=0
.ic v(xcol1.xr4.q)={vdda}  v(xcol1.xr4.qb)=0
.ic v(xcol1.xr5.q)={vdda}  v(xcol1.xr5.qb)=0
.ic v(xcol1.xr6.q)={vdda}  v(xcol1.xr6.qb)=0
.ic v(xcol1.xr7.q)={vdda}  v(xcol1.xr7.qb)=0
.ic v(xcol1.xr8.q)={vdda}  v(xcol1.xr8.qb)=0
.ic v(xcol1.xr9.q)={vdda}  v(xcol1.xr9.qb)=0
.ic v(xcol1.xr10.q)={vdda}  v(xcol1.xr10.qb)=0
.ic v(xcol1.xr11.q)={vdda}  v(xcol1.xr11.qb)=0
.ic v(xcol1.xr12.q)={vdda}  v(xcol1.xr12.qb)=0
.ic v(xcol1.xr13.q)={vdda}  v(xcol1.xr13.qb)=0
.ic v(xcol1.xr14.q)={vdda}  v(xcol1.xr14.qb)=0
.ic v(xcol1.xr15.q)={vdda}  v(xcol1.xr15.qb)=0

.tran 0.1n 40n
.save i(VDDA0) i(VWBL0) i(VRBL0) i(VDDA1) i(VWBL1) i(VRBL1) v(xcol0.xr0.q) v(xcol1.xr0.q)

.control
set num_threads=1
run

* averages after the nodes inside the stacks have settled
meas tran i_vdda0 avg i(VDDA0) from=20n to=40n
meas tran i_wbl0  avg i(VWBL0) from=20n to=40n
meas tran i_rbl0  avg i(VRBL0) from=20n to=40n
meas tran i_vdda1 avg i(VDDA1) from=20n to=40n
meas tran i_wbl1  avg i(VWBL1) from=20n to=40n
meas tran i_rbl1  avg i(VRBL1) from=20n to=40n
meas tran q0_end  find v(xcol0.xr0.q) at=40n
meas tran q1_end  find v(xcol1.xr0.q) at=40n

* per cell in nA, current drawn from each supply
let i_vdda0_na = -i_vdda0/16*1e9
let i_wbl0_na  = -i_wbl0/16*1e9
let i_rbl0_na  = -i_rbl0/16*1e9
let i_cell0_na = i_vdda0_na + i_wbl0_na + i_rbl0_na
let i_vdda1_na = -i_vdda1/16*1e9
let i_wbl1_na  = -i_wbl1/16*1e9
let i_rbl1_na  = -i_rbl1/16*1e9
let i_cell1_na = i_vdda1_na + i_wbl1_na + i_rbl1_na
echo "i_vdda0_na = $&i_vdda0_na"
echo "i_wbl0_na = $&i_wbl0_na"
echo "i_rbl0_na = $&i_rbl0_na"
echo "i_cell0_na = $&i_cell0_na"
echo "i_vdda1_na = $&i_vdda1_na"
echo "i_wbl1_na = $&i_wbl1_na"
echo "i_rbl1_na = $&i_rbl1_na"
echo "i_cell1_na = $&i_cell1_na"
.endc

.end
