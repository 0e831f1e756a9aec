# snarl__o21ai_1 layout
#
# Gate order B1 A1 A2. The n-stack reads GND | B1 | n1 | A1 | Y | A2 | n1 and
# the p-stack Y | B1 | VPWR | A1 | p1 | A2 | Y. The two n1 contacts lie on
# either side of Y and are joined in met1. Y crosses the contact row in li1
# between the A1 and A2 pins, 0.17 um from each. The A2 pad is drawn wide to
# the right to move its contact out of the way, and the B1 contact sits at the
# left of its pad, so that the A1 pin can reach left over the grid column at
# x = 0.69 um.
#
# The jog from the n-side Y contact up to the crossing is three rectangles
# whose steps stay 0.17 um apart, to avoid a diagonal li1 width error. Its
# edges must lie on the 5 nm grid. Magic rounds 0.704 up to 0.705, which
# leaves the lower rectangle's corner 0.169 um from the A1 pin, so that
# rectangle stops at 0.70.

source [file join [file dirname [info script]] template.tcl]
namespace import template::*

set width [begin snarl__o21ai_1 4]
rails
wells

# Diffusions
rect ndiff 0.15 0.235 1.69 0.755
rect pdiff 0.15 1.35 1.69 2.145

# Gates B1 A1 A2
foreach left {0.415 0.845 1.275} {
    gate $left
}

# Gate pads
rect poly 0.215 0.865 0.565 1.195
rect poly 0.775 0.865 1.045 1.195
rect poly 1.275 0.865 1.725 1.195
rect pc 0.265 0.945 0.435 1.115
rect pc 0.825 0.945 0.995 1.115
rect pc 1.505 0.945 1.675 1.115

# Input pins
rect locali 0.145 0.745 0.435 1.195
rect locali 0.605 0.865 0.995 1.275
rect locali 1.505 0.755 1.695 1.195

# Ground contact
rect ndc 0.19 0.295 0.36 0.465
rect locali 0.19 0.0 0.36 0.545

# Node n1, joined in met1
foreach left {0.62 1.48} {
    n_landing $left
}
rect metal1 0.56 0.38 1.71 0.61

# Output, n-side contact and the crossing
rect ndc 1.05 0.335 1.22 0.505
rect locali 1.05 0.255 1.22 0.70
rect locali 1.14 0.53 1.31 0.775
rect locali 1.165 0.675 1.335 1.615

# Output, p-side contacts, with the run on the track at y = 1.53 um
foreach left {0.19 1.48} {
    set right [expr {$left + 0.17}]
    rect pdc $left 1.445 $right 1.615
    rect pdc $left 1.785 $right 1.955
    rect locali $left 1.445 $right 2.035
}
rect locali 0.11 1.445 1.73 1.615

# Supply contact, high to clear the output run
rect pdc 0.62 1.865 0.79 2.035
rect locali 0.62 1.785 0.79 2.38

pin_label A1 locali [site_x 1] [track_y 3] input
pin_label A2 locali [site_x 3] [track_y 2] input
pin_label B1 locali [site_x 0] [track_y 2] input
supplies
pin_label Y locali [site_x 0] [track_y 4] output
finish
quit -noprompt
