* ---------------------------------------------------------------------------
* krill_wsgate.spice  Column write select and footer control
* ---------------------------------------------------------------------------

.subckt krill_wsgate WSG M D WS WSDN VDD VSS

* ===========================================================================
* WS = WSG AND M
* ===========================================================================

* nand2
XMPA  wsb  WSG  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ small: WSG is shared by 16 columns
XMPB  wsb  M    VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA  wsb  WSG  x    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack: sets the WS rise delay
XMNB  x    M    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WS driver
XMPD  WS   wsb  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 16 MNB gates plus wire, rise under 150 ps
XMND  WS   wsb  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ holds WS low in standby

* ===========================================================================
* WSDN = NOT(WS AND D)
* ===========================================================================

* WSDN is taken from WSG, M and D in one nand3 rather than from WS, so the
* footers open one stage earlier on a write of 1, where q rises slowest.
XMPE  WSDN WSG  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ closes 16 footers as WSG falls
XMPF  WSDN M    VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMPG  WSDN D    VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMNE  WSDN WSG  y    VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three in series: wide to open the footers fast
XMNF  y    M    z    VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNG  z    D    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends krill_wsgate
