# Global routing layers. Every sky130hd cell pin lands on met1 and the rails take more of it, so met1
# is derated most, and the clock stays on the stock layers.
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3-met5 0.3

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
