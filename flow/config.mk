# KOMRIX rx_logic on asap7, through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME).
# flow/run.sh runs it; every variable is the stock flow's own (its variables.yaml).
KOMRIX_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KOMRIX_ROOT := $(patsubst %/,%,$(dir $(KOMRIX_FLOW)))

export PLATFORM     = asap7
export DESIGN_NAME  = rx_logic
export DESIGN_NICKNAME = komrix

# SystemVerilog through Yosys's built-in read_slang (the flow's own slang front end);
# KOMRIX_RTL may name another copy of rtl/ (a snapshot of a commit)
KOMRIX_RTL ?= $(KOMRIX_ROOT)/rtl
export VERILOG_FILES = $(sort $(wildcard $(KOMRIX_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(KOMRIX_FLOW)/rx_logic.sdc

# synthesis on the slow library (WC: SS, 0.63 V, 100 C); timing at both ends
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60

# a short run: no timing- or routability-driven global placement, no repair after global
# routing, no last-gasp sizing; setup and hold are repaired after the tree (flow/post_cts.tcl)
export GPL_TIMING_DRIVEN        = 0
export GPL_ROUTABILITY_DRIVEN   = 0
export SKIP_INCREMENTAL_REPAIR  = 1
export SKIP_LAST_GASP           = 1
export TNS_END_PERCENT          = 5
export HOLD_SLACK_MARGIN        = 10
export SKIP_CTS_REPAIR_TIMING   = 1
export POST_CTS_TCL             = $(KOMRIX_FLOW)/post_cts.tcl

# the final session writes the slow-corner setup and fast-corner hold slack (flow/bench.py)
export POST_FINAL_REPORT_TCL = $(KOMRIX_FLOW)/final_slack.tcl
