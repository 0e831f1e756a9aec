# GDS stream checks

namespace eval gds {

    # Walk a GDS stream record by record and return a dict of its structure
    # names and of the structures its references name. A stream that is cut
    # short, holds a record of impossible length, nests structures or does not
    # end in ENDLIB followed by zero padding fails.
    proc contents {path} {
        if {![file isfile $path]} {
            error "no GDS at $path"
        }
        set channel [open $path rb]
        set data [::read $channel]
        close $channel

        set size [string length $data]
        set position 0
        set structures {}
        set references {}
        set inside 0
        set ended 0
        while {$position < $size} {
            if {$position + 4 > $size} {
                error "$path is cut short at byte $position"
            }
            binary scan $data @${position}Sucu length type
            if {$length < 4 || $length % 2} {
                error "$path has a record of length $length at byte $position"
            }
            if {$position + $length > $size} {
                error "$path is cut short at byte $position"
            }
            if {$position == 0 && $type != 0x00} {
                error "$path does not begin with a HEADER record"
            }
            set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
            set name [string trimright $body \0]
            switch -- $type {
                4 {
                    if {$inside} {
                        error "$path ends inside a structure at byte $position"
                    }
                    set ended 1
                    incr position $length
                    break
                }
                5 {
                    if {$inside} {
                        error "$path begins a structure inside another at byte $position"
                    }
                    set inside 1
                }
                6 {
                    if {!$inside} {
                        error "$path names a structure outside one at byte $position"
                    }
                    if {$name in $structures} {
                        error "$path holds structure $name twice"
                    }
                    lappend structures $name
                }
                7 {
                    if {!$inside} {
                        error "$path ends a structure it did not begin at byte $position"
                    }
                    set inside 0
                }
                18 {
                    if {$name ni $references} {
                        lappend references $name
                    }
                }
            }
            incr position $length
        }
        if {!$ended} {
            error "$path is cut short: no ENDLIB record"
        }
        if {[string trimright [string range $data $position end] \0] ne ""} {
            error "$path holds data after its ENDLIB record"
        }
        return [dict create structures $structures references $references]
    }

    # Check that the GDS of one cell is whole and holds the cell
    proc check_cell {cell path} {
        set structures [dict get [contents $path] structures]
        if {$cell ni $structures} {
            error "$path holds no structure $cell"
        }
    }

    # Masters of the components of a DEF, each with its count. The count of
    # components must match the COMPONENTS line.
    proc def_masters {text} {
        set state before
        set masters {}
        set found 0
        foreach line [split $text \n] {
            if {$state eq "before" && [regexp {^COMPONENTS\s+(\d+)\s*;} $line -> declared]} {
                set state inside
            } elseif {$state eq "inside" && [regexp {^END COMPONENTS} $line]} {
                set state after
            } elseif {$state eq "inside" && [regexp {^\s*-\s+\S+\s+(\S+)} $line -> master]} {
                dict incr masters $master
                incr found
            }
        }
        if {$state eq "before"} {
            error "the DEF has no COMPONENTS section"
        }
        if {$state eq "inside"} {
            error "the DEF's COMPONENTS section has no end"
        }
        if {$found != $declared} {
            error "the DEF declares $declared components and lists $found"
        }
        return $masters
    }

    # Check the streamed block: a whole GDS that holds the design, a structure
    # for every master of the DEF and for every structure it references
    proc check_block {design path defText} {
        set contents [contents $path]
        set structures [dict get $contents structures]
        set faults {}
        if {$design ni $structures} {
            lappend faults "$path holds no structure $design"
        }
        foreach master [lsort [dict keys [def_masters $defText]]] {
            if {$master ni $structures} {
                lappend faults "$path holds no structure $master, which the DEF places"
            }
        }
        foreach name [dict get $contents references] {
            if {$name ni $structures} {
                lappend faults "$path references structure $name, which it does not hold"
            }
        }
        return $faults
    }

    # Lines that Magic prints on every clean read of a GDS, LEF or DEF
    variable benign {
        {Warning: Calma reading is not undoable!  I hope that's OK.}
        {This action cannot be undone.}
    }

    # Faults in the log of a Magic stream run. Each is a dict of the line and
    # the cell it concerns, or an empty cell where the line names none. A line
    # that reports an error, a file that cannot be opened, a LEF or DEF
    # warning, or any other line that begins with "Warning:" is a fault. So is
    # a log that lacks the read of a cell, the end of the DEF read or the
    # closing line.
    proc log_faults {text cells} {
        variable benign
        set faults {}
        set seen {}
        set copying ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp {^Copying output for cell (\S+)} $line -> name]} {
                set copying $name
            }
            if {$line in $benign} {
                continue
            }
            if {![regexp -nocase {error|cannot|can't|couldn't|not defined|unexpected eof} $line]
                    && ![regexp {\((Warning|Error)\)} $line]
                    && ![regexp {^Warning:} $line]} {
                continue
            }
            if {$line in $seen} {
                continue
            }
            lappend seen $line
            set cell ""
            foreach candidate $cells {
                if {[regexp "\\m[string map {. \\.} $candidate]\\M" $line]} {
                    set cell $candidate
                    break
                }
            }
            if {$cell eq "" && [regexp -nocase {^Calma output error} $line]} {
                set cell $copying
            }
            lappend faults [dict create line $line cell $cell]
        }

        foreach cell $cells {
            if {[string first "Reading \"$cell\"." $text] < 0} {
                lappend faults [dict create line "no read of $cell in the log" cell $cell]
            }
        }
        if {![regexp -line {^DEF read: Processed \d+ lines\.$} $text]} {
            lappend faults [dict create line "no end of the DEF read in the log" cell ""]
        }
        if {![regexp -line {^stream: wrote } $text]} {
            lappend faults [dict create line "no closing line, Magic stopped early" cell ""]
        }
        return $faults
    }

    # Faults of a stream run in FOLDER: Magic's fault lines, at most ten of
    # them, then each cell whose GDS Magic could not read, then the faults of
    # the block's GDS against its DEF
    proc stream_faults {text cells build folder design} {
        set faults {}
        set lines [log_faults $text $cells]
        foreach fault [lrange $lines 0 9] {
            lappend faults "Magic: [dict get $fault line]"
        }
        if {[llength $lines] > 10} {
            lappend faults "Magic: [expr {[llength $lines] - 10}] more lines of the same kind"
        }
        set named {}
        foreach fault $lines {
            set cell [dict get $fault cell]
            if {$cell ne "" && $cell ni $named} {
                lappend named $cell
                lappend faults "Magic could not read the GDS of $cell, [file join $build gds $cell.gds]"
            }
        }
        if {[catch {
            set channel [open [file join $folder $design.def]]
            set def [::read $channel]
            close $channel
            lappend faults {*}[check_block $design [file join $folder $design.gds] $def]
        } message]} {
            lappend faults $message
        }
        return $faults
    }
}
