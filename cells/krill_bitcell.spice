* ---------------------------------------------------------------------------
* krill_bitcell.spice  Data-aware 9T cell with WS write, own read port
* ---------------------------------------------------------------------------

* ===========================================================================
* Left half: q from qb, footed pull-down
* ===========================================================================
.subckt krill_bitcell_left QB Q WSDN VDDA VSS
XMPL  Q    QB    VDDA  VDDA  sky130_fd_pr__pfet_01v8_hvt  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86  $ hvt: pulls q up the last half of a write of 1, still loses to MNA and MNB on a write of 0
XMNL  Q    QB    f     VSS   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ wide: sinks the charge of the wider n on a WL half-select
XMNF  f    WSDN  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ footer, as MNL so the stack keeps its strength
.ends krill_bitcell_left

* ===========================================================================
* Right half: qb from q, low trip point
* ===========================================================================
.subckt krill_bitcell_right Q QB VDDA VSS
XMPR  QB   Q     VDDA  VDDA  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.25  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ hvt, l=0.25: weak, and this bin models cleanly at ss
XMNR0 QB   Q     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1.0   l=0.25  ad=0.14   as=0.29   pd=0.28  ps=2.58  $ lvt, 2.0 in two fingers on one qb drain: trips under the degraded 1 on q; l=0.25 leaks a third of 1.68/0.18 with a fifth less spread
XMNR1 QB   Q     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1.0   l=0.25  ad=0.14   as=0.29   pd=0.28  ps=2.58
.ends krill_bitcell_right

* ===========================================================================
* Full cell
* ===========================================================================
.subckt krill_bitcell WL RWL WS WSDN WBL RBL VDDA VSS

* cross-coupled pair
XL    qb   q     WSDN  VDDA  VSS  krill_bitcell_left
XR    q    qb    VDDA  VSS        krill_bitcell_right

* write stack
XMNA  q    WL    n     VSS   sky130_fd_pr__nfet_01v8_lvt  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ lvt, wide: passes a 1 high enough to flip the cell at 6 sigma, ss_cold
XMNB  n    WS    WBL   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ lvt, as MNA

* read stack
XMNG  r    q     VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ min: keeps q light, RBL still falls 0.5 V in 0.22 ns at ss_cold
XMNW  RBL  RWL   r     VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ standard vt: off in standby with RBL high
.ends krill_bitcell
