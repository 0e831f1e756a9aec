# Toy numbers for the mutant runner's tests

proc add {a b} {
    return [expr {$a + $b}]
}

proc larger {a b} {
    return [expr {$a > $b ? $a : $b}]
}
