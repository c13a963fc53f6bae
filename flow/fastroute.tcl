# ------------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity of pll_ctrl
# ------------------------------------------------------------------------------

set_global_routing_layer_adjustment met1      0.6
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
