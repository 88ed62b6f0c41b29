# Liberty: the writer of our libraries, a reader for ours and the kit's, and
# table lookup

namespace eval ::tundra::liberty {}

proc ::tundra::liberty::fail {message} {
    return -code error -errorcode {TUNDRA LIBERTY} $message
}

proc ::tundra::liberty::number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "'$value' is not a number"
    }
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::tundra::liberty::numbers {values} {
    set texts {}
    foreach value $values {
        lappend texts [number $value]
    }
    return [join $texts {, }]
}

# A table group with its indices and a row of values for each index_1 entry
proc ::tundra::liberty::table {indent kind template index_1 index_2 rows} {
    if {[llength $rows] != [llength $index_1]} {
        fail "$kind: [llength $rows] rows for [llength $index_1] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            fail "$kind: a row of [llength $row] values for [llength $index_2] loads"
        }
    }
    set lines [list "$indent$kind ($template) \{" \
        "$indent  index_1 (\"[numbers $index_1]\");" \
        "$indent  index_2 (\"[numbers $index_2]\");" \
        "$indent  values ( \\"]
    set count [llength $rows]
    set index 0
    foreach row $rows {
        incr index
        lappend lines "$indent    \"[numbers $row]\"[expr {$index < $count ? ", \\" : " \\"}]"
    }
    lappend lines "$indent  );" "$indent\}"
    return [join $lines \n]
}

# A one-dimensional table group over the input slews
proc ::tundra::liberty::row_table {indent kind template index_1 row} {
    if {[llength $row] != [llength $index_1]} {
        fail "$kind: [llength $row] values for [llength $index_1] slews"
    }
    return [join [list "$indent$kind ($template) \{" \
        "$indent  index_1 (\"[numbers $index_1]\");" \
        "$indent  values (\"[numbers $row]\");" \
        "$indent\}"] \n]
}

proc ::tundra::liberty::positive {what value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value] || $value <= 0} {
        fail "$what must be a positive number, not '$value'"
    }
}

# A delay may be negative where a slow input lets the output cross half
# VDD before the input does, but never earlier than the input's ramp starts,
# which is slew / 0.6 / 2 before its middle for a 20 to 80 % slew
proc ::tundra::liberty::delay {what value slew} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$what must be a number, not '$value'"
    }
    set earliest [expr {-$slew / 1.2}]
    if {$value <= $earliest} {
        fail "$what at [number $slew] ns input slew is [number $value] ns, before the input starts to move at [number $earliest] ns"
    }
}

# One library holding one cell at one corner. See ::tundra::char for how the
# cell dict is made.
proc ::tundra::liberty::write {library} {
    set corner [dict get $library corner]
    set name [dict get $library name]
    set slews [dict get $library slews]
    set loads [dict get $library loads]
    set cell [dict get $library cell]
    set max_transition [lindex $slews end]
    foreach value [concat $slews $loads] {
        positive "an index value" $value
    }
    if {[lsort -real -unique $slews] ne $slews || [lsort -real -unique $loads] ne $loads} {
        fail "$name: index values must rise strictly"
    }
    positive "area of [dict get $cell name]" [dict get $cell area]
    set input_power 0
    set constrained 0
    dict for {pin input} [dict get $cell inputs] {
        if {[dict exists $input power] || [dict exists $input powers]} {
            set input_power 1
        }
        if {[dict exists $input constraints]} {
            set constrained 1
        }
    }
    if {$constrained} {
        if {![dict exists $library constraint_slews]} {
            fail "$name: constraints but no constraint slews"
        }
        set constraint_slews [dict get $library constraint_slews]
        foreach value $constraint_slews {
            positive "a constraint index value" $value
        }
        if {[lsort -real -unique $constraint_slews] ne $constraint_slews} {
            fail "$name: index values must rise strictly"
        }
    }

    set lines {}
    foreach comment [dict get $library header] {
        lappend lines "/* $comment */"
    }
    lappend lines "library ($name) \{" \
        "  comment : \"[dict get $library comment]\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [number $max_transition];" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : [number [dict get $corner temp]];" \
        "  nom_voltage : [number [dict get $corner vdd]];" \
        "  operating_conditions ([dict get $corner name]) \{" \
        "    process : 1;" \
        "    temperature : [number [dict get $corner temp]];" \
        "    voltage : [number [dict get $corner vdd]];" \
        "  \}" \
        "  default_operating_conditions : [dict get $corner name];" \
        "  lu_table_template (delay_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[numbers $slews]\");" \
        "    index_2 (\"[numbers $loads]\");" \
        "  \}" \
        "  power_lut_template (energy_template) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[numbers $slews]\");" \
        "    index_2 (\"[numbers $loads]\");" \
        "  \}"
    if {$input_power} {
        lappend lines "  power_lut_template (input_energy_template) \{" \
            "    variable_1 : input_transition_time;" \
            "    index_1 (\"[numbers $slews]\");" \
            "  \}"
    }
    if {$constrained} {
        lappend lines "  lu_table_template (constraint_template) \{" \
            "    variable_1 : constrained_pin_transition;" \
            "    variable_2 : related_pin_transition;" \
            "    index_1 (\"[numbers $constraint_slews]\");" \
            "    index_2 (\"[numbers $constraint_slews]\");" \
            "  \}"
    }

    # cell, leakage by input state
    lappend lines "  cell ([dict get $cell name]) \{" "    area : [number [dict get $cell area]];"
    set leakages [dict get $cell leakage]
    if {![llength $leakages]} {
        fail "[dict get $cell name]: no leakage state"
    }
    set sum 0.0
    foreach state $leakages {
        lassign $state when value
        positive "leakage when $when" $value
        set sum [expr {$sum + $value}]
    }
    lappend lines "    cell_leakage_power : [number [expr {$sum / [llength $leakages]}]];"
    foreach state $leakages {
        lassign $state when value
        lappend lines "    leakage_power () \{" "      value : [number $value];" "      when : \"$when\";" "    \}"
    }

    # input pins
    dict for {pin capacitance} [dict get $cell inputs] {
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        positive "rise capacitance of $pin" $rise
        positive "fall capacitance of $pin" $fall
        lappend lines "    pin ($pin) \{" \
            "      direction : input;"
        if {[dict exists $capacitance clock] && [dict get $capacitance clock]} {
            lappend lines "      clock : true;"
        }
        lappend lines \
            "      capacitance : [number [expr {0.5 * ($rise + $fall)}]];" \
            "      rise_capacitance : [number $rise];" \
            "      fall_capacitance : [number $fall];" \
            "      max_transition : [number $max_transition];"
        if {[dict exists $capacitance constraints]} {
            foreach group [dict get $capacitance constraints] {
                set type [dict get $group type]
                if {$type ni {setup_rising hold_rising}} {
                    fail "$pin: constraint type $type is not written"
                }
                if {![dict exists $cell ff] || [dict get $group related] ne [dict get $cell ff clocked_on]} {
                    fail "$pin: a $type constraint against [dict get $group related], which clocks no flip-flop of the cell"
                }
                lappend lines "      timing () \{" \
                    "        related_pin : \"[dict get $group related]\";" \
                    "        timing_type : $type;"
                foreach edge {rise fall} {
                    foreach row [dict get $group tables $edge] {
                        foreach value $row {
                            number $value
                        }
                    }
                    lappend lines [table "        " ${edge}_constraint constraint_template $constraint_slews $constraint_slews [dict get $group tables $edge]]
                }
                lappend lines "      \}"
            }
        }
        set groups {}
        if {[dict exists $capacitance power]} {
            lappend groups {} [dict get $capacitance power]
        }
        if {[dict exists $capacitance powers]} {
            lappend groups {*}[dict get $capacitance powers]
        }
        foreach {when power} $groups {
            lappend lines "      internal_power () \{"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            dict for {edge row} $power {
                if {$edge ni {rise fall}} {
                    fail "internal power of $pin on a $edge edge"
                }
                lappend lines [row_table "        " ${edge}_power input_energy_template $slews $row]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    # output pins with their arcs
    dict for {pin output} [dict get $cell outputs] {
        lappend lines "    pin ($pin) \{" \
            "      direction : output;" \
            "      function : \"[dict get $output function]\";"
        if {[dict exists $output three_state]} {
            lappend lines "      three_state : \"[dict get $output three_state]\";"
            if {![dict exists $output capacitance]} {
                fail "three-state output $pin has no capacitance"
            }
            set rise [dict get $output capacitance rise]
            set fall [dict get $output capacitance fall]
            positive "rise capacitance of $pin" $rise
            positive "fall capacitance of $pin" $fall
            lappend lines "      capacitance : [number [expr {0.5 * ($rise + $fall)}]];" \
                "      rise_capacitance : [number $rise];" \
                "      fall_capacitance : [number $fall];"
        }
        lappend lines "      max_capacitance : [number [lindex $loads end]];"
        foreach arc [dict get $output arcs] {
            set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
            if {$type ni {combinational three_state_enable three_state_disable rising_edge}} {
                fail "$pin: timing type $type is not written"
            }
            if {$type eq "rising_edge" && (![dict exists $cell ff] || [dict get $arc related] ne [dict get $cell ff clocked_on])} {
                fail "$pin: a rising_edge arc from [dict get $arc related], which clocks no flip-flop of the cell"
            }
            if {$type in {three_state_enable three_state_disable} && ![dict exists $output three_state]} {
                fail "$pin: a $type arc on an output that has no three_state"
            }
            # a disabled output makes no edge, so a disable arc's transitions are 0
            set figures [expr {$type eq "three_state_disable" ? {delay} : {delay slew}}]
            set tables [dict get $arc tables]
            foreach edge {rise fall} {
                foreach figure $figures {
                    foreach row [dict get $tables $edge $figure] slew $slews {
                        foreach value $row {
                            if {$figure eq "delay"} {
                                delay "$figure of $pin $edge from [dict get $arc related]" $value $slew
                            } else {
                                positive "$figure of $pin $edge from [dict get $arc related]" $value
                            }
                        }
                    }
                }
            }
            lappend lines "      timing () \{" \
                "        related_pin : \"[dict get $arc related]\";" \
                "        timing_sense : [dict get $arc sense];" \
                "        timing_type : $type;"
            if {[dict get $arc when] ne ""} {
                lappend lines "        when : \"[dict get $arc when]\";" \
                    "        sdf_cond : \"[::tundra::verilog_condition [dict get $arc when]]\";"
            }
            foreach edge {rise fall} {
                lappend lines [table "        " cell_$edge delay_template $slews $loads [dict get $tables $edge delay]]
                if {$type eq "three_state_disable"} {
                    lappend lines "        ${edge}_transition (scalar) \{" "          values (\"0\");" "        \}"
                } else {
                    lappend lines [table "        " ${edge}_transition delay_template $slews $loads [dict get $tables $edge slew]]
                }
            }
            lappend lines "      \}"
            if {$type eq "three_state_disable"} {
                continue
            }
            lappend lines "      internal_power () \{" \
                "        related_pin : \"[dict get $arc related]\";"
            if {[dict get $arc when] ne ""} {
                lappend lines "        when : \"[dict get $arc when]\";"
            }
            lappend lines \
                [table "        " rise_power energy_template $slews $loads [dict get $tables rise energy]] \
                [table "        " fall_power energy_template $slews $loads [dict get $tables fall energy]] \
                "      \}"
        }
        lappend lines "    \}"
    }
    if {[dict exists $cell ff]} {
        set ff [dict get $cell ff]
        if {![dict exists $cell inputs [dict get $ff clocked_on]]} {
            fail "[dict get $cell name]: the flip-flop is clocked on [dict get $ff clocked_on], which is no input"
        }
        lappend lines "    ff ([join [dict get $ff states] ,]) \{" \
            "      clocked_on : \"[dict get $ff clocked_on]\";" \
            "      next_state : \"[dict get $ff next_state]\";" \
            "    \}"
    }
    lappend lines "  \}" "\}"
    return "[join $lines \n]\n"
}

# Reader. A group is a dict of type, args, attributes (name -> value),
# complex (list of {name args}) and groups (list of groups).
proc ::tundra::liberty::tokens {text} {
    set pattern {/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[(){}:;,]|[^\s(){}:;,"\\]+|\S}
    set result {}
    foreach token [regexp -all -inline -- $pattern $text] {
        if {[string match /\** $token] || $token eq "\\\n"} {
            continue
        }
        if {$token eq "\\"} {
            fail "a stray backslash"
        }
        lappend result $token
    }
    return $result
}

proc ::tundra::liberty::parse {text} {
    set tokens [tokens $text]
    set position 0
    lassign [parse_statement $tokens position] tag group
    if {$tag ne "group" || [dict get $group type] ne "library"} {
        fail "the file does not begin with a library group"
    }
    if {$position != [llength $tokens]} {
        fail "text after the library's closing brace: '[lindex $tokens $position]'"
    }
    return $group
}

proc ::tundra::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::tundra::liberty::expect {tokens positionName want} {
    upvar 1 $positionName position
    set got [lindex $tokens $position]
    if {$got ne $want} {
        fail "'$want' expected at token $position, found '[expr {$got eq {} ? {the end} : $got}]'"
    }
    incr position
}

proc ::tundra::liberty::parse_statement {tokens positionName} {
    upvar 1 $positionName position
    set name [lindex $tokens $position]
    if {$name eq "" || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "a name expected at token $position, found '[expr {$name eq {} ? {the end} : $name}]'"
    }
    incr position
    set next [lindex $tokens $position]
    if {$next eq ":"} {
        incr position
        set value [lindex $tokens $position]
        if {$value eq "" || $value in {; \{ \} ( ) :}} {
            fail "$name has no value"
        }
        incr position
        expect $tokens position ";"
        return [list attribute $name [unquote $value]]
    }
    expect $tokens position "("
    set args {}
    while {[lindex $tokens $position] ne ")"} {
        set token [lindex $tokens $position]
        if {$token eq "" || $token in {\{ \} ; :}} {
            fail "$name: its arguments are not closed"
        }
        if {$token ne ","} {
            lappend args [unquote $token]
        }
        incr position
    }
    incr position
    if {[lindex $tokens $position] eq ";"} {
        incr position
        return [list complex $name $args]
    }
    expect $tokens position "\{"
    set group [dict create type $name args $args attributes {} complex {} groups {}]
    while {[lindex $tokens $position] ne "\}"} {
        if {$position >= [llength $tokens]} {
            fail "group $name ($args) is not closed"
        }
        set statement [parse_statement $tokens position]
        if {[lindex $statement 0] eq "attribute"} {
            dict set group attributes [lindex $statement 1] [lindex $statement 2]
        } elseif {[lindex $statement 0] eq "complex"} {
            dict lappend group complex [lrange $statement 1 2]
        } else {
            dict lappend group groups [lindex $statement 1]
        }
    }
    incr position
    return [list group $group]
}

# The first child group of a type whose args match, or an error
proc ::tundra::liberty::child {group type {pattern *}} {
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && [string match $pattern [join [dict get $child args] ,]]} {
            return $child
        }
    }
    fail "[dict get $group type] ([join [dict get $group args] ,]) has no $type ($pattern)"
}

proc ::tundra::liberty::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc ::tundra::liberty::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        fail "[dict get $group type] ([join [dict get $group args] ,]) has no $name"
    }
    return [dict get $group attributes $name]
}

# A table group as {index_1 index_2 rows}
proc ::tundra::liberty::read_table {group} {
    set found [dict create]
    foreach item [dict get $group complex] {
        lassign $item name args
        set values {}
        foreach arg $args {
            set row {}
            foreach field [split $arg ,] {
                set field [string trim $field]
                if {![string is double -strict $field]} {
                    fail "[dict get $group type]: '$field' in $name is not a number"
                }
                lappend row $field
            }
            lappend values $row
        }
        dict set found $name $values
    }
    foreach name {index_1 index_2 values} {
        if {![dict exists $found $name]} {
            fail "[dict get $group type] has no $name"
        }
    }
    set index_1 [lindex [dict get $found index_1] 0]
    set index_2 [lindex [dict get $found index_2] 0]
    set rows [dict get $found values]
    if {[llength $rows] != [llength $index_1]} {
        fail "[dict get $group type]: [llength $rows] rows for [llength $index_1] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            fail "[dict get $group type]: a row of [llength $row] for [llength $index_2] index_2 values"
        }
    }
    return [list $index_1 $index_2 $rows]
}

# Bilinear lookup in a table, refused outside its index range
proc ::tundra::liberty::lookup {table x y} {
    lassign $table index_1 index_2 rows
    lassign [bracket $index_1 $x] i fi
    lassign [bracket $index_2 $y] j fj
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $fi) * ((1 - $fj) * $v00 + $fj * $v01) + $fi * ((1 - $fj) * $v10 + $fj * $v11)}]
}

proc ::tundra::liberty::bracket {index value} {
    set count [llength $index]
    if {$count < 2} {
        fail "an index of $count values cannot be interpolated"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        fail "$value lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set k 0} {$k < $count - 2} {incr k} {
        if {$value <= [lindex $index [expr {$k + 1}]]} {
            break
        }
    }
    set low [lindex $index $k]
    set high [lindex $index [expr {$k + 1}]]
    return [list $k [expr {($value - $low) / double($high - $low)}]]
}

# The text of one cell group of a large library, so that only it is parsed
proc ::tundra::liberty::cell_text {text cell} {
    if {![regexp -indices -- "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b" $text where]} {
        fail "no cell $cell in the library"
    }
    set begin [lindex $where 0]
    set depth 0
    set length [string length $text]
    for {set k [lindex $where 1]} {$k < $length} {incr k} {
        set character [string index $text $k]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return "library (part) \{\n[string range $text $begin $k]\n\}"
            }
        }
    }
    fail "cell $cell is not closed"
}
