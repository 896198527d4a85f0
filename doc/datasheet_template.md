# krill-ledger 256-bit SRAM macro

## 1. Description

krill-ledger (`krill_macro`) is a 256-bit static memory of 16 words by 16 bits in the SKY130 process. It
holds the region-of-interest and exposure registers of the always-on sensor hub of an image-sensor chip
through long standby, and its first figure is whole-macro standby leakage when hot.

The array uses a data-aware 9T cell written through a column-based write signal WS, after "Power
Efficient, High Performance SRAM array in 90nm CMOS Process" (section 2). A write needs both the row's
write wordline WL and the column's WS, so a half-selected cell never meets a write bitline. Reads use a
separate single-ended port with its own read wordline RWL and read bitline RBL, so a read never disturbs
a cell. The array has its own supply pin VDDA.

| Feature | Value |
|---|---|
| Organisation | 16 words of 16 bits, one port, write mask per bit |
| Cell | 9T, write through WL and WS, single-ended read port |
| Supplies | VDD for the periphery, VDDA for the array |
| Clock | Rising-edge access, stopped at either level in standby |
| Self-test | March C- controller `krill_bist` on sky130_fd_sc_hd |
| Views | Transistor netlists, drawn core, real-number SystemVerilog model |

## 2. Block diagram

The control block captures the inputs in latches that are transparent while CLK is low. The rising edge
starts a self-timed read sequence or write sequence, which ends by itself within the cycle. The core (the
array with its 16 WS gates) is drawn, and the periphery around it is schematic.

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

## 3. Pins

The macro has the pins below. Every input is captured on the rising edge of CLK.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock, stopped at either level in standby |
| CE | input | Access in this cycle when high |
| WE | input | Write when high, read when low |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| M[15:0] | input | Write mask, bit c is written only where M[c] is high |
| Q[15:0] | output | Read data, changed only by a read and held through writes and standby |
| VDD | supply | Periphery |
| VDDA | supply | Array, equal to VDD in operation, lowered only in standby |
| VSS | supply | Ground |

## 4. Operation

In a read, the addressed RWL rises, a cell holding 1 discharges its RBL, and the skewed sense inverter of
the column flips. The sense latch passes the bit to Q while LEN is high, and holds it after. RWL then
falls, and the bitlines are precharged again only after RWL is low. Q changes only in a read.

In a write, each unmasked write bitline WBL is driven to its data, the addressed WL rises, and WS pulses
in every column whose mask bit is high. A 0 is pulled into the cell through the write stack from a low
WBL. For a 1 the footer under the cell's pull-down opens, so the node rises through the write stack from
a high WBL until the cell flips. WL falls first, WBL returns high while WS is still high, and WS falls
last, so node n of every cell in a written column is left high.

Standby is a stopped clock at either level. Every WL, RWL and WS is then low and every RBL precharged,
because each pulse ends by itself. VDDA can be lowered in standby to hold the data at less leakage.

## 5. Timing

The diagram shows one write and one read, with the setup, hold, least high and least low times of the
clock, the read access and the write time at ss_cold from the model's parameters.

![Timing of a write and a read](plots/timing.png)

The clock needs only the times below. The setup time covers the input latch and the decoder at ss_cold,
and the least low time covers the slower sequence with the restore of its delay chain.

| Parameter | Symbol | Value |
|---|---|---|
| Setup of CE, WE, A, D and M before CLK rising | tSU | 1.5 ns |
| Hold after CLK rising | tH | 0.5 ns |
| CLK high, least | tHIGH | 2 ns |
| CLK low, least | tLOW | 14 ns |
| Clock period, least | tCYC | 16 ns |
| Read access, CLK rising 50% to Q within 10% of its rail, one sky130_fd_sc_hd__inv_1 on each Q | tACC | section 7 |
| Write time, WS rising to the storage node past 90% of its swing | tWR | section 7 |

The waveforms below are the write and the read of word 15 in the checkerboard bench of the whole macro at
tt, with the extracted core.

![Write and read of word 15 at tt](plots/read_write_tt.png)

## 6. Operating conditions

The macro is characterised over the conditions below.

| Condition | Least | Greatest |
|---|---|---|
| VDD | 1.62 V | 1.98 V |
| VDDA in operation | equal to VDD | equal to VDD |
| VDDA in retention standby, data held | 0.8 V | VDD |
| Junction temperature | -40 C | 85 C |
| Clock frequency | | 62.5 MHz (tCYC) |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, wires high), ff_hot (1.98 V, 85 C, wires
low), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C).

At power-up CLK and CE must be held low while VDD and VDDA rise together. The first access may start
100 ns after the supplies have settled. A run of the whole macro at ss_cold and ff_hot with a linear ramp
from 0 V in 1 us, and at ss_cold in 10 us, fired no WL, RWL or WS pulse, left every sequence idle and
every RBL precharged, and wrote and read its first words with no bit error (power-up bench outside CI,
extracted core, Verification, section 5). The array's contents are undefined after power-up.

## 7. Characteristics

<!-- run -->

The table gives every figure at each corner where it is judged, with its limit. Each figure is the worst
over its samples and conditions at that corner. The source column names the netlist behind it: the macro
benches simulate the extraction of the drawn core (Magic, capacitance only, couplings under 50 aF
grounded) inside the schematic periphery with its wire estimates, the half-select and read-column slices
place the far cell of that extraction (its devices and every capacitor on its inner nets) in schematic
columns, the hold-margin bench is schematic, and the model rows come from the real-number model on its
block runs.

<!-- figures -->

Read energy is taken at 20 MHz and tt, per 16-bit word, over the 16 reads of the checkerboard. Every macro
bench, and the model's access, loads each Q with one sky130_fd_sc_hd__inv_1 beyond the macro's own 10 fF.
A heavier load on Q lengthens the access and adds to the read energy. Standby leakage is the largest of
all zeros and all ones, each with the clock stopped low and high after a write and after a read.

The checker, the standby bench, the half-select slice and the model's slice run at ngspice's reltol of
1e-3, because a tighter tolerance would not fit the sign-off's time. Each was run once outside CI at its
worst corner at reltol 1e-4 with the same samples, and the table below sets those reference figures beside
the figures of the table above (Verification, section 4). The read column and the core's bench run at
reltol 1e-4 and lie within 2% of their own references.

| Figure | Corner | Above, reltol 1e-3 | Reference, reltol 1e-4 | Limit |
|---|---|---|---|---|
| Write time | ss_cold | 1.19 ns | 1.16 ns | 2 ns |
| Read access | ss_cold | 2.64 ns | 2.60 ns | 5 ns |
| Standby leakage | ff_hot | 0.0657 uA | 0.0648 uA | 2 uA |
| Half-select move, largest of 20 samples | sf_cold | 55.5 mV | 55.3 mV | 150 mV |
| Write time of the half-select slice, largest of 20 samples | ss_cold | 1.25 ns | 1.33 ns | 2 ns |
| Read access of the model | ss_cold | 2.67 ns | 2.61 ns | 5 ns |

## 8. Margin of the cell in sigma

Each failure of the cell is given as a distance in sigma from nominal. The far cell of the extracted core,
and for a read its sense stage, sits in each of sixteen columns around the real WS gates, WBL drivers,
sense stages, decoder and sequences, and a source in series with each of its gates moves that device's
threshold by a multiple of its own sigma from the kit's mismatch model. First-order sensitivities give the
worst direction, and a search along it gives the distance, an upper bound on the least distance to a
failure. Where no failure lies within 20 sigma the table shows "> 20". The table holds every place where
the run of section 7 ran a sigma bench: each mechanism is judged at the two corners where it lies nearest
in a run of all five corners outside CI, whose table is in the verification document (Verification, section 3, Margin in sigma).

<!-- sigma -->

A write fails when the storage node is not past 90% of its swing within 2 ns of WS rising, or has not
crossed its complement before WL falls. A read fails when Q is not within 10% of its rail before LEN falls.
A half-selected cell fails when its storage node moves 150 mV, and hold fails when either lobe of the
butterfly at the corner's supply closes. At 6 sigma for each of the macro's 256 cells and these
mechanisms, a failing macro is about one in a million.

## 9. Standby and retention standby

Standby is a stopped clock at either level with VDDA at VDD. In retention standby VDDA is lowered to 0.8 V
as well, and the cells hold their data at less leakage. CE must be low, VDD must stay at its supply, and
CLK may stop at either level or move while CE is low. The other inputs may take any level, and Q keeps
its value. The table gives the sequence in and out of the mode.

| Step | Value |
|---|---|
| Last rising edge of CLK to VDDA starting to fall | 16 ns, least |
| VDDA ramp, down and up | 10 mV/ns, most |
| VDDA in retention | 0.8 V, least, held for any time |
| VDDA back at VDD to the next rising edge of CLK | 20 ns, least |

The retention level rests on the data-retention voltage of the cell, the least VDDA at which the drawn cell
holds either value with every device of its two halves moved within 6 sigma of nominal, toward the most
probable failure (the sigma command's retention butterflies, drawn cell, Verification, section 10). The
table gives it at each corner at -40, 27 and 85 C, in volts, from one run of each corner outside CI.

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.595 | 0.432 | 0.395 |
| ss | 0.649 | 0.457 | 0.417 |
| ff | 0.538 | 0.410 | 0.348 |
| sf | 0.670 | 0.575 | 0.538 |
| fs | 0.496 | 0.299 | 0.302 |

The level is the largest of these, 0.670 V at sf, -40 C, plus 0.13 V. The row retention_drv of section 7
holds the figure at sf_cold at 0.7 V or less, so 0.1 V is kept for the setting error and ripple of the
supply that feeds VDDA in retention. The checker of section 7 holds its checkerboard in retention for 1 us
between its writes and its reads at every corner, and the standby bench takes the leakage in retention at
ff_hot with all zeros and all ones and the clock stopped low and high (rows retention_bits,
retention_first_read and retention_leakage).

The table and plot below give the model's standby leakage, the larger of all zeros and all ones with the clock
stopped at either level, over temperature and supply. Each point is a run of the model's block
characterisation (`make leakage`, recorded in `doc/leakage_sweep.csv`), not a run of the whole macro. At
ff_hot the model's figure lies within 2% of the whole-macro standby bench in section 7 (0.0529 against
0.0521 uA in the whole run), and in retention standby it overstates the macro's by 14% (0.0372 against
0.0328 uA).

<!-- leakage -->

![Standby leakage against temperature](plots/leakage_temperature.png)

Every figure of this datasheet is simulated with the kit's combined model library
(`libs.tech/combined`), which signoff loads. The kit's ngspice library (`libs.tech/ngspice`) gives more
leakage for the same devices, as the table below shows. Each figure is one run outside CI of the cell_leak
block bench at ff, 1.98 V and 85 C, with signoff's header and then with the ngspice library's ff section
in its place (schematic cell of this tree).

| Figure at ff_hot | Combined library | ngspice library |
|---|---|---|
| One cell holding 0, VDDA and both bitlines | 0.161 nA | 0.684 nA |
| One cell holding 1, VDDA and both bitlines | 0.109 nA | 0.120 nA |

The table below gives the whole macro's standby current at each level of VDDA with the clock stopped
low, as the total of both supplies with all zeros and with all ones and the VDD and VDDA shares of the
larger of the two (`make leakage`, extracted core, outside CI).

<!-- leakage_vdda -->

The plot shows the larger total against VDDA at each corner, with the VDD share alone dashed and the
retention level marked.

![Standby current against VDDA](plots/leakage_vdda.png)

## 10. Real-number model

`model/krill_macro_model.sv` is a real-number SystemVerilog model with the macro's signal pins. Its
parameters are written by `model/characterise.py` (`make model CORNER=...`) into
`build/model/CORNER/krill_params.svh` from two short block runs at that corner: a one-column slice of the
macro (control, write sequence and decoder with the far column, its WS gate, WBL driver and sense, the
other 15 columns as gate loads) and a leakage run of two columns holding 0 and 1 with single cells
holding 0 and 1 at each array supply of its table (`krill_leakage.svh`). It also takes the nominal drawn
cell's data-retention voltage at the corner from the sigma command's retention butterflies. The same command then
replays a short read sequence on the model and runs it on the whole macro with the extracted core, and
prints the model's error on read access against the transistors.

The model's equations are the following.

| Figure | Equation |
|---|---|
| Read, Q bit settles | T_ACCESS_ONE_NS or T_ACCESS_ZERO_NS after CLK rising, by the value read |
| Write, cell takes its data | T_WS_NS + T_WRITE_NS after CLK rising |
| Read energy | E_READ_BASE_PJ + (ones read) x E_READ_ONE_PJ |
| Write energy | E_WRITE_BASE_PJ + (unmasked ones) x E_WRITE_ONE_PJ + (unmasked zeros) x E_WRITE_ZERO_PJ |
| Standby current | I_PERIPHERY (at the CLK level) + (stored ones) x (I_BITLINE_ONE_UA + I_ARRAY_ONE_UA(VDDA)) + (stored zeros) x (I_BITLINE_ZERO_UA + I_ARRAY_ZERO_UA(VDDA)), the array terms linear in VDDA between the levels of the table |
| Retention check | every cell becomes unknown once VDDA falls under V_RETAIN_V, and an access while VDDA is under 0.95 x VDD_V, or less than T_RECOVER_NS after its return above that level, is counted and its data made unknown |
| Clock check | an access after a low phase under T_LOW_MIN_NS, or followed by a high phase under T_HIGH_MIN_NS, is counted and its data made unknown |
| Setup and hold checks | an input pin that moves less than T_SETUP_NS before or T_HOLD_NS after CLK rising is counted, as setup or hold, and latched as unknown |

The parameters of the last run are below.

<!-- model_parameters -->

The model carries the records that are too long for transistors: the inverse pattern, walking one and
walking zero over every cell, and 12,000 random accesses (reads, masked writes and idle cycles) from a
fixed seed, each checked against a golden array (`tb/krill_model_records_tb.sv`, Icarus). Their errors and
the model's energy for each record are in section 7. The model's read energy of a checkerboard word at
tt, E_READ_BASE_PJ + 8 x E_READ_ONE_PJ from the table above, lies below the largest of the whole macro's
16 reads in section 7. The slice carries the schematic's wire estimates
in place of the extracted core's wiring, and the difference was not traced further. The model's write
time is that of the slice's far cell, shorter at ss_cold than the slowest of the 256 cells of the whole
macro in section 7, and the model uses it only to place the cell's change inside the cycle.

## 11. Self-test controller

`rtl/krill_bist.sv` is a March C- controller for the macro in synthesisable SystemVerilog: up(w0);
up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); down(r0), with solid data backgrounds (0000 and FFFF)
and every mask bit high. It launches the macro's inputs on the falling edge of its clock and compares Q on
the falling edge after each read, so a whole test takes 162 cycles.

| Pin | Direction | Function |
|---|---|---|
| clk | input | Clock, also the macro's CLK, 20 MHz |
| rst_n | input | Asynchronous reset, active low |
| start | input | Starts a test from idle |
| CE, WE, A[3:0], D[15:0], M[15:0] | output | To the macro |
| Q[15:0] | input | From the macro |
| done | output | High once the test has ended |
| pass | output | High with done when no read miscompared |
| fail | output | High from the first miscompare on |
| fail_addr[3:0] | output | Address of the first miscompare |

A self-checking Verilator testbench (`tb/krill_bist_tb.sv`) runs the controller around the model, fault
free and with stuck-at, transition and inter-word coupling faults injected into the model's array, and an
Icarus test (`tb/krill_bist_reset_tb.sv`) checks that no output is unknown after reset. Solid backgrounds
do not cover coupling faults between bits of one word. The controller goes through the kit's stock
OpenROAD flow (`flow/run_flow.py`) at the slow and fast corners with a 5% derate, and its figures are in
section 7. The flow's LVS step fails as installed and was not run, so the routed controller has no LVS
result.

## 12. Area

The drawn core holds the array and its 16 WS gates, and its area is taken from the layout by signoff. The
periphery is not drawn.

<!-- area -->

![The drawn core](plots/core_layout.png)

## 13. Planted faults

Each fault below is a deliberate slip applied as a patch to a copy of the project, and signoff checks
that it fails the check or row named beside it.

<!-- faults -->

## 14. Open items

The rows below stand on the pending list, with their reasons.

<!-- pending -->
