#!/usr/bin/env tclsh
# Usage: tclsh tundra/datasheet.tcl --cell cells/NAME.tcl --libs DIR --lef FILE --report FILE
#            --limits FILE --kit-libs DIR --picture FILE --out FILE ?--bench FILE ...? ?--kit FILE?
# --bench is given once per corner for a kind with a ring bench. --kit takes a
# dict that replaces the kind's kit key, to try a comparison without editing the kind.

lappend auto_path [file dirname [file normalize [info script]]]
package require tundra

namespace eval ::datasheet {
    variable required {--cell --libs --lef --report --limits --kit-libs --picture --out}

    # ring bench: the kinds that have one, its file and the names it prints
    variable ring {
        kinds     {dcostage}
        bench     dco_ring_%s
        file      dco_ring_%s_%s.txt
        frequency freq_code%d_ghz
        step      freq_step_pct
        range     range
        off       off_current_ua
        about     {a ring of five %s stages, every node loaded by one sg13g2_nand2_1 A input with EN on B}
    }

    # The bench prints its range and steps rounded, so they are held to its own
    # frequencies only this closely (range as a share, steps in percentage points)
    variable ring_tolerance {range 0.005 step 0.2}
}

proc ::datasheet::slurp {path} {
    ::tundra::read_text $path "no such file"
}

# A condition with its terms sorted, so that EN&T0 and T0&EN are the same
proc ::datasheet::normal {when} {
    set text [regsub -all {\s} $when {}]
    if {[regexp {[|()^+*]} $text]} {
        return $text
    }
    return [join [lsort [split $text &]] &]
}

proc ::datasheet::plain_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# The one child group of a pin from `from` under `when`; a timing group must
# also have the timing type
proc ::datasheet::group {pin type from when timing_type cell_name to} {
    set found {}
    foreach candidate [::tundra::liberty::children $pin $type] {
        set attributes [dict get $candidate attributes]
        if {![dict exists $attributes related_pin] || [dict get $attributes related_pin] ne $from} {
            continue
        }
        set its_when [expr {[dict exists $attributes when] ? [normal [dict get $attributes when]] : ""}]
        if {$its_when ne [normal $when]} {
            continue
        }
        if {$type eq "timing"} {
            set its_type [expr {[dict exists $attributes timing_type] ? [dict get $attributes timing_type] : "combinational"}]
            if {$its_type ne $timing_type} {
                continue
            }
        }
        lappend found $candidate
    }
    set what "$type from $from to $to"
    if {$when ne ""} {
        append what " when $when"
    }
    if {$type eq "timing" && $timing_type ne "combinational"} {
        append what " ($timing_type)"
    }
    if {![llength $found]} {
        ::tundra::refuse "$cell_name has no $what"
    }
    if {[llength $found] > 1} {
        ::tundra::refuse "$cell_name has [llength $found] groups of $what"
    }
    return [lindex $found 0]
}

# Figures of one cell at the nominal point from a parsed library. `pins` maps
# our pin names to the library's. A kit cell is compared on its unconditional
# combinational and clock arcs only.
# The kit's three-state outputs count their own rise or fall capacitance in
# the load index (sg13g2_einvn_2's tables start at 1 fF plus it), so they are
# read at the nominal load plus that capacitance.
proc ::datasheet::figures {library cell_name shown constraints pins slew load {kit 0}} {
    set cell [::tundra::liberty::child $library cell $cell_name]
    set result [dict create area [::tundra::liberty::attribute $cell area] \
        leakage [::tundra::liberty::attribute $cell cell_leakage_power]]
    foreach arc $shown {
        set type [dict get $arc type]
        if {$kit && $type ni {combinational rising_edge}} {
            continue
        }
        set from [dict get $arc from]
        set to [dict get $arc to]
        foreach pin [list $from $to] {
            if {![dict exists $pins $pin]} {
                ::tundra::refuse "the kit comparison maps no pin of $cell_name to $pin"
            }
        }
        set their_from [dict get $pins $from]
        set their_to [dict get $pins $to]
        set when [expr {$kit ? "" : [dict get $arc when]}]
        set pin [::tundra::liberty::child $cell pin $their_to]
        set loads [dict create rise $load fall $load]
        if {$kit && [dict exists $pin attributes three_state]} {
            foreach edge {rise fall} {
                dict set loads $edge [expr {$load + [::tundra::liberty::attribute $pin ${edge}_capacitance]}]
            }
            dict set result loads $loads
        }
        set timing [group $pin timing $their_from $when $type $cell_name $their_to]
        set tables {delay_rise timing cell_rise rise delay_fall timing cell_fall fall}
        if {$type in {combinational rising_edge}} {
            set power [group $pin internal_power $their_from $when "" $cell_name $their_to]
            lappend tables slew_rise timing rise_transition rise slew_fall timing fall_transition fall \
                energy_rise power rise_power rise energy_fall power fall_power fall
        }
        foreach {name group table edge} $tables {
            set source [expr {$group eq "timing" ? $timing : $power}]
            set value [::tundra::liberty::lookup [::tundra::liberty::read_table [::tundra::liberty::child $source $table]] $slew [dict get $loads $edge]]
            dict set result arcs [dict get $arc id] $name [expr {$value * 1000.0}]
        }
    }
    foreach pin [::tundra::liberty::children $cell pin] {
        if {[dict exists $pin attributes capacitance]} {
            dict set result capacitance [lindex [dict get $pin args] 0] [expr {1000.0 * [dict get $pin attributes capacitance]}]
        }
    }
    dict for {ours theirs} $pins {
        if {[dict exists $result capacitance $theirs]} {
            dict set result pin_capacitance $ours [dict get $result capacitance $theirs]
        }
    }

    # setup and hold of each data pin at the same slew on it and the clock
    foreach constraint $constraints {
        set pin [::tundra::liberty::child $cell pin [dict get $pins [dict get $constraint pin]]]
        set clock [dict get $pins [dict get $constraint clock]]
        foreach kind {setup hold} {
            set timing [group $pin timing $clock "" ${kind}_rising $cell_name [dict get $constraint pin]]
            foreach edge {rise fall} {
                set value [::tundra::liberty::lookup [::tundra::liberty::read_table [::tundra::liberty::child $timing ${edge}_constraint]] $slew $slew]
                dict set result constraints [dict get $constraint pin] ${kind}_$edge [expr {$value * 1000.0}]
            }
        }
    }
    return $result
}

proc ::datasheet::cell {value {format %.3g}} {
    if {$value eq ""} {
        return ""
    }
    return [format $format $value]
}

# A figure of a source at a corner, or nothing where the source has none
proc ::datasheet::value {source corner key format} {
    if {![dict exists $source $corner {*}$key]} {
        return ""
    }
    return [cell [dict get $source $corner {*}$key] $format]
}

# "a, b and c"
proc ::datasheet::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# The kit comparison: the kind's kit key, or a dict from a file
proc ::datasheet::kit {topology name path} {
    if {$path ne ""} {
        set kit [string trim [slurp $path]]
        if {![string is list $kit] || [llength $kit] % 2} {
            ::tundra::refuse "$path: not a dict"
        }
    } elseif {[dict exists $topology kit]} {
        set kit [dict get $topology kit]
    } else {
        set kit {}
    }
    foreach key [dict keys $kit] {
        if {$key ni {cells pins about when assembly}} {
            ::tundra::refuse "$name: unknown key $key in its kit comparison"
        }
    }
    if {![dict exists $kit cells] || ![dict exists $kit pins]} {
        ::tundra::refuse "$name: its kind names no kit cell to compare with"
    }
    set kit_cells [dict get $kit cells]
    if {[llength $kit_cells] != 1} {
        ::tundra::refuse "$name: a comparison with [llength $kit_cells] kit cells is not written yet, only with one"
    }
    foreach key {pins when assembly} {
        if {[dict exists $kit $key] && (![string is list [dict get $kit $key]] || [llength [dict get $kit $key]] % 2)} {
            ::tundra::refuse "$name: the kit comparison's $key is not a dict"
        }
    }
    if {[dict exists $kit assembly]} {
        dict for {role cells} [dict get $kit assembly] {
            if {![llength $cells]} {
                ::tundra::refuse "$name: the kit assembly's $role has no cells"
            }
        }
    }
    return $kit
}

# The arcs on the page. An arc with a `when` is shown only at the states that
# the kit comparison names; an arc from a pin of a three-state condition gives
# the enable delays.
proc ::datasheet::shown_arcs {topology kit name} {
    set labels [dict create]
    if {[dict exists $kit when]} {
        dict for {label when} [dict get $kit when] {
            if {[dict exists $labels [normal $when]]} {
                ::tundra::refuse "$name: the kit comparison shows $when twice"
            }
            dict set labels [normal $when] $label
        }
    }
    set used {}
    set shown {}
    foreach arc [dict get $topology timing arcs] {
        set from [dict get $arc from]
        set to [dict get $arc to]
        set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        set output [dict get $topology timing outputs $to]
        set entry [dict create id [list $from $to $when] from $from to $to when $when label "" type combinational]
        if {[dict exists $topology timing ff clocked_on] && $from eq [dict get $topology timing ff clocked_on]} {
            dict set entry type rising_edge
        } elseif {$when ne ""} {
            if {![dict size $labels]} {
                ::tundra::refuse "$name: its arcs have conditions, and its kit comparison names none to show"
            }
            if {![dict exists $labels [normal $when]]} {
                continue
            }
            lappend used [normal $when]
            dict set entry label [dict get $labels [normal $when]]
        } elseif {[dict exists $output three_state] && [regexp "\\m$from\\M" [dict get $output three_state]]} {
            dict set entry type three_state_enable
        }
        lappend shown $entry
    }
    dict for {condition label} $labels {
        if {$condition ni $used} {
            ::tundra::refuse "$name: the kit comparison shows $label ($condition), which is the condition of no arc"
        }
    }
    return $shown
}

# Data pins of a flip-flop, each with the clock that its setup and hold
# are taken against: the inputs that its next state names
proc ::datasheet::constrained_pins {topology} {
    if {![dict exists $topology timing ff]} {
        return {}
    }
    set ff [dict get $topology timing ff]
    set constraints {}
    foreach port [dict get $topology ports] {
        lassign $port pin direction
        if {$direction eq "input" && $pin ne [dict get $ff clocked_on] && [regexp "\\m$pin\\M" [dict get $ff next_state]]} {
            lappend constraints [dict create pin $pin clock [dict get $ff clocked_on]]
        }
    }
    return $constraints
}

# Which corner each --bench file holds, from its name
proc ::datasheet::ring_files {paths corners drive name} {
    variable ring
    set found [dict create]
    foreach path $paths {
        set corner ""
        foreach candidate $corners {
            if {[file tail $path] eq [format [dict get $ring file] $drive [dict get $candidate name]]} {
                set corner [dict get $candidate name]
            }
        }
        if {$corner eq ""} {
            ::tundra::refuse "$path: a ring bench file of $name is named [format [dict get $ring file] $drive CORNER], for a corner of the limits"
        }
        if {[dict exists $found $corner]} {
            ::tundra::refuse "$path: a second ring bench file for $corner, after [dict get $found $corner]"
        }
        dict set found $corner $path
    }
    foreach corner $corners {
        if {![dict exists $found [dict get $corner name]]} {
            ::tundra::refuse "$name: no --bench file for [dict get $corner name]"
        }
    }
    return $found
}

# Frequencies, steps, range and off current from one ring bench file. Other
# names are the bench's own and are left alone.
proc ::datasheet::ring_figures {path codes} {
    variable ring
    variable ring_tolerance
    set text [slurp $path]
    set pattern "^[string map {%d (0|[1-9][0-9]*)} [dict get $ring frequency]]\$"
    set frequencies [dict create]
    set steps {}
    set single [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] || ![plain_number $value]} {
            ::tundra::refuse "$path line $number: '$line' is not 'name = number'"
        }
        if {[regexp $pattern $name -> code]} {
            if {$code >= $codes} {
                ::tundra::refuse "$path line $number: $name, but the cell's codes are 0 to [expr {$codes - 1}]"
            }
            if {[dict exists $frequencies $code]} {
                ::tundra::refuse "$path line $number: a second frequency at code $code"
            }
            if {$value <= 0} {
                ::tundra::refuse "$path line $number: the frequency at code $code is not positive"
            }
            dict set frequencies $code $value
        } elseif {$name eq [dict get $ring step]} {
            lappend steps $value
        } elseif {$name in [list [dict get $ring range] [dict get $ring off]]} {
            if {[dict exists $single $name]} {
                ::tundra::refuse "$path line $number: a second $name"
            }
            dict set single $name $value
        }
    }

    # every figure once
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $frequencies $code]} {
            ::tundra::refuse "$path: no frequency at code $code ([format [dict get $ring frequency] $code])"
        }
    }
    if {[llength $steps] != $codes - 1} {
        ::tundra::refuse "$path: [llength $steps] lines [dict get $ring step], not [expr {$codes - 1}]"
    }
    foreach key {range off} {
        if {![dict exists $single [dict get $ring $key]]} {
            ::tundra::refuse "$path: no [dict get $ring $key]"
        }
    }

    # range and steps against the frequencies
    set range [dict get $single [dict get $ring range]]
    set ratio [expr {[dict get $frequencies [expr {$codes - 1}]] / double([dict get $frequencies 0])}]
    if {abs($range / $ratio - 1) > [dict get $ring_tolerance range]} {
        ::tundra::refuse "$path: [dict get $ring range] is $range, but the frequencies give [format %.4g $ratio]"
    }
    for {set code 1} {$code < $codes} {incr code} {
        set step [lindex $steps [expr {$code - 1}]]
        set rise [expr {100.0 * ([dict get $frequencies $code] / double([dict get $frequencies [expr {$code - 1}]]) - 1)}]
        if {abs($step - $rise) > [dict get $ring_tolerance step]} {
            ::tundra::refuse "$path: [dict get $ring step] number $code is $step %, but codes [expr {$code - 1}] to $code rise by [format %.2f $rise] %"
        }
    }
    return [dict create frequencies [lmap code [lsort -integer [dict keys $frequencies]] {dict get $frequencies $code}] \
        steps $steps range $range off [dict get $single [dict get $ring off]]]
}

# Areas of the kit assembly from one kit Liberty, a row for each part
proc ::datasheet::assembly_areas {kit text} {
    set rows {}
    if {![dict exists $kit assembly]} {
        return $rows
    }
    set areas [dict create]
    dict for {role cells} [dict get $kit assembly] {
        set sum 0.0
        set counts [dict create]
        foreach part $cells {
            if {![dict exists $areas $part]} {
                set library [::tundra::liberty::parse [::tundra::liberty::cell_text $text $part]]
                dict set areas $part [::tundra::liberty::attribute [::tundra::liberty::child $library cell $part] area]
            }
            set sum [expr {$sum + [dict get $areas $part]}]
            dict incr counts $part
        }
        set names {}
        dict for {part count} $counts {
            lappend names [expr {$count > 1 ? "$count x $part" : $part}]
        }
        lappend rows [list $role [join $names {, }] [llength $cells] $sum]
    }
    return $rows
}

proc ::datasheet::ports_section {sheet} {
    dict with sheet {}
    set lines [list "## Ports" ""]
    set header "| port | direction | function |"
    set rule "|---|---|---|"
    foreach corner $corners {
        append header " capacitance, mean of rise and fall, at [dict get $corner name] (fF) |"
        append rule "---|"
    }
    lappend lines $header $rule
    set outputs [dict get $topology timing outputs]
    foreach port [dict get $topology ports] {
        lassign $port pin direction
        if {$direction in {power ground}} {
            continue
        }
        set function ""
        if {[dict exists $topology timing ff] && [dict exists $outputs $pin function] \
            && [dict get $outputs $pin function] eq [lindex [dict get $topology timing ff states] 0]} {
            set ff [dict get $topology timing ff]
            set function "$pin takes [dict get $ff next_state] at the rising edge of [dict get $ff clocked_on]"
        } elseif {[dict exists $outputs $pin function]} {
            set function "$pin = [dict get $outputs $pin function]"
            if {[dict exists $outputs $pin three_state]} {
                append function ", high impedance while [dict get $outputs $pin three_state]"
            }
        }
        set row "| $pin | $direction | $function |"
        foreach corner $corners {
            set value ""
            if {$direction eq "input"} {
                if {![dict exists $ours [dict get $corner name] capacitance $pin]} {
                    ::tundra::refuse "$name at [dict get $corner name]: input $pin has no capacitance in the Liberty"
                }
                set value [cell [dict get $ours [dict get $corner name] capacitance $pin]]
            }
            append row " $value |"
        }
        lappend lines $row
    }
    lappend lines "| VDD, VSS | supply | |[string repeat { |} [llength $corners]]" ""
    return $lines
}

# The timing table with the kit cell beside, and the ratios at the typical corner
proc ::datasheet::timing_section {sheet} {
    dict with sheet {}
    set kit_cells [dict get $kit cells]
    set kit_name [join $kit_cells {, }]
    set conditions {}
    set compared {}
    set enables {}
    foreach arc $shown {
        if {[dict get $arc label] ne ""} {
            lappend conditions "[dict get $arc label] ([dict get $arc when])"
        }
        if {[dict get $arc type] in {combinational rising_edge}} {
            lappend compared $arc
        } else {
            lappend enables $arc
        }
    }

    # what the columns are
    set text "The cell is [format %.2f $width] x [format %.2f $height] um ($sites sites), [format %.3f [expr {$width * $height}]] um2. Delays are from 50 % of the input to 50 % of the output and slews from 20 % to 80 %, at [format %g [expr {$slew * 1000}]] ps input slew and [format %g [expr {$load * 1000}]] fF load. Energy is the internal energy of one output edge, without the load's CV2."
    if {[llength $conditions]} {
        append text " Arcs with a condition are given at [series $conditions]."
    }
    if {[llength $enables]} {
        set arc [lindex $enables 0]
        append text " An enable delay runs from [dict get $arc from] to [dict get $arc to], with [dict get $arc to] starting at the other rail, as in the Liberty's three-state enable tables."
    }
    foreach constraint $constraints {
        set index [lmap k $::tundra::char::constraint_slews {expr {1000 * [lindex [dict get [::tundra::char::grid $drive] slews] $k]}}]
        set at "they are taken at this slew"
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            if {$slew * 1000 > $low && $slew * 1000 < $high} {
                set at "at this slew they are interpolated between [format %g $low] and [format %g $high] ps"
            }
        }
        append text " Setup is how long [dict get $constraint pin] must be stable before [dict get $constraint clock] rises and hold how long after, both between 50 % crossings with [format %g [expr {$slew * 1000}]] ps slews on both pins, and either may be negative. Our tables are bisected on a [format %g [expr {$::tundra::char::push_out * 100}]] % push-out of the clock-to-output delay over its settled value, and $at."
    }
    set about "the kit cell that is placed instead"
    if {[dict exists $kit about]} {
        set about [dict get $kit about]
    }
    append text " The kit columns are $kit_name, $about, read from the kit's Liberty at the same slew and load."
    set shifted {}
    foreach corner $corners {
        if {[dict exists $theirs [dict get $corner name] loads]} {
            set loads [dict get $theirs [dict get $corner name] loads]
            lappend shifted "[format %.2f [expr {1000 * ([dict get $loads rise] - $load)}]] fF rising and [format %.2f [expr {1000 * ([dict get $loads fall] - $load)}]] fF falling at [dict get $corner name]"
        }
    }
    if {[llength $shifted]} {
        append text " Its tables count its own output capacitance in the load, so they are read at [format %g [expr {$load * 1000}]] fF plus [series $shifted]."
    }
    if {[llength $conditions]} {
        append text " Its arcs have no condition, so the same kit figures stand beside each of ours."
    }
    if {[llength $enables]} {
        append text " Its enable delays are not compared."
    }
    if {[llength $constraints]} {
        append text " Its setup and hold come from its own characterisation, whose pass criterion its Liberty does not state, so the windows compare the two cells only roughly."
    }
    if {[llength $assembly]} {
        append text " Area is compared with the kit assembly below instead."
    }
    set lines [list "## Size, timing and energy" "" $text ""]

    # table
    set header "| figure |"
    set rule "|---|"
    foreach corner $corners {
        append header " $name, [dict get $corner name] |"
        append rule "---|"
    }
    foreach corner $corners {
        append header " $kit_name, [dict get $corner name] |"
        append rule "---|"
    }
    lappend lines $header $rule
    set rows {}
    if {![llength $assembly]} {
        lappend rows [list "area (um2)" area %.3f]
    }
    foreach arc $shown {
        set from [dict get $arc from]
        set to [dict get $arc to]
        set key [list arcs [dict get $arc id]]
        if {[dict get $arc type] eq "three_state_enable"} {
            lappend rows [list "$from to $to enable delay, $to rising (ps)" [concat $key delay_rise] %.1f] \
                [list "$from to $to enable delay, $to falling (ps)" [concat $key delay_fall] %.1f]
            continue
        }
        set at [expr {[dict get $arc label] eq "" ? "" : " at [dict get $arc label]"}]
        lappend rows [list "$from to $to delay$at, $to rising (ps)" [concat $key delay_rise] %.1f] \
            [list "$from to $to delay$at, $to falling (ps)" [concat $key delay_fall] %.1f] \
            [list "$to slew$at, rising (ps)" [concat $key slew_rise] %.1f] \
            [list "$to slew$at, falling (ps)" [concat $key slew_fall] %.1f] \
            [list "energy$at, $to rising (fJ)" [concat $key energy_rise] %.2f] \
            [list "energy$at, $to falling (fJ)" [concat $key energy_fall] %.2f]
    }
    foreach constraint $constraints {
        set pin [dict get $constraint pin]
        foreach kind {setup hold} {
            foreach {edge word} {rise rising fall falling} {
                lappend rows [list "$kind, $pin $word (ps)" [list constraints $pin ${kind}_$edge] %.1f]
            }
        }
    }
    set compared_pins {}
    foreach constraint $constraints {
        foreach pin [list [dict get $constraint pin] [dict get $constraint clock]] {
            if {$pin ni $compared_pins} {
                lappend compared_pins $pin
                lappend rows [list "$pin capacitance (fF)" [list pin_capacitance $pin] %.2f]
            }
        }
    }
    if {[llength $constraints]} {
        lappend rows [list "leakage, mean of the input and stored states (pW)" leakage %.1f]
    } else {
        lappend rows [list "leakage, mean of the input states (pW)" leakage %.1f]
    }
    foreach row $rows {
        lassign $row label key format
        set text "| $label |"
        foreach source [list $ours $theirs] {
            foreach corner $corners {
                append text " [value $source [dict get $corner name] $key $format] |"
            }
        }
        lappend lines $text
    }
    lappend lines ""

    # ratios at the typical corner, the sum of both edges
    set mine [dict get $ours $typical]
    set kit_figures [dict get $theirs $typical]
    set delays {}
    set energies {}
    foreach arc $compared {
        set id [dict get $arc id]
        lappend delays [format %.2f [expr {([dict get $mine arcs $id delay_rise] + [dict get $mine arcs $id delay_fall]) / ([dict get $kit_figures arcs $id delay_rise] + [dict get $kit_figures arcs $id delay_fall])}]]
        lappend energies [format %.2f [expr {([dict get $mine arcs $id energy_rise] + [dict get $mine arcs $id energy_fall]) / ([dict get $kit_figures arcs $id energy_rise] + [dict get $kit_figures arcs $id energy_fall])}]]
    }
    if {[llength $compared] == 1 && ![llength $conditions] && ![llength $assembly]} {
        set from [dict get [lindex $compared 0] from]
        set to [dict get [lindex $compared 0] to]
        set area_ratio [expr {[dict get $mine area] / [dict get $kit_figures area]}]
        lappend lines "Against $kit_name at $typical, $name takes [format %.2f $area_ratio] times the area, its mean $from to $to delay is [lindex $delays 0] times the kit cell's and its internal energy per pair of edges [lindex $energies 0] times." ""
        foreach constraint $constraints {
            set pin [dict get $constraint pin]
            set parts {}
            foreach {edge word} {rise rising fall falling} {
                set window [expr {[dict get $mine constraints $pin setup_$edge] + [dict get $mine constraints $pin hold_$edge]}]
                set kit_window [expr {[dict get $kit_figures constraints $pin setup_$edge] + [dict get $kit_figures constraints $pin hold_$edge]}]
                lappend parts "[format %.1f $window] ps with $pin $word (the kit cell's [format %.1f $kit_window] ps)"
            }
            lappend lines "Its setup plus hold window at $typical is [series $parts]." ""
        }
    } else {
        # one sentence for each pair of pins, over its conditions
        set pairs [dict create]
        foreach arc $compared delay $delays energy $energies {
            dict lappend pairs [list [dict get $arc from] [dict get $arc to]] [list [dict get $arc label] $delay $energy]
        }
        dict for {pair items} $pairs {
            lassign $pair from to
            set parts {}
            foreach item $items {
                lassign $item label delay
                set at [expr {$label eq "" ? "" : " at $label"}]
                lappend parts [expr {[llength $parts] ? "$delay times$at" : "$delay times the kit cell's$at"}]
            }
            set energies [lmap item $items {lindex $item 2}]
            lappend lines "Against $kit_name at $typical, the mean $from to $to delay of $name is [series $parts], and its internal energy per pair of edges [series $energies] times." ""
        }
    }
    return $lines
}

proc ::datasheet::assembly_section {sheet} {
    dict with sheet {}
    set lines [list "## Area against kit cells" "" \
        "The same function with the same code weights, built from kit cells, takes the cells below. Its area is the sum of their areas in the kit's Liberty at $typical." "" \
        "| part | kit cells | area (um2) |" "|---|---|---|"]
    set total 0.0
    set count 0
    foreach part $assembly {
        lassign $part role names cells area
        lappend lines "| $role | $names | [format %.3f $area] |"
        set total [expr {$total + $area}]
        incr count $cells
    }
    set area [expr {$width * $height}]
    lappend lines "| kit assembly | $count cells | [format %.3f $total] |" \
        "| $name | one cell | [format %.3f $area] |" "" \
        "$name takes [format %.2f [expr {$area / $total}]] times the area of the kit assembly." ""
    return $lines
}

proc ::datasheet::ring_section {sheet} {
    variable ring
    dict with sheet {}
    set codes [expr {1 << $bits}]
    set bench [format [dict get $ring bench] $drive]
    set trims {}
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        lappend trims T$k
    }
    set lines [list "## Frequency against code" "" \
        "The bench $bench steps [format [dict get $ring about] $name], through every code. The step is the rise from the code below, and the figures are those that the bench printed at each corner." ""]
    set header "| code ([join $trims { }]) |"
    set rule "|---|"
    foreach corner $corners {
        append header " frequency, [dict get $corner name] (GHz) | step, [dict get $corner name] (%) |"
        append rule "---|---|"
    }
    lappend lines $header $rule
    for {set code 0} {$code < $codes} {incr code} {
        set binary ""
        for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
            append binary [expr {($code >> $k) & 1}]
        }
        set row "| $code ($binary) |"
        foreach corner $corners {
            set figures [dict get $rings [dict get $corner name]]
            set step [expr {$code ? [format %.1f [lindex [dict get $figures steps] [expr {$code - 1}]]] : ""}]
            append row " [format %.3f [lindex [dict get $figures frequencies] $code]] | $step |"
        }
        lappend lines $row
    }
    set header "| figure |"
    set rule "|---|"
    set range_row "| range, frequency at code [expr {$codes - 1}] over code 0 |"
    set off_row "| supply current of the ring with EN low (uA) |"
    foreach corner $corners {
        set figures [dict get $rings [dict get $corner name]]
        append header " [dict get $corner name] |"
        append rule "---|"
        append range_row " [format %.3f [dict get $figures range]] |"
        append off_row " [format %.3g [dict get $figures off]] |"
    }
    lappend lines "" $header $rule $range_row $off_row ""
    return $lines
}

proc ::datasheet::run {argv} {
    variable required
    variable ring
    if {[llength $argv] % 2} {
        ::tundra::refuse "[lindex $argv end] has no value"
    }
    set options [dict create]
    set benches {}
    foreach {key value} $argv {
        if {$key eq "--bench"} {
            lappend benches $value
            continue
        }
        if {$key ni [concat $required --kit]} {
            ::tundra::refuse "unknown option $key"
        }
        if {[dict exists $options $key]} {
            ::tundra::refuse "$key is given twice"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {![dict exists $options $key]} {
            ::tundra::refuse "$key is missing"
        }
    }
    set cell [::tundra::reader::read_cell [dict get $options --cell]]
    set name [dict get $cell name]
    set drive [dict get $cell drive]
    set topology [::tundra::[dict get $cell kind]::topology $cell]
    set corners [::tundra::corners::read [dict get $options --limits]]
    set typical [dict get [lindex $corners 0] name]
    lassign [::tundra::char::nominal_point $drive] slew load
    set kit [kit $topology $name [expr {[dict exists $options --kit] ? [dict get $options --kit] : ""}]]
    set shown [shown_arcs $topology $kit $name]
    set constraints [constrained_pins $topology]

    # ring bench figures
    set ringed [expr {[dict get $cell kind] in [dict get $ring kinds]}]
    if {!$ringed && [llength $benches]} {
        ::tundra::refuse "$name: kind [dict get $cell kind] has no ring bench, so --bench has nothing to give"
    }
    set bits 0
    set rings [dict create]
    if {$ringed} {
        set bits [dict get $cell trim_bits]
        dict for {corner path} [ring_files $benches $corners $drive $name] {
            dict set rings $corner [ring_figures $path [expr {1 << $bits}]]
        }
    }

    # size from the LEF
    if {![regexp "MACRO\\s+$name\\M.*?\\mSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" [slurp [dict get $options --lef]] -> width height]} {
        ::tundra::refuse "[dict get $options --lef]: no SIZE for $name"
    }
    set sites [expr {round($width / $::tundra::template::site_width)}]

    # analyses of the run
    if {![regexp -line "^cell $name analyses (\\d+) " [slurp [dict get $options --report]] -> analyses]} {
        ::tundra::refuse "[dict get $options --report]: no line for $name"
    }

    # ours and the kit's at every corner
    set ours [dict create]
    set theirs [dict create]
    set identity [dict create]
    foreach port [dict get $topology ports] {
        dict set identity [lindex $port 0] [lindex $port 0]
    }
    set kit_cell [lindex [dict get $kit cells] 0]
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set library [::tundra::liberty::parse [slurp [file join [dict get $options --libs] $corner_name $name.lib]]]
        dict for {pin output} [dict get $topology timing outputs] {
            if {[dict exists $output three_state]} {
                set attributes [dict get [::tundra::liberty::child [::tundra::liberty::child $library cell $name] pin $pin] attributes]
                set state [expr {[dict exists $attributes three_state] ? [dict get $attributes three_state] : "none"}]
                if {[normal $state] ne [normal [dict get $output three_state]]} {
                    ::tundra::refuse "$name at $corner_name: pin $pin has three_state $state in the Liberty, but [dict get $output three_state] in its kind"
                }
            }
        }
        dict set ours $corner_name [figures $library $name $shown $constraints $identity $slew $load]
        set text [slurp [file join [dict get $options --kit-libs] sg13g2_stdcell_$corner_name.lib]]
        set part [::tundra::liberty::parse [::tundra::liberty::cell_text $text $kit_cell]]
        dict set theirs $corner_name [figures $part $kit_cell $shown $constraints [dict get $kit pins] $slew $load 1]
        if {$corner_name eq $typical} {
            set assembly [assembly_areas $kit $text]
        }
    }
    set sheet [dict create name $name drive $drive topology $topology corners $corners typical $typical \
        slew $slew load $load kit $kit shown $shown constraints $constraints ours $ours theirs $theirs assembly $assembly \
        width $width height $height sites $sites bits $bits rings $rings]

    # page
    set sources "cells/$name.tcl, views/lib/*/$name.lib and views/lef/$name.lef"
    if {$ringed} {
        set sources "cells/$name.tcl, views/lib/*/$name.lib, views/lef/$name.lef and the figures of the bench [format [dict get $ring bench] $drive]"
    }
    set lines [list "<!-- Generated by tundra/datasheet.tcl from $sources. -->" \
        "# $name" "" [dict get $topology about] "" \
        "!\[Layout of $name, drawn by KLayout with the kit's layer colours\]([file tail [dict get $options --picture]])" ""]
    lappend lines {*}[ports_section $sheet] {*}[timing_section $sheet]
    if {[llength $assembly]} {
        lappend lines {*}[assembly_section $sheet]
    }
    if {$ringed} {
        lappend lines {*}[ring_section $sheet]
    }
    lappend lines "## How the figures were made" "" \
        "The figures come from the characterisation run of \`make lib\`: tundra/characterise.tcl ran ngspice 45 with the kit's models on the RC netlist that \`signoff extract\` writes from the layout, $analyses analyses at [llength $corners] corners. Cell wiring is Magic's nominal R and C at both corners. The kit's figures are its own Liberty tables, interpolated."
    ::tundra::write_file [dict get $options --out] "[join $lines \n]\n"
}

::tundra::command_line datasheet {::datasheet::run $argv}
