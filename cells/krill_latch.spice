* ---------------------------------------------------------------------------
* krill_latch.spice  Transparent-low input latch for standby leakage
* ---------------------------------------------------------------------------

.subckt krill_latch D G GN Q VDD VSS

* The gate comes in both phases from krill_ctrl, G the complement of GN, one
* gate shared by every latch of a group, so no latch has gate buffers of its own
* to leak or to switch every cycle.

* ===========================================================================
* Input, clocked inverter, on while GN is low
* ===========================================================================
XMPI1  pin   D     VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6  l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two in series, light on D and GN
XMPI2  x     GN    pin   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.6  l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ clock device next to x
XMNI2  x     G     nin   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clock device next to x; l=0.2, as w=0.42 at l=0.18 has a negative Eta0
XMNI1  nin   D     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* ===========================================================================
* Output inverter, the stored node
* ===========================================================================
* Q is the stored node itself. It drives gates only, and an output stage would
* add a leaking device to every latch.
XMPQ   Q     x     VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.18 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ as the kit latch's output, 10 fF of line and gates
XMNQ   Q     x     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ w=0.84: the l=0.18 bin of clean Eta0

* ===========================================================================
* Keeper, clocked inverter, on while GN is high
* ===========================================================================
* The clock devices sit at the rails and the data devices at x. With the order
* of the input stage, a holding latch would charge the node between them through
* a device in weak inversion, and that current decays only as 1/t, some 0.2 nA a
* latch 100 ns after the gate closes at ff_hot.
XMPK1  pkp   G     VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: off while GN is low
XMPK2  x     Q     pkp   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNK2  x     Q     nkp   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNK1  nkp   GN    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

.ends krill_latch
