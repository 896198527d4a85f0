* ---------------------------------------------------------------------------
* krill_rdseq.spice  Self-timed read sequence
* ---------------------------------------------------------------------------

.subckt krill_rdseq CLK CEL WEL RBUSY RLE PCHN LEN VDD VSS

* ===========================================================================
* Start
* ===========================================================================

* read enable, CE AND NOT WE as latched
XMPCEB    celb       CEL        VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNCEB    celb       CEL        VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMPRDA    rden       celb       rd_p1      VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.18 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ stack of two; l=0.18 for standby, as strong as 0.84 at l=0.15
XMPRDB    rd_p1      WEL        VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.18 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMNRDA    rden       celb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNRDB    rden       WEL        VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLK rising pulse, three inverters wide
XMPCKD1   ckd1       CLK        VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26  $ long l: sets the pulse width
XMNCKD1   ckd1       CLK        VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long l: sets the pulse width
XMPCKD2   ckd2       ckd1       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNCKD2   ckd2       ckd1       VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPCKD3   ckd        ckd2       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNCKD3   ckd        ckd2       VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* start latch, set by the pulse, reset by the end of the sequence
* The NMOS stacks are ordered so that no inner node is left charging from the output
* through a device in weak inversion while CLK is stopped high after an access, a current
* that decays only as 1/t and was 0.5 to 0.7 nA 100 ns after the edge at ff_hot.
XMPSTA    setb       CLK        VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMPSTB    setb       ckd        VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPSTC    setb       rden       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSTA    setb       ckd        st_n1      VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ three-high stack against the latch
XMNSTB    st_n1      CLK        st_n2      VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XMNSTC    st_n2      rden       VSS        VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XMPSQA    rrun       setb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch, drives the busy flag
XMPSQB    rrun       rrunb      VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNSQA    rrun       setb       sq_n1      VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNSQB    sq_n1      rrunb      VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPSRA    rrunb      pch_offb   VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ reset side
XMPSRB    rrunb      rrun       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNSRA    rrunb      rrun       sr_n1      VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNSRB    sr_n1      pch_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sequence head
XMPX      x          rrunb      VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ drives the PCHN gate and the open delay
XMNX      x          rrunb      VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* busy flag, holds the input latches closed
* Taken from rrun, which a CLK edge sets even while the end of the last read still
* holds the reset, so the latches stay shut until the delayed read has run.
XMPBSY1   busyb      rrun       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNBSY1   busyb      rrun       VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMPBSY    RBUSY      busyb      VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.18 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ one NOR3 input plus wire; off in standby, l=0.18
XMNBSY    RBUSY      busyb      VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* ===========================================================================
* Delays
* ===========================================================================
* Each delay is one slow edge of a node through a long device, read by a short
* inverter that switches sharply, and the opposite input edge clears the node within
* a gate delay. From ff_hot to ss_cold a PMOS rise grows 2.5 times and an NMOS fall
* 1.5 times, against 2.0 for the read of RBL through its NMOS stack, so LEN opens
* after an NMOS fall followed by a PMOS rise. Delay PMOS are hvt at l=1.0, because
* an hvt PMOS of w=0.42 at l=0.5 or l=0.6 is outside the ss model.

* LEN open, NMOS fall
XMPON     open_n     x          VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ restores open_n within a gate delay
XMNON     open_n     x          VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long l: slow fall that sets half the delay
XMCON     VSS        open_n     VSS        VSS  sky130_fd_pr__nfet_01v8     w=1.7  l=1    ad=0.493 as=0.493 pd=3.98 ps=3.98  $ load: LEN opens 0.2 ns after the sense output at ff_hot
XMPONS    open_nb    open_n     VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ strong: trips high on the slow fall
XMNONS    open_nb    open_n     VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMPONI    open_nbb   open_nb    VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ sharp edge into the PMOS stage
XMNONI    open_nbb   open_nb    VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ half the PMOS width, l=0.18 for standby

* LEN open, PMOS rise
XMPOP     open_p     open_nbb   VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=1    ad=0.487 as=0.487 pd=3.94 ps=3.94  $ hvt, l=1.0: slow rise that sets half the delay
XMNOP     open_p     open_nbb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ clears in a gate delay, l=0.18 for standby
XMPOPS    len_onb    open_p     VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ sharp edge, drives two gates and a stage
XMNOPS0   len_onb    open_p     VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two fingers: trips low on the slow rise
XMNOPS1   len_onb    open_p     VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPLON    len_on     len_onb    VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ sharp edge into the LEN gate
XMNLON    len_on     len_onb    VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ half the PMOS width

* LEN width
XMPWD     width_p    len_onb    VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26  $ hvt, l=1.0: slow rise that sets the delay
XMNWD     width_p    len_onb    VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ clears in a gate delay, l=0.18 for standby
XMCWD     VDD        width_p    VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.1  l=1    ad=0.319 as=0.319 pd=2.78 ps=2.78  $ LEN above 90% for 0.6 ns at ff_hot, 1.6 ns at ss_cold
XMPWDS    len_offb   width_p    VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ sharp edge, drives two gates
XMNWDS0   len_offb   width_p    VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two fingers: trips low on the slow rise
XMNWDS1   len_offb   width_p    VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RLE close, two gate delays behind LEN
XMPRC1    rle_offn   len_offb   VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.18 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ off in standby, l=0.18 as strong as 0.84 at l=0.15
XMNRC1    rle_offn   len_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRC2    rle_offb   rle_offn   VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ sharp edge, drives a gate and a stage
XMNRC2    rle_offb   rle_offn   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ half the PMOS width, l=0.18 for standby

* PCHN close, after RWL is low
XMPCD     close_p    rle_offb   VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26  $ hvt, l=1.0: slow rise that sets the delay
XMNCD     close_p    rle_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ clears in a gate delay, l=0.18 for standby
XMCCD     VDD        close_p    VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: PCHN falls 0.3 ns after RWL at ff_hot
XMPCDS    pch_offb   close_p    VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ sharp edge into the PCHN gate and the latch
XMNCDS0   pch_offb   close_p    VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ two fingers: trips low on the slow rise
XMNCDS1   pch_offb   close_p    VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ===========================================================================
* Enable drivers
* ===========================================================================
* Each enable is a NAND2 and a fingered inverter. Every NAND2 output is high in standby,
* so its NMOS stack is l=0.18 in fingers of 0.84 um, as the ss and ff models report a
* negative Eta0 for an l=0.18 NMOS of 1 um or wider. The drivers' NMOS are on in
* standby and stay at l=0.15.

* PCHN, x AND NOT the close
XMPPCGA   pchb       x          VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ drives 36 fF of driver gate
XMPPCGB   pchb       pch_offb   VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMNPCGA0  pchb       x          pcg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ five fingers: sharp PCHN rise
XMNPCGA1  pchb       x          pcg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPCGA2  pchb       x          pcg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPCGA3  pchb       x          pcg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPCGA4  pchb       x          pcg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPCGB0  pcg_n1     pch_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPCGB1  pcg_n1     pch_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPCGB2  pcg_n1     pch_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPCGB3  pcg_n1     pch_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPCGB4  pcg_n1     pch_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPPC0    PCHN       pchb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ four fingers: 16 precharge gates and 30 fF in 0.15 ns at ss_cold
XMNPC0    PCHN       pchb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPPC1    PCHN       pchb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNPC1    PCHN       pchb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPPC2    PCHN       pchb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNPC2    PCHN       pchb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPPC3    PCHN       pchb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNPC3    PCHN       pchb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* RLE, the PCHN line AND NOT the close
* RLE starts from the PCHN line itself, so RWL rises only after PCHN has passed
* half the rail, whatever the corner or the load on PCHN.
XMPRS1    rle_onb    PCHN       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNRS1    rle_onb    PCHN       VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ l=0.18 for standby
XMPRS2    rle_on     rle_onb    VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ sharp edge into the RLE gate
XMNRS2    rle_on     rle_onb    VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ half the PMOS width
XMPREGA   rleb       rle_on     VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ drives 36 fF of driver gate
XMPREGB   rleb       rle_offb   VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMNREGA0  rleb       rle_on     reg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ five fingers: sharp RLE rise
XMNREGA1  rleb       rle_on     reg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNREGA2  rleb       rle_on     reg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNREGA3  rleb       rle_on     reg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNREGA4  rleb       rle_on     reg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNREGB0  reg_n1     rle_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNREGB1  reg_n1     rle_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNREGB2  reg_n1     rle_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNREGB3  reg_n1     rle_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNREGB4  reg_n1     rle_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE0    RLE        rleb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ four fingers: 16 rowdec NAND2 inputs and 30 fF
XMNRE0    RLE        rleb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPRE1    RLE        rleb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNRE1    RLE        rleb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPRE2    RLE        rleb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNRE2    RLE        rleb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPRE3    RLE        rleb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNRE3    RLE        rleb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* LEN, open AND NOT the width
XMPLEGA   lenb       len_on     VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ wide: sharp LEN fall closes the latches
XMPLEGB   lenb       len_offb   VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XMNLEGA0  lenb       len_on     leg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ five fingers: sharp LEN rise
XMNLEGA1  lenb       len_on     leg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLEGA2  lenb       len_on     leg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLEGA3  lenb       len_on     leg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLEGA4  lenb       len_on     leg_n1     VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLEGB0  leg_n1     len_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLEGB1  leg_n1     len_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLEGB2  leg_n1     len_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLEGB3  leg_n1     len_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLEGB4  leg_n1     len_offb   VSS        VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPLE0    LEN        lenb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ four fingers: 16 sense inputs and 30 fF
XMNLE0    LEN        lenb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPLE1    LEN        lenb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNLE1    LEN        lenb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPLE2    LEN        lenb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNLE2    LEN        lenb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPLE3    LEN        lenb       VDD        VDD  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNLE3    LEN        lenb       VSS        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

.ends krill_rdseq
