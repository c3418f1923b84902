# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of trim_search on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ----
export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_search.sv
export SDC_FILE      = $(FLOW_DIR)/trim_search.sdc

# ---- Corners ----
# Of the kit's ss and ff views at 1.60 and 1.95 V, -40 and 100 C, these give
# the least setup and the least hold slack on the routed design. The 5 %
# derate of the corner timing takes about 0.1 ns of hold slack, so the flow
# repairs hold to 0.2 ns.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# ---- Floorplan ----
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
