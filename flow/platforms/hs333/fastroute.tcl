# Global-routing set-up of the hs333 platform (FASTROUTE_TCL), as the kit's sky130hs platform: li1 stays inside
# the cells, signals from met1, clocks from MIN_CLK_ROUTING_LAYER.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
