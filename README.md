# krill-ledger

krill-ledger is a 256-bit SRAM macro, 16 words of 16 bits, in the SKY130 process. It holds the
region-of-interest and exposure registers of the always-on sensor hub of an image-sensor chip through
long standby, so its first figure is whole-macro standby leakage when hot.

The array uses a data-aware 9T cell written through a column-based write signal WS, after "Power
Efficient, High Performance SRAM array in 90nm CMOS Process" (Singh and Seong, section 2). A write needs
both the row's WL and the column's WS, so a half-selected cell never meets a write bitline. Reads use a
separate single-ended port (RWL, RBL), and the array has its own supply pin VDDA. Every block is
hand-written SPICE on the kit's devices, the input latches included, and regular netlists are typed
out by the scripts beside them. The core (the array with its 16 WS gates) is drawn, and the macro
benches simulate its extraction inside the schematic periphery. A real-number SystemVerilog model takes
its parameters from block runs at each corner, and a March C- self-test controller runs around it.

The datasheet is `doc/datasheet.md`. The verification document `doc/verification.md` describes the drawn
core, the wire estimates, the margin of the cell in sigma, the convergence of every bench, power-up, the
model, the self-test controller, the planted faults and the time of the sign-off. The design review table
is `doc/design_review.rst`, and the design failures met are in `doc/failures.md`. The project needs the tool
`signoff`, which judges the benches, the corners, the layout and the locked limits; only its last line
SIGNOFF PASS is signed off.

## 1. Block diagram

The control block captures the inputs in transparent-low latches (krill_latch), which take both phases of
their gate from it. A pulse at the rising edge of CLK sets the start latch of the read sequence
(krill_rdseq) or of the write sequence (krill_wsgen), and each sequence resets its own latch when it
ends. While either sequence runs (RBUSY, WBUSY) the input latches stay shut, so the falling edge of CLK
cuts no pulse. Each delay of both sequences is one slow edge of a long-channel device read by a short,
sharp inverter, so the read enables RLE, PCHN and LEN switch in under 0.2 ns from 10 to 90% with their
full loads (section 2). RLE starts from the PCHN line, so no read wordline opens before the precharge is
off.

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
`.ci/run` on a clean clone of this tree (commit 5b384a4), on 26 December 2026, on six jobs of eight cores,
which took 96.5 minutes and 465.5 CPU minutes. It was not pinned to two cores (Verification, section 9).
In every macro bench (checker, address, clocks, standby, retention), with one sky130_fd_sc_hd__inv_1 on
each Q, the extracted core (Magic, capacitance only, couplings under 50 aF grounded) sits inside the
schematic periphery with its wire estimates. The half-select and read-column slices and the sigma benches
place the far cell of that extraction, its devices and every capacitor on its inner nets, in schematic
columns with the wire estimates of the verification document, `doc/verification.md` (Verification, section
2) ("drawn cell" below). The hold-margin bench is schematic.

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| function_tt | 0 bit errors | 0 | tt | extracted core | whole run |
| checkerboard | 0 bit errors at every corner | 0 at each of the five corners | all | extracted core | whole run |
| read_access | at most 5 ns | 2.71 ns (tt 1.77, ff_hot 1.39, sf_cold 2.43, fs_hot 2.26) | ss_cold | extracted core | whole run |
| write_time | at most 2 ns | 1.21 ns (tt 0.45, ff_hot 0.31, sf_cold 0.63, fs_hot 0.77) | ss_cold | extracted core | whole run |
| read_energy | at most 5 pJ a word | 3.93 pJ, the largest of the 16 reads (mean 3.79 pJ) | tt | extracted core | whole run |
| standby_leakage | at most 2 uA | 0.052 uA (VDD 0.022, VDDA 0.030), all zeros with the clock stopped high after a write | ff_hot | extracted core | whole run |
| half_select | at most 150 mV over 20 samples | 54.1 mV, the largest of 20 samples (tt 52.4, ss_cold 50.1, ff_hot 53.6, fs_hot 48.6) | sf_cold | drawn cell | whole run |
| hold_snm | at least 200 mV over 40 samples | 536.8 mV, the least of 40 samples at 85 C (543.5 mV at -40 C) | ss_cold | schematic | whole run |
| retention_0v8 (stretch) | 0 bit errors | 0 | tt, VDDA 0.8 V | extracted core | whole run |
| retention_bits (own) | 0 bit errors after 1 us at VDDA 0.8 V | 0 at each of the five corners | ss_cold, sf_cold, ff_hot | extracted core | whole run |
| retention_first_read (own) | at most 5 ns | 2.69 ns (sf_cold 2.41, ff_hot 1.38) | ss_cold | extracted core | whole run |
| retention_leakage (own) | at most 0.04 uA | 0.033 uA (VDD 0.018, VDDA 0.015), all zeros with the clock stopped low, VDDA at 0.8 V | ff_hot | extracted core | whole run |
| retention_drv (own) | at most 0.7 V | 0.670 V at 6 sigma (the nominal cell 0.574 V) | sf_cold | drawn cell | whole run |
| address_bits, address_q_hold (own) | 0 bit errors | 0 and 0 | tt, ss_cold | extracted core | whole run |
| clocks_bits, clocks_q_hold (own) | 0 bit errors | 0 and 0 | ss_cold, ff_hot | extracted core | whole run |
| readcol_errors (own) | 0 over 20 samples | 0 in every sample | sf_cold, ss_cold | drawn cell | whole run |
| readcol_access (own) | at most 5 ns over 20 samples | 2.69 ns, the largest of 20 samples (2.42 ns at sf_cold) | ss_cold | drawn cell | whole run |
| readcol_precharge_lead (own) | at least 0.1 ns over 20 samples | 0.327 ns, the least of 20 samples (0.385 ns at ss_cold) | sf_cold | drawn cell | whole run |
| readcol_capture_margin (own) | at least 0.5 ns over 20 samples | 1.08 ns, the least of 20 samples (1.09 ns at ss_cold) | sf_cold | drawn cell | whole run |
| halfsel_write_errors (own) | 0 cells over 20 samples | 0 at the five corners | all | drawn cell | whole run |
| halfsel_write_time (own) | at most 2 ns over 20 samples | 1.25 ns, the largest of 20 samples (tt 0.45, ff_hot 0.31, sf_cold 0.64, fs_hot 0.85) | ss_cold | drawn cell | whole run |
| sigma_write1 (own) | at least 6 sigma | 7.06 sigma (17.35 at fs_hot) | ss_cold | drawn cell | whole run |
| sigma_write0 (own) | at least 6 sigma | no failure within 20 sigma | fs_hot, tt | drawn cell | whole run |
| sigma_read (own) | at least 6 sigma | 17.71 sigma (none within 20 at ss_cold) | fs_hot | drawn cell | whole run |
| sigma_halfsel (own) | at least 6 sigma | no failure within 20 sigma | sf_cold, ff_hot | drawn cell | whole run |
| sigma_hold (own) | at least 6 sigma | no failure within 20 sigma | sf_cold, ss_cold, each at -40 and 85 C | drawn cell | whole run |
| core_bits, core_write_errors (core's own) | 0 | 0 and 0 | tt, ss_cold, ff_hot | extracted core alone | whole run, krill_core.toml |
| core_write_time (core's own) | at most 2 ns | 1.12 ns (tt 0.41, ff_hot 0.28) | ss_cold | extracted core alone | whole run, krill_core.toml |
| model_agreement | at most 15% | 1.23% (tt 0.58, ss_cold 1.06, ff_hot 0.16, fs_hot 0.27) | sf_cold | model against extracted core | whole run |
| model_access (own) | at most 5 ns | 2.75 ns (the transistors' 2.71 ns) | ss_cold | model, model_blocks bench | whole run |
| model records (own) | 0 bit errors | 0 in the inverse, walking-one, walking-zero and 12,000-access random records at each corner | all | model | whole run |
| model_clock_flag, model_setup_flag, model_hold_flag (own) | at least 1 flag each | 1, 1 and 1 at each corner: a short CLK low phase, a late address bit and a late data bit each leave their output unknown | all | model | whole run |
| model_retention_reads, model_retention_loss_flag, model_retention_access_flag (own) | 0 bit errors, at least 1 flag each | 0, 1 and 1 at each corner: every word read back after three retention standbys, and a dip under the retention voltage and a read inside the recovery time each leave their data unknown | all | model | whole run |
| bist_bench, bist_reset | 0 failures, 0 unknown outputs | 0 failures over the fault-free run and 16 injected faults, 0 unknown outputs | tt | controller RTL around the model | whole run |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 12.22 ns at the slow corner, 0.252 ns at the fast corner | slow and fast Liberty | routed controller | whole run |
| flow_clock, flow_derate | at most 50 ns, at least 5% | 50 ns, 5% | | routed controller | whole run |

The read enables of the checker in the whole run, at its nominal corner runs: every edge of RLE, PCHN and
LEN takes 0.09 to 0.17 ns (10 to 90%), PCHN leads RWL by 0.20 ns at ff_hot and 0.39 ns at ss_cold, LEN
stays above 90% for 0.62 ns at ff_hot and 1.58 ns at ss_cold, and Q settles 0.43 ns before LEN falls at
ff_hot, 1.11 ns at ss_cold (extracted core). The checker runs at reltol 1e-3, which overstates these edges
by up to 60% and understates the capture margin by 7.2% at ss_cold against a reference run at reltol 1e-4;
the read column, at reltol 1e-4, gives edges of 0.08 to 0.14 ns over its 40 samples (run of 100143e). The
read energy rose from 3.12 to 3.97 pJ with the sharp enable stages (Design failures, section 27), and is
3.93 pJ with the periphery's standby cuts.

Every bench was run once outside CI at its worst corner against a reference with tighter step control
(Verification, section 4). The read column, the core's bench and the sigma benches lie within 2% of their
references. The checker, the standby bench, the half-select slice and the model's slice keep reltol 1e-3
to fit the two-core budget, and the largest errors of their rows are the write time at ss_cold (1.21 ns
against 1.16 ns on this tree), the half-select slice's write time at ss_cold (1.25 against 1.33 ns) and the model's
access at ss_cold (2.67 against 2.61 ns, run of 100143e), each at least three times its error inside
its limit. The
datasheet quotes these references beside the figures.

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

## 4. Interface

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
| VDDA | supply | Array, equal to VDD in operation, lowered to 0.8 V in retention standby |
| VSS | supply | Ground |

Every wordline and write pulse is self-timed from the rising edge of CLK and ends by itself, so a clock
stopped at either level is standby: every WL, RWL and WS is low and every RBL is precharged.

In retention standby VDDA is lowered to 0.8 V while the clock stays stopped (or moves with CE low), CE is
low and VDD stays at its supply. The data are held, and every output keeps its level. The table gives the
sequence.

| Step | Value |
|---|---|
| Last rising edge of CLK to VDDA starting to fall | 16 ns, least |
| VDDA ramp, down and up | 10 mV/ns, most |
| VDDA in retention | 0.8 V, least |
| VDDA back at VDD to the next rising edge of CLK | 20 ns, least |

The retention level stands 0.13 V above the highest data-retention voltage of the cell at 6 sigma, 0.670 V
at sf_cold (Verification, section 10). In retention standby the whole macro draws 0.033 uA at ff_hot,
against 0.052 uA with VDDA at VDD (standby bench, extracted core, whole run).

## 5. Set-up and use

Every command below builds what it needs on a fresh clone: the Python environment from
`requirements.txt`, and the drawn core with its extraction where a bench simulates it. `make test` is the
test command that `.ci/run` calls.

| Command | What it does |
|---|---|
| `make sim` | One bench at one corner through `signoff sim`, by default the checkerboard at tt (`make sim PATTERN=checker CORNER=ss`; CORNER takes tt, ss, ff, sf, fs) |
| `make test` | The pytest tests, then `signoff run` whole on every configuration in `signoff/`, then the pending list and the time of each step |
| `make layout` | Draws the core, checks and extracts it, and reads the checkerboard back with it inside the periphery (`make gds` only draws it) |
| `make model CORNER=ss` | Characterises the model at one corner and compares it with the transistors |
| `make bist` | The self-test controller's benches around the model, and its stock flow |
| `make sigma CORNER=ss` | The five sigma benches at one corner, the data-retention voltage among them |
| `make sigma-check` | The sigma benches' cases under 50 mismatch samples at ss_cold, outside CI |
| `make sigma-table` | The device sigmas again, after a device of the cell or the sense stage changes size |
| `make powerup CORNER=ss` | The supply ramp from zero on the whole macro, outside CI |
| `make leakage` | The model's leakage sweep over supply and temperature, and the whole macro's standby current against VDDA at tt and ff_hot, outside CI |
| `make edge` | Prints the loads of the cells at the array's edges and straps from the full extraction |
| `make block BENCH=cell_write CORNER=ss` | One block bench of `benches/blocks/` |
| `make benches` | Types the macro benches out again from their schedules |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from the last `signoff run` under `build/` (on a fresh clone it runs the sign-off first) |
| `make times` | The times of the last `make test`, with the CPU time of each run of the sigma benches (on a fresh clone it runs `make test` first) |

The project needs the tool `signoff`, which judges the benches, the corners, the layout and the locked
limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list `signoff/pending`, which `make test` prints.
ngspice 45, Magic, netgen, KLayout, Icarus Verilog 13, Verilator 5, Yosys, OpenROAD, Python 3.11 and GNU
make must be on PATH, and FLOW_HOME must name OpenROAD-flow-scripts; `.ci/run` installs the rest.

## 6. Tree

| Folder | Contents |
|---|---|
| `cells/` | One block a file, with the scripts that type out the regular ones |
| `macro/` | The top level, included by the benches |
| `layout/` | The script that draws the core, the one that grounds its small couplings for the macro benches, and the one that prints the loads of the cells at the array's edges |
| `benches/` | The macro and slice benches and the model's characterisation decks (typed out by `gen_benches.py`), the core's bench, the hold-margin bench, `drawn.py`, which runs the slices around the extracted far cell, and `measure/`, the scripts that read ngspice's raw files and the signoff netlist |
| `benches/sigma/` | The sigma command, its decks, the device sigmas with their generator, and `check.toml`, the check of its method against mismatch samples |
| `benches/leakage/` | `leakage.toml`, the configuration of the standby current against VDDA, and `sweep.py`, which runs it and records `doc/leakage_vdda.csv` |
| `benches/powerup/` | `powerup.toml`, the configuration of the power-up benches, outside CI |
| `benches/blocks/` | Block benches used while designing, with their configuration `blocks.toml` |
| `signoff/` | The configurations `krill.toml` and `krill_core.toml`, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `model/` | The real-number model, its characterising command and the leakage sweep |
| `rtl/` | The March C- self-test controller |
| `tb/` | The controller's Verilator and Icarus testbenches, the model's replay and record benches, and their command |
| `flow/` | The controller's stock OpenROAD flow: its configuration, constraints and script |
| `doc/` | The datasheet with its template and generator, the verification document, the design review table, the design failures met and the plots |
