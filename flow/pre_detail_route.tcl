# Detailed routing settings of rx_logic

# Search one access point a pin
# The router's default of three made pin access about three times and each
# iteration of detailed routing about twice as long on this logic, for the
# same slack and no routing violation.
rename detailed_route detailed_route_default
proc detailed_route {args} {
    return [detailed_route_default -min_access_points 1 {*}$args]
}

# Route the guides again with met1 at 0.8
# The repair on the global routes keeps the routes of pre_global_route.tcl, so
# its parasitics and the routed slack stay as they were. With less of met1 in
# the guides, detailed routing began from 1,826 violations against 2,464, and
# the flow bench took 1460 CPU s against 1716 s with the same slack within 25 ps.
# Global routing with met1 at 0.8 throughout changed the repair and missed
# setup by 0.126 ns at ss_n40C_1v60.
set_routing_layers -clock met3-met5 -signal met1-met5
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2
global_route -congestion_iterations 30 -verbose
