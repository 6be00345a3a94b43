# Global routing on the signal layers with 30% of each layer's capacity held back for the detailed router
# (signoff help closing, ihp-sg13g2: with the tracks of make_tracks.tcl, routing took a third of the time).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
