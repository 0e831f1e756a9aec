# Block power grid

source [file join $::env(SNARL_ROOT) block step.tcl]
read_step 1_floorplan

# Join the rails and the bodies to the supplies
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND

# Follow-pin rails on met1 and straps on met4, which are the block's supply pins
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins

# Space the straps by the core width
set block [ord::get_db_block]
set coreWidth [expr {double([[$block getCoreArea] dx]) / [$block getDefUnits]}]
lassign [block_straps $coreWidth] pairs pitch offset
puts [format "block: %d met4 strap pairs at pitch %g um and offset %g um in a core %.2f um wide" \
    $pairs $pitch $offset $coreWidth]
add_pdn_stripe -grid grid -layer met4 -width $strapWidth -pitch $pitch -offset $offset \
    -number_of_straps $pairs -extend_to_core_ring
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
write_step 2_power
