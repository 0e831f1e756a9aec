# Toy suite that fails without any mutant

package require tcltest
namespace import tcltest::*
configure {*}$argv

test broken-1 {a test that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
