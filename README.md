# krill-ledger

krill-ledger is a 256-bit SRAM macro, 16 words of 16 bits, in the SKY130 process. It holds the
region-of-interest and exposure registers of the always-on sensor hub of an image-sensor chip through
long standby, so its first figure is whole-macro standby leakage when hot.

The array uses a data-aware 9T cell written through a column-based write signal WS, after "Power
Efficient, High Performance SRAM array in 90nm CMOS Process" (Singh and Seong, section 2). A write needs
both the row's WL and the column's WS, so a half-selected cell never meets a write bitline. Reads use a
separate single-ended port (RWL, RBL), and the array has its own supply pin VDDA. Every block is
hand-written SPICE on the kit's devices, apart from the kit's input latches; regular netlists are typed
out by the scripts beside them. The core (the array with its 16 WS gates) is drawn, and the macro
benches simulate its extraction inside the schematic periphery. A real-number SystemVerilog model takes
its parameters from block runs at each corner, and a March C- self-test controller runs around it.

The datasheet is `doc/datasheet.md`. The project needs the tool `signoff`, which judges the benches, the
corners, the layout and the locked limits; only its last line SIGNOFF PASS is signed off.

## 1. Block diagram

The control block captures the inputs in transparent-low latches. A pulse at the rising edge of CLK sets
the start latch of the read sequence (krill_rdseq) or of the write sequence (krill_wsgen), and each
sequence resets its own latch when it ends. While either sequence runs (RBUSY, WBUSY) the input latches
stay shut, so the falling edge of CLK cuts no pulse. Each delay of both sequences is one slow edge of a
long-channel device read by a short, sharp inverter, so the read enables RLE, PCHN and LEN switch in
under 0.2 ns from 10 to 90% with their full loads (section 2). RLE starts from the PCHN line, so no read
wordline opens before the precharge is off.

```
 CLK, CE, WE, A, D, M
        |
        v
   krill_ctrl ------AL[3:0]-------------------> krill_rowdec ---WL[15:0], RWL[15:0]---+
   input latches                                  ^ RLE    ^ WLE                      |
   krill_rdseq ------RLE--------------------------+        |                          v
        |                                                  |                 +----------------+
        +---WEN_L--> krill_wsgen ---WLE--------------------+                 | krill_core     |
        |<--WBUSY-----+   |                                                  | (drawn)        |
        |                 +---WSG-------------------------------------->     | krill_wsgate   |
        |                 +---WBLE--> krill_wbldrv x16 ---WBL[15:0]---->     |   x16          |
        +---DL[15:0], ML[15:0] ---> krill_wbldrv, krill_wsgate -------->     | krill_col x16  |
        +---PCHN, LEN ------------> krill_sense x16 <---RBL[15:0]-------     +----------------+
                                         +---> Q[15:0]
```

## 2. Results

Each figure names its run, with the limits of the specification. The whole run is the `make test` of
`.ci/run` on a clean clone of this tree (commit 3213883), on 25 December 2026, pinned to two cores. In
every macro bench (checker, address, clocks, standby, retention) the extracted core (Magic, capacitance
only, couplings under 50 aF grounded) sits inside the schematic periphery with its wire estimates. The
half-select and read-column slices and the sigma benches place the far cell of that extraction, its
devices and every capacitor on its inner nets, in schematic columns with the wire estimates of section 5
("drawn cell" below). The hold-margin bench is schematic.

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| function_tt | 0 bit errors | 0 | tt | extracted core | whole run |
| checkerboard | 0 bit errors at every corner | 0 at each of the five corners | all | extracted core | whole run |
| read_access | at most 5 ns | 2.64 ns (tt 1.73, ff_hot 1.37, sf_cold 2.43, fs_hot 2.21) | ss_cold | extracted core | whole run |
| write_time | at most 2 ns | 1.19 ns (tt 0.44, ff_hot 0.31, sf_cold 0.63, fs_hot 0.75) | ss_cold | extracted core | whole run |
| read_energy | at most 5 pJ a word | 3.97 pJ, the largest of the 16 reads (mean 3.83 pJ) | tt | extracted core | whole run |
| standby_leakage | at most 2 uA | 0.066 uA (VDD 0.035, VDDA 0.030), all zeros with the clock stopped high after a write | ff_hot | extracted core | whole run |
| half_select | at most 150 mV over 20 samples | 55.5 mV, the largest of 20 samples (tt 51.7, ss_cold 50.5, ff_hot 53.6, fs_hot 48.6) | sf_cold | drawn cell | whole run |
| hold_snm | at least 200 mV over 40 samples | 536.8 mV, the least of 40 samples at 85 C (543.5 mV at -40 C) | ss_cold | schematic | whole run |
| retention_0v8 (stretch) | 0 bit errors | 0 | tt, VDDA 0.8 V | extracted core | whole run |
| address_bits, address_q_hold (own) | 0 bit errors | 0 and 0 | tt, ss_cold | extracted core | whole run |
| clocks_bits, clocks_q_hold (own) | 0 bit errors | 0 and 0 | ss_cold, ff_hot | extracted core | whole run |
| readcol_errors (own) | 0 over 20 samples | 0 in every sample | sf_cold, ss_cold | drawn cell | whole run |
| readcol_access (own) | at most 5 ns over 20 samples | 2.70 ns, the largest of 20 samples (2.46 ns at sf_cold) | ss_cold | drawn cell | whole run |
| readcol_precharge_lead (own) | at least 0.1 ns over 20 samples | 0.323 ns, the least of 20 samples (0.380 ns at ss_cold) | sf_cold | drawn cell | whole run |
| readcol_capture_margin (own) | at least 0.5 ns over 20 samples | 1.04 ns, the least of 20 samples (1.09 ns at ss_cold) | sf_cold | drawn cell | whole run |
| halfsel_write_errors (own) | 0 cells over 20 samples | 0 at the five corners | all | drawn cell | whole run |
| halfsel_write_time (own) | at most 2 ns over 20 samples | 1.25 ns, the largest of 20 samples (tt 0.45, ff_hot 0.31, sf_cold 0.64, fs_hot 0.84) | ss_cold | drawn cell | whole run |
| sigma_write1 (own) | at least 6 sigma | 7.04 sigma (17.25 at fs_hot) | ss_cold | drawn cell | whole run |
| sigma_write0 (own) | at least 6 sigma | no failure within 20 sigma | fs_hot, tt | drawn cell | whole run |
| sigma_read (own) | at least 6 sigma | 17.24 sigma (none within 20 at ss_cold) | fs_hot | drawn cell | whole run |
| sigma_halfsel (own) | at least 6 sigma | no failure within 20 sigma | sf_cold, ff_hot | drawn cell | whole run |
| sigma_hold (own) | at least 6 sigma | no failure within 20 sigma | sf_cold, ss_cold, each at -40 and 85 C | drawn cell | whole run |
| core_bits, core_write_errors (core's own) | 0 | 0 and 0 | tt, ss_cold, ff_hot | extracted core alone | whole run, krill_core.toml |
| core_write_time (core's own) | at most 2 ns | 1.02 ns (tt 0.44, ff_hot 0.31) | ss_cold | extracted core alone | whole run, krill_core.toml |
| model_agreement | at most 15% | 2.02% (tt 0.27, ff_hot 0.54, sf_cold 0.43, fs_hot 0.64) | ss_cold | model against extracted core | whole run |
| model_access (own) | at most 5 ns | 2.67 ns (the transistors' 2.64 ns) | ss_cold | model, model_blocks bench | whole run |
| model records (own) | 0 bit errors | 0 in the inverse, walking-one, walking-zero and 12,000-access random records at each corner | all | model | whole run |
| bist_bench, bist_reset | 0 failures, 0 unknown outputs | 0 failures over the fault-free run and 16 injected faults, 0 unknown outputs | tt | controller RTL around the model | whole run |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 12.22 ns at the slow corner, 0.252 ns at the fast corner | slow and fast Liberty | routed controller | whole run |
| flow_clock, flow_derate | at most 50 ns, at least 5% | 50 ns, 5% | | routed controller | whole run |

The read enables of the checker in the whole run, at its nominal corner runs: every edge of RLE, PCHN and
LEN takes 0.09 to 0.16 ns (10 to 90%), PCHN leads RWL by 0.19 ns at ff_hot and 0.39 ns at ss_cold, LEN
stays above 90% for 0.62 ns at ff_hot and 1.60 ns at ss_cold, and Q settles 0.44 ns before LEN falls at
ff_hot, 1.18 ns at ss_cold (extracted core). The read energy rose from 3.12 to 3.97 pJ with the sharp
enable stages (Design failures, section 27).

signoff's table of values names the netlist of every row of `krill.toml` "schematic", since the periphery
is not drawn. Its notes list each cell that a bench simulated from its netlist, and krill_core is not among
them: the macro benches take it from `build/extracted/krill_core_lumped.spice`, as the `[[cell]]` entry of
`signoff/krill.toml` sets.

The plots below are drawn by `doc/plots/make_plots.py` from the snm runs and from the checker at ss_cold
of the whole run. The hold butterfly shows the 40 mismatch samples at 85 C (schematic). The read waveforms
show Q settling 2.64 ns after the clock at the slow corner (extracted core).

![Hold butterfly at ss_cold, 85 C](doc/plots/butterfly.png)

![First read of the checkerboard at ss_cold](doc/plots/read_ss_cold.png)

## 3. Timing

Every input is captured on the rising edge of CLK by a latch that is transparent while CLK is low. The
read and write sequences are self-timed from that edge, so the clock needs only the times below. The
clocks bench (ss_cold and ff_hot) and the address bench (tt and ss_cold) move every input at the setup and
hold limits.

| Parameter | Value |
|---|---|
| Setup of CE, WE, A, D and M before CLK rising | 1.5 ns |
| Hold after CLK rising | 0.5 ns |
| CLK high, least | 2 ns |
| CLK low, least | 14 ns |
| Clock period, least | 16 ns |

The least low time covers the slower sequence with the restore of its delay chain at ss_cold: about
6.9 ns for a read with its restore and 8.5 ns for a write (7.4 ns of sequence and 1.05 ns of restore),
from short runs of the schematic outside CI. The clocks bench and the address bench run at exactly these
times.

## 4. The drawn core

`layout/krill_core.py` draws krill_core with gdstk under the kit's logic rules: the 9T cell once, the
array by repetition with every cell of a row in one orientation and the rows mirrored in pairs to share
their rails, a strap of substrate and n-well taps after every four columns, and the 16 WS gates in a row
below the columns. The array supply VDDA has its own pin apart from VDD. The array has no dummy edge
cells. The core is checked by `signoff run signoff/krill_core.toml`: Magic DRC, KLayout DRC, netgen LVS
against `cells/krill_core.spice`, Magic extraction of capacitance, a bench of the core alone that writes
and reads the nearest and farthest cells through their lines at tt, ss_cold and ff_hot, and a planted
fault (a patch that takes the pull-ups' VDDA contact out of the cell in a copy of the script, which LVS
must catch).

The drawn core measures 76.20 by 48.29 um, 3,679 um2 or 14.4 um2 a bit, from the script's own report
and signoff's area figure. The kit's OpenRAM 1 kB macro takes 190,712 um2 for 8,192 bits, 23.3 um2 a bit
from its LEF, but that figure holds its decoders, sense amplifiers and control, which krill-ledger has not
drawn. The 9T cell itself is 4.45 by 2.67 um, 11.9 um2. Its n-diffusion is one chain, RBL, MNW, MNG, VSS,
the two fingers of MNR about qb, VSS, MNF, MNL, q, MNA, MNB and WBL, with the pull-ups MPL and MPR above
the read stack and MNR. The strap from q to the drains of MNL and MNA runs in local interconnect under a
VSS shield where it crosses the WSDN line, which keeps their coupling to 71 aF (Design failures, section 23).

The extraction of the far cell (row 15, column 15) gives the node capacitances below, from
`build/extracted/krill_core_lumped.spice` of the whole run. The slices and the sigma benches place this
cell, with these loads, in their columns.

| Node | Wiring in all | Largest couplings |
|---|---|---|
| q | 1.78 fF | VSS 723 aF, qb 379 aF, VDDA 315 aF, RWL 98 aF, WL 77 aF, WSDN 71 aF |
| qb | 1.35 fF | VSS 409 aF, q 379 aF, VDDA 241 aF, next row's qb 139 aF, WSDN 120 aF |
| n, r, footer node f | 21, 13 and 45 aF | none over 50 aF |

![The drawn core](doc/plots/core_layout.png)

![The drawn cell](doc/plots/cell_layout.png)

## 5. Wire estimates and crossings

Until a block is drawn, its lines carry an estimate in the netlists that every bench uses: 30 fF on each
enable line (LEN, PCHN, RLE, WLE, WBLE, WSG), 5 fF on each address line, 8 fF on each data and mask line,
10 fF on each Q, and in the slices' columns the row and column lines as RC ladders. The macro benches take
the extraction of the drawn core in place of its estimates.

The block benches were run once outside CI at the crossings of the ranges, to see that no block stops
working there (`make block BENCH=... CORNER=...`, schematic). The passive crossings scale every wire
estimate of the block benches by the kit's OpenRCX spread of metal 1 (resistance 0.82 and 1.33,
capacitance 0.82 and 1.28 of nominal), since the blocks use none of the kit's resistors and capacitors.

The table below gives each crossing with the typical corner and the slow-cold corner beside it, from one
run of the five block benches on the cell and read sequence of this tree (schematic). Every block worked
at every crossing, and no case was added to the project's rows.

| Bench and figure | tt | ss, -40 C, 1.62 V (ss_cold) | ff, 85 C, 1.62 V | ff, 85 C, 1.98 V, wires high | ss, -40 C, 1.62 V, wires low |
|---|---|---|---|---|---|
| cell_write: write of 0 and of 1 (ns) | 0.18, 0.32 | 0.17, 0.89 | 0.22, 0.32 | 0.16, 0.22 | 0.17, 0.89 |
| cell_write: half-select move under WS alone and WL alone (mV) | 56.3, 74.9 | 51.0, 47.7 | 55.9, 68.5 | 60.3, 77.0 | 51.5, 52.4 |
| cell_leak: VDDA current of a cell holding 0 and 1 (nA) | 0.0078, 0.0079 | 0.0053, 0.0054 | 0.093, 0.066 | 0.118, 0.090 | 0.0053, 0.0054 |
| sense_read: bit errors, access (ns) | 0, 1.72 | 0, 2.66 | 0, 1.95 | 0, 1.44 | 0, 2.63 |
| sense_read: sense margin, precharge margin (ns) | 1.12, 0.47 | 1.81, 0.88 | 1.34, 0.58 | 0.71, 0.30 | 1.97, 0.88 |
| periph_seq: write window, least margin of the write order (ns) | 1.57, 0.41 | 2.67, 0.74 | 1.78, 0.44 | 1.11, 0.18 | 2.67, 0.79 |
| periph_leak: decoder, WS generator and WBL drivers, clock low and high (nA) | 0.52, 0.65 | 0.38, 0.49 | 3.28, 3.31 | 4.67, 4.67 | 0.38, 0.51 |

The sense margin runs from the sense output rising through half the supply to LEN falling through it, and
the precharge margin from RWL falling to PCHN falling. The write window runs from WSG rising to WLE
falling. The least margin of the write order is the smallest of three gaps: WSG starting to rise after WL
is up, WBLE starting to fall after WL is down, and WSG starting to fall after WBL is back up. It is least
at the fast crossing with high wires, 0.18 ns. The block benches' half-select moves are those of a cell
with no drawn loads; the slice in section 2 carries them.

## 6. Margin in sigma

Each failure mechanism of the cell is judged as a distance in sigma from nominal, at its corner, by the
command `benches/sigma/sigma.py`, which signoff runs as four benches (sigma_write, sigma_read,
sigma_halfsel and sigma_hold) so that each runs only where its rows are judged. Its decks hold one row of
sixteen columns around the real periphery: the write sequence, the row decoder, a WS gate and a WBL driver
in each column, or the read sequence and a sense stage in each column, with kit buffers on every input.
Each column holds the far cell of the extracted core (row 15, column 15), its devices matched to the
schematic by their nets, with their extracted junctions and every capacitor on its inner nets; the other
rows of the column are one cell sixteen times as wide with its latch left out, and the lines carry the
extracted core's wire capacitance. The row lines, WSG, WBLE, PCHN and LEN therefore carry their real
loads.

A source in series with each gate of the moved cell (and, in a read, of its sense stage) shifts that
device's threshold by k times its own sigma. The sigmas are the spread of the kit's delvto over 2,000
instances of each size in its tt_mm corner, recorded in `benches/sigma/device_sigma.csv` by
`make sigma-table` (`benches/sigma/device_sigma.py`, seed 7). Each column of a deck runs its own shift, so
one transient gives sixteen cases. The margin of each mechanism is taken at 1 sigma of each device against
a nominal column of the same deck; the gradient gives the worst direction, and the margin is then taken
along that direction at 1.5, 3, 4.5, 6, 8, 11, 15 and 20 sigma, and at eight points inside the first
step where it turns negative. The distance is the crossing, interpolated between the bracketing points. It
is an upper bound on the least distance to failure, because the failure surface may curve toward nominal
away from the first-order direction. Where no failure lies within 20 sigma the figure is 20 and the table
shows "> 20". Every deck runs at reltol 1e-4 with a 50 ps step cap.

The mechanisms and their margins are given below.

| Mechanism | Cells moved | Fails when |
|---|---|---|
| Write of 1, write of 0 | cell, read stack aside | q is not past 90% (10%) of VDDA within 2 ns of WS rising, or has not crossed qb before WL falls |
| Read of 1, read of 0 | read stack and the 21 devices of the sense stage | Q is not within 10% of its rail before LEN falls through 50% |
| Half-select | cell, read stack aside | q of a cell holding 0 or 1 moves 150 mV under WS alone (the next row written) or WL alone (its own row written, column masked) |
| Hold | the five devices of the cross-coupled halves | either lobe of the open-loop butterfly at the corner's supply reaches zero |

The five corners were run once outside CI on the drawn core of the whole run (`make sigma CORNER=...`,
and ss_cold at 85 C), with the distances below.

| Mechanism | ss_cold | ss_cold, 85 C | tt | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Write of 1 | 7.04 | 18.98 | > 20 | > 20 | > 20 | 17.23 |
| Write of 0 | > 20 | > 20 | > 20 | > 20 | > 20 | > 20 |
| Read of 1 | > 20 | | > 20 | > 20 | > 20 | 17.24 |
| Read of 0 | > 20 | | > 20 | > 20 | > 20 | 18.68 |
| Half-select, any | > 20 | | > 20 | > 20 | > 20 | > 20 |
| Hold, either lobe | > 20 | > 20 | > 20 | > 20 | > 20 | > 20 |

The write of 1 at ss_cold is the nearest failure: along its direction MNA, MNR and MNB are weakened and
MPL with them, and q stays near VDD less the write stack's threshold until MNR and MPL finish the swing.
The rows of `signoff/krill.toml` hold each mechanism at 6 sigma or more at its two nearest corners. Where no
failure lies within 20 sigma at any corner, the corners are those of the least first-order distance (the
nominal margin over the gradient's length, printed as NAME_linear): write of 0 at fs_hot and tt, the
half-select at ff_hot and sf_cold, and hold at sf_cold and ss_cold, each at -40 and 85 C. In the whole run
the four benches took 7.3 CPU minutes over their eleven runs, and `make test` prints each run's time.

The method was checked once against signoff's own samples (`make sigma-check`, 50 mismatch samples at
ss_cold, outside CI). Each sample runs every case with no gate source while every device of the deck
takes its own mismatch draw, and the spread of its figures over the samples stands against the spread
that the sensitivities predict, the gradient's length, from the five-corner run at ss_cold.

| Figure at ss_cold | Predicted spread | Spread over 50 samples |
|---|---|---|
| Write time of 1 (ns) | 0.084 | 0.070 |
| Write time of 0 (ns) | 0.0043 | 0.0047 |
| Capture margin of a 1, of a 0 (ns) | 0.016, 0.018 | 0.050, 0.040 |
| Half-select move under WS alone, holding 0 and 1 (mV) | 0.58, 0.051 | 0.86, 0.075 |
| Half-select move under WL alone, holding 0 and 1 (mV) | 0.90, 0.32 | 1.00, 0.50 |
| Hold lobes of a stored 1 and 0 (mV) | 10.6, 7.8 | 11.6, 9.5 |

Where only the cell's devices set the figure (write and hold) the two agree within a fifth. The write of
1 spreads less than predicted because its time grows faster than linearly in the slow direction, so a
step of 1 sigma overstates the slope at nominal. The read and half-select figures spread more over the
samples, because the samples also move the read sequence that times LEN and the WS gate and WBL driver
of each column, which the sigma benches hold at nominal: those are periphery mechanisms, not the cell's.

## 7. Integration and step control

Every macro and slice bench is integrated by Gear's method and solved by KLU with device bypass, with a
0.25 ns cap on the time step (the [spice] options of `signoff/krill.toml`). The trapezoidal rule flipped
latches and quiet cells that nothing drove, and longer steps flipped quiet cells under Gear's method too
(Design failures, sections 9, 10 and 14). The sigma benches run at reltol 1e-4 with a 50 ps cap. The
checker was run again at ss_cold outside CI with the cap halved and at tighter tolerances, and the table
sets those runs beside the common step control (each a `signoff sim` of a copy of the checker deck).

| Figure at ss_cold | 0.25 ns | 0.125 ns | reltol 3e-4, 0.25 ns | reltol 3e-4, 0.125 ns | reltol 1e-4, 0.125 ns | reltol 1e-4, 0.0625 ns |
|---|---|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| t_access_ns | 2.6402 | 2.6618 | 2.6120 | 2.6121 | 2.6022 | 2.6013 |
| t_write_ns | 1.1931 | 1.1324 | 1.1441 | 1.1674 | 1.1601 | 1.1664 |
| e_read_pj | 3.0829 | 3.0822 | 3.1026 | 3.0991 | 3.1058 | 3.1086 |
| Run time | 778 s | 840 s | 994 s | 1,137 s | 1,607 s | 1,905 s |

No bit moved, and access and read energy lie within 1.5% and 0.8% of the settled figures at reltol 1e-4.
The write time moved by 5.1% when the cap was halved (3.2% at sf_cold, 0.6314 against 0.6112 ns), over the
2% aim, and by 2.0% at reltol 3e-4; at reltol 1e-4 it settles within 0.6%, at 1.16 ns. The slowest write
is a 1 whose storage node rests near 0.74 V, the pass level of the write stack, for about 0.4 ns while
MNR and MPL take over, and when it leaves that rest depends on small errors of any integration. A
tighter checker would take the sign-off out of its two-core budget (section 12), so the checker keeps the
common step control: its write time at ss_cold lies 2.6% above the settled reference and 0.81 ns inside
its 2 ns limit. The figure stays on the pending list as step_convergence (Design failures, section 29).
The run times are elapsed seconds with two runs on the machine at once.

## 8. Stability and start-up

The macro has no feedback amplifier and no self-biased block: no bias current, reference, oscillator or
regulator. Its only loops are bistable ones (the cells, the sense latches, the input latches and the two
start latches), and the sense latch is clocked by LEN. Each start latch is reset by the end of its own
sequence, so one that powers up set runs its sequence once and clears itself, and the write start latch
reads a halfway state as set (Design failures, section 16). The array's contents are undefined after
power-up in any case. This rests on the circuit and on the operating points of the benches, which all
start from rest; no bench ramps the supplies from zero.

## 9. Real-number model

`model/krill_macro_model.sv` models the macro's signal pins in real-number SystemVerilog: reads, masked
writes, Q held between reads, the access and write delays, the energy of every access, the standby
current of the stored data at the clock's level, and a check that flags an access after a CLK low phase
under 14 ns or followed by a high phase under 2 ns and makes its data unknown. Its parameters are the
localparams of `build/model/CORNER/krill_params.svh`, which `model/characterise.py` writes from two
block runs at the corner that signoff gives it: a one-column slice of the macro (control, write
sequence and decoder with the far column, its WS gate, WBL driver and sense, the other 15 columns as gate
loads, at 20 MHz) and the leakage of two columns holding 0 and 1. No figure is typed in or kept between
runs. The command then replays a short read sequence on the model in Icarus, runs the same sequence on
the whole macro with the extracted core, and prints model.access_error_pct. It also runs the model's long
records (`tb/krill_model_records_tb.sv`): the inverse pattern, walking one and walking zero over every
cell, and 12,000 random reads, masked writes and idle cycles from a fixed seed, each checked against a
golden array and reported with the model's energy.

`make model CORNER=ss` runs the command at one corner, in 2.5 to 3 CPU minutes. In the whole run the
model's read access lies within 2.1% of the transistors' at every corner (2.67 against 2.64 ns at
ss_cold). Its read energy of a checkerboard word at tt is 3.77 pJ, against 3.97 pJ for the largest of the
16 reads of the whole macro and 3.83 pJ for their mean; the slice carries the schematic's wire estimates
in place of the extracted core's wiring, and the difference was not traced further. Its standby current
at ff_hot is 0.0657 uA, as the whole macro's 0.0657 uA. Its write time is that of the slice's far cell,
0.99 ns at ss_cold, shorter than the slowest of the 256 cells in the checker (1.19 ns, a write of 1 that
rests near the write stack's pass level, section 7); the model uses it only to place the cell's change
inside the cycle, which at the least period leaves more than 12 ns before the next edge either way. The
model_access row is judged on the model_blocks bench (section 11).

`make leakage` sweeps the model's standby leakage over supply and temperature at tt and ff (30 runs of the
block characterisation, about 14 minutes on four cores outside CI) and records `doc/leakage_sweep.csv`.

## 10. Self-test controller and its flow

`rtl/krill_bist.sv` is a March C- controller on sky130_fd_sc_hd: up(w0); up(r0,w1); up(r1,w0);
down(r0,w1); down(r1,w0); down(r0), with solid backgrounds 0000 and FFFF and every mask bit high. All of
its 25 flip-flops switch on the falling edge of clk, so the macro's inputs move half a period from the
rising edge that captures them, and Q of a read is compared at the falling edge after it. It reports done,
pass, fail and the first failing address.

The bench command `tb/bist.py` builds two testbenches around the model, whose parameters are characterised
at tt first. The Verilator bench (`tb/krill_bist_tb.sv`) runs the fault-free memory and 16 faults injected
into the model's array from the bench: stuck-at 0 and 1, transition up and down, and inversion and
idempotent coupling between words with the aggressor below and above the victim. It counts a false pass,
a missed detection, a wrong failing address, a time-out (by cycle count) and any read that differs from its
own golden array. The Icarus test (`tb/krill_bist_reset_tb.sv`) holds reset with unknown inputs and counts
every controller output that is unknown after it. Solid backgrounds do not cover coupling between bits of
one word, and no bench injects such a fault.

`flow/run_flow.py` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd,
`flow/config.mk` and `flow/krill_bist.sdc`) from the RTL to the routed design, repairing at the slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) corners with a 0.1 ns hold margin. The fast corner is taken at
-40 C, because the 100 C library lies outside the temperature range and gave more hold slack on the same
layout. The SDC is read again once the clock tree is built, so every port budget counts from the mean
clock arrival, and timing is repaired then. The routed database and its parasitics are then timed with one
corner loaded at a time, with a derate of 0.95 early and 1.05 late on cells and nets. No LVS of the routed
controller is run, because the flow's own `make lvs` fails as installed.

The port budgets of the SDC are given in the table below.

| Ports | Budget at clk rising |
|---|---|
| CE, WE, A, D, M | Valid 1.5 ns before and held 0.5 ns after |
| Q | Valid at most 5 ns after, no hold time |
| start, rst_n | 0 to 10 ns after |
| done, pass, fail, fail_addr | Required 10 ns before, no hold time |

`make bist` runs both benches and the flow.

## 11. Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the check or
row beside it must fail there.

| Patch | Slip | Must fail |
|---|---|---|
| `bitcell_footer_pins.patch` | Gate and source of the footer MNF swapped in the cell's left half | hold_snm |
| `rdseq_weak_len_driver.patch` | PMOS of the LEN driver at minimum width, one 0.42 um device in place of four fingers of 4 um | model_access (the model's characterised read access at ss_cold, on the model_blocks bench) |
| `bist_skip_last_address.patch` | The last March element stops one word early | bist_bench |
| `layout_open_contact.patch` | The contact of the pull-ups' shared VDDA source left out of the drawn cell | lvs of krill_core |

The model_blocks bench runs the model's block characterisation, its parameters, replay and records
without the whole-macro read of the model bench, so the LEN fault reruns about a minute of simulation at
ss_cold in place of the whole model command.

In the whole run each fault failed its row: hold_snm at 56.9 mV (ss_cold, 85 C), model_access at 50 ns
(two of the slice's reads missed, so the model's reads miss and are timed to the next edge of the
replay), and bist_bench with 17 failures. The three took 122 s of the run.

A slip in the cell's netlist that the drawn core would not share cannot be a fault of the model's rows:
signoff then finds that the extraction no longer matches the schematic and voids every run with the core
in it (Design failures, section 19).

## 12. CI time

CI is cut off at 120 minutes and may run on two cores, so `make test` must finish in 100 minutes pinned to
two cores. It prints the elapsed and CPU time of each step and of the whole at its end, with the CPU time
of each run of the sigma benches. The tree was run whole twice in this way, `taskset -c 0,1 bash .ci/run`
on a clean clone (`nproc` then reads 2, and `make test` runs two jobs): once on commit b911ee8 and once
on commit 3213883, which changed no circuit or bench. Every figure of the two runs is equal.

| Step | b911ee8, elapsed | b911ee8, CPU | 3213883, elapsed | 3213883, CPU |
|---|---|---|---|---|
| pytest | 0.5 minutes | 0.5 minutes | 0.5 minutes | 0.5 minutes |
| `signoff run signoff/krill.toml` | 94.6 minutes | 188.1 minutes | 98.1 minutes | 194.9 minutes |
| `signoff run signoff/krill_core.toml` | 1.2 minutes | 2.0 minutes | 1.2 minutes | 1.9 minutes |
| Whole | 96.3 minutes | 190.5 minutes | 99.8 minutes | 197.3 minutes |

`.ci/run` as a whole, with its package install, took 96.6 and 100.2 minutes. Both runs of `make test`
finished inside the 100-minute aim, the second with 0.2 minutes to spare: the run-to-run spread of the
machine (3.5 minutes here) is as large as the room left, so the benches must be shortened before any
work is added to the sign-off. The tree before the redrawn cell, the sharp read enables and the sigma
benches took 74.5 minutes and 147.7 CPU minutes in the same way. Of the rise of 42.8 CPU minutes to the
first run, the sigma benches took 7.2 over their eleven runs and the model_blocks bench about one; the rest
was not split by bench. By the age of each run's files in the first run the checker took 615 to 714 s a
corner, the address bench 945 and 991 s at its two corners, the standby bench 595 s, the retention bench
336 s, the clocks bench 134 and 167 s, the model command 129 to 153 s a corner, the 100 samples of the
half-select slice 25.6 minutes on the two jobs, and the three faults 128 s. On six jobs of 8 cores, on a
clean clone of the landed tree, the run took 43.2 minutes and 181.8 CPU minutes.

## 13. Set-up and use

Two commands do all the set-up on a fresh machine. Each builds the Python environment from
`requirements.txt` when it is missing.

| Command | What it does |
|---|---|
| `make sim` | Runs one bench at one corner through `signoff sim`, by default the checkerboard at tt (`make sim PATTERN=checker CORNER=ss`; CORNER takes tt, ss, ff, sf, fs) |
| `make test` | The test command: the pytest tests, then `signoff run` whole on every configuration in `signoff/`, then the pending list and the time of each step |

`make layout` draws the core, checks and extracts it, and reads the checkerboard back with it inside the
periphery; `make gds` only draws it. `make model CORNER=ss` characterises the model at one corner and
compares it with the transistors, `make bist` runs the controller's benches and its flow, `make leakage`
records the model's leakage sweep, and `make datasheet` writes `doc/datasheet.md` and its plots from the
last `signoff run` under `build/`. `make block BENCH=cell_write CORNER=ss` runs one block bench of
`benches/blocks/`, `make benches` types the macro benches out again from their schedules, and `make times`
prints the times of the last `make test` with the CPU time of each run of the sigma benches.
`make sigma CORNER=ss` runs the four sigma benches at one corner, `make sigma-check` runs their cases
under 50 mismatch samples at ss_cold, and `make sigma-table` records the device sigmas again after a
device of the cell or the sense stage changes size.

The project needs the tool `signoff`, which judges the benches, the corners, the layout and the locked
limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list `signoff/pending`, which `make test` prints.
ngspice 45, Magic, netgen, KLayout, Icarus Verilog 13, Verilator 5, Yosys, OpenROAD, Python 3.11 and GNU
make must be on PATH, and FLOW_HOME must name OpenROAD-flow-scripts; `.ci/run` installs the rest.

## 14. Interface

The macro `krill_macro` in `macro/krill_macro.spice` has the ports below.

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock, stopped at either level in standby |
| CE | input | Access in this cycle when high |
| WE | input | Write when high, read when low |
| A0 to A3 | input | Word address |
| D0 to D15 | input | Write data |
| M0 to M15 | input | Write mask, bit c is written only where Mc is high |
| Q0 to Q15 | output | Read data, changed only by a read |
| VDD | supply | Periphery, 1.62 V to 1.98 V |
| VDDA | supply | Array, equal to VDD in operation and lowered only in standby |
| VSS | supply | Ground |

Every wordline and write pulse is self-timed from the rising edge of CLK and ends by itself, so a clock
stopped at either level is standby: every WL, RWL and WS is low and every RBL is precharged.

## 15. Tree

| Folder | Contents |
|---|---|
| `cells/` | One block a file, with the scripts that type out the regular ones |
| `macro/` | The top level, included by the benches |
| `layout/` | The script that draws the core, and the one that grounds its small couplings for the macro benches |
| `benches/` | The macro and slice benches and the model's characterisation decks (typed out by `gen_benches.py`), the core's bench, the hold-margin bench, `drawn.py`, which runs the slices around the extracted far cell, and `measure/`, the scripts that read ngspice's raw files and the signoff netlist |
| `benches/sigma/` | The sigma command, its decks, the device sigmas with their generator, and `check.toml`, the check of its method against mismatch samples |
| `benches/blocks/` | Block benches used while designing, with their configuration `blocks.toml` |
| `signoff/` | The configurations `krill.toml` and `krill_core.toml`, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `model/` | The real-number model, its characterising command and the leakage sweep |
| `rtl/` | The March C- self-test controller |
| `tb/` | The controller's Verilator and Icarus testbenches, the model's replay and record benches, and their command |
| `flow/` | The controller's stock OpenROAD flow: its configuration, constraints and script |
| `doc/` | The datasheet with its template and generator, the design review table, the design failures met and the plots |
