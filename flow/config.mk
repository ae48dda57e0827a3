# papyx_ctrl through the kit's stock flow
# PAPYX_ROOT is set by benches/flow.tcl.
export DESIGN_NAME     = papyx_ctrl
export DESIGN_NICKNAME = papyx_ctrl
export PLATFORM        = asap7

export VERILOG_FILES = $(filter-out %_tb.sv,$(sort $(wildcard $(PAPYX_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PAPYX_ROOT)/flow/papyx_ctrl.sdc

# Synthesise at the slow corner, repair and time at slow and fast together
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
# The detailed router spends most of the flow's CPU on ASAP7's pin access; at 40 % it needs
# 36 CPU-min for the whole flow, against 41 at 55 %.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.50

# Repair hold with 20 ps to spare, because the tree's skew moves between the two corners
export HOLD_SLACK_MARGIN = 20
export SKIP_LAST_GASP    = 1
