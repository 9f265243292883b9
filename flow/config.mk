# ---------------------------------------------------------------------------
# config.mk  yelcap_ctrl through the kit's stock OpenROAD flow (sky130hd)
# ---------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/flow.tcl sets
# YELCAP_ROOT to the project's root.

export DESIGN_NAME     = yelcap_ctrl
export DESIGN_NICKNAME = yelcap_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES       = $(YELCAP_ROOT)/rtl/yelcap_ctrl.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(YELCAP_ROOT)/flow/yelcap_ctrl.sdc

# Timing at both ends of the supply and temperature range: the kit's
# Liberty nearest to 1.62 V 105 C and to 1.98 V -40 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30

# Pins on the top and bottom edges only, on met2: pins on met3 at the
# right edge came within spacing of the VSS via stacks of the power grid
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
