# Block step setup

source [file join [file dirname [info script]] config.tcl]

# Settings that the flow passes to every step
foreach name {SNARL_ROOT SNARL_BUILD SNARL_BLOCK PDK_ROOT SNARL_DESIGN SNARL_NETLIST SNARL_SDC SNARL_UTILISATION SNARL_ASPECT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "block: $name is not set"
    }
}
set root $::env(SNARL_ROOT)
set build $::env(SNARL_BUILD)
set folder $::env(SNARL_BLOCK)
set design $::env(SNARL_DESIGN)
set netlist $::env(SNARL_NETLIST)
set constraints $::env(SNARL_SDC)
set utilisation $::env(SNARL_UTILISATION)
set aspect $::env(SNARL_ASPECT)
set kit [file join $::env(PDK_ROOT) sky130A]
set techLef [file join $kit libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set siteLef [file join $root lef snarl_site.lef]
set liberty [file join $build lib snarl__tt_025C_1v80.lib]
set_thread_count 1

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
