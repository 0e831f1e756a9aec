# Cells of the scratch project of tests/char.test
#
# The test appends this file to a copy of cells/snarl.tcl, so the copy keeps
# its procedures and takes these cells in place of the library's.

set snarl::cells [dict create]

snarl::cell snarl__inv_1 -inputs {A} -outputs {Y} \
    -function {Y = !A} \
    -stages {{Y A -wn 0.52 -wp 0.795}} \
    -sites 3 -status drawn

snarl::cell snarl__tap_1 -function {} -stages {} -sites 2 -status drawn \
    -note {well and substrate taps, no logic}

snarl::cell snarl__inv_2 -inputs {A} -outputs {Y} \
    -function {Y = !A} \
    -stages {{Y A -wn 0.52 -wp 0.795 -fingers 2}} \
    -sites 3
