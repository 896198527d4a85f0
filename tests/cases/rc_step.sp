RC step with a known delay
* ---------------------------------------------------------------------------
* rc_step.sp  1 kOhm into 1 pF, a rising then a falling step
* ---------------------------------------------------------------------------
vin in 0 pwl(0 0 1n 0 1.001n 1.8 21n 1.8 21.001n 0 40n 0)
r1  in out 1k
c1  out 0 1p
.control
set filetype=binary
tran 5p 40n
write rc_step.raw v(in) v(out) i(vin)
.endc
.end
