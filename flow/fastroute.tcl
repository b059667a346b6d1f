# Global routing layers

# Metal2 keeps 30 % of its tracks, so that global routing lifts the long vertical runs to
# Metal4 and leaves Metal2 to the pin stubs and their vias.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.7
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
