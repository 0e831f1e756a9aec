# Critical path deck and its runner

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
source [file join $root block pathdeck.tcl]
source [file join $root benches path.tcl]

set scratch [file join $root build test path]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::testsDirectory cases $name]
}

proc read_file {name} {
    set channel [open $name]
    set text [read $channel]
    close $channel
    return $text
}

# Worst incrementer path at tt of the kept figures log, the committed
# netlist of the block, and the committed deck
set figures [reports::figures [read_file [case figures_snarl.txt]]]
set worst [dict get $figures parts incrementer tt]
set incrementerPaths [reports::paths [lindex [reports::section [reports::sections [read_file [case figures_snarl.txt]]] {^path incrementer tt$}] 1]]
set netlist [pathdeck::netlist [read_file [file join $root block snarl_demo.v]]]
set deckText [read_file [case snarl_demo_path.spice]]

# Path with one point's edge turned over
proc flipped {path index} {
    set points [dict get $path points]
    set point [lindex $points $index]
    lset point 1 [expr {[lindex $point 1] eq "rise" ? "fall" : "rise"}]
    lset points $index $point
    dict set path points $points
    return $path
}

# Measure reader, on ngspice's real output of the deck and of the deck
# with its transient cut to 2 ns, before the end port rises
set clean [read_file [case path_ngspice_clean.txt]]

test measure-clean {the delay is read from ngspice's measure line} -body {
    path::measured $clean path_delay
} -result 3.571226e-09

test measure-missing {output without the measure line fails} -body {
    path::measured [regsub -line {^path_delay .*$} $clean ""] path_delay
} -returnCodes error -result {ngspice printed the measure path_delay 0 times, not once}

test measure-failed {a measure that ngspice could not make fails and is quoted} -body {
    path::measured [read_file [case path_ngspice_failed.txt]] path_delay
} -returnCodes error -match glob -result {ngspice failed the measure path_delay: Error: measure  path_delay  trig(TARG) : out of interval}

test measure-failed-line {the failed line alone also fails} -body {
    path::measured " .measure tran path_delay trig v(a_0) val=0.9 fall=1 targ v(s_15) val=0.9 rise=1 failed!" path_delay
} -returnCodes error -match glob -result {ngspice failed the measure path_delay: .measure tran path_delay *failed!}

test measure-garbled {a measure that is no number fails} -body {
    path::measured [string map {3.571226e-09 3.57l226e-09} $clean] path_delay
} -returnCodes error -result {ngspice gave the measure path_delay as "3.57l226e-09", not a number}

test measure-twice {a measure printed twice fails} -body {
    path::measured [regsub -line {^(path_delay .*)$} $clean "\\1\n\\1"] path_delay
} -returnCodes error -result {ngspice printed the measure path_delay 2 times, not once}

test errors-clean {the clean output has no error line} -body {
    path::errors $clean
} -result {}

test errors-other {any other error line of ngspice fails} -body {
    path::errors "$clean\nError: no such vector s_15\n"
} -returnCodes error -result {ngspice printed an error: Error: no such vector s_15}

# Judge, 10% of OpenSTA either way
test judge-above-inside {ngspice 9.99% above OpenSTA passes} -body {
    format %.4f [path::judge [expr {3.7 * 1.0999}] 3.7]
} -result 0.0999

test judge-above-past {ngspice 10.01% above OpenSTA fails} -body {
    path::judge [expr {3.7 * 1.1001}] 3.7
} -returnCodes error -result {ngspice 4.0704 ns and OpenSTA 3.7000 ns are 10.0% apart, more than 10%}

test judge-below-inside {ngspice 9.99% below OpenSTA passes} -body {
    format %.4f [path::judge [expr {3.7 * 0.9001}] 3.7]
} -result 0.0999

test judge-below-past {ngspice 10.01% below OpenSTA fails} -body {
    path::judge [expr {3.7 * 0.8999}] 3.7
} -returnCodes error -result {ngspice 3.3296 ns and OpenSTA 3.7000 ns are 10.0% apart, more than 10%}

test judge-garbled {an OpenSTA arrival that is no number fails} -body {
    path::judge 3.57 3.7x
} -returnCodes error -result {the OpenSTA arrival is "3.7x", not a time above 0}

test judge-zero {an ngspice delay of zero fails} -body {
    path::judge 0 3.7
} -returnCodes error -result {the ngspice delay is "0", not a time above 0}

# Header of the committed deck
test header-clean {the committed deck's header gives the path, corner and cells} -body {
    set header [path::header $deckText]
    list [dict get $header part] [dict get $header figures] [dict get $header corner] \
        [dict get $header start] [dict get $header end] [dict get $header arrival] \
        [llength [dict get $header points]] [lindex [dict get $header points] 2] [dict get $header subcircuits]
} -result {incrementer tt {name tt_025C_1v80 process tt vdd 1.8 temp 25.0} {{A[0]} fall} {{S[15]} rise} 3.7000 36 {bit0_carry/Y rise 0.2728} {snarl__a21oi_1 snarl__maj3i_1 snarl__o21ai_1}}

test header-missing {a header without its end line fails} -body {
    path::header [regsub -line {^\* end: .*$} $deckText ""]
} -returnCodes error -result {the deck header has no end line}

test header-no-points {a header without points fails} -body {
    path::header [regsub -all -line {^\* point: .*$} $deckText ""]
} -returnCodes error -result {the deck header has no point line}

test header-garbled {a point line with another edge word fails} -body {
    path::header [string map {"bit0_carry/Y rise" "bit0_carry/Y up"} $deckText]
} -returnCodes error -result {deck header line that cannot be read: * point: bit0_carry/Y up 0.2728}

test header-twice {a header that gives its start twice fails} -body {
    path::header [regsub -line {^(\* start: .*)$} $deckText "\\1\n\\1"]
} -returnCodes error -result {the deck header gives start twice}

test header-subcircuits {a header that leaves out a placed subcircuit fails} -body {
    path::header [string map {"* subcircuits: snarl__a21oi_1 " "* subcircuits: "} $deckText]
} -returnCodes error -result {the deck header names the subcircuits snarl__maj3i_1 snarl__o21ai_1, and the deck places snarl__a21oi_1 snarl__maj3i_1 snarl__o21ai_1}

# Path match against the kept figures log
test match-same {the worst path of the figures log matches the deck} -body {
    path::match [path::header $deckText] $worst
} -result {}

test match-other-end {the path to S[14] fails on its end point} -body {
    path::match [path::header $deckText] [lindex $incrementerPaths 1]
} -returnCodes error -result {the figures log's path has the end point S[14], and the deck's S[15]}

test match-other-end-edge {the path with S[15] falling fails on its end edge} -body {
    path::match [path::header $deckText] [flipped $worst end]
} -returnCodes error -result {the figures log's path has the end S[15] fall, and the deck's S[15] rise}

test match-other-inner-edge {a path with an inner edge turned over fails on that point} -body {
    path::match [path::header $deckText] [flipped $worst 5]
} -returnCodes error -result {the figures log's path has the point bit2_carry/CIN rise, where the deck has bit2_carry/CIN fall}

test match-other-start-edge {the path with A[0] rising fails on its start edge} -body {
    path::match [path::header $deckText] [flipped $worst 0]
} -returnCodes error -result {the figures log's path has the start A[0] rise, and the deck's A[0] fall}

# Logic of the committed netlist under the stated vectors
test logic-sensitised {the stated vector pair moves the path and holds 20 nets} -body {
    set held [pathdeck::sensitise $netlist $worst $pathdeck::before $pathdeck::after]
    list [dict size $held] [dict get $held CI] [dict get $held tie0_lo] [dict get $held operand_n15] [dict get $held A\[14\]]
} -result {20 1 0 0 1}

test logic-outputs {the stated vectors give S[15] rising and CO falling} -body {
    set first [pathdeck::evaluate $netlist $pathdeck::before]
    set second [pathdeck::evaluate $netlist $pathdeck::after]
    list [dict get $first S\[15\]] [dict get $second S\[15\]] [dict get $first CO] [dict get $second CO] [dict get $first R\[0\]]
} -result {0 1 1 0 X}

test logic-a7-low {with A[7] low the path stops toggling at bit 7} -body {
    pathdeck::sensitise $netlist $worst [dict replace $pathdeck::before A\[7\] 0] [dict replace $pathdeck::after A\[7\] 0]
} -returnCodes error -result {pathdeck: the path pin bit7_carry/Y (net carry8) goes from 0 to 0, so it does not fall as OpenSTA reports}

test logic-held-toggles {a held input that toggles fails} -body {
    pathdeck::sensitise $netlist $worst $pathdeck::before [dict replace $pathdeck::after A\[2\] 0]
} -returnCodes error -result {pathdeck: the held net A[2] goes from 1 to 0, not one level in both vectors}

test logic-held-open {a held input that the vectors leave open fails} -body {
    pathdeck::sensitise $netlist $worst [dict remove $pathdeck::before A\[4\]] [dict remove $pathdeck::after A\[4\]]
} -returnCodes error -result {pathdeck: the held net A[4] goes from X to X, not one level in both vectors}

test logic-unknown-port {a vector that sets no port of the netlist fails} -body {
    pathdeck::evaluate $netlist [dict create A\[16\] 1]
} -returnCodes error -result {pathdeck: the vector sets A[16], which is no input port}

test logic-garbled-level {a vector level other than 0 or 1 fails} -body {
    pathdeck::evaluate $netlist [dict create CI x]
} -returnCodes error -result {pathdeck: the vector sets CI to "x", not 0 or 1}

test logic-loop {a loop through two gates fails} -body {
    pathdeck::evaluate [pathdeck::netlist {
        module loop (A, Y);
        input A;
        output Y;
        snarl__inv_1 one (.A(Y), .Y(Y_n));
        snarl__a21oi_1 two (.A1(Y_n), .A2(A), .B1(A), .Y(Y));
        endmodule
    }] [dict create A 0]
} -returnCodes error -result {pathdeck: the netlist has a loop through one and two}

# Netlist reader
test netlist-clean {the committed netlist gives every instance with its pins} -body {
    list [dict get $netlist module] [llength [dict get $netlist inputs]] [llength [dict get $netlist outputs]] \
        [dict size [dict get $netlist instances]] [dict get $netlist instances bit15_sum]
} -result {snarl_demo 42 30 108 {cell snarl__a21oi_1 pins {A1 operand_n15 A2 carry_n15 B1 CO Y {S[15]}}}}

test netlist-garbled {a statement that is no declaration or instance fails} -body {
    pathdeck::netlist "module m (A);\ninput A;\nassign B = A;\nendmodule\n"
} -returnCodes error -result {pathdeck: netlist statement that cannot be read: assign B = A}

test netlist-open {a pin left open fails} -body {
    pathdeck::netlist "module m (A, Y);\ninput A;\noutput Y;\nsnarl__inv_1 one (.A(), .Y(Y));\nendmodule\n"
} -returnCodes error -result {pathdeck: instance one leaves pin A open}

test netlist-cut {a netlist without endmodule fails} -body {
    pathdeck::netlist "module m (A, Y);\ninput A;\noutput Y;\nsnarl__inv_1 one (.A(A), .Y(Y));\n"
} -returnCodes error -result {pathdeck: the netlist is not one module with its ports and endmodule}

# SPEF reader, in fF in the case and pF out
test spef-total {a net's total is read through the name map and scaled to pF} -body {
    set totals [pathdeck::spef [read_file [case path_spef.txt]]]
    list [pathdeck::wire $totals A\[0\]] [pathdeck::wire $totals carry_n1] [pathdeck::wire $totals tie0_lo]
} -result {0.00200127 0.00122732 0.0005}

test spef-missing-net {a net that the SPEF lacks fails} -body {
    pathdeck::wire [pathdeck::spef [read_file [case path_spef.txt]]] carry2
} -returnCodes error -result {pathdeck: the SPEF has no net carry2}

test spef-garbled {a garbled *D_NET line fails} -body {
    pathdeck::spef [read_file [case path_spef_garbled.txt]]
} -returnCodes error -result {pathdeck: SPEF net line that cannot be read: *D_NET *2 1.22.732}

test spef-no-unit {a SPEF without *C_UNIT fails} -body {
    pathdeck::spef [regsub -line {^\*C_UNIT .*$} [read_file [case path_spef.txt]] ""]
} -returnCodes error -result {pathdeck: SPEF net *1 comes before any *C_UNIT}

test spef-unknown-unit {a capacitance unit that is not a farad fails} -body {
    pathdeck::spef [string map {"*C_UNIT 1 FF" "*C_UNIT 1 KOHM"} [read_file [case path_spef.txt]]]
} -returnCodes error -result {pathdeck: SPEF capacitance unit that cannot be read: *C_UNIT 1 KOHM}

test spef-unmapped {a *D_NET of an index that the name map lacks fails} -body {
    pathdeck::spef [string map {"*D_NET *2 " "*D_NET *9 "} [read_file [case path_spef.txt]]]
} -returnCodes error -result {pathdeck: SPEF net *9 is not in the name map}

# Deck of the committed netlist, every net given 1 fF of wire
proc demo_deck {} {
    set totals [dict create]
    foreach net [concat [dict get $::netlist inputs] [dict get $::netlist outputs] [dict get $::netlist wires]] {
        dict set totals $net 0.001
    }
    return [pathdeck::deck [dict create netlist $::netlist totals $totals path [dict replace $::worst corner tt] \
        part incrementer corner [pathdeck::corner tt] before $pathdeck::before after $pathdeck::after \
        sources {{Written by tests/path.test.}}]]
}

test deck-lines {the deck holds 32 cells, 33 wires, 9 output loads and 20 held inputs} -body {
    set text [demo_deck]
    list [regexp -all -line {^X} $text] [regexp -all -line {^Cwire_} $text] [regexp -all -line {^Cload_} $text] \
        [regexp -all -line {^Vhold_} $text] [regexp -all -line {^\.(include|lib)} $text] [regexp -all {/work|/opt} $text]
} -result {32 33 9 20 0 0}

test deck-measure {the deck ramps A[0] down in 0.1/0.6 ns and measures to S[15] rising at half the swing} -body {
    set text [demo_deck]
    regexp -line {^Vstart .*$} $text start
    regexp -line {^\.measure .*$} $text measure
    list $start $measure
} -result {{Vstart A_0 0 PWL(0 1.8 1e-9 1.8 1.16667e-9 0.0)} {.measure tran path_delay trig v(A_0) val=0.9 fall=1 targ v(S_15) val=0.9 rise=1}}

test deck-cell {a path cell is placed in the kit's port order on the rails} -body {
    regexp -line -inline {^Xbit15_sum .*$} [demo_deck]
} -result {{Xbit15_sum operand_n15 carry_n15 CO 0 0 vpwr vpwr S_15 snarl__a21oi_1}}

test deck-header {the deck's header reads back as the path it was written from} -body {
    path::match [path::header [demo_deck]] $worst
} -result {}

test deck-committed {the committed deck holds the same cells, held inputs and measure} -body {
    set ours [demo_deck]
    set pattern {^(X|Vhold_|Vstart|Cload_|\.measure|\.tran).*$}
    expr {[regexp -all -inline -line $pattern $ours] eq [regexp -all -inline -line $pattern $deckText]}
} -result 1

test deck-missing-wire {a deck net without a SPEF total fails} -body {
    pathdeck::deck [dict create netlist $netlist totals [dict create A\[0\] 0.001] path [dict replace $worst corner tt] \
        part incrementer corner [pathdeck::corner tt] before $pathdeck::before after $pathdeck::after sources {}]
} -returnCodes error -result {pathdeck: the SPEF has no net carry_n1}

test generate-missing-log {a missing figures log fails naming it} -body {
    pathdeck::generate [file join $scratch none.log] [file join $root block snarl_demo.v] [case path_spef.txt]
} -returnCodes error -match glob -result {pathdeck: no file */build/test/path/none.log}

test generate-no-part {a figures log without the part fails} -body {
    set saved $pathdeck::part
    set pathdeck::part nopart
    catch {pathdeck::generate [case figures_snarl.txt] [file join $root block snarl_demo.v] [case path_spef.txt]} message
    set pathdeck::part $saved
    set message
} -result {pathdeck: the figures log has no path of nopart at tt}

test generate-no-date {a SPEF without its *DATE line, which names the run, fails} -body {
    pathdeck::generate [case figures_snarl.txt] [file join $root block snarl_demo.v] [case path_spef.txt]
} -returnCodes error -result {pathdeck: the SPEF has no *DATE}

# Port order of the extracted cells
test ports-clean {a subcircuit in the kit's port order passes} -body {
    path::check_ports snarl__maj3i_1 "* snarl__maj3i_1\n.subckt snarl__maj3i_1 A B CIN VGND VNB VPB VPWR Y\n.ends\n"
} -result {}

test ports-swapped {a subcircuit with two ports swapped fails} -body {
    path::check_ports snarl__maj3i_1 ".subckt snarl__maj3i_1 B A CIN VGND VNB VPB VPWR Y\n.ends\n"
} -returnCodes error -result {the extracted snarl__maj3i_1 has the ports B A CIN VGND VNB VPB VPWR Y, and the deck places it by A B CIN VGND VNB VPB VPWR Y}

test ports-missing {a netlist without the subcircuit fails} -body {
    path::check_ports snarl__maj3i_1 ".subckt snarl__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
} -returnCodes error -result {the extracted netlist of snarl__maj3i_1 holds 0 subcircuits snarl__maj3i_1, not one}

# Runner
test runner-no-ngspice {a PATH without ngspice fails before any run} -body {
    set saved $::env(PATH)
    set ::env(PATH) $scratch
    unset -nocomplain ::auto_execs
    catch {path::ngspice $scratch} message
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    set message
} -result {ngspice is not installed}

test runner-ngspice-fails {an ngspice run that stops on an error fails and names the error} -body {
    set folder [file join $scratch failing]
    file mkdir $folder
    set channel [open [file join $folder top.spice] w]
    puts $channel "* Deck with an unknown subcircuit\nX1 a b nocell\n.tran 1e-12 1e-11\n.end"
    close $channel
    path::ngspice $folder
} -returnCodes error -result {ngspice failed: Error: unknown subckt: x1 a b nocell}

test runner-no-deck {a missing deck fails naming it} -body {
    set saved $path::deck
    set path::deck [file join tests cases path_none.spice]
    catch {path::run} message
    set path::deck $saved
    set message
} -match glob -result {no file */tests/cases/path_none.spice}

cleanupTests
