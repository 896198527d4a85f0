# ---------------------------------------------------------------------------
# config.mk  Stock OpenROAD flow of the March C- controller
# ---------------------------------------------------------------------------

KRILL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KRILL_ROOT := $(abspath $(KRILL_FLOW)/..)
KRILL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = krill_bist
export DESIGN_NICKNAME    = krill_bist
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(KRILL_ROOT)/rtl/krill_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KRILL_FLOW)/krill_bist.sdc
export KRILL_SDC          = $(SDC_FILE)

# The flow takes the SDC's period as picoseconds, so ABC's target is set here.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KRILL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KRILL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------------------
# Timing repair
# ---------------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 0.1

# The port budgets follow the clock tree, so the SDC is read again once the
# tree is built, and timing is repaired then. SDC_FILE is unset by that
# stage, so the hook reads KRILL_SDC, and run_flow.py writes the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/post_cts.tcl

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

export OR_SEED = 1
