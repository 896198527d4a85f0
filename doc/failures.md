# Design failures

Each entry is a failure met while the first cut of the macro was built, with its cause and the fix that
was taken. Figures are from the schematic in the block benches named.

## 1. Half-select bump on a stored 0 under WL

A stored 0 in a column masked during a write rose 191 mV at tt when its row's WL rose (benches/blocks/cell_write.sp).
The charge held on node n and the WL coupling through a wide MNA caused it. MNA and MNB were narrowed to 0.7 um and
MNL and MNF widened to 1.0 um, which brought the move to 82 mV at tt and 95 mV at ff_hot.

## 2. Write of 1 stalled at ss_cold

Q stopped near 0.75 V, the supply less the body-raised lvt threshold, just above the 0.63 V trip of the right
inverter, so the cell did not flip (cell_write, ss_cold). A wide lvt MNR against the weak long MPR lowered the
trip, and a minimum MNG lightened q. The write of 1 now takes 0.90 ns at ss_cold.

## 3. Leakage of an lvt MNR

The first lvt MNR at l=0.15 leaked 1.34 nA per cell holding 0 at ff_hot (benches/blocks/cell_leak.sp), which
would have spent a third of the array budget. At l=0.18 it leaks 0.195 nA with the same write time.

## 4. Model bin of a long hvt PMOS

A pfet_01v8_hvt at w=0.42 and l=0.5 or l=0.6 fails the model's parameter check at ss ("Pclm is not
positive"). Runs under signoff set ng_nomodcheck and would not have shown it. MPR uses l=0.25, and the delay
chains use only l=0.25 and l=1.0.

## 5. Write sequence out of order at ss_cold

WSG rose before the far WL was high, and WBLE fell before WL was low (benches/blocks/periph_seq.sp, ss_cold).
Inverter pairs at l=0.5 are slower at tt than at ss_cold relative to the decoder, so they did not track it.
Every chain of krill_wsgen now uses l=0.25 and l=1.0 stages, which scale with the decoder by about 1.6 between
tt and ss_cold, and every margin of the sequence is positive at the five corners.

## 6. Slow edges out of the delay chains

WSG rose in 210 ps at tt because weak long-channel stages drove the wide output gates. The last stage of each
chain is a short l=0.15 inverter.

## 7. WBL held off ground and slow to return

The first write-bitline driver pulled WBL low through a NAND3 stack and held it at 338 mV during a write of 0,
then took 0.43 ns to return high. WBL is now driven by one inverter behind a small NAND3.

## 8. Delay-chain devices outside the ss model

Three PMOS of the read delay chain in krill_ctrl were pfet_01v8_hvt at w=0.42 with l=0.5 and l=0.6, which the
kit's ss model refuses ("Dsub is negative", "Pclm is not positive") when ngspice checks models. They are now
w=0.84 at l=1.0 and l=0.5, and LEN opens 0.49 ns after the sense output at tt, 0.70 ns at ss_cold and 0.42 ns
at ff_hot (benches/blocks/sense_read.sp).

## 9. Read 1 lost at sf_cold

The checker at sf_cold read 56 bits wrong, every one a stored 1 read as 0, in 7 of the 16 words (checker at
sf_cold, schematic). The cells held their data, RBL fell by 1.25 ns and the sense output rose by 1.5 ns, and
Q rose while LEN was high, but the latch fell back to 0 as LEN closed slowly (about 0.6 ns from top to
bottom) at slow NMOS and fast PMOS. The block bench with modelled read stacks does not show it.

The clocked keeper of the latch had its clock device next to qlb. As LEN fell, that device opened onto a
middle node held at VDD while qlb was barely pulled down, and the small ql node was pulled by the keeper's
gate coupling, so the latch flipped back. Two repairs were tried on a read-only copy of the checker (a
preset checkerboard read back at 20 MHz, schematic), and neither is in the tree:

| Attempt | Change | Result |
|---|---|---|
| 1 | Keeper not clocked, long-channel devices (w=0.42, l=1) that the input stage must overpower | Worse: every read of the sense block bench fails at ss_cold and sf_cold, because the two-high NMOS input stack no longer wins |
| 2 | Keeper with its data devices next to qlb and the clock devices at the rails, forward inverter doubled | 0 errors at tt, ss_cold and fs_hot (access 2.10, 2.97 and 2.61 ns), but still 56 errors at sf_cold, now every stored 0 read as 1 as LEN closes (access of the good bits 3.25 ns) |

The second attempt shows that the fault lies in the close of the latch. A third run kept the design as it
is in the tree and integrated the same read-only copy by Gear's method in place of the trapezoidal rule: 0
errors and 2.67 ns of access at sf_cold. The same change removed the column flips of section 10, so the miss
at sf_cold is most likely a fault of the trapezoidal integration at a slow latch edge, not of the circuit.
The outputs of the checker at ss_cold also ring by about 0.1 V after each edge, as the trapezoidal rule
does. The benches of the whole macro still use the trapezoidal rule, because the change has been run on this
one case only; the checker must be run at the five corners under Gear's method before the checkerboard and
read-access rows leave the pending list.

Every macro bench is now integrated by Gear's method. The checker read the checkerboard at sf_cold with no
error and 3.28 ns of access (checker at sf_cold in the whole run of `.ci/run`, extracted core), and the read column with its
sequence and sense latch read with no error in 20 mismatch samples at sf_cold and at ss_cold (readcol in
the whole run, schematic). The sense latch is as it was before the two attempts above.

## 10. Stored zeros of a column flipped with nothing driving them

In two of the 20 mismatch samples of the half-select slice at ff_hot (samples 4 and 15), every stored 0 of
the written column turned to 1 at once, 1.8 ns into the clock-low phase of a cycle, with WL, WS and WSDN at
rest and q overshooting to 2.06 V (halfsel at ff_hot, schematic). The flip came at the same time in both
samples, moved when the largest step changed, and was gone with Gear's method, with a tenth of the step or
with a tenth of reltol, so it was taken as a fault of the trapezoidal integration and not of the circuit.
The slice is now integrated by Gear's method with steps of at most 0.25 ns, and 20 samples at ff_hot give
no flip, no write error and at most 61.6 mV. The measure was also changed to watch each write cycle from its
start, so a cell that moves with the clock low is counted in that cycle.

## 11. Latch enable shorted to a stack node

The first netlist of the self-timed read start never opened the sense latches at tt (a read sequence on a
copy of the checker, schematic). LEN rose to 0.66 V at most. The generator had named the inner node of the
NAND2 stack that drives LEN "len", and SPICE names are not case-sensitive, so the stack was shorted to its
own output. Inner stack nodes are now named NAME_nK and NAME_pK, which no port can take.

## 12. Input latches opened under a delayed start

At the least clock first tried (2 ns high, 8 ns low), the least-clock bench at ss_cold read 32 bits wrong
(clocks at ss_cold, schematic). A write and its restore take 12.9 ns there (6.6 ns of sequence, 6.3 ns of
chain restore), so the next edge set the start latch while the end of the last write still held it reset.
The busy flag was taken from the reset side of the latch, which read idle in that state, so the input latches
opened when CLK fell and took the next inputs. The busy flag is now taken from the set side, which an edge
sets at once, and the least low time is 14 ns.

## 13. Mask latched after the hold time

With the 14 ns low time the same bench still read 28 bits wrong at ss_cold. The data and mask latches closed
0.64 ns after CLK rising, through a NOR3, a NAND3 and two inverters, and the bench moves every input 0.5 ns
after the edge, so every mask bit was latched low and no write took place. The NAND3 now drives the 32 latch
gates in one stage, and the NOR3 that closes both latch groups has 0.84 um NMOS. The bench then read every
bit at ss_cold, sf_cold and ff_hot.

## 14. Quiet cells flipped by long time steps

Under Gear's method two cells of the half-select slice at tt flipped with nothing driving them, one in
sample 1 with a 1 ns step cap and one in sample 12 with a 0.5 ns cap and device bypass, each in a single
step 1 to 2 ns after a write had ended (halfsel at tt, schematic). Each run was repeated with only the step
control changed: sample 1 was clean at 0.5 ns and 0.25 ns, and sample 12 was clean at 0.25 ns or without
bypass. Both are taken as faults of the integration, as in section 10, and every macro and slice bench now
runs at a 0.25 ns cap.

## 15. Standby run ended for memory

The standby bench first ran both stored patterns in one deck, presetting the second by a parameter and
ngspice's reset. The run at ff_hot grew to 15.7 GB and was ended by the kernel. The ones are now written
through the macro after the zeros' windows, in one transient.

## 16. Write start latch left halfway by the operating point

With the first cut of the shorter write chains, the half-select slice at sf_cold (sample 2) found no WS
rise in its first write (halfsel at sf_cold, schematic). The start delay was fed from the latch's own
reset-side node, whose skewed stage read a half-set latch as idle, so the operating point held the latch at
its metastable point (both nodes at 0.59 V). The latch then set itself about 6 ns into the run and ran
into the first write. The chains are now fed from the sequence head through an inverter, and the head's
stacked NMOS puts its trip 36 to 120 mV above the latch's metastable point, so a halfway latch reads as a
running sequence and resets itself.

## 17. Sign-off over its time

The whole `make test` must fit 30 minutes on 8 cores and 150 CPU minutes. Each attempt below was a whole
run, and none met the CPU aim.

| Attempt | Change | CPU minutes | Elapsed |
|---|---|---|---|
| 1 | First cut, trapezoidal rule, default solver | 321 | 74 minutes on 8 cores |
| 2 | Gear's method with KLU and device bypass, one preset node a cell, 100 ns standby windows, 0.5 ns step cap | 227 | 48 minutes on 6 jobs |
| 3 | 0.25 ns step cap (section 14), shorter WS chains, couplings under 50 aF grounded in the extracted core, the new clocks, address and read-column benches | 213.6 | 60.5 minutes on 4 jobs |
| 4 | Checker writes and retention reads at the least clock period | 175.4 | 37.8 minutes on 6 jobs |

Attempt 3 shared the machine with runs of the block benches over its first ten minutes, which limited it
to four jobs and may have added to its CPU time, so not all of the fall to attempt 4 is the shorter decks.

The 100 samples of the half-select slice take some 84 CPU minutes and the checker at five corners about
66, so these two alone reach the aim. A sample of the slice spends 50 s in 3,521 accepted steps of 4,858
equations, of which two thirds is the evaluation of the devices (halfsel at tt, sample 1, ngspice's
rusage). A looser reltol or chgtol moved the
figures, and a longer step cap flipped quiet cells (section 14), so neither was taken. The standby windows
cannot be shortened either: the current after a write with the clock high still falls from 0.0886 uA in
the second 50 ns to 0.0815 uA over the last 100 ns of its window (standby in the whole run). Six ngspice runs
of the whole macro fill 23 GB, so the runs in parallel are limited by memory as well as by cores. The
overrun stays on the pending list.

With the model at five corners, the controller's benches, its flow and three faults added, the whole run
took 197.2 CPU minutes and 42.7 minutes on six jobs. The tree before them had taken 170.7, 175.4 and 206.9
CPU minutes in three whole runs with identical figures, so the added work, some 20 CPU minutes by the
`signoff sim` runs of each bench, lies inside the machine's own spread of about a fifth.

The next two whole runs, of the same benches with identical figures on the machine after a restart,
took 352.1 and 414.5 CPU minutes and 73.3 and 85.1 minutes on six jobs. One half-select sample took 61 s
alone there against about 50 s before, and 97 and 93 s beside five other runs, so the runs now slow one
another far more through memory and cache. No bench was changed for it. A two-core machine is
estimated at 136 to 207 minutes (Verification, section 9), over CI's cut-off at 120 minutes.

The aim then became 100 minutes pinned to two cores, as CI is cut off at 120 minutes and may have only
two. Pinned so, the tree above took 74.5 minutes and 147.7 CPU minutes, and the tree with the redrawn
cell, the sharp read enables and the sigma benches 96.3 minutes and 190.5 CPU minutes (Verification, section 9),
inside the aim. A second whole run of the same circuit and benches, with every figure equal, took 99.8
minutes and 197.3 CPU minutes. Both met the aim and the overrun left the pending list, but the
machine's spread of 3.5 minutes is as large as the room left, so the benches must be shortened before
any work is added to the sign-off.

## 18. Least high time flagged by the model

The model's first replay of the short read sequence read unknown data from word 10 (model bench at tt).
The replay's delays were typed with their rounding, so the 2 ns high phase of a write at the least period
came to a hair under 2 ns, and the model's clock check flagged it and spoiled the write. The stimulus is
now typed in whole picoseconds from absolute times, and the check allows the 1 ps resolution of the
timescale.

## 19. Planted read-stack fault voided the model run

The first circuit fault for the model widened nothing in the drawn core but lengthened MNG in
`cells/krill_bitcell.spice`. signoff then found that the extraction of krill_core no longer matched its
schematic and voided the model run at ss_cold, which is a crash and no catch. A fault of the model's rows
must lie in a block that is not drawn, and the hold-margin fault stays in the cell's halves, which only
the schematic hold bench uses.

## 20. Sense-stage slips that moved no access

Three slips in krill_sense were tried as the model's fault at ss_cold: the skewed inverter's sizes swapped,
its pull-up lengthened to 1.5 um, and the latch's input NMOS lengthened to 1.8 um. The model's read access
moved from 3.57 ns to 3.56, 3.58 and 3.87 ns, and the transistor read with it (model bench at ss_cold on
patched copies). RBL trips the sense inverter well before LEN opens, so the access is set by the read
sequence's own timing. The planted fault is now the LEN driver at minimum width, with which a read of 1
no longer reaches Q and the model's access goes to 50 ns.

## 21. Icarus 12 and the model's forks

The older Icarus 12 in /usr/bin stops with an internal assertion on the model's fork and join_none inside
automatic tasks, and the bench then exits non-zero. Icarus 13 on PATH runs it. `.ci/run` checks that the
Icarus it finds is 13 or newer.

## 22. Write of 1 short of 6 sigma

The write of 1 was the cell's weakest mechanism. With the drawn cell's extracted loads, a source in series
with each gate and the kit's threshold spread, it reached the 2 ns limit 4.3 sigma from nominal at ss_cold
(a first cut of the sigma bench, outside CI, on the cell of MNA and MNB 0.7 um, MNR 1.26/0.18 um). The
slow part is the last half of the swing: q charges through MNB and MNA only to VDD less a body-raised
threshold, so MNR and then MPL must finish it. The attempts, each a sigma run of the write deck at ss_cold
outside CI, are in the table below.

| Attempt | Cell | Write of 1 at ss_cold | Cost |
|---|---|---|---|
| 1 | MNA and MNB 1.0 um, MNR 1.68/0.18 um | 6.0 sigma | schematic half-select 81.5 mV at fs_hot |
| 2 | and MNL and MNF 1.5 um, against the larger charge of node n | 6.0 sigma, drawn loads | standby 0.096 uA at ff_hot, near the 0.10 uA aim |
| 3 | and MPL 0.64 um, MNR 2.0/0.25 um in two fingers, drawn again | 7.0 sigma | none: standby 0.066 uA |

The widening of the write stack raised node n's charge, which a WL half-select shares into a stored 0, so
MNL and MNF were widened with it (attempt 2). MNR at l=0.18 then carried most of the array's leakage,
0.24 nA a cell at ff_hot. At l=0.25 and 2.0 um it leaks a third as much, its threshold spread is a fifth
smaller, and its drive is about the same, and the wider MPL finishes the swing sooner. A sweep of MPL and
MNR with the extraction's widths scaled gave 7.9 to 9.1 sigma before the redraw; the redrawn cell's own
wiring, q at 1.78 fF, brings it to 7.0.

## 23. Storage node coupled to WSDN

The first drawing of attempt 3 ran q's strap in met1 under the WSDN line, 174 aF of coupling, and the
half-select slice moved a stored 0 by 60.04 mV at ff_hot, over the 60 mV aim (20 samples). q falls with
WSDN while the footer is off and floats until WSDN rises. The strap now runs in local interconnect under
a VSS shield, 71 aF, and the move is 53.6 mV at ff_hot. A copy of one sample's deck with the coupling
removed still moved 47 mV, most of it through MNF and MNL, which the layout can't change.

## 24. Operating point of the sigma decks

The first decks of sixteen columns ended ngspice's gmin stepping in a state with every kit input buffer
near 0.77 V at ss_cold, with no error, and a read deck then saw no RWL at all. The decks now preset both
nodes of every latch and cell, Q and its load, and every bench input at its starting level, and the
command checks at the start of each run that the clock is low and every moved cell sits at its preset
rail. A run that fails the check is run again with the gmin stepping of spice3; in the five-corner run
no deck needed it.

## 25. Gradients taken across decks

The read mechanisms move 23 devices, so their sensitivities spread over three decks, and the first
direction of the read of 1 gave 16 devices the same weight, 0.22. The nominal column sat in another deck
than most of the moved ones, and the two decks' integration differed by a few picoseconds, which every
difference carried. Each deck now runs its own nominal column of each case, and every gradient is taken
against the nominal of its own deck.

## 26. Threshold spread read from the gate voltage

The first table of device sigmas took the spread of the gate voltage of diode-connected devices at a
fixed current, which gave 18.4 mV for a 0.42/0.15 hvt PMOS against 21.9 mV from the kit's formula. In a
diode the drain follows the gate, so drain-induced barrier lowering takes back part of each threshold
shift. The table now takes the spread of each instance's delvto, the parameter that the kit's mismatch
model moves, and a source in series with the gate reproduces that shift exactly.

## 27. Read enables

The first read sequence drove RLE, PCHN and LEN from its delay taps through plain gates. In the whole
macro at sf_cold RLE and PCHN rose over about 1.2 ns, PCHN stood near 0.9 V as RWL crossed half the
rail, LEN was a 1.5 ns triangle that peaked at 1.50 V on 1.62 V, and Q was within 10% of its rail only
0.18 to 0.20 ns before LEN fell. Each tap now drives a short, sharp inverter with a fast clear, as in the
write sequence, and krill_rdseq is written by hand. The cuts on the way, each a schematic run of the read
column, failed as below.

| Cut | Failure | Cause | Fix |
|---|---|---|---|
| 1 | Enable edges of 0.21 to 0.24 ns at ss_cold | Two-finger drivers and three-finger NAND2 stacks | Four-finger drivers, five-finger stacks, a 3 um PMOS in the LEN NAND2 |
| 2 | PCHN at 90% only 0.03 ns before RWL at 10%, ff_hot | RLE timed from the sequence start beside PCHN | RLE started from the PCHN line, 0.19 ns |
| 3 | LEN open 0.77 ns after the sense output at sf_cold, 0.15 to 0.28 ns at ff_hot | An hvt PMOS delay grows about 2.5 times from ff_hot to ss_cold, the bitline about 2.0 | An NMOS-timed fall and a PMOS-timed rise in series, 0.15 to 0.40 ns at every corner |
| 4 | LEN above 90% for 0.36 ns at ff_hot | Short width delay | A larger load on the width delay |
| 5 | Deck voided by ngspice | A 0.3 um device, under the kit's least width | Nothing under 0.42 um |

The sharp stages cost energy: the read energy at tt rose from 3.12 to 3.97 pJ a word in the whole run,
of which the read sequence itself draws 1.86 pJ against 1.04 pJ before (schematic read column), inside
the 5 pJ limit.

## 28. Rule misses while drawing the cell

The three drawings of the cell for sections 22 and 23 met these rule misses in Magic's DRC, each fixed
before the core was extracted: poly contacts of MNF and MNL 0.19 um from p-diffusion, where the implant
rule asks 0.235 um (the pull-ups moved up 0.045 um); the same contacts 0.155 um from their own 1.5 um
diffusion (licon.14); npc of two contacts meeting only at a corner (npc.2, joined by explicit boxes);
the cell's nsdm stopping 0.345 um from the strap's n-tap implant (nsdm.1); and the VSS shield of
section 23 0.135 um from the WL pad and split by a 0.035 um gap. A first MNR with four drain contacts
passed every rule but raised qb by 104 aF and its coupling to WBL from 96 to 143 aF, which moved the
core's write time at ss_cold from 0.966 to 1.079 ns, so the drain keeps two contacts.

## 29. Write time not settled by the step control

The checker's slowest write is a 1 whose storage node rests near 0.74 V, VDD less the write stack's
threshold, for about 0.4 ns while MNR pulls qb down far enough for MPL to take over (ss_cold, extracted
core). When it leaves that rest depends on small errors of any integration, and with the 0.25 ns step
cap the integrator takes few steps across it. The write time was run again outside CI at ss_cold, each a
`signoff sim` of a copy of the checker deck, as in the table below.

| Attempt | Tree and step control | Write time at ss_cold | Change |
|---|---|---|---|
| 1 | Cell before section 22, 0.25 and 0.125 ns caps | 1.1425 and 1.0958 ns | -4.1% (sf_cold -3.0%) |
| 2 | Redrawn cell, 0.25 and 0.125 ns caps | 1.1931 and 1.1324 ns | -5.1% (sf_cold 0.6314 and 0.6112 ns, -3.2%) |
| 3 | Redrawn cell, reltol 3e-4, 0.25 and 0.125 ns caps | 1.1441 and 1.1674 ns | +2.0% |
| Reference | Redrawn cell, reltol 1e-4, 0.125 and 0.0625 ns caps | 1.1601 and 1.1664 ns | +0.5% |

At reltol 1e-4 the figure settles at 1.16 ns, but the checker then runs in 1,607 s against 778 s, and at
reltol 3e-4 with the smaller cap in 1,137 s; at five corners either would take the sign-off out of its
two-core budget. The checker keeps the common step control. Its write time at ss_cold lies 2.6% above the
settled reference and 0.81 ns inside its 2 ns limit, and the stronger write of 1 did not remove the rest,
which is set by the pass level of the write stack. Access and read energy moved by 1.5% and 0.8% at most
between these runs.

## 30. Sigma and fault benches after the redraw

The first half-select deck of the sigma bench put its first clock edge 1 ns into the run and watched each
cycle from a sixteenth of the period, 1 ns, before its edge, so the first window began at the start of
the run and counted the settling of the presets as a move of the half-selected cell. The first edge now
comes at 2 ns, and each cycle is watched from 1 ns before its edge, after the presets have settled
(tests/test_sigma.py holds a settling bump at the start that must not count).

The planted footer fault (`bitcell_footer_pins.patch`) no longer applied once MNF was widened to 1.5 um
in section 22, since its context named the old line. The patch now swaps the pins on the widened line,
and the whole run caught it at 56.9 mV of hold margin.

## 31. Read column and core bench not settled at reltol 1e-3

Each bench was run once outside CI at its worst corner against a run with tighter step control
(Verification, section 4). The read column at sf_cold, against the same 20 samples at reltol 1e-4,
moved its capture margin by up to 7%, its LEN width by up to 7% and its enable edges by up to 40% in one
sample, and its least capture margin from 1.088 to 1.042 ns. The core's bench at ss_cold gave a write time
of 1.019 ns at reltol 1e-3 against 1.146 ns at reltol 1e-4 with a quarter of its step cap, the rest near
the write stack's pass level of section 29. Both benches now carry `.option reltol=1e-4` in their decks,
and lie within 1.9% of runs with a quarter of their step caps. Both are short, so the cost is about a
minute of the whole run.

## 32. Half-select spread set by the integration

Against the same 20 samples at reltol 1e-4, the half-select slice at sf_cold moved one sample's largest
move by 12% and its write time by 7.9%, and the spread of the move over the samples was 1.28 mV against
0.37 mV in the reference. At reltol 1e-3 the spread of that figure is therefore mostly the integration's.
The largest move, the row's figure, lay within 0.5% of the reference. The slice at reltol 1e-4 takes 2.3
times as long, about 65 more CPU minutes over its 100 samples, which the two-core budget cannot hold, so
the slice keeps reltol 1e-3 and its figures are stated with their errors, each at least three times
inside its limit.

## 33. Set-up of the macro runs

The macro benches that preset every cell (checker, address, standby and retention) spend about 33 s more
on their operating point than a deck without presets: a checker cut to 5 ns at tt took 56 s with its 272
preset nodes and 23 s without (`signoff sim` of copies of the deck, ngspice's rusage). For each preset
node ngspice clears the node's row against every node of the circuit at each Newton step of the operating
point. Two ways round it were tried on the same copy. `.nodeset` in place of `.ic` cost nothing, but the
operating point's gmin stepping left every cell holding a 1, so the presets were lost. Direct Newton
iteration (`.option noopiter=0`) found the operating point in about 90 iterations at tt and ss_cold
(40 s in all at tt), but fell back to gmin stepping at ff_hot and fs_hot and took 134 s there. Neither was
kept. The core's configuration now runs beside the macro's in `make test`, which fills the cores that the
macro's last runs leave idle.

The first whole run of this tree pinned to two cores ran every macro bench 10 to 30% slower than the run
of ed0ef7c with identical figures (the checker 658 to 900 s a corner against 603 to 748 s), with nothing
else on its cores, and was stopped after 69 minutes. A checker deck cut to 40 ns at tt then ran in 42.9
and 47.5 s with glibc's malloc asking for transparent huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`)
against 50.6 and 52.1 s without, two runs each on cores of their own, because each kit transistor keeps
a model card of its own and a macro run touches some 3 GB. The Makefile now exports that setting. A slice
of 0.6 GB gained 3%. The whole run of the tree with the setting, pinned to two cores, took 93.2 minutes and 184.2 CPU minutes
(Verification, section 9).

## 34. make sim on a fresh clone

`make sim`, the README's first command, failed on a fresh clone with "there is no file
build/extracted/krill_core_lumped.spice", because the target did not name the extraction. The first
repair added `$(LUMPED)` to the target, and a fresh clone still failed the same way: the file names of the
drawn core were set below the sim rule, and make expands a rule's prerequisites as it reads the rule, so
the prerequisite was empty. The names now stand with the other settings at the top of the Makefile, and
`make sim` on a fresh clone with an empty HOME built the environment, the core and its extraction and ran
the checker at tt.

## 35. Late WE taken as an access

The first cut of the model's setup check made a late WE with CE settled low open the cycle as a possible
read and write, so a violation on an idle cycle spoiled the array's contents in the model. krill_ctrl gates
both sequences with CE before its latches, so a late WE under a low CE starts nothing. The model now
leaves such a cycle idle, and the records bench's planted violations, on an address bit of a read and a
data bit of a masked write, are unchanged.

## 36. A closed lobe measured as an open one

The first search for the data-retention voltage judged each stored value by the largest square of its
lobe, as the hold bench does, and found the cell at sf_cold holding both values at 6 sigma down to 0.3 V,
the foot of the search. Once a lobe has closed, the two curves still cross at the one stable point left,
and the short tail of the butterfly beyond that point holds a small square of the closed lobe's sign: 0.03
mV at 0.5 V and 4 mV at 0.3 V for the nominal cell at sf_cold, -40 C, which passed as open. The retention
decks now take each value's static noise margin, the DC noise in series with both halves' inputs at which
the value is lost, which equals the largest square while both lobes are open and falls below zero once
one closes. On the same cell the nominal margin is -31 mV at 0.5 V, and the cell holds only down to 0.574 V.

## 37. Walks on the sphere swung between two points

The first walk of the retention search stepped straight to the point against the gradient at its last
point. At sf_cold, -40 C and 0.66 V the stored 1's worst point swung between two directions (MPL's
sensitivity 3.9 and 9.3 mV a sigma in turn, the margin 73 and 76 mV) and never settled in eight steps, and
that search gave 0.604 V. Each step now goes half way to the new point, back on the sphere, with 0.5 sigma
moves for the gradient; every walk settled and the voltage at sf_cold is 0.670 V.

## 38. Retention search of one deck a supply and step

The first retention search ran one deck for each supply and step of the walk, 126 decks and 321 CPU
seconds at sf_cold. ngspice reads the kit's models anew for each deck, about 2 s under signoff's hsa
setting. Each column of a retention deck now has its own array supply and a sweep scaled to it, so every
supply's walks share one deck a step: 13 decks and 50 CPU seconds at sf_cold, with the same voltage.

## 39. The model's retention voltage at 6 sigma

The model first took the corner's data-retention voltage at 6 sigma from the same search, which added
about 110 CPU seconds to each of its seven characterisations in a sign-off, some 13 CPU minutes against a
two-core budget with a few minutes left. The model is a nominal macro, as its delays and currents are, so
it now takes the nominal cell's voltage, two decks and under 2 CPU seconds. The 6 sigma figure stays with
the sigma bench and the datasheet's retention level.

## 40. Cell leakage not settled in 40 ns

The model's first leakage table ran each array supply for 40 ns, as the column run did before. At 0.6 to
0.8 V a stored 1 read 52 pA between 20 and 30 ns against 2.0 pA settled (tt, 0.6 V): the preset leaves q a
little off its DC level, and the PMOS that holds it lies far under its threshold, so q relaxes over
microseconds, more slowly still with device bypass. The deck now runs 4 us with bypass off and a current
tolerance of 1 fA and takes the last microsecond, and its measure checks that each current has settled
(2% or 0.1 pA between the two halves of that microsecond).

## 41. Presets by .nodeset lost to gmin stepping

Presetting the single cells of the leakage table by `.nodeset` brought both cells of each level up in the
same state under signoff's noopiter, which goes straight to gmin stepping, and at ff_hot the cell at VDD
sat at q = 0.64 V drawing 50 uA. The deck keeps `.ic`.

## 42. Leakage energy at the wrong clock level

The model integrated the standby current over each interval at the clock level after the edge that ended
it, so the high and low periphery currents were swapped. At a 50% duty cycle the energy did not move,
which hid it. Each interval now takes the level, VDDA and cells held in it.

## 43. A retention entry that broke the hold flag

The records bench stopped the clock high for a retention entry with an idle edge that moved WE inside the
hold time, which counted a hold violation and failed the rule that the planted one is the only one of its
kind. WE now falls before the edge.

## 44. Longer NMOS that leaked more

The first cut of the periphery's standby cuts took the off NMOS from l=0.15 to l=0.18 at their widths.
The kit's ss and ff models give an l=0.18 NMOS of 1 um or wider, and one of 0.42 um, a negative Eta0, so
the 3 um pulldown of the write bitline driver leaked about twice as much at ff_hot as four fingers of 0.84
um at the same length (periph_standby). Wide off devices are now fingers of 0.84 um at l=0.18, and the
0.42 um NMOS of the new input latch are l=0.2.

## 45. Stack nodes charged through a device in weak inversion

With the clock stopped high after an access, the inner node of a three-high NMOS stack whose lower
device had just turned off was left charging from the output through the upper device, held just under
its threshold. That current decays only as 1/t and was still 0.5 to 0.7 nA 100 ns after the edge at ff_hot
in each start latch of krill_rdseq and krill_wsgen, and some 0.8 nA in the data gate of krill_ctrl after a
write (periph_standby, early and settled windows). The stacks are now ordered so that the device that turns
off last sits at the output, with the clock or open input at the foot, and the input latch's keeper has its
clock devices at the rails. The settled current of krill_ctrl fell from 2.9 to 1.6 nA.

## 46. Data latches that still took an input after the clock edge

The first gate of the 32 data and mask latches took GN from the write gate's NAND3 and G from GN through
one more inverter. G then fell 0.5 ns after CLK at ss_cold, and a rising D or M was still taken up to 0.3
ns after CLK (192 latch errors with every input moving 0 to 0.3 ns after CLK, a sweep of the ctrl_edges
deck). The NAND3 now drives a single inverter, whose output is G of every latch, so G falls two stages
after open, and GN rises one stage later. The same sweep at ss_cold has no error from 0.2 ns after CLK, nor with the inputs settled 1.0 ns
before it, within the datasheet's 0.5 ns hold and 1.5 ns setup.

## 47. A nominal cell that held below the search's foot

In the first whole run of the retention standby the model's characterisation at fs_hot stopped with an
error, because the nominal cell there kept both lobes open at 0.2 V, the foot of the retention search, so
the model's rows at that corner had no figures. The search now goes down to 0.1 V, and the nominal cell at
fs_hot holds down to 0.193 V (the same with the foot at 0.05 V). The 6 sigma figures do not move, as each
fails above 0.22 V, the grid's lowest step before its foot.
