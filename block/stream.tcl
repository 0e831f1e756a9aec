# Block GDS

proc fail {message} {
    puts "stream: $message"
    exit 1
}

foreach name {SNARL_ROOT SNARL_BUILD SNARL_BLOCK SNARL_DESIGN PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root $::env(SNARL_ROOT)
set build $::env(SNARL_BUILD)
set folder $::env(SNARL_BLOCK)
set design $::env(SNARL_DESIGN)
source [file join $root block gds.tcl]
drc off

# Check each cell's GDS before Magic reads it, because Magic reads a file cut
# short up to the cut and carries on
set cells [exec tclsh [file join $root cells snarl.tcl] drawn]
foreach cell $cells {
    if {[catch {gds::check_cell $cell [file join $build gds $cell.gds]} message]} {
        fail "GDS of $cell: $message"
    }
}

# Keep each cell's GDS exactly as written, and read the kit's vias
gds readonly true
gds rescale false
foreach cell $cells {
    gds read [file join $build gds $cell.gds]
}
lef read [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]

# Place the cells and the routes of the DEF
def read [file join $folder $design.def]
load $design
select top cell
gds write [file join $folder $design.gds]
puts "stream: wrote $design.gds"
quit -noprompt
