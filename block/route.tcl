# Block routing

source [file join $::env(SNARL_ROOT) block step.tcl]
read_step 3_place

# Route signals on met1 to met4
set_routing_layers -signal met1-met4
global_route -verbose
set report [file join $folder route_drc.rpt]
detailed_route -output_drc $report -verbose 1

# Stop on any violation the router left
if {![file exists $report]} {
    error "block: detailed routing wrote no report"
}
if {[file size $report] > 0} {
    error "block: detailed routing left violations, see $report"
}

# Fill the gaps between cells
filler_placement $fillCell
check_placement -verbose
write_step 4_route
