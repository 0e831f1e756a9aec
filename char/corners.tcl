# Corners from the limits file

namespace eval snarl::char {
    variable cornerKeys {name process vdd temp lib}
    variable processes {tt ss ff sf fs}
}

# Corners of PATH, by default the locked limits file, in file order
proc snarl::char::corners {{path {}}} {
    variable root
    if {$path eq {}} {
        set path [file join $root signoff snarl.limits.toml]
    }
    if {![file readable $path]} {
        error "corners: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [ParseCorners $text $path]
}

# Read the [[corner]] blocks of TEXT. Other tables are passed over, but
# every line inside a corner block must be one of the keys that the
# characteriser knows, or the reader stops.
proc snarl::char::ParseCorners {text source} {
    variable cornerKeys
    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set bare [string trim [StripComment $line]]
        if {$bare eq {}} { continue }

        # Open or leave a table
        if {[string index $bare 0] eq "\["} {
            if {$inside} {
                lappend corners [CheckCorner $current $source]
            }
            if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $bare -> table]} {
                set inside [expr {$table eq "corner"}]
            } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $bare -> table]} {
                if {$table eq "corner"} {
                    error "$source, line $number: corner must be an array of tables, \[\[corner\]\]"
                }
                set inside 0
            } else {
                error "$source, line $number: cannot read the table header \"$bare\""
            }
            set current [dict create line $number]
            continue
        }
        if {!$inside} { continue }

        # Read one key of a corner
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $bare -> key value]} {
            error "$source, line $number: cannot read \"$bare\" in a \[\[corner\]\] block"
        }
        if {$key ni $cornerKeys} {
            error "$source, line $number: corner key \"$key\" is not one of $cornerKeys"
        }
        if {[dict exists $current $key]} {
            error "$source, line $number: corner key \"$key\" is given twice"
        }
        if {[catch {TomlValue $value} parsed]} {
            error "$source, line $number: cannot read the value of $key: $parsed"
        }
        dict set current $key $parsed
    }
    if {$inside} {
        lappend corners [CheckCorner $current $source]
    }
    if {![llength $corners]} {
        error "$source: no \[\[corner\]\] block"
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$source: a corner name is used twice in \"$names\""
    }

    # Give each corner a library of its own, under the name that the
    # Makefile builds. The libraries are written by path, so two corners on
    # one path would leave only the last.
    set owners [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set lib [dict get $corner lib]
        if {[dict exists $owners $lib]} {
            error "$source: corners [dict get $owners $lib] and $name both name the lib $lib"
        }
        dict set owners $lib $name
    }
    foreach corner $corners {
        set name [dict get $corner name]
        set lib [dict get $corner lib]
        set expected [libPath $name]
        if {$lib ne $expected} {
            error "$source, corner $name: lib $lib is not $expected, the library that the Makefile builds for $name"
        }
    }
    return $corners
}

# Liberty of the corner NAME, under the project root
proc snarl::char::libPath {name} {
    return [file join build lib snarl__$name.lib]
}

proc snarl::char::CheckCorner {corner source} {
    variable cornerKeys
    variable processes
    set line [dict get $corner line]
    foreach key $cornerKeys {
        if {![dict exists $corner $key]} {
            error "$source, corner at line $line: no $key"
        }
    }
    lassign [dict get $corner name] kind name
    if {$kind ne "string" || ![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "$source, corner at line $line: name must be a plain quoted word"
    }
    lassign [dict get $corner process] kind process
    if {$kind ne "string" || $process ni $processes} {
        error "$source, corner $name: process must be one of $processes"
    }
    foreach key {vdd temp} {
        lassign [dict get $corner $key] kind value
        if {$kind ne "number"} {
            error "$source, corner $name: $key must be a number"
        }
        set $key $value
    }
    if {$vdd <= 0} {
        error "$source, corner $name: vdd must be above 0"
    }
    lassign [dict get $corner lib] kind paths
    if {$kind ne "array" || [llength $paths] != 1} {
        error "$source, corner $name: lib must list exactly one file"
    }
    return [dict create name $name process $process vdd $vdd temp $temp lib [lindex $paths 0]]
}

# Value of a TOML string, number or array of strings, as {kind value}
proc snarl::char::TomlValue {text} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return [list string $string]
    }
    if {[regexp {^[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $text]} {
        return [list number [expr {double($text)}]]
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        set body [string trim $body]
        while {$body ne {}} {
            if {![regexp {^"([^"\\]*)"\s*(,\s*)?(.*)$} $body -> item comma rest]} {
                error "\"$text\" is not an array of quoted strings"
            }
            if {$comma eq {} && [string trim $rest] ne {}} {
                error "\"$text\" lacks a comma between items"
            }
            lappend items $item
            set body [string trim $rest]
        }
        return [list array $items]
    }
    error "\"$text\" is not a quoted string, a number or an array of strings"
}

# Drop a comment that starts outside a quoted string
proc snarl::char::StripComment {line} {
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}
