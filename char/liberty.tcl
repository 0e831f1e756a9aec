# Liberty writer

# Site width and row height, read from the row template
proc snarl::char::site {} {
    variable root
    set reader [interp create]
    try {
        $reader eval [list source [file join $root layout template.tcl]]
        return [list [$reader eval {set template::site_width}] [$reader eval {set template::row_height}]]
    } finally {
        interp delete $reader
    }
}

proc snarl::char::area {cell} {
    lassign [site] width height
    set sites [snarl::get $cell sites]
    if {![string is integer -strict $sites] || $sites < 1} {
        error "$cell: no site count in cells/snarl.tcl"
    }
    return [expr {$sites * $width * $height}]
}

# Figure of a header or an index, as short as it reads
proc snarl::char::Short {value} {
    return [format %g $value]
}

# Number with six significant digits and no exponent
proc snarl::char::Number {value} {
    if {$value == 0} { return 0.0 }
    set digits [expr {5 - int(floor(log10(abs($value))))}]
    set digits [expr {min(max($digits, 1), 15)}]
    return [format %.${digits}f $value]
}

# Liberty text of a tree from ParseFunction, with every binary group in
# parentheses, since Liberty binds ^ tighter than & where the cell
# descriptions do not
proc snarl::char::libertyExpression {tree} {
    set children [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        var - constant { return [lindex $tree 1] }
        not {
            set inner [lindex $tree 1]
            if {[lindex $inner 0] eq "not"} {
                return "!([libertyExpression $inner])"
            }
            return "![libertyExpression $inner]"
        }
        and { return "([join [lmap child $children {libertyExpression $child}] &])" }
        or { return "([join [lmap child $children {libertyExpression $child}] |])" }
        xor { return "([join [lmap child $children {libertyExpression $child}] ^])" }
        default { error "bad tree node [lindex $tree 0]" }
    }
}

# Liberty function of each output of CELL. Each text is read back and checked
# against the truth table, so a rendering fault cannot reach the library.
proc snarl::char::functions {cell} {
    set table [truth $cell]
    set inputs [dict get $table inputs]
    set count [llength $inputs]
    set trees [ParseFunction [snarl::get $cell function] $inputs]
    set result [dict create]
    set column 0
    foreach output [dict get $table outputs] {
        set text [libertyExpression [dict get $trees $output]]
        set tree [dict get [ParseFunction "$output = $text" $inputs] $output]
        for {set vector 0} {$vector < (1 << $count)} {incr vector} {
            set values [dict create]
            foreach pin $inputs level [levels $vector $count] {
                dict set values $pin $level
            }
            if {[Evaluate $tree $values] != [lindex [dict get $table rows] $vector $column]} {
                error "$cell: the Liberty function of $output differs from the truth table at vector $vector"
            }
        }
        dict set result $output $text
        incr column
    }
    return $result
}

# Condition of a side state, as Liberty and as SDF
proc snarl::char::when {side} {
    return [join [lmap pair $side {
        lassign $pair pin level
        expr {$level ? $pin : "!$pin"}
    }] &]
}

proc snarl::char::sdfCondition {side} {
    return [join [lmap pair $side {
        lassign $pair pin level
        string cat "$pin == 1'b$level"
    }] " && "]
}

# Lines of one table, indented by INDENT spaces
proc snarl::char::Table {indent name template figures rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{" \
        "$pad    index_1 (\"[join [lmap value [dict get $figures slews] {Short $value}] {, }]\");" \
        "$pad    index_2 (\"[join [lmap value [dict get $figures loads] {Short $value}] {, }]\");"]
    set quoted [lmap row $rows {string cat \" [join [lmap value $row {Number $value}] {, }] \"}]
    lappend lines "$pad    values ([join $quoted ", \\\n$pad        "]);" "$pad\}"
    return $lines
}

# Names of the delay and energy templates of a grid
proc snarl::char::templates {slewList loadList} {
    set size "[llength $slewList]x[llength $loadList]"
    return [list snarl_delay_$size snarl_energy_$size]
}

# Whole Liberty library of CORNER, with FIGURES by cell for every cell of
# CELLS that has logic, led by a comment that names COMMAND
proc snarl::char::liberty {corner cells figures command} {
    variable slews
    variable loads
    set gridSlews $slews
    set gridLoads $loads
    if {[dict size $figures]} {
        set first [lindex [dict values $figures] 0]
        set gridSlews [dict get $first slews]
        set gridLoads [dict get $first loads]
    }
    set blocks [dict create]
    foreach cell $cells {
        set cellFigures {}
        if {[dict exists $figures $cell]} {
            set cellFigures [dict get $figures $cell]
        }
        dict set blocks $cell [libertyCell $cell $cellFigures [dict get $corner name]]
    }
    return [libertyText [libertyHeader $corner $gridSlews $gridLoads "Generated by $command"] $blocks]
}

# Library text of HEADER lines and the cell groups of BLOCKS, in order
proc snarl::char::libertyText {header blocks} {
    set lines $header
    dict for {cell block} $blocks {
        lappend lines {} {*}$block
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Header lines of the library of CORNER on a grid of SLEWLIST by LOADLIST:
# the comment TITLE, units, thresholds, operating conditions and templates
proc snarl::char::libertyHeader {corner slewList loadList title} {
    variable delayLevel
    variable slewLow
    variable slewHigh
    set name [dict get $corner name]
    set vdd [Short [dict get $corner vdd]]
    set temp [Short [dict get $corner temp]]
    lassign [templates $slewList $loadList] delayTemplate energyTemplate
    set high [format %g [expr {100 * $slewHigh}]]
    set low [format %g [expr {100 * $slewLow}]]
    set middle [format %g [expr {100 * $delayLevel}]]

    # Write the header, units, thresholds and templates
    set lines [list "/* $title */" \
        "/* SNARL at $name: [dict get $corner process] models, $vdd V, $temp C */" \
        "library (\"snarl__$name\") \{"]
    lappend lines {*}[lmap line [list \
        "technology (\"cmos\");" \
        "delay_model : \"table_lookup\";" \
        "time_unit : \"1ns\";" \
        "voltage_unit : \"1V\";" \
        "current_unit : \"1mA\";" \
        "pulling_resistance_unit : \"1kohm\";" \
        "leakage_power_unit : \"1nW\";" \
        "capacitive_load_unit (1, \"pf\");" \
        "nom_process : 1;" \
        "nom_voltage : $vdd;" \
        "nom_temperature : $temp;" \
        "operating_conditions (\"$name\") \{" \
        "    process : 1;" \
        "    voltage : $vdd;" \
        "    temperature : $temp;" \
        "\}" \
        "default_operating_conditions : \"$name\";" \
        "default_cell_leakage_power : 0;" \
        "default_fanout_load : 1;" \
        "default_inout_pin_cap : 0;" \
        "default_input_pin_cap : 0;" \
        "default_output_pin_cap : 0;" \
        "default_max_transition : [Short [lindex $slewList end]];" \
        "input_threshold_pct_rise : $middle;" \
        "input_threshold_pct_fall : $middle;" \
        "output_threshold_pct_rise : $middle;" \
        "output_threshold_pct_fall : $middle;" \
        "slew_lower_threshold_pct_rise : $low;" \
        "slew_lower_threshold_pct_fall : $low;" \
        "slew_upper_threshold_pct_rise : $high;" \
        "slew_upper_threshold_pct_fall : $high;" \
        "slew_derate_from_library : 1;" \
        "voltage_map (\"VPWR\", $vdd);" \
        "voltage_map (\"VPB\", $vdd);" \
        "voltage_map (\"VGND\", 0);" \
        "voltage_map (\"VNB\", 0);" \
        "lu_table_template (\"$delayTemplate\") \{" \
        "    variable_1 : \"input_net_transition\";" \
        "    variable_2 : \"total_output_net_capacitance\";" \
        "    index_1 (\"[join [lmap value $slewList {Short $value}] {, }]\");" \
        "    index_2 (\"[join [lmap value $loadList {Short $value}] {, }]\");" \
        "\}" \
        "power_lut_template (\"$energyTemplate\") \{" \
        "    variable_1 : \"input_transition_time\";" \
        "    variable_2 : \"total_output_net_capacitance\";" \
        "    index_1 (\"[join [lmap value $slewList {Short $value}] {, }]\");" \
        "    index_2 (\"[join [lmap value $loadList {Short $value}] {, }]\");" \
        "\}"] {string cat "    " $line}]
    return $lines
}

# Lines of the cell group of CELL at CORNER from its FIGURES, or of a cell
# with no logic
proc snarl::char::libertyCell {cell figures corner} {
    if {$figures ne {}} {
        return [LibertyCell $cell $figures]
    }
    if {![llength [snarl::get $cell inputs]] && ![llength [snarl::get $cell outputs]]} {
        return [LibertyPhysical $cell]
    }
    error "$cell: no figures at $corner"
}

# Supply pins of every cell
proc snarl::char::PowerPins {} {
    return [list \
        "        pg_pin (\"VGND\") \{" \
        "            pg_type : \"primary_ground\";" \
        "            related_bias_pin : \"VNB\";" \
        "            voltage_name : \"VGND\";" \
        "        \}" \
        "        pg_pin (\"VNB\") \{" \
        "            pg_type : \"pwell\";" \
        "            physical_connection : \"device_layer\";" \
        "            voltage_name : \"VNB\";" \
        "        \}" \
        "        pg_pin (\"VPB\") \{" \
        "            pg_type : \"nwell\";" \
        "            physical_connection : \"device_layer\";" \
        "            voltage_name : \"VPB\";" \
        "        \}" \
        "        pg_pin (\"VPWR\") \{" \
        "            pg_type : \"primary_power\";" \
        "            related_bias_pin : \"VPB\";" \
        "            voltage_name : \"VPWR\";" \
        "        \}"]
}

# A cell with no logic, such as the tap: area and supplies only, and
# never used or touched by synthesis
proc snarl::char::LibertyPhysical {cell} {
    return [list "    cell (\"$cell\") \{" \
        "        area : [Short [area $cell]];" \
        "        dont_touch : true;" \
        "        dont_use : true;" \
        {*}[PowerPins] \
        "    \}"]
}

# Lines of a cell with logic, from its FIGURES
proc snarl::char::LibertyCell {cell figures} {
    lassign [templates [dict get $figures slews] [dict get $figures loads]] delayTemplate energyTemplate
    set inputs [dict get $figures inputs]
    set count [llength $inputs]
    set leakage [dict get $figures leakage]
    set functions [functions $cell]
    set groups [groups $figures]

    # Give the area and the leakage of each state, with their mean as the cell's
    set lines [list "    cell (\"$cell\") \{" \
        "        area : [Short [area $cell]];" \
        "        cell_leakage_power : [Number [expr {[tcl::mathop::+ {*}$leakage] / [llength $leakage]}]];"]
    set vector 0
    foreach power [expr {$count ? $leakage : {}}] {
        set side {}
        foreach pin $inputs level [levels $vector $count] {
            lappend side [list $pin $level]
        }
        lappend lines "        leakage_power () \{" \
            "            when : \"[when $side]\";" \
            "            value : [Number $power];" \
            "        \}"
        incr vector
    }
    lappend lines {*}[PowerPins]

    # Describe the inputs
    foreach pin $inputs {
        set rise [dict get $figures pins $pin rise]
        set fall [dict get $figures pins $pin fall]
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [Number [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [Number $rise];" \
            "            fall_capacitance : [Number $fall];" \
            "            max_transition : [Short [lindex [dict get $figures slews] end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "        \}"
    }

    # Describe the outputs with their timing and internal power
    foreach pin [dict get $figures outputs] {
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"output\";" \
            "            function : \"[dict get $functions $pin]\";" \
            "            max_capacitance : [Short [lindex [dict get $figures loads] end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        foreach group $groups {
            if {[dict get $group output] ne $pin} { continue }
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $group input]\";" \
                "                timing_sense : \"[dict get $group sense]\";" \
                "                timing_type : \"combinational\";"
            if {[llength [dict get $group side]]} {
                lappend lines "                when : \"[when [dict get $group side]]\";" \
                    "                sdf_cond : \"[sdfCondition [dict get $group side]]\";"
            }
            foreach edge {rise fall} {
                if {![dict exists $group $edge]} { continue }
                lappend lines {*}[Table 16 cell_$edge $delayTemplate $figures [dict get $group $edge delay]] \
                    {*}[Table 16 ${edge}_transition $delayTemplate $figures [dict get $group $edge transition]]
            }
            lappend lines "            \}"
        }
        foreach group $groups {
            if {[dict get $group output] ne $pin} { continue }
            lappend lines "            internal_power () \{" \
                "                related_pin : \"[dict get $group input]\";"
            if {[llength [dict get $group side]]} {
                lappend lines "                when : \"[when [dict get $group side]]\";"
            }
            foreach edge {rise fall} {
                if {![dict exists $group $edge]} { continue }
                lappend lines {*}[Table 16 ${edge}_power $energyTemplate $figures [dict get $group $edge energy]]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}
