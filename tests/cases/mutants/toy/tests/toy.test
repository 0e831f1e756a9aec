# Toy suite for the mutant runner's tests

package require tcltest
namespace import tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file normalize [info script]]]] src numbers.tcl]

test toy-1 {add sums two numbers} -body {
    add 2 3
} -result 5

test toy-2 {add keeps a zero sum} -body {
    add 0 0
} -result 0

cleanupTests
