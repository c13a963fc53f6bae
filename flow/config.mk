# ------------------------------------------------------------------------------
# config.mk    ORFS design settings of pll_ctrl on sky130hd
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = pll_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/pll_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock rule reads the first "-period" word of the SDC, which is a Tcl
# variable here, so the period goes to ABC in ps directly.
export ABC_CLOCK_PERIOD_IN_PS = 16000

# The kit's full-adder cells make ripple chains of about 0.9 ns a bit at the
# slow corner, which left the band search 0.05 ns of setup slack after the
# clock tree, so ABC maps the adders with the rest of the logic.
export ADDER_MAP_FILE :=

# Pins of a222oi_1 sit too close for the detailed router: the APB read mux
# built from them kept the last violations, which took a stubborn-tiles
# iteration of several CPU-minutes.
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1

# ==============================================================================
# Corners
# ==============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# A free site beside every cell keeps the access vias of neighbouring pins
# apart, which cut the detailed router's first-pass violations by a third.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ==============================================================================
# Timing repair
# ==============================================================================

# Port budgets count from the built tree, so the SDC is read again after
# clock tree synthesis and timing is repaired there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.2
export PLL_CTRL_SDC           = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it gets a site of room on each
# side before every legalisation.
export PRE_DETAIL_PLACE_TCL              = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL                       = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(FLOW_DIR)/tie_padding.tcl

# ==============================================================================
# Routing
# ==============================================================================

# Half the wire went on met1 between the pins' landing pads, so met1 keeps
# only 40 % of its tracks for global routing and the rest moves to met3.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Global routing leaves every pin's access point in the database, so the
# detailed router reuses them instead of computing them a second time. The
# other arguments are the stock ones.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# No figure reads the stock metrics reports
export SKIP_REPORT_METRICS = 1
