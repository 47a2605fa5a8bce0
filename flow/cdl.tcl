#==================================================================================================
# cdl.tcl  CDL netlist of the routed controller
#==================================================================================================
# The netlist holds every cell that the flow placed (buffers, delay gates and tie cells included),
# in the pin order of the kit's standard-cell CDL, which its SPICE library shares.
read_db $::env(RESULTS_DIR)/6_final.odb
write_cdl -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
