# Global routing layers

# Leave most of Metal2 and Metal3 to the pins, because with one adjustment on every layer nearly all the wire went there and crowded each pin's Via1.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.4
set_global_routing_layer_adjustment Metal4-Metal5 0.0
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
