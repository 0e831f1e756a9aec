# snarl__a21oi_1 layout
#
# Gate order B1 A1 A2. The p-stack reads Y | B1 | n1 | A1 | VPWR | A2 | n1 and
# the n-stack GND | B1 | Y | A1 | x | A2 | GND. The pads leave no room for li1
# to cross the contact row, so Y joins its n-side and p-side contacts in met1,
# over the left end of the A1 pin.
#
# The A2 pad is drawn wide to the right to move its contact out of the way,
# and the A1 pin reaches over the A2 gate to x = 1.335 um. The router can then
# drop the kit's L1M1 via on A1 at x = 1.15 um, 0.185 um clear of Y's bar.

source [file join [file dirname [info script]] template.tcl]
namespace import template::*

set width [begin snarl__a21oi_1 4]
rails
wells

# Draw the diffusions
rect ndiff 0.15 0.235 1.69 0.755
rect pdiff 0.15 1.35 1.69 2.145

# Draw gates B1 A1 A2
foreach left {0.415 0.845 1.275} {
    gate $left
}

# Pad the gates
rect poly 0.295 0.865 0.565 1.195
rect poly 0.775 0.865 1.045 1.195
rect poly 1.275 0.865 1.725 1.195
rect pc 0.345 0.945 0.515 1.115
rect pc 0.825 0.945 0.995 1.115
rect pc 1.505 0.945 1.675 1.115

# Draw the input pins
rect locali 0.145 0.745 0.515 1.195
rect locali 0.685 0.865 1.335 1.195
rect locali 1.505 0.715 1.695 1.195

# Tie the ground contacts down
rect ndc 0.19 0.295 0.36 0.465
rect locali 0.19 0.0 0.36 0.545
rect ndc 1.48 0.295 1.65 0.465
rect locali 1.48 0.0 1.65 0.545

# Join the output in met1
rect ndc 0.62 0.335 0.79 0.505
rect locali 0.62 0.255 0.79 0.585
rect mcon 0.62 0.41 0.79 0.58
rect pdc 0.19 1.445 0.36 1.615
rect pdc 0.19 1.785 0.36 1.955
rect locali 0.19 1.365 0.36 2.035
rect mcon 0.19 1.445 0.36 1.615
rect metal1 0.56 0.38 0.85 0.61
rect metal1 0.59 0.38 0.82 1.675
rect metal1 0.16 1.385 0.82 1.675

# Join node n1
rect pdc 0.62 1.415 0.79 1.585
rect pdc 1.48 1.415 1.65 1.585
rect locali 0.54 1.415 1.73 1.585

# Tie the supply contact up
rect pdc 1.05 1.755 1.22 1.925
rect locali 0.97 1.755 1.30 2.38

# Label the pins in kit order
pin_label A1 locali [site_x 1] [track_y 3] input
pin_label A2 locali [site_x 3] [track_y 3] input
pin_label B1 locali [site_x 0] [track_y 3] input
supplies
pin_label Y locali [site_x 0] [track_y 4] output
finish
quit -noprompt
