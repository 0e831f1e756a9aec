# snarl__inv_1 layout

source [file join [file dirname [info script]] template.tcl]
namespace import template::*

set width [begin snarl__inv_1 3]
rails
wells

# Diffusions: supply | A | Y
rect ndiff 0.35 0.235 1.03 0.755
rect pdiff 0.35 1.35 1.03 2.145

# Gate and its pad
gate 0.615
rect poly 0.35 0.865 0.765 1.195
rect pc 0.40 0.945 0.57 1.115

# Source contacts to the rails
rect ndc 0.39 0.295 0.56 0.465
rect locali 0.39 0.0 0.56 0.545
rect pdc 0.39 1.52 0.56 1.69
rect pdc 0.39 1.86 0.56 2.03
rect locali 0.39 1.44 0.56 2.38

# Output
rect ndc 0.82 0.335 0.99 0.505
rect pdc 0.82 1.52 0.99 1.69
rect pdc 0.82 1.86 0.99 2.03
rect locali 0.82 0.255 0.99 2.11
rect locali 0.82 0.765 1.235 1.275

# Input pad
rect locali 0.145 0.765 0.57 1.26

pin_label A locali [site_x 0] [track_y 2] input
supplies
pin_label Y locali [site_x 2] [track_y 3] output
finish
quit -noprompt
