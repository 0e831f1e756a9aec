# Block figures

# Read the settings
foreach name {FIGURES_DB FIGURES_SPEF FIGURES_SDC FIGURES_LIBERTY FIGURES_PARTS FIGURES_ACTIVITY} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "figures: $name is not set"
    }
}
foreach name {FIGURES_DB FIGURES_SPEF FIGURES_SDC} {
    if {![file readable $::env($name)]} {
        error "figures: $name is $::env($name), which cannot be read"
    }
}
set libraries $::env(FIGURES_LIBERTY)
set parts $::env(FIGURES_PARTS)
set activity $::env(FIGURES_ACTIVITY)
if {![llength $libraries] || [llength $libraries] % 2} {
    error "figures: FIGURES_LIBERTY must pair each corner with a Liberty file"
}
if {![llength $parts] || [llength $parts] % 3} {
    error "figures: FIGURES_PARTS must give each part a name, its inputs and its outputs"
}
if {![string is double -strict $activity] || $activity <= 0 || $activity > 1} {
    error "figures: FIGURES_ACTIVITY is $activity, no toggle rate above 0 and at most 1"
}

# Read the routed block, every corner's Liberty and the parasitics, which
# come from one extraction and serve every corner
read_db $::env(FIGURES_DB)
define_corners {*}[dict keys $libraries]
dict for {corner liberty} $libraries {
    if {![file readable $liberty]} {
        error "figures: no Liberty of corner $corner at $liberty"
    }
    read_liberty -corner $corner $liberty
}
read_sdc $::env(FIGURES_SDC)
read_spef $::env(FIGURES_SPEF)
set block [ord::get_db_block]
puts "figures: design [$block getName]"

# Cells, core and wires
puts "figures: cells"
report_cell_usage -verbose
set core [$block getCoreArea]
set units [$block getDefUnits]
puts [format "figures: core %.3f x %.3f um" [expr {double([$core dx]) / $units}] [expr {double([$core dy]) / $units}]]
puts "figures: wires"
report_wire_length -net * -detailed_route -summary

# Parasitics on every driver
puts "figures: parasitics"
report_parasitic_annotation

# Worst two paths of each part at each corner. A part whose ports match
# nothing would time nothing, so it stops the script.
proc part_ports {patterns direction} {
    set ports {}
    foreach port [get_ports -quiet $patterns] {
        if {[get_property $port direction] eq $direction} {
            lappend ports $port
        }
    }
    return $ports
}
foreach {part inputs outputs} $parts {
    set from [part_ports $inputs input]
    set to [part_ports $outputs output]
    if {![llength $from] || ![llength $to]} {
        error "figures: part $part has no ports $inputs or no ports $outputs"
    }
    foreach corner [dict keys $libraries] {
        puts "figures: path $part $corner"
        report_checks -corner $corner -path_delay max -from $from -to $to \
            -group_path_count 2 -fields {slew cap input_pins} -digits 4
    }
}

# Power at the first corner, with every input toggling at the stated rate of
# each clock period. OpenSTA 3.1.0 gave zero power at a second corner.
set clocks [all_clocks]
if {[llength $clocks] != 1} {
    error "figures: the constraints give [llength $clocks] clocks, and the energy needs exactly one"
}
set period [get_property [lindex $clocks 0] period]
set_power_activity -input -activity $activity
set corner [lindex $libraries 0]
puts "figures: power $corner activity $activity period $period"
report_power -corner $corner -digits 6
puts "figures: done"
