#==================================================================================================
# config.mk  ORFS configuration of euptrim_ctrl on ihp-sg13g2
#==================================================================================================
export DESIGN_NAME        = euptrim_ctrl
export DESIGN_NICKNAME    = euptrim_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(EUPTRIM_ROOT)/rtl/euptrim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(EUPTRIM_ROOT)/flow/constraint.sdc

# The CTS step unsets SDC_FILE, and flow/post_cts.tcl reads the constraints again by this name.
export EUPTRIM_SDC        = $(EUPTRIM_ROOT)/flow/constraint.sdc

#---- logic corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

#---- port buffers
# Outputs are buffered to drive the wires to the level shifters. Inputs are not: each buffer
# leaks about 11 nA at ff, 105 C, and the repair still buffers an input whose fanout needs it.
export BUFFER_PORTS_ARGS  = -outputs

#---- floorplan
# A 60 x 60 um die leaves no room for the power rings (PDN-0351).
export DIE_AREA           = 0 0 120 120
export CORE_AREA          = 30 30 90 90
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(EUPTRIM_ROOT)/flow/make_tracks.tcl

#---- clock tree and repair
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
# Hold is repaired to 20 ps above the SDC's check, for the gap between the placement's wire
# estimate and the routed SPEF.
export HOLD_SLACK_MARGIN      = 0.02
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(EUPTRIM_ROOT)/flow/post_cts.tcl

#---- routing and fill
# The kit's decap cells are left out of the fill.
export FASTROUTE_TCL        = $(EUPTRIM_ROOT)/flow/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(EUPTRIM_ROOT)/flow/fill.tcl
