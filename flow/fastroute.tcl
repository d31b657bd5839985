# Global routing layers and capacities of the logic's flow (FASTROUTE_TCL in flow/config.mk, in place of the
# asap7 platform's fastroute.tcl, which takes a quarter of every layer's tracks from M2 to MAX_ROUTING_LAYER).
# Sourced in the floorplan step; the global router reads it from the design from then on. M2 and M3, where the
# cells' pins are reached, keep a fifth and two fifths of their tracks, so that the global router takes the
# longer wires to M4 and M5 and leaves the lower layers to the pin connections (flow/config.mk gives the run).
set_global_routing_layer_adjustment M2 0.8
set_global_routing_layer_adjustment M3 0.6
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
