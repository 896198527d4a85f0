* ---------------------------------------------------------------------------
* krill_wbldrv.spice  Write-bitline driver, one column
* ---------------------------------------------------------------------------

.subckt krill_wbldrv WBLE M D WBL VDD VSS

* data inverter
XMPD   db    D     VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, D settles before WBLE
XMND   db    D     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ l=0.18: off in standby when D is high

* write-zero NAND3
XMPE   pdb   WBLE  VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ releases WBL quickly when WBLE falls
XMPM   pdb   M     VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, M settles before WBLE
XMPB   pdb   db    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, D settles before WBLE
XMNE   pdb   WBLE  s1    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack of three, WBLE on top, l=0.18 for standby
XMNM   s1    M     s2    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB   s2    db    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pulldown enable
XMPP   pd    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=2.5  l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ turns the WBL pulldown on fast; l=0.18 for standby, as strong as 2.0 at l=0.15
XMNP   pd    pdb   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ releases the WBL pulldown fast

* bitline driver
XMPW   WBL   pd    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ returns 20 fF WBL high well within 0.3 ns
* The pulldown is four fingers of 0.84 um, because the ss and ff models report a
* negative Eta0 for an l=0.18 NMOS of 1 um or wider, and a 3 um device leaks twice
* as much at ff_hot.
XMNW0  WBL   pd    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four fingers: hold WBL low against a cell
XMNW1  WBL   pd    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNW2  WBL   pd    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNW3  WBL   pd    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends krill_wbldrv
