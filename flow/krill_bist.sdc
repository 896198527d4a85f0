# ---------------------------------------------------------------------------
# krill_bist.sdc  Constraints of the March C- controller
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clock, drivers and loads
# ---------------------------------------------------------------------------

create_clock -name clk -period 50 [get_ports clk]

set macro_inputs  [get_ports {CE WE A[*] D[*] M[*]}]
set macro_outputs [get_ports {Q[*]}]
set controls      [get_ports {start rst_n}]
set status        [get_ports {done pass fail fail_addr[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Port budgets
# ---------------------------------------------------------------------------

# The macro's CLK is taken to arrive with the mean clock latency of the
# controller's registers, so every budget counts from that arrival.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# macro inputs, 1.5 ns setup and 0.5 ns hold at CLK rising
set_output_delay {*}$outside -max  1.5 $macro_inputs
set_output_delay {*}$outside -min -0.5 $macro_inputs

# read data, valid 5 ns after CLK rising, with no hold time given for Q
set_input_delay {*}$outside -max 5.0 $macro_outputs
set_input_delay {*}$outside -min 0.0 $macro_outputs

# start and the status come from and go to registers on clk outside the
# controller, with a fifth of the period each. rst_n is taken as released by a
# reset synchroniser on clk, so its recovery and removal are timed like start.
set_input_delay  {*}$outside -max 10.0 $controls
set_input_delay  {*}$outside -min  0.0 $controls
set_output_delay {*}$outside -max 10.0 $status
set_output_delay {*}$outside -min  0.0 $status
