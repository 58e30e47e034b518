# Global routing layers

# Keep 30% of each layer's capacity back, which spreads the global routes
# and leaves the detailed router far fewer conflicts to repair
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
