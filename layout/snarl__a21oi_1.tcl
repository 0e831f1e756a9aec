# snarl__a21oi_1 layout
#
# Gate order B1 A1 A2. The p-stack reads Y | B1 | n1 | A1 | VPWR | A2 | n1 and
# the n-stack GND | B1 | Y | A1 | x | A2 | GND. Y is one li1 shape. It rises
# between the B1 and A1 contacts and runs left along the bottom of the
# p-diffusion window.
#
# That crossing needs 0.51 um between the li1 of the left ground contact and
# the A1 contact. The B1 contact therefore sits at the left end of a wide pad,
# the diffusions take the full 0.135 um inset, and the B1-A1 gap is widened to
# 0.305 um, which leaves the A1 pad exactly 0.21 um from the A2 gate.
#
# With Y along the bottom, n1 runs along the top of the p-diffusion window, so
# the supply contact below it reaches VPWR in met1.

source [file join [file dirname [info script]] template.tcl]
namespace import template::*

set width [begin snarl__a21oi_1 4]
rails
wells

# Draw the diffusions
rect ndiff 0.135 0.235 1.705 0.755
rect pdiff 0.135 1.35 1.705 2.145

# Draw gates B1 A1 A2
foreach left {0.40 0.855 1.285} {
    gate $left
}

# Pad the gates
rect poly 0.105 0.865 0.55 1.195
rect poly 0.805 0.865 1.075 1.195
rect poly 1.285 0.865 1.725 1.195
rect pc 0.155 0.945 0.325 1.115
rect pc 0.855 0.945 1.025 1.115
rect pc 1.505 0.945 1.675 1.115

# Draw the input pins
rect locali 0.145 0.765 0.325 1.195
rect locali 0.855 0.765 1.235 1.195
rect locali 1.505 0.715 1.695 1.195

# Tie the ground contacts down
rect ndc 0.175 0.295 0.345 0.465
rect locali 0.175 0.0 0.345 0.545
rect ndc 1.49 0.295 1.66 0.465
rect locali 1.49 0.0 1.66 0.545

# Join the output in li1
rect ndc 0.605 0.335 0.775 0.505
rect locali 0.515 0.255 0.775 0.585
rect locali 0.515 0.255 0.685 1.535
rect locali 0.145 1.365 0.685 1.535
rect pdc 0.175 1.445 0.345 1.615
rect pdc 0.175 1.785 0.345 1.955
rect locali 0.145 1.365 0.345 2.035

# Join node n1 along the top
rect pdc 0.605 1.865 0.775 2.035
rect pdc 1.49 1.865 1.66 2.035
rect locali 0.525 1.865 1.74 2.035

# Tie the supply contact up in met1
rect pdc 1.06 1.445 1.23 1.615
rect locali 1.06 1.365 1.23 1.695
rect mcon 1.06 1.445 1.23 1.615
rect metal1 1.03 1.385 1.26 2.38

# Label the pins in kit order
pin_label A1 locali [site_x 2] [track_y 2] input
pin_label A2 locali [site_x 3] [track_y 2] input
pin_label B1 locali [site_x 0] [track_y 2] input
supplies
pin_label Y locali [site_x 0] [track_y 4] output
finish
quit -noprompt
