# Block results

source [file join $::env(SNARL_ROOT) block step.tcl]
read_step 4_route
block_check_liberty [ord::get_db_block]

# Write the routed views
write_def [file join $folder $design.def]
write_verilog [file join $folder ${design}_routed.v]
write_db [file join $folder $design.odb]

# Report the cells, area and wire length
report_cell_usage -verbose
report_design_area
report_wire_length -net * -detailed_route -summary

# Stop on any antenna violation
set antennas [check_antennas]
if {$antennas != 0} {
    error "block: $antennas nets break the antenna rules"
}

# Worst port-to-port delay at tt, with parasitics extracted from the routes
if {![info exists ::env(FLOW_HOME)]} {
    error "block: FLOW_HOME is not set, so the sky130hd extraction rules cannot be found"
}
set rules [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
if {![file readable $rules]} {
    error "block: FLOW_HOME is $::env(FLOW_HOME), which holds no platforms/sky130hd/rcx_patterns.rules"
}
read_sdc $constraints
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
set spef [file join $folder $design.spef]
write_spef $spef
read_spef $spef
report_checks -path_delay max -fields {slew cap input_pins} -digits 4

# Sum the cell area of snarl_demo's adder, whose instances are named adder_*.
# The figures step times it.
if {$design eq "snarl_demo"} {
    set block [ord::get_db_block]
    set units [$block getDefUnits]
    set adderCells 0
    set adderArea 0.0
    foreach instance [$block getInsts] {
        if {[string match adder_* [$instance getName]]} {
            set master [$instance getMaster]
            incr adderCells
            set adderArea [expr {$adderArea + double([$master getWidth]) * [$master getHeight] / $units / $units}]
        }
    }
    if {!$adderCells} {
        error "block: $design has no instance named adder_*"
    }
    puts [format "block: adder %d cells, %.4f um2" $adderCells $adderArea]
}
puts "block: wrote $design.odb"
