# snarl_demo flow settings

foreach name {SNARL_ROOT SNARL_BUILD SNARL_BLOCK PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "block: $name is not set"
    }
}
set root $::env(SNARL_ROOT)
set build $::env(SNARL_BUILD)
set folder $::env(SNARL_BLOCK)
set kit [file join $::env(PDK_ROOT) sky130A]
set_thread_count 1

# Design and views
set design snarl_demo
set netlist [file join $root block snarl_demo.v]
set constraints [file join $root block snarl_demo.sdc]
set techLef [file join $kit libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set siteLef [file join $root lef snarl_site.lef]
set liberty [file join $build lib snarl__tt_025C_1v80.lib]
set tapCell snarl__tap_1
set fillCell snarl__fill_1

# Floorplan: few long rows keep the endcap share low. The core origin sits
# on a multiple of 0.46 um in x and 0.34 um in y, so the pin grid of every
# cell lands on the li1, met1 and met2 tracks in every orientation.
set site 0.46
set rowHeight 2.38
set rows 5
set utilisation 0.65
set coreX [expr {12 * $site}]
set coreY [expr {14 * 0.34}]

# Taps: checkerboard distance, so taps in one row lie twice this apart and
# alternate rows are offset by it
set tapDistance 29.9
set flippedEndcaps 0

# Power: met1 follow-pin rails and met4 straps
set strapWidth 1.6
set strapPitch 27.6
set strapOffset 13.8

# Read the technology, the site and every drawn cell
proc read_views {} {
    global techLef siteLef build root liberty
    read_lef $techLef
    read_lef $siteLef
    set cells [exec tclsh [file join $root cells snarl.tcl] drawn]
    foreach cell $cells {
        read_lef [file join $build lef $cell.lef]
    }
    read_liberty $liberty
}

# Read a checkpoint of an earlier step
proc read_step {name} {
    global folder liberty
    read_db [file join $folder $name.odb]
    read_liberty $liberty
}

# Write a checkpoint
proc write_step {name} {
    global folder
    write_db [file join $folder $name.odb]
    puts "block: wrote $name.odb"
}
