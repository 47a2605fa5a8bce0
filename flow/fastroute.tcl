#==================================================================================================
# fastroute.tcl  global routing layers and their adjustment
#==================================================================================================
# An adjustment of 0.3, against the platform's 0.05, with the tracks of make_tracks.tcl cut the
# detailed router's time to a third.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
