# Power grid of the hd block

source [file join $::env(SNARL_ROOT) block config.tcl]

# Join the rails and the bodies to the platform's supplies
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# Follow-pin rails on met1 and straps on met4, which are the block's supply pins
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins

# Space the straps by the core width, as in snarl_demo
set block [ord::get_db_block]
set coreWidth [expr {double([[$block getCoreArea] dx]) / [$block getDefUnits]}]
lassign [block_straps $coreWidth] pairs pitch offset
puts [format "hd: %d met4 strap pairs at pitch %g um and offset %g um in a core %.2f um wide" \
    $pairs $pitch $offset $coreWidth]
add_pdn_stripe -grid grid -layer met4 -width $strapWidth -pitch $pitch -offset $offset \
    -number_of_straps $pairs -extend_to_core_ring

# ORFS runs pdngen after it sources this file
add_pdn_connect -grid grid -layers {met1 met4}
