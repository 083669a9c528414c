# ------------------------------------------------------------------------
# config.mk    ORFS configuration of the calibration FSM on sky130hd
# ------------------------------------------------------------------------
# Read by the stock flow through DESIGN_CONFIG; flow/run.sh sets WORK_HOME
# outside the sources. Paths count from this file's folder, so a clone
# anywhere builds the same design.

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rimreg_fsm
export DESIGN_NICKNAME = rimreg_fsm
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/rimreg_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ---- corners ----
# The stock flow repairs one corner unless given both. vlogic spans 1.62 V
# to 1.98 V: ss at 1.60 V lies just below, and 1.95 V is the kit's highest
# ff view. At 1.60 V ss is slower at -40 C than at 100 C (inv_1's first
# rise entry is 24 % longer). At 1.95 V ff has the faster flip-flop at
# -40 C (dfrtp_1's first clock-to-Q entry 6 % shorter), and the worst
# hold path, from flop to flop, kept 0.16 ns there against 0.17 ns with
# the 100 C view in its place.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan ----
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2

# ---- run ----
export OR_SEED = 1
