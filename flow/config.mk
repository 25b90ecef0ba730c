# ============================================================================
# config.mk  ORFS design configuration of the receiver logic
# ============================================================================

CINRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CINRA_RTL  ?= $(CINRA_ROOT)/rtl

export DESIGN_NAME     = cinra_logic
export DESIGN_NICKNAME = cinra_logic
export PLATFORM        = asap7

# Sources and constraints
export VERILOG_FILES      = $(CINRA_RTL)/cinra_pkg.sv \
                            $(filter-out %/cinra_pkg.sv,$(sort $(wildcard $(CINRA_RTL)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CINRA_ROOT)/flow/cinra_logic.sdc
export CINRA_SDC          = $(SDC_FILE)
export CINRA_WORD_DELAYS ?= $(CINRA_ROOT)/flow/word_delays.tcl

# No half or full adder cells. The fast library's HAxp5 has arcs that the
# slow one lacks, and hold repair then stops with ODB-1200 on its SN pin.
export ADDER_MAP_FILE =

# Corners
# Synthesis maps at the slow corner, and repair sees both library corners.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan and placement
# The placement density follows the utilisation, 10% of the way from its
# lower bound to 1.
export CORE_UTILIZATION       = 35
export PLACE_DENSITY_LB_ADDON = 0.10
export CORE_MARGIN            = 2
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Clock tree and repair
# PRE_CTS_TCL shares the tie cells of the register set and reset pins, and
# keeps the generated clock off an inverter that the flow replaces. Timing
# repair runs in POST_CTS_TCL once the constraints are read again against
# the built tree.
export PRE_CTS_TCL            = $(CINRA_ROOT)/flow/pre_cts.tcl
export CINRA_TIE              = $(TIEHI_CELL_AND_PORT)
export CINRA_TIE_FANOUT       = 8
export CINRA_TIE_DISTANCE     = 3
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CINRA_ROOT)/flow/post_cts.tcl
export SKIP_LAST_GASP         = 1
export TNS_END_PERCENT        = 5

# Bounds setup and hold repair by count
export CINRA_REPAIR_ITERATIONS = 400

# Routing and reports
# Global routing carries on past overflow, so congestion is judged by the
# violations that the detailed router leaves after its last iteration. The
# detailed router takes the pin access points that global routing stored
# rather than computing them a second time. These arguments replace the
# stock ones, so the iteration bound is given here. The router stops once no
# violation is left, and the last few are cleared only by its slower passes
# from iteration 5 on, so the bound leaves room beyond the first of them.
export SKIP_INCREMENTAL_REPAIR = 1
export GLOBAL_ROUTE_ARGS       = -congestion_iterations 10 -allow_congestion -verbose
export DETAILED_ROUTE_ARGS     = -droute_end_iter 7 -no_pin_access -verbose 1
export SKIP_REPORT_METRICS     = 1

# No drop analysis of the supply grid, which the bench does not read
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
