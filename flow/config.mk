# ==========================================================================================
# config.mk: stock OpenROAD flow settings for adpll_ctrl
# ==========================================================================================
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export PLATFORM           = asap7
export DESIGN_NAME        = adpll_ctrl
export DESIGN_NICKNAME    = adpll_ctrl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc

# The half-cycle path from the TDC register through decode and the PI filter holds two
# multipliers in series. Full adders mapped ahead of abc leave them as ripple arrays, so abc
# maps the adders itself with a Kogge-Stone carry map and a 1 ns target (about 0.7 ns gained
# at the slow corner). Yosys's own abc pass is skipped: with the Kogge-Stone map it ran over
# 5 min without end, and the flow's abc maps the logic afterwards.
export SYNTH_OPERATIONS_ARGS  = -noabc -extra-map $(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
export ADDER_MAP_FILE         =
export ABC_CLOCK_PERIOD_IN_PS = 1000

# The run script passes the sources as the Makefile's CTRL_RTL, so the list is kept once.
export VERILOG_FILES     ?= $(FLOW_RTL)

# corners
# Synthesis maps at the slow corner; every later step times and repairs slow and fast together.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# repair effort
# The half-cycle path misses setup at the slow corner by about 2 ns, which no repair closes.
# Repairing every failing endpoint took 45 CPU-min at clock tree synthesis alone and moved the
# worst slack by 30 ps, so setup repair keeps to the worst 5% and skips its last gasp.
# Hold repair is not limited.
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1

# floorplan and placement
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60
