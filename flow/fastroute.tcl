# ==============================================================================
# fastroute.tcl    Global routing layers for the logic on sky130hd
# ==============================================================================
# Every cell pin is on li1 and is reached through met1, so the global router
# leaves most of met1 to pin access and sends the wiring up to met2 and met3.
# With the stock 0.2 on every layer, met1 carried the most wire, and nearly
# all violations of the first detailed routing pass were met1 shorts between
# pins of one cell.

set_global_routing_layer_adjustment met1      0.85
set_global_routing_layer_adjustment met2      0.4
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock  met3-met5
set_routing_layers -signal met1-met5
