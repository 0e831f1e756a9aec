# snarl_demo GDS

foreach name {SNARL_ROOT SNARL_BUILD SNARL_BLOCK PDK_ROOT} {
    if {![info exists ::env($name)]} {
        error "stream: $name is not set"
    }
}
set build $::env(SNARL_BUILD)
set folder $::env(SNARL_BLOCK)
set design snarl_demo
drc off

# Keep each cell's GDS exactly as written, and read the kit's vias
gds readonly true
gds rescale false
set cells [exec tclsh [file join $::env(SNARL_ROOT) cells snarl.tcl] drawn]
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
