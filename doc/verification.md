# krill-ledger verification

The macro is signed off by `make test`, which runs the pytest tests and then `signoff run` on the two
configurations of `signoff/`: `krill.toml`, with the specification's rows and the project's own on the
macro, its slices, the sigma benches, the model and the self-test controller, and `krill_core.toml`, with
the drawn core's DRC, LVS, extraction and a bench of the core alone. The results table of the README gives
the figures of the whole run. This document describes how the benches see the drawn core, the studies that
stand behind their figures, and the runs made outside CI.

## 1. The drawn core

`layout/krill_core.py` draws krill_core with gdstk under the kit's logic rules: the 9T cell once, the
array by repetition with every cell of a row in one orientation and the rows mirrored in pairs to share
their rails, a strap of substrate and n-well taps after every four columns, and the 16 WS gates in a row
below the columns. The array supply VDDA has its own pin apart from VDD. The array has no dummy edge
cells (see below). The core is checked by `signoff run signoff/krill_core.toml`: Magic DRC, KLayout DRC, netgen LVS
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

The first and last columns sit beside the array's edge and every fourth column beside a strap, so half of
the columns have a strap or the edge on one side. `layout/edge_cells.py` (`make edge`) reads the full
extraction and prints the capacitance on the inner nets of a cell at each kind of place, with its largest
couplings, and the extracted geometry of every device of every cell. Its figures for the extraction of
this tree are given below as a change against an inner cell of an even row.

| Place | Column, row | q | qb | n | r | f |
|---|---|---|---|---|---|---|
| Inner, even row | 1, 8 | 1.806 fF | 1.353 fF | 23 aF | 13 aF | 47 aF |
| Inner, odd row | 2, 7 | -0.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| Strap on the left | 4, 8 | 0.0% | -0.2% | 0.0% | -0.4% | 0.0% |
| Strap on the right | 3, 8 | 0.0% | +0.1% | -3.1% | 0.0% | -0.5% |
| Array edge, left | 0, 8 | -0.1% | -0.2% | 0.0% | -1.0% | 0.0% |
| Array edge, right | 15, 8 | +0.1% | +0.2% | -6.3% | 0.0% | -1.2% |
| Bottom row, above the gates | 1, 0 | -0.3% | -0.4% | +2.3% | 0.0% | -2.6% |
| Top row | 2, 15 | -1.6% | -0.5% | 0.0% | 0.0% | -2.6% |
| Corner, bottom left | 0, 0 | -0.3% | -0.6% | +2.3% | -1.0% | -2.6% |
| Far cell, top right | 15, 15 | -1.6% | -0.3% | -6.3% | 0.0% | -3.8% |

The straps and the array's left and right edges move q and qb by 0.2% at most, and the larger shifts of
n and f are 1 to 2 aF. A top-row cell has no row across its VSS rail, so the 72 aF from q to that row's q
goes to the rail instead and q carries 1.6% less. The bottom row faces the WS gates across its VSS rail
and carries 0.3% less. Over all 256 cells q lies between 1.776 and 1.807 fF and qb between 1.343 and
1.356 fF. No diffusion crosses a cell's edge, so the devices of every cell have the same w, l, ad, as, pd
and ps, which is all that Magic writes.

The kit's models carry the stress of the diffusion length (ku0, kvth0 and kvsat against saref and sbref
in every bin of nfet_01v8, nfet_01v8_lvt and pfet_01v8_hvt), but ngspice applies it only to an instance
whose sa and sb are above zero. The kit's subcircuits default both to zero and Magic writes neither, so no
bench sees it, and it would be the same in every cell. The models carry no well-proximity parameters
(kvth0we, k2we, ku0we, web, wec), and the subcircuits take no sca, scb or scc. The n-well runs unbroken
along each pair of rows and through the straps. Only the pull-ups of the first column lie near its end
(MPL's diffusion 1.1 um from it), while the well's edge along the row lies 0.18 um from MPL in every cell.
Lithography and etch at the end of a regular pattern are not modelled. In simulation an edge cell
therefore differs from an inner one only by its wiring capacitance.

The write and half-select decks of the sigma bench were run once at ss_cold outside CI with `--cell`
(`signoff sim` of copies of sigma_write and sigma_halfsel that pass it). The decks keep the moved cell
at the far end of its lines, so only its own loads and the line totals change.

| Figure at ss_cold | 15, 15 (far cell) | 15, 14 | 2, 7 (inner) | 0, 0 (corner) |
|---|---|---|---|---|
| Write of 1 (sigma) | 7.04 | 7.03 | 6.99 | 7.00 |
| Write time of 1 (ns) | 1.165 | 1.167 | 1.168 | 1.167 |
| Write of 0 and half-select (sigma) | > 20 | > 20 | > 20 | > 20 |
| Half-select move under WS alone, holding 0 and 1 (mV) | 57.0, 5.78 | 57.0, 5.77 | 57.0, 5.73 | 57.1, 5.74 |
| Half-select move under WL alone, holding 0 and 1 (mV) | 18.8, 23.4 | 19.6, 23.3 | 19.2, 23.3 | 19.4, 23.4 |

The slices and the sigma benches ground every coupling from the placed cell to another cell's nets. The
largest are 139 aF from qb to the qb across the VDDA rail, 72 aF from q to the q across the VSS rail and
38 aF from q to the q across the VDDA rail. A stored 0 floats while its column writes a 1, and the
written row then pulls on it. A copy of the half-select deck with these couplings tied to the written
row's cell was run once at ss_cold outside CI on nominal devices. The move of a held 0 under WS alone fell
from 57.1 to 55.6 mV with the far cell's own 38 and 139 aF, and from 57.0 to 55.5 mV with 72 aF on an
inner cell, because the written row's q rises against the dip that WSDN gives the floating 0. A written 0
leaves the footer on, and its move stayed at 1.2 mV. Every other move changed by 1.1 mV at most.

No dummy column or row is drawn. On these models an edge cell differs from an inner one only by up to
1.7% of its wiring on q, and over the four cells run the nearest failure, the write of 1 at ss_cold, lies
between 6.99 and 7.04 sigma. A dummy column on each side would widen the core by 8.90 um (3,679 to 4,109
um2, 11.7%), a dummy row above and below would add 5.34 um of height (4,086 um2, 11.1%), and both would
add 24.0% (4,564 um2). The straps already break the pattern every four columns, so dummy columns at the
ends would only make the two outer columns like those beside an inner strap. What the models cannot see
(stress, well proximity and printing at the array's end) is covered by no bench.

![The drawn core](doc/plots/core_layout.png)

![The drawn cell](doc/plots/cell_layout.png)

## 2. Wire estimates and crossings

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
with no drawn loads; the slice of README, section 2 carries them.

## 3. Margin in sigma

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

## 4. Integration and convergence

Every macro and slice bench is integrated by Gear's method and solved by KLU with device bypass, with a
0.25 ns cap on the time step (the [spice] options of `signoff/krill.toml`). The trapezoidal rule flipped
latches and quiet cells that nothing drove, and longer steps flipped quiet cells under Gear's method too
(Design failures, sections 9, 10 and 14). Most benches run at ngspice's own reltol of 1e-3. The read
column and the core's bench carry `.option reltol=1e-4` in their decks, and the sigma decks run at reltol
1e-4 with a 50 ps cap.

Each bench was run once outside CI at its worst corner against a reference with tighter step control. The
reference of a bench at reltol 1e-3 is the same run at reltol 1e-4 (`signoff sim signoff/krill.toml BENCH
--corner CORNER -D reltol=1e-4`, which the [vars] entry of the configuration passes to ngspice). A bench
that already runs at reltol 1e-4 is referred to a copy of its run with a quarter of its step cap (the
`tran` line of the run's deck edited and run again with the same header and samples). The slices ran
their 20 samples of the row, with the same draws in both runs. The whole run here is that of 100143e,
before the periphery's standby cuts (section 10.3), which moved the checker's figures by up to 2.5%. The
checker at ss_cold and the standby bench at ff_hot were referred again on this tree (section 10). The
table gives each figure's error against its reference, and for the slices the spread over the
samples as well.

| Bench, corner | Reference | Figure | Whole run | Reference | Error |
|---|---|---|---|---|---|
| checker, ss_cold | reltol 1e-4 | bit errors | 0 | 0 | equal |
| | | read access | 2.640 ns | 2.603 ns | +1.4% |
| | | write time | 1.193 ns | 1.161 ns | +2.8% |
| | | read energy | 3.083 pJ | 3.107 pJ | -0.8% |
| | | PCHN lead, LEN width | 0.392, 1.599 ns | 0.384, 1.667 ns | +2.1%, -4.1% |
| | | capture margin | 1.179 ns | 1.237 ns | -4.7% |
| | | enable edges, 10 to 90% | 0.113 to 0.155 ns | 0.083 to 0.144 ns | up to +44% |
| address, ss_cold | reltol 1e-4 | bit errors, Q hold errors | 0, 0 | 0, 0 | equal |
| clocks, ss_cold | reltol 1e-4 | bit errors, Q hold errors | 0, 0 | 0, 0 | equal |
| standby, ff_hot | reltol 1e-4 | standby current (the row) | 0.0657 uA | 0.0648 uA | +1.3% |
| | | VDD and VDDA currents of the row's case | 0.0355, 0.0302 uA | 0.0346, 0.0302 uA | +2.5%, 0.0% |
| | | largest error of the eight cases | 0.0569 uA (ones, clock high) | 0.0538 uA | +5.7% |
| | | read errors | 0 | 0 | equal |
| retention, tt, VDDA 0.8 V | reltol 1e-4 | bit errors | 0 | 0 | equal |
| halfsel, sf_cold, 20 samples | reltol 1e-4 | largest move (the row) | 55.51 mV | 55.26 mV | +0.5% |
| | | spread of the move | 1.28 mV | 0.37 mV | 3.4 times |
| | | largest error of one sample | | | 12% |
| | | write time, largest and spread | 0.644, 0.020 ns | 0.605, 0.008 ns | +6.4% |
| | | write errors, flips | 0, 0 | 0, 0 | equal |
| halfsel, ss_cold, 20 samples | reltol 1e-4 | write time, largest (the row) and spread | 1.251, 0.032 ns | 1.329, 0.044 ns | -5.8% |
| | | largest move, largest error of one sample | 50.45 mV | 52.35 mV | -3.6%, 7.3% |
| readcol, sf_cold, 20 samples | reltol 1e-4, 62.5 ps cap | read errors | 0 | 0 | equal |
| | | access, largest | 2.425 ns | 2.425 ns | 0.0% |
| | | PCHN lead, least | 0.3188 ns | 0.3187 ns | 0.0% |
| | | capture margin, least and spread | 1.088, 0.038 ns | 1.091, 0.039 ns | -0.3% |
| | | largest error of any figure in one sample | | | 1.9% (an enable's falling edge) |
| core, ss_cold | reltol 1e-4, 62.5 ps cap | write time | 1.125 ns | 1.146 ns | -1.8% |
| model, ss_cold | reltol 1e-4 | bit errors of the slice, the records and the macro's read | 0 | 0 | equal |
| | | model's access (from the slice), transistors' access | 2.671, 2.618 ns | 2.608, 2.601 ns | +2.4%, +0.7% |
| | | agreement (model_agreement) | 2.02% | 0.26% | 1.76 points |
| | | slice's write time, standby current | 0.992 ns, 0.0116 uA | 0.885 ns, 0.0088 uA | +12%, +31% |
| sigma_write, ss_cold | 12.5 ps cap | write of 1 | 7.04 sigma | 6.92 sigma | +1.8% |
| sigma_read, fs_hot | 12.5 ps cap | read of 1 | 17.24 sigma | 17.52 sigma | -1.6% |
| sigma_halfsel, sf_cold | 12.5 ps cap | distance (the row) | > 20 sigma | > 20 sigma | equal |
| | | nominal moves under WS and WL alone, holding 0 | 60.5, 16.7 mV | 61.5, 18.5 mV | -1.5%, -9.8% |
| snm, ss_cold, 80 samples | reltol 1e-4 | least hold margin | 536.83 mV | 536.83 mV | equal (DC sweeps) |

The read column and the core's bench moved by more than 2% at reltol 1e-3: the read column's capture
margin by up to 7% and its enable edges by up to 40% in one sample, and the core's write time by 10%
(1.019 against 1.146 ns). Each now runs at reltol 1e-4 in its own deck, which costs the read column some
40% more time and the core's bench about twice its time, and the table shows them within 2% of their
references. The sigma benches lie within 2% of theirs.

Four benches keep reltol 1e-3 because a tighter tolerance would take the sign-off out of its two-core
budget (section 9). At reltol 1e-4 the checker takes about twice as long, the half-select slice 2.3 times
(63 against 27 s a sample at tt) and the model command 1.9 times (307 against 163 s at ss_cold), which
would add some 55, 65 and 12 CPU minutes. Their figures are
stated against the references above, and each row that they judge stays at least three times its error
inside its limit:

- write_time: 1.19 ns at ss_cold, 2.8% (0.033 ns) over the reference 1.16 ns, 0.81 ns inside the 2 ns
  limit. On this tree, with the periphery's standby cuts, it is 1.21 ns, 4.4% (0.051 ns) over the
  reference 1.16 ns, 0.79 ns inside the limit. The slowest write is a 1 whose storage node rests near 0.74 V, the pass level of the write
  stack, for about 0.4 ns while MNR and MPL take over, and when it leaves that rest depends on small
  errors of any integration. The datasheet quotes the reference beside the figure.
- read_access: 2.64 ns, 1.4% over the reference, inside the 2% aim. On this tree 2.71 ns, 1.6% over.
- standby_leakage: 0.0657 uA, 1.3% over the reference, inside the 2% aim. The other seven cases of the
  bench lie within 5.7% of theirs, far under the 2 uA limit.
- half_select: 55.5 mV at sf_cold, 0.5% over the reference for the largest move, 94.5 mV inside the
  150 mV limit. The error of one sample reaches 12% (about 7 mV), and the spread over the samples at
  reltol 1e-3 is 3.4 times that of the reference: at this tolerance the spread of the move is mostly the
  integration's, not the mismatch's.
- model_agreement and model_access: the model's access at ss_cold, 2.67 ns, lies 2.4% over the
  reference because the slice that it is characterised on runs at reltol 1e-3, and the agreement of
  2.02% lies 1.76 points from the reference's 0.26%, far inside 15%. The slice's write time and standby
  current at ss_cold move by 12% and 31%. The write time only places the cell's change inside the cycle,
  and the standby current at ss_cold is a few nA, under a fifth of its value at ff_hot, where the model
  matches the whole macro (section 6).
- halfsel_write_time: 1.25 ns at ss_cold, 5.8% (0.078 ns) under the reference 1.33 ns, 0.67 ns inside the
  2 ns limit by the reference. One sample's error reaches 9.9%. The datasheet quotes the reference beside
  the figure.

The earlier study of the checker's step control is kept below: the cap halved, and tighter tolerances,
at ss_cold (each a `signoff sim` of a copy of the checker deck).

| Figure at ss_cold | 0.25 ns | 0.125 ns | reltol 3e-4, 0.25 ns | reltol 3e-4, 0.125 ns | reltol 1e-4, 0.125 ns | reltol 1e-4, 0.0625 ns |
|---|---|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| t_access_ns | 2.6402 | 2.6618 | 2.6120 | 2.6121 | 2.6022 | 2.6013 |
| t_write_ns | 1.1931 | 1.1324 | 1.1441 | 1.1674 | 1.1601 | 1.1664 |
| e_read_pj | 3.0829 | 3.0822 | 3.1026 | 3.0991 | 3.1058 | 3.1086 |
| Run time | 778 s | 840 s | 994 s | 1,137 s | 1,607 s | 1,905 s |

The write time moved by 5.1% when the cap was halved (3.2% at sf_cold, 0.6314 against 0.6112 ns), and
at reltol 1e-4 it settles within 0.6% of 1.16 ns. It stays on the pending list as step_convergence
(Design failures, section 29). The run times are elapsed seconds with two runs on the machine at once.

The sense output (node so of krill_sense) dips below ground as RBL falls. The read column at sf_cold
(sample 1) was run again with a 5 ps cap at reltol 1e-4 and every solution point kept: so falls to
-0.39 V for 0.32 ns as RBL crosses half the rail, against -0.32 V on five points of the run at the
common step control. The dip is the circuit's, not the integration's. Once PCHN has risen, MNF is off and
the foot node of the sense inverter floats. The falling RBL then pulls so and the foot below ground
through the gate capacitance of the wide pull-up MPS (2 um) and of MNS until MPS turns on and lifts so to
VDD. The foot stays near -0.41 V, held by its junction to the substrate, until PCHN falls and MNF ties it
to VSS again. The dip only turns the latch's input NMOS further off, and a junction forward-biased by
0.4 V at -40 C passes no current of note, so nothing was changed.

## 5. Stability, start-up and power-up

The macro has no feedback amplifier and no self-biased block: no bias current, reference, oscillator or
regulator. Its only loops are bistable ones (the cells, the sense latches, the input latches and the two
start latches), and the sense latch is clocked by LEN. Each start latch is reset by the end of its own
sequence, so one that powers up set runs its sequence once and clears itself, and the write start latch
reads a halfway state as set (Design failures, section 16). The array's contents are undefined after
power-up in any case.

The power-up bench shows this on the whole macro, with the extracted core inside the schematic periphery.
VDD, VDDA and the input buffers' supply rise together and linearly from 0 V to the corner's supply in
1 us, with CLK and every input low, and every node starts at 0 V, so the deck holds no preset. The
supplies are then held for a settling time of 100 ns. Word 3 is then written with 5AC3 and word 12 with
its inverse, both under the mask F3CF, and both words are read, all at the least clock times, before the
clock stops low. A pulse is a WL, RWL or WS above half of the instantaneous VDD and above 0.3 V. The
bench runs outside CI, by `make powerup CORNER=ss` (`benches/powerup/powerup.toml`, which also holds a
10 us ramp as the bench powerup_slow). Its two corners would add some 9 CPU minutes to the sign-off, which
the two-core budget cannot hold (section 9).

The figures of one run at each corner are given below. The read is judged only on the bits written
since power-up.

| Figure | ss_cold | ff_hot | ss_cold, 10 us ramp |
|---|---|---|---|
| WL, RWL and WS pulses during the ramp and settling | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Highest WL, RWL and WS during the ramp and settling (V) | 0.212, 0.213, 0.203 | 0.135, 0.134, 0.121 | 0.170, 0.192, 0.177 |
| Every WL, RWL and WS below 10% of VDD from (ns after the ramp ends) | -351.8 | -700.8 | -3,487.3 |
| WL, RWL or WS left high, RBL not precharged, busy flags at the end of the settling | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Bit errors of the written bits | 0 | 0 | 0 |
| VDD where the read and the write start latch clear (V) | 1.20, 1.33 | 0.61, 0.64 | 1.15, 1.14 |
| Run time, one thread | 4.8 minutes | 4.4 minutes | 27.3 minutes |

The table is from the tree before the periphery's standby cuts, whose input latches were the kit's. The
two 1 us runs were repeated on this tree, with krill_latch (section 10.3): again no WL, RWL or WS pulse,
no line left high, every RBL precharged, both busy flags low and 0 bit errors, with the highest WL, RWL
and WS at 0.209, 0.210 and 0.200 V at ss_cold and 0.131, 0.130 and 0.123 V at ff_hot, and every line
below 10% of VDD from 375.3 and 707.6 ns before the ramp ends. The supplies at which the start latches
clear were not read off these runs, and the 10 us ramp was not repeated.

No WL, RWL or WS fired in any of the three runs, so the end of the last pulse (t_last_fall_ns) has
nothing to time and is not printed. Until VDD reaches about 1 V at ss_cold (0.5 V at ff_hot) every gate
of the periphery sits near the middle of its swing, and the row lines and WS float up with the supply to at
most 26% of it. At ff_hot both start latches cleared soon after, at 0.61 and 0.64 V. At ss_cold the delay
chains came to rest first, by VDD 1.04 V, so each start latch then saw neither its set nor its reset and
was left near its own switching point: the two halves of the write start latch were still within 45 mV
of each other at VDD 1.20 V, 100 ns later. The simulation has no noise, so a latch leaves that point only
as fast as its small asymmetries push it, and in silicon it would leave sooner. Both start latches
cleared themselves in every run, and neither sequence ran whole.

Near their switching points the latches drive their sequences part of the way. At ss_cold WBLE rose to
0.73 V (55% of VDD) before the write start latch cleared, and LEN gave one full pulse from 730 to 743 ns
as the read start latch cleared (from 6,815 to 6,996 ns with the 10 us ramp). WLE, WSG and RLE stayed
under 0.36 V, so no row line or WS followed, and a LEN pulse only loads the sense latches, whose Q is
undefined after power-up. The input latches came up holding CE and WE high and took the low inputs once
both busy flags had fallen, so WEN_L was high from 759 to 775 ns at ss_cold; with CLK low it cannot set
the write start latch. Every RBL was above 90% of VDD once the read start latch had cleared (739 ns at
ss_cold, 327 ns at ff_hot). The slow ramp ends in the same state: the lines fall below 10% of VDD at the
same supply as with the 1 us ramp (1.05 V), and the latches clear within 0.2 V of where they did, so the
start-up follows VDD and not time. The cells of words 3 and 12 came up holding 0 at ss_cold and 1 at ff_hot. No run raised the supplies with
the clock running or an input high.

## 6. Real-number model

`model/krill_macro_model.sv` models the macro's signal pins and its array supply VDDA (a real input) in
real-number SystemVerilog: reads, masked writes, Q held between reads, the access and write delays, the
energy of every access, the standby current of the stored data at the clock's level and at VDDA, and a
check that flags an access after a CLK low phase under 14 ns or followed by a high phase under 2 ns and
makes its data unknown. It also checks every input
pin against the setup and hold times of README, section 3 and counts the two kinds of violation apart. An
input that moves inside its window is latched as unknown. A read with CE, WE or an address bit unknown
returns unknown data. A write with CE, WE or an address bit unknown leaves unknown every bit under a mask
that may be high, in each word that the known address bits select, and an unknown data or mask bit leaves
that bit of the addressed word unknown where its mask may be high. A late WE under a settled low CE
changes nothing, because CE gates both sequences. Its parameters are the localparams of
`build/model/CORNER/krill_params.svh` and the leakage table of `krill_leakage.svh` beside it, which
`model/characterise.py` writes from two block runs at the corner that signoff gives it and from the
retention butterflies of the drawn cell (section 3). The block runs are a one-column slice of the macro
(control, write sequence and decoder with the far column, its WS gate, WBL driver and sense, the other 15
columns as gate loads, at 20 MHz) and the leakage of two columns holding 0 and 1 beside single cells
holding 0 and 1 at each level of the table. No figure is typed in or kept between runs.

The retention standby of the datasheet is modelled from VDDA. Every cell becomes unknown once VDDA falls
under V_RETAIN_V, the least array supply at which the nominal drawn far cell holds either value, found at
the corner by `retention_voltage` of the sigma command with no device moved (section 10). The model is a
nominal macro, as its delays are. The datasheet's retention level holds the cell at 6 sigma. An access while VDDA is
under 0.95 of VDD, or less than T_RECOVER_NS (20 ns) after VDDA is back above that level, is counted as a
retention violation and made unknown in the same way as a clock violation. The standby current is
I_periphery at the clock's level plus, for every cell, its bitline leakage from VDD and its own leakage
from VDDA. The latter is interpolated linearly in the table of its value at 0.6, 0.7, 0.8, 1.0, 1.2 and
1.4 V and at VDD, falls linearly to zero below 0.6 V and is held above VDD. A cell that is unknown is
taken at the larger current of its two values. The leakage energy adds, over every interval between
events, the VDD part at VDD and the VDDA part at the VDDA held in that interval, so it follows VDDA while it
moves.

The leakage run holds each level for 4 us with device bypass off and a current tolerance of 1 fA, because
a stored 1 at the lowest levels is held by a PMOS far under its threshold and its q relaxes from the preset
over microseconds. The measure requires each cell's current to agree between the two halves of its last
microsecond within 2% or 0.1 pA, each cell to keep its data, and the single cells at VDD to leak within
1% of a column's cells. Most of a cell's leakage at the cold corners and much of it at tt is ngspice's gmin
(1e-12 S) across its junctions. In a run of the deck outside CI with gmin at 1e-15 S, a cell at VDD
leaked 0.41 and 0.56 pA (holding 0 and 1) at ss_cold against 5.26 and 5.42 pA, 2.40 and 2.41 pA at tt
against 7.79 and 7.91 pA, and 112 and 84 pA at ff_hot against 118 and 90 pA. The deck keeps the default
gmin, as the whole-macro standby bench that the model is compared with does, so the model overstates the
array's leakage where it is smallest. The command then
replays a short read sequence on the model in Icarus, runs the same sequence on the whole macro with the
extracted core, and prints model.access_error_pct. It also runs the model's long records
(`tb/krill_model_records_tb.sv`): the inverse pattern, walking one and walking zero over every cell, and
12,000 random reads, masked writes and idle cycles from a fixed seed, each checked against a golden array
and reported with the model's energy. After the records the bench enters retention standby three times,
holding all zeros and all ones with the clock stopped low and then a pattern with the clock stopped high:
CE low, VDDA lowered from VDD to 0.8 V at 10 mV/ns, held for 1 us, raised again, and all 16 words read
once the recovery time has passed. It prints the bits read wrong (retention_errors) and the largest
standby current in the holds (i_retention_ua). Then VDDA is dipped 50 mV under V_RETAIN_V, after which
every bit must read as unknown with no retention violation counted (retention_loss_flagged), and a read
is placed 5 ns after VDDA is back at VDD, which must read as unknown and be the only retention violation of
the run, with the word intact on the next read (retention_access_flagged). The bench then plants one
short CLK low phase, one setup violation (an address bit of a read) and one hold violation (a data bit of
a masked write, read back), and each must leave its output unknown. The setup and hold violations must
also be the only ones of their kinds in the run, so a record or a retention entry that moves an input
inside a window fails their rows.

`make model CORNER=ss` runs the command at one corner, in 2.5 to 3 CPU minutes. In the whole run the
model's read access lies within 1.3% of the transistors' at every corner (2.75 against 2.72 ns at
ss_cold). Its read energy of a checkerboard word at tt is 3.69 pJ, against 3.93 pJ for the largest of the
16 reads of the whole macro and 3.79 pJ for their mean; the slice carries the schematic's wire estimates
in place of the extracted core's wiring, and the difference was not traced further. Its standby current
at ff_hot is 0.0529 uA, against the whole macro's 0.0521 uA, and in retention standby 0.0372 uA against
0.0328 uA, 14% over, which was not traced further. Its write time is that of the slice's far cell,
0.90 ns at ss_cold, shorter than the slowest of the 256 cells in the checker (1.21 ns, a write of 1 that
rests near the write stack's pass level, section 4); the model uses it only to place the cell's change
inside the cycle, which at the least period leaves more than 12 ns before the next edge either way. The
model_access row is judged on the model_blocks bench (section 8).

`make leakage` sweeps the model's standby leakage over supply and temperature at tt and ff (30 runs of the
block characterisation, about 14 minutes on four cores outside CI) and records `doc/leakage_sweep.csv`.

## 7. Self-test controller and its flow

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

## 8. Planted faults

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

## 9. CI time

CI is cut off at 120 minutes and may run on two cores, so `make test` must finish in 100 minutes pinned to
two cores. It prints the elapsed and CPU time of each step and of the whole at its end, with the CPU time
of each run of the sigma benches. `make test` runs the pytest tests first, then the two configurations
side by side: the core's short runs take the cores that the macro's last runs leave idle. The tree was run
whole in this way, `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME (`nproc` then reads
2, and each configuration runs two jobs), on the commits below. Commits 3213883 and ed0ef7c changed no
circuit or bench, and every figure of the first three runs is equal. Commit 100143e added the model's setup
and hold checks, the read column's and the core bench's own tolerance, and the core's configuration run
beside the macro's, and ran with glibc's malloc asking for transparent huge pages (the `GLIBC_TUNABLES`
setting that the Makefile exports), which took about a seventh off each macro run (Design failures,
section 33). A first whole run of that tree without the setting ran every macro bench 10 to 30% slower
than the run of ed0ef7c, with identical figures and nothing else on its cores, and was stopped after 69
minutes.

| Step | b911ee8 | 3213883 | ed0ef7c | 100143e |
|---|---|---|---|---|
| pytest | 0.5 (0.5) | 0.5 (0.5) | 0.5 (0.5) | 0.5 (0.5) |
| `signoff run signoff/krill.toml` | 94.6 (188.1) | 98.1 (194.9) | 96.7 (192.1) | 92.3 (180.7) |
| `signoff run signoff/krill_core.toml` | 1.2 (2.0) | 1.2 (1.9) | 1.4 (2.2) | 3.0 (3.0) |
| Whole `make test` | 96.3 (190.5) | 99.8 (197.3) | 98.6 (194.8) | 93.2 (184.2) |
| `.ci/run` with its package install | 96.6 | 100.2 | 98.9 | 93.2 |

The figures are minutes elapsed, with CPU minutes in parentheses. In the last run the core's
configuration ran beside the macro's, so its elapsed time is part of the macro's. Every figure of the last
run equals that of the run of ed0ef7c, apart from the read column's and the core bench's, which now run at
reltol 1e-4, and the model's two new flags.

The tree with the retention standby (section 10) has not been run whole pinned to two cores on this
machine. CI ran the whole `.ci/run` of e0d91b4, which holds the retention standby without the periphery's
standby cuts, in 96.2 minutes, and failed there only on the model's characterisation at fs_hot (Design
failures, section 47), which stopped that corner's model run early. The cuts add no run. On the day of
this tree's runs this machine gave about half its earlier speed: a pinned run of b23c862 was stopped
after 32 minutes, with its first two checker runs (tt and ss_cold) at 22 and 24 CPU minutes and not yet
done, against about 11 CPU minutes for the average checker run of ed0ef7c below, and the whole run of
5b384a4 on six jobs of eight cores took 96.5 minutes and 465.5 CPU minutes for `make test` (the macro's
configuration 92.4 minutes and 456.6 CPU minutes), against 43.2 minutes and 181.8 CPU minutes for the
same kind of run of the tree before the redrawn cell (below). With the retention hold's quarter added, a
checker run of ed0ef7c would take about 14 CPU minutes.

By the age of each run's files in the run of ed0ef7c, the benches took the CPU time below. The sigma
benches printed their own.

| Bench | Runs | CPU seconds |
|---|---|---|
| checker | 5 corners | 3,336 |
| halfsel | 100 samples | 3,055 |
| address | 2 corners | 1,895 |
| model | 5 corners | 802 |
| standby | 1 | 618 |
| sigma benches | 11 | 430 |
| retention | 1 | 362 |
| clocks | 2 corners | 298 |
| readcol | 40 samples | 184 |
| flow | 1 | 129 |
| faults | 3 | 125 |
| snm | 80 samples | 105 |
| bist, model_blocks | 1 each | 58, 38 |

The checker and the half-select slice take three fifths of the run. Neither can be shortened without
changing its pattern, a corner or a sample, and neither can take a tighter tolerance (section 4). A macro
run spends about 22 s setting up its kit devices, and the four benches that preset every cell spend some
33 s more on their operating point (Design failures, section 33). Running the power-up bench in CI would
add some 9 CPU minutes, so it runs outside CI (section 5). The tree before the redrawn cell, the sharp
read enables and the sigma benches took 74.5 minutes and 147.7 CPU minutes in the same way. On six jobs of
8 cores, on a clean clone of that tree, the run took 43.2 minutes and 181.8 CPU minutes.

## 10. Retention standby

In retention standby the clock is stopped at either level with CE low, VDD stays at its supply, and VDDA is
lowered from VDD to the retention level of 0.8 V. Every WL, RWL and WS is then low and WSDN high at VDD,
so every footer MNF is on, and both bitlines stay at VDD. Each cell holds its value through its two halves
alone, and its write stack leaks onto q from WBL through MNB and MNA. The sequence is given in the table
below, and the pins' rules are those of the datasheet.

| Step | Value |
|---|---|
| Last rising edge of CLK to VDDA starting to fall | at least 16 ns, one least clock period |
| VDDA ramp, down and up | at most 10 mV/ns (the benches take 120 ns each way) |
| Hold at the retention level | any length (the checker and the model's records hold 1 us, the stretch bench 0.2 us) |
| VDDA back at VDD to the next rising edge of CLK | at least 20 ns |

### 10.1 Data-retention voltage

The retention level rests on the data-retention voltage of the cell at 6 sigma, the least VDDA above which
the drawn far cell holds either value with every device of its halves within 6 sigma of nominal. The sigma
command finds it with its retention decks (the bench sigma_retention). Each column of a deck is the
open-loop butterfly of section 3's hold decks with its own array supply, the periphery's lines at the
corner's VDD (WSDN high, WBL at VDD behind the write stack, off), and one DC sweep drives every column,
scaled to its supply, in 100 points. The write stack stays at nominal: at sf_cold, -40 C its devices moved
the margin by under 0.1 mV a sigma.

The margin of each stored value is its static noise margin: the DC noise in series with both halves'
inputs, against that value, at which the cell loses it. While the cell holds both values this is the side
of the largest square in the value's lobe, and once a lobe has closed it is the noise in the value's
favour that brings it back, below zero, so the margin passes through zero as the lobe closes. The largest
square itself does not: once a lobe has closed, the curves still cross at the one stable point, and the
tail beyond it gives a small positive square (Design failures, section 36). A cell with too little gain to
hold two values under any noise is given the whole supply below zero.

At each array supply a walk on the sphere of 6 sigma finds each value's least margin. It starts at the
point against the margin's gradient at nominal, takes the gradient again at each point by moving each
device 0.5 sigma, and goes half way to the point against it, back on the sphere, until the point moves
less than 0.2 sigma. The walk so ends at the least margin on the sphere, the most probable failure point
once that margin is zero, not on the first-order line. Full steps swung between two points at sf_cold
(Design failures, section 37). A walk whose margin lies more than 100 mV from zero after one step, or 30
mV after two, keeps its sign and stops. The supplies are walked down from VDD in steps of 0.2 V and then to 0.1 V,
every supply's walks side by side in one deck a step; then four supplies inside the highest step that
fails, and the crossing of the least margin between the highest failing supply and the one above it. Only
the highest crossing counts, so a margin that opened again at a lower supply would not lower the figure.
A corner takes 10 to 18 decks and 50 to 100 CPU seconds.

The five corners were run at -40, 27 and 85 C outside CI (`signoff sim signoff/krill.toml sigma_retention
--corner CORNER --at temp=-40,27,85`, drawn cell of this tree), with the data-retention voltages below in
volts. The corners' own temperatures are the middle of each row for tt and the matching end for the others.

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.595 | 0.432 | 0.395 |
| ss | 0.649 | 0.457 | 0.417 |
| ff | 0.538 | 0.410 | 0.348 |
| sf | 0.670 | 0.575 | 0.538 |
| fs | 0.496 | 0.299 | 0.302 |

The cell keeps its values lowest where its NMOS leak least against its PMOS, and loses them first at the
cold end of the slow NMOS, fast PMOS corner. At sf_cold the stored 1 closes with MPL weakened 5.5 sigma
and MNL strengthened 2.3 sigma, and the stored 0 with MPR weakened 5.7 sigma and MNL strengthened 1.7
sigma: the weak hvt pull-ups, 0.64 and 0.42 um wide, set the retention voltage. The nominal cell at sf_cold
holds down to 0.574 V (`retention_voltage` with no device moved).

The retention level is the largest of these, 0.670 V at sf_cold, -40 C, plus 0.13 V, rounded up to 0.8 V.
The row retention_drv holds the data-retention voltage at 0.7 V or less at sf_cold, the highest, so 0.1 V
stays between the cell's 6 sigma retention and the level, for the setting error and ripple of the supply
that feeds VDDA in retention.

### 10.2 Entry and exit

The checker holds its checkerboard in retention standby at every corner. After its 16 writes at the least
clock period it stops the clock low, lowers VDDA 16 ns after the last rising edge over 120 ns, holds it at
0.8 V for 1 us, raises it over 120 ns, and reads all 16 words at 20 MHz, the first edge 20 ns after VDDA is
back. The ramps are 9.8 mV/ns at ff_hot and slower elsewhere. Every read follows the retention standby,
so the checkerboard rows, the read access and the read energy are taken after it, and the measure
requires VDDA to have been held within 20 mV of 0.8 V. Its own figures are the bits read wrong
(retention_bit_errors) and the access of the first read (t_first_read_ns). The standby bench enters the
mode after each pattern's four windows: VDDA lowered with the clock stopped low, a window, a rising edge
of CLK with CE low, a window with the clock high, and VDDA raised. The stretch bench (retention, at tt)
holds its checkerboard at 0.8 V for 0.2 us between the same ramps and reads it back at the least period.

The whole run (extracted core) read every bit back after the retention standby at each of the five
corners, with the first reads' access below.

| Corner | Bits read wrong | First read after the standby (ns) | Worst read access (ns) |
|---|---|---|---|
| tt | 0 | 1.764 | 1.766 |
| ss_cold | 0 | 2.692 | 2.707 |
| sf_cold | 0 | 2.411 | 2.432 |
| ff_hot | 0 | 1.384 | 1.390 |
| fs_hot | 0 | 2.260 | 2.260 |

The first read after the standby is no slower than the later ones, so 20 ns of recovery leave nothing
of the ramp in the read. The rows retention_bits and retention_first_read hold these at ss_cold, sf_cold
and ff_hot. Against a reference at reltol 1e-4 (the checker at ss_cold on this tree, outside CI) the
first read lies 1.1% over (2.692 against 2.664 ns) and the worst read access 1.6% over (2.707 against
2.664 ns), with 0 bits read wrong in both.

The retention standby costs the checker about a quarter of its time: at ss_cold, run beside each other
on the same machine, the checker took 25.6 minutes with it and 20.2 without, with every other figure
within 0.07%. A static microsecond at the 0.25 ns step cap costs about as much as eight clock cycles of
writes and reads. The stretch bench's hold was kept at 0.2 us for this reason: its row asks only that the
array hold at 0.8 V, and the checker shows the 1 us hold at every corner.

### 10.3 Leakage in retention

The standby bench measures the whole macro (extracted core) at ff_hot in four windows of retention
standby with VDDA at 0.8 V. Each window is the mean over 100 ns, from 100 ns after VDDA reached 0.8 V
with the clock low, and from 100 ns after a rising edge of CLK with CE low for the clock high.

| Data | Clock | Macro (uA) |
|---|---|---|
| all zeros | stopped low | 0.0328 |
| all zeros | stopped high | 0.0318 |
| all ones | stopped low | 0.0201 |
| all ones | stopped high | 0.0188 |

The worst, all zeros with the clock low, draws 0.0182 uA from VDD and 0.0145 uA from VDDA, inside the
0.04 uA aim of the row retention_leakage. With VDDA at VDD the same bench gives 0.0521 uA at most (VDD
0.0219, VDDA 0.0302). Against a reference at reltol 1e-4 (the same bench on this tree, outside CI) the
retention figure lies 2.0% over (0.0328 against 0.0322 uA, VDD 0.0182 against 0.0176 uA, VDDA equal)
and the standby figure 0.2% over (0.0521 against 0.0520 uA), each far inside its limit.

The periphery's own leakage was cut to reach this, since it had been the larger share of the VDD current
(0.0281 of 0.0426 uA in retention before). The 38 input latches are now krill_latch, a clocked-inverter
latch with hvt PMOS at l=0.18 and NMOS at l=0.2, whose gate comes in both phases from krill_ctrl, in place
of the kit's dlxtn_1, each of which leaked 206 to 253 pA at ff_hot against 17 to 21 pA for krill_latch
(latch_cmp block bench, four held states). Devices that are off in standby and not on a path that the
timing needs were taken to l=0.18, in fingers of 0.84 um where wider (Design failures, section 44), and
stacks were ordered so that no inner node charges through a device in weak inversion after the clock
stops (section 45). The periphery alone now draws 5.7 to 5.8 nA at ff_hot in the four states of the
periph_standby block bench (control 1.6 to 1.7 nA, row decoder 1.0, write sequence 0.6 to 0.7, 16 sense
stages 1.4, 16 write drivers 0.56, 16 WS gates 0.55). The remaining 12.5 nA of the macro's VDD current in
retention, by difference, flows from the bitlines held at VDD into the array. The cuts cost 2.5% of the
read access at ss_cold (2.707 against 2.640 ns) and 2% of the write time (1.211 against 1.19 ns), and
the input latches keep the datasheet's setup and hold: the ctrl_edges block bench, with every input of
krill_ctrl moving at the setup and hold limits, took every value right at ss_cold and ff_hot, and a sweep
of its edges at ss_cold found the first error with the inputs settled only 0.6 ns before CLK or moving
0.1 ns after it.

With these cuts the periphery no longer dominates, but the VDD current is still the larger share in
retention. A periphery switched off in retention would leave the array alone. The array_off block bench
(16 schematic columns, 256 cells, at ff_hot with VDDA at 0.8 V, outside CI) holds every WL, RWL and WS at
0 V and every footer gate WSDN at VDDA, as the array's own domain would drive them, with the bitlines
either grounded or left floating. The table gives the currents that it measured after 1.5 to 2 us.

| Data | Bitlines | VDDA (nA) | Bitlines (nA) | Cells lost |
|---|---|---|---|---|
| all zeros | grounded | 14.46 | 0.00 | 0 |
| all ones | grounded | 14.92 | 6.96 | 0 |
| all zeros | floating | 14.46 | | 0 |
| all ones | floating | 8.26 | | 0 (WBL settles at 0.13 V) |

A periphery switched off would so leave about 14.5 nA at ff_hot, against 32.8 nA now, with the bitlines
left floating. The array would need the footer gates WSDN driven from VDDA, a clamp on every WL, RWL and
WS that holds it low with VDD off, and the write and read bitlines released from their drivers rather
than grounded, since a grounded WBL draws 7 nA from the stored ones through the write stacks. None of this
is built.

### 10.4 The model

The model takes VDDA as an input and the nominal cell's data-retention voltage at each corner (section
6), and its records bench enters and leaves the mode three times with the same sequence and reads every
word back after it (row model_retention_reads). A dip under that voltage and a read inside the recovery
time are planted, and each must leave its data unknown (rows model_retention_loss_flag and
model_retention_access_flag).
