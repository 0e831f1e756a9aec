# snarl__maj3i_1 layout

source [file join [file dirname [info script]] template.tcl]
namespace import template::*

set width [begin snarl__maj3i_1 6]
rails
wells

# Draw the diffusions
rect ndiff 0.135 0.235 2.625 0.755
rect pdiff 0.135 1.35 2.625 2.145

# Draw gates CIN A B B' A'. Both planes read n2/p2, CIN, Y, A, n1/p1, B,
# ground/supply, B', n2/p2, A', ground/supply from the left.
foreach left {0.40 0.99 1.35 1.78 2.21} {
    gate $left
}

# Pad the gates, with one pad bridging both B gates
rect poly 0.19 0.865 0.46 1.195
rect pc 0.24 0.945 0.41 1.115
rect poly 0.87 0.865 1.14 1.195
rect pc 0.92 0.945 1.09 1.115
rect poly 1.35 0.865 1.93 1.195
rect pc 1.555 0.945 1.725 1.115
rect poly 2.14 0.865 2.41 1.195
rect pc 2.19 0.945 2.36 1.115

# Tie the ground contacts down
foreach left {1.555 2.415} {
    rect ndc $left 0.295 [expr {$left + 0.17}] 0.465
    rect locali $left 0.0 [expr {$left + 0.17}] 0.545
}

# Tie the supply contacts up, clear of the A run below them
rect pdc 1.555 1.785 1.725 1.955
rect locali 1.475 1.785 1.805 2.38
rect pdc 2.415 1.865 2.585 2.035
rect locali 2.415 1.785 2.585 2.38

# Join n2 in met1 over Y and the ground contact
foreach left {0.175 1.985} {
    n_landing $left
}
rect metal1 0.115 0.38 2.215 0.61

# Join p2 in met1 over Y and the supply contact
rect pdc 0.175 1.785 0.345 1.955
rect locali 0.175 1.705 0.345 2.035
rect mcon 0.175 1.80 0.345 1.97
rect pdc 1.985 1.865 2.155 2.035
rect locali 1.985 1.785 2.155 2.115
rect mcon 1.985 1.80 2.155 1.97
rect metal1 0.115 1.77 0.405 2.0
rect metal1 0.115 1.86 2.215 2.0
rect metal1 1.925 1.77 2.215 2.0

# Jog the output between the CIN and A pads
rect ndc 0.605 0.335 0.775 0.505
rect pdc 0.605 1.445 0.775 1.615
rect pdc 0.605 1.785 0.775 1.955
rect locali 0.605 0.255 0.775 0.70
rect locali 0.58 0.585 0.75 1.40
rect locali 0.605 1.29 0.775 2.035

# Widen CIN and B to hold an mcon on the site grid
rect locali 0.145 0.865 0.41 1.36
rect locali 1.525 0.865 1.725 1.275

# Join A in li1 above the B pad
#
# The run lies along the bottom of the p-diffusion window, so the p2 and right
# supply contacts sit high to stay 0.17 um clear of it. The n-diffusion window
# cannot take it. The B contact's li1 starts at 0.945 um at the lowest, and the
# n2 landing's li1 must reach 0.58 um to hold the mcon of the n2 bar, which
# leaves 0.365 um where a li1 line and its spacing on both sides need 0.51 um.
rect locali 0.92 0.865 1.09 1.195
rect locali 1.065 0.865 1.235 1.615
rect locali 2.19 0.865 2.36 1.615
rect locali 1.065 1.445 2.36 1.615

# Label the pins in kit order
pin_label A locali [site_x 2] [track_y 4] input
pin_label B locali [site_x 3] [track_y 3] input
pin_label CIN locali [site_x 0] [track_y 3] input
supplies
pin_label Y locali [site_x 1] [track_y 4] output
finish
quit -noprompt
