krill_bitcell hold butterfly, loop opened between the halves

* ---------------------------------------------------------------------------
* snm.sp  Hold butterfly of one cell, loop open
* ---------------------------------------------------------------------------

* ===========================================================================
* Supplies and sweep source
* ===========================================================================
VDDA   vdda  0  {vdda}
VWSDN  wsdn  0  {vdd}
VSWEEP vin   0  0

* ===========================================================================
* Cell halves, both driven from vin
* ===========================================================================
XL  vin  q   wsdn vdda 0  krill_bitcell_left
XR  vin  qb  vdda 0       krill_bitcell_right

* A whole cell, tied off in hold, is placed only so that signoff includes
* krill_bitcell.spice, which holds the two halves.
XREF 0 0 0 wsdn vdda vdda vdda 0  krill_bitcell

.dc VSWEEP 0 {vdda} 0.002
.save v(vin) v(q) v(qb)

.control
set num_threads=1
set filetype=binary
run
write snm.raw vin q qb

* trip points of each half
meas dc vm_left  when v(q)=v(vin)
meas dc vm_right when v(qb)=v(vin)
let vm_left_mv  = vm_left*1000
let vm_right_mv = vm_right*1000
echo "vm_left_mv = $&vm_left_mv"
echo "vm_right_mv = $&vm_right_mv"
.endc

.end
