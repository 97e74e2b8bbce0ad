# Metal2 carries most of the wiring and most of the detailed router's faults, so the global router
# leaves half of it free and moves the rest up. With 0.3 on every layer the detailed router took
# 216 s on two cores, with 0.5 on Metal2 151 s.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
