* ---------------------------------------------------------------------------
* krill_sense.spice  Read-bitline sense and output latch, one column
* ---------------------------------------------------------------------------

.subckt krill_sense RBL PCHN LEN Q VDD VSS

* Bitline precharge
XMPC  RBL  PCHN VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ restores 32 fF RBL in 1 ns at ss_cold

* Skewed sense inverter
XMPS  so   RBL  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ strong pull-up against the foot
XMNS  so   RBL  foot VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, long
XMND  foot foot VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ diode foot: trip near 0.67 VDD

* The diode foot would leave so near one threshold above ground for a long time after precharge,
* so the foot is shorted to VSS whenever PCHN is low.
XMPB  pchb PCHN VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: keeps PCHN load low
XMNB  pchb PCHN VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, l=0.18 for leakage
XMNF  foot pchb VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ foot clear, on in standby

* Local enable inverter
XMPE  lenb LEN  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: keeps LEN load low
XMNE  lenb LEN  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, l=0.18 for leakage

* Latch input, clocked inverter
XMPI1 pin  so   VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x: two PMOS in series
XMPI2 qlb  lenb pin  VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ clock device next to qlb, l=0.18: off in standby after a 1
XMNI2 qlb  LEN  nin  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clock device next to qlb
XMNI1 nin  so   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, l=0.18 for leakage

* Latch forward inverter
XMPL  ql   qlb  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: drives keeper only
XMNL  ql   qlb  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, l=0.18 for leakage

* Latch keeper, clocked inverter
XMPK1 pkp  ql   VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: off while LEN is high
XMPK2 qlb  LEN  pkp  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNK2 qlb  lenb nkp  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNK1 nkp  ql   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, l=0.18 for leakage

* Output driver
XMPQ  Q    qlb  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.18 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ inv_1 plus 10 fF; l=0.18: off in standby after a 0
XMNQ  Q    qlb  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the PMOS width for equal edges

.ends krill_sense
