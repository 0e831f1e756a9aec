# Block placement

source [file join $::env(SNARL_ROOT) block step.tcl]
read_step 2_power

# Place the cells, then the ports beside them, then the cells again
global_placement -density $utilisation -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $utilisation
detailed_placement
optimize_mirroring
check_placement -verbose
write_step 3_place
