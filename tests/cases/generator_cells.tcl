# Generator test cells

source [file join [file dirname [file normalize [info script]]] .. .. cells snarl.tcl]

# Bad descriptions
snarl::cell case__garbled_1 -inputs {A B} -outputs {Y} \
    -stages {{Y {A & | B} -wn 0.52 -wp 0.795}}

snarl::cell case__unknown_1 -inputs {A B} -outputs {Y} \
    -stages {{Y {A & C} -wn 0.52 -wp 0.795}}

snarl::cell case__later_1 -inputs {A B} -outputs {Y} \
    -stages {{Y {A & Z} -wn 0.52 -wp 0.795} {Z B -wn 0.52 -wp 0.795}}

snarl::cell case__mirror_1 -inputs {A B C} -outputs {Y} \
    -stages {{Y {A&B | C} -wn 0.52 -wp 0.795 -pullup mirror}}

snarl::cell case__nostage_1 -inputs {A} -outputs {Y}

snarl::cell case__tiealone_1 -outputs {HI} -stages {{HI 0 -wp 0.795}}

snarl::cell case__tiesame_1 -outputs {HI ONE} \
    -stages {{HI 0 -wp 0.795} {ONE 0 -wp 0.795}}

snarl::cell case__tiewidth_1 -outputs {HI LO} \
    -stages {{HI 0 -wn 0.52} {LO 1 -wn 0.52}}

snarl::cell case__tieinput_1 -inputs {A} -outputs {HI LO} \
    -stages {{HI 0 -wp 0.795} {LO 1 -wn 0.52}}

snarl::cell case__tiemixed_1 -inputs {A} -outputs {HI LO Y} \
    -stages {{HI 0 -wp 0.795} {LO 1 -wn 0.52} {Y A -wn 0.52 -wp 0.795}}

snarl::cell case__thin_1 -inputs {A} -outputs {Y} \
    -stages {{Y A -wn 0.35 -wp 0.795}}

# Good descriptions
snarl::cell case__narrow_1 -inputs {A B} -outputs {Y} \
    -function {Y = !(A&B)} \
    -stages {{Y {A&B} -wn 0.36 -wp 0.42}}

snarl::cell case__worked_1 -inputs {a b c d e} -outputs {f_N} \
    -function {f_N = !(d&e | b&c&d | a&c&e | a&b)} \
    -stages {{f_N {d&e | b&c&d | a&c&e | a&b} -wn 0.52 -wp 0.795}}

snarl::cell case__unfactored_1 -inputs {a b c d e} -outputs {f_N} \
    -function {f_N = !(d&e | b&c&d | a&c&e | a&b)} \
    -stages {{f_N {d&e | b&c&d | a&c&e | a&b} -wn 0.52 -wp 0.795 -factor 0}}

snarl::cell case__badfactor_1 -inputs {A} -outputs {Y} \
    -stages {{Y A -wn 0.52 -wp 0.795 -factor yes}}

snarl::cell case__complement_1 -inputs {A B} -outputs {Y} \
    -function {Y = !(A^B)} \
    -stages {{B_N B -wn 0.42 -wp 0.42} {A_N A -wn 0.42 -wp 0.42} {Y {A&!B | !A&B} -wn 0.52 -wp 0.795}}

snarl::cell case__nocomplement_1 -inputs {A B} -outputs {Y} \
    -stages {{Y {A&!B} -wn 0.52 -wp 0.795}}

snarl::cell case__tiefingers_1 -outputs {HI LO} \
    -function {HI = 1, LO = 0} \
    -stages {{HI 0 -wp 0.42 -fingers 2} {LO 1 -wn 0.36}}

snarl::cell case__paths_1 -inputs {A B C D} -outputs {Y} \
    -stages [list [list Y [join [lrepeat 9 (A|B|C|D)] &] -wn 0.52 -wp 0.795 -factor 0]]

# Pins and stages that are refused
snarl::cell case__supply_1 -inputs {VPWR A} -outputs {Y} \
    -stages {{Y A -wn 0.52 -wp 0.795}}

snarl::cell case__supplyout_1 -inputs {A} -outputs {VGND} \
    -stages {{Y A -wn 0.52 -wp 0.795}}

snarl::cell case__twiceinput_1 -inputs {A A} -outputs {Y} \
    -stages {{Y A -wn 0.52 -wp 0.795}}

snarl::cell case__twiceoutput_1 -inputs {A} -outputs {Y Y} \
    -stages {{Y A -wn 0.52 -wp 0.795}}

snarl::cell case__inout_1 -inputs {A} -outputs {A} \
    -stages {{Y A -wn 0.52 -wp 0.795}}

snarl::cell case__stuck_1 -inputs {A} -outputs {Y} \
    -stages {{Y {A&!A} -wn 0.52 -wp 0.795}}

snarl::cell case__stuckon_1 -inputs {A} -outputs {Y} \
    -stages {{A_N A -wn 0.42 -wp 0.42} {Y {A|!A} -wn 0.52 -wp 0.795}}

snarl::cell case__one_1 -inputs {A} -outputs {Y} \
    -stages {{Y {A&1} -wn 0.52 -wp 0.795}}
