# krill-ledger

krill-ledger is a 256-bit SRAM macro, 16 words of 16 bits, in the SKY130 process. It holds the
region-of-interest and exposure registers of the always-on sensor hub of an image-sensor chip through
long standby, so its first figure is whole-macro standby leakage when hot.

The array uses a data-aware 9T cell written through a column-based write signal WS, after "Power
Efficient, High Performance SRAM array in 90nm CMOS Process" (Singh and Seong, section 2). A write needs
both the row's WL and the column's WS, so a half-selected cell never meets a write bitline. Reads use a
separate single-ended port (RWL, RBL), and the array has its own supply pin VDDA. Every block is
hand-written SPICE on the kit's devices, apart from the kit's input latches; regular netlists are typed
out by the scripts beside them.

## 1. Block diagram

The control block captures the inputs in transparent-low latches and times the read. The write sequence
is timed by its own generator, and the core holds the array with the per-column WS gates.

```
 CLK,CE,WE,A,D,M --> krill_ctrl --AL--> krill_rowdec --WL[15:0],RWL[15:0]--------------------+
                      |  |   ^RLE          ^WLE                                               v
                      |  +--WEN_L--> krill_wsgen --WSG----------------------> +------------------------+
                      |                   +--WBLE--> krill_wbldrv x16 -WBL--> | krill_core             |
                      +--DL,ML ---------------------------------------->      |  krill_wsgate x16      |
                      +--PCHN,LEN--> krill_sense x16 <--RBL[c]--------------  |  krill_col x16         |
                                           +--> Q[15:0]                       +------------------------+
```

## 2. Results

The table gives each figure of the specification as it stands, from the schematic with estimated wire
loads (no block is drawn yet). Each figure names its bench. Unless the notes below say otherwise, the
figures come from one whole `signoff run signoff/krill.toml` of `make test` on this tree, and the limits
are the specification's.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| function_tt | 0 bit errors | 0 | tt | checker |
| checkerboard | 0 bit errors at every corner | 0 at tt, ss_cold, ff_hot and fs_hot; 56 at sf_cold, missed and pending | all | checker |
| read_access | at most 5 ns | 2.96 ns (tt 1.88, ff_hot 1.55, fs_hot 2.46); 5.30 ns at sf_cold, missed and pending | ss_cold | checker |
| write_time | at most 2 ns | 0.67 ns (tt 0.31, ff_hot 0.25, sf_cold 0.45) | ss_cold, fs_hot | checker |
| read_energy | at most 5 pJ a word | 3.81 pJ, the largest of the 16 reads (mean 2.26 pJ) | tt | checker |
| standby_leakage | at most 2 uA | 0.111 uA (VDD 0.061, VDDA 0.050), all zeros with the clock stopped high | ff_hot | standby |
| half_select | at most 150 mV over 20 samples | 61.6 mV, the largest of 20 samples (tt 55.7, ss_cold 53.2, sf_cold 56.5, fs_hot 60.4) | ff_hot | halfsel, 20 samples a corner |
| hold_snm | at least 200 mV over 40 samples | 546.8 mV, least of 80 samples | ss_cold, 85 C | snm |
| retention_0v8 (stretch) | 0 bit errors | 0 | tt, VDDA 0.8 V | retention |
| address_bits (own) | 0 bit errors | 0 | tt | address |
| address_q_hold (own) | 0 bit errors | 0 | tt | address |
| halfsel_write_errors (own) | 0 cells over 20 samples | 0 at the five corners | all | halfsel, 20 samples a corner |
| halfsel_write_time (own) | at most 2 ns over 20 samples | 1.08 ns, the largest of 20 samples (tt 0.34, ff_hot 0.24, sf_cold 0.49, fs_hot 0.73) | ss_cold | halfsel, 20 samples a corner |
| model_agreement | at most 15% | not built | | |
| bist_bench, bist_reset | 0 failures, 0 unknown outputs | not built | | |
| flow rows | routed, no negative slack | not built | | |

The half-select slice is integrated by Gear's method (Design failures, section 10). Under the trapezoidal
rule the same slice had shown up to 99.8 mV, with nothing changed but the integration. The miss at sf_cold is a read 1 or 0 lost as the sense latch closes under the trapezoidal
rule; the same design read a preset checkerboard at sf_cold with no error and 2.67 ns of access under
Gear's method (Design failures, section 9), and the checker has yet to be run that way at every corner.
The rows marked "(extracted)" in the specification are met on the schematic only until the core is
drawn, which the pending list says.

The figures that the plan's budgets rest on were taken early, from block benches and single runs of `signoff sim`.

| Figure | Value | Run |
|---|---|---|
| One cell's leakage at ff_hot, holding 0 and holding 1 | 0.229 nA and 0.075 nA, of which VDDA 0.195 and 0.057 nA | `make block BENCH=cell_leak CORNER=ff` |
| Control and 16 sense columns at ff_hot, clock low and high | 15.9 nA and 15.8 nA | `make block BENCH=sense_leak CORNER=ff` |
| Decoder, WS generator and 16 WBL drivers at ff_hot, clock low and high | 5.05 nA and 4.99 nA | `make block BENCH=periph_leak CORNER=ff` |
| Whole macro's standby current at ff_hot, largest of four windows | 0.111 uA | standby at ff_hot |
| Read access at ss_cold | 2.96 ns | checker at ss_cold |
| CPU time of one whole-macro run | 19 to 20 minutes (checker at each corner but tt), 25 minutes (checker at tt, address, retention, each with a 0.5 ns step cap), 41 minutes (standby, 0.5 ns cap, 1 us windows) | the runs above |
| CPU time of the whole `signoff run` | 321 minutes, 74 minutes on 8 cores | `make test` |
| CPU time of one half-select sample | 0.9 to 1 minute | halfsel at tt |

About a fifth of each whole-macro run is spent before the transient starts, because ngspice 45 sets up
the kit's device subcircuits in a time that grows with the square of their count (20 s for 1,000
transistors, 300 s for 4,000).

The plots below are drawn by `doc/plots/make_plots.py` from the snm runs at ss_cold and the checker at
ss_cold (schematic). The hold butterfly shows the 40 mismatch samples at 85 C. The read waveforms show Q
settling 2.96 ns after the clock at the slow corner; the ringing on Q and CLK after each edge is that of
the trapezoidal rule, which the macro benches still use (Design failures, section 9).

![Hold butterfly at ss_cold, 85 C](doc/plots/butterfly.png)

![First read of the checkerboard at ss_cold](doc/plots/read_ss_cold.png)

## 3. Set-up and use

Two commands do all the set-up on a fresh machine. Each builds the Python environment from
`requirements.txt` when it is missing.

| Command | What it does |
|---|---|
| `make sim` | Runs one bench at one corner through `signoff sim`, by default the checkerboard at tt (`make sim PATTERN=checker CORNER=ss`; CORNER takes tt, ss, ff, sf, fs) |
| `make test` | The test command: the pytest tests of the measurement scripts, then `signoff run` whole on every configuration in `signoff/`, then the pending list |

`make block BENCH=cell_write CORNER=ss` runs one block bench of `benches/blocks/`, and `make benches`
types the macro benches out again from their schedules.

The project needs the tool `signoff`, which judges the benches, the corners and the locked limits.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on the pending list `signoff/pending`, which `make test` prints.
ngspice 45, Python 3.11 and GNU make must be on PATH; `.ci/run` installs the rest.

## 4. Interface

The macro `krill_macro` in `macro/krill_macro.spice` has the ports below. Every input is captured on the
rising edge of CLK by a latch that is transparent while CLK is low.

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

## 5. Tree

| Folder | Contents |
|---|---|
| `cells/` | One block a file, with the scripts that type out the regular ones |
| `macro/` | The top level, included by the benches |
| `benches/` | The macro benches (typed out by `gen_benches.py`), the hold-margin bench and `measure/`, the scripts that read ngspice's raw files |
| `benches/blocks/` | Block benches used while designing, with their configuration `blocks.toml` |
| `signoff/` | The configuration `krill.toml`, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | The design review table and the design failures met |
