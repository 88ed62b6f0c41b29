#!/usr/bin/env tclsh
# Usage: tclsh tundra/datasheet.tcl --cell cells/NAME.tcl --libs DIR --lef FILE --report FILE
#            --limits FILE --kit-libs DIR --picture FILE --out FILE

lappend auto_path [file dirname [file normalize [info script]]]
package require tundra

namespace eval ::datasheet {}

proc ::datasheet::slurp {path} {
    ::tundra::read_text $path "no such file"
}

# The child group of a pin whose related_pin is `from`
proc ::datasheet::related {pin type from cell_name to} {
    foreach candidate [::tundra::liberty::children $pin $type] {
        if {[::tundra::liberty::attribute $candidate related_pin] eq $from} {
            return $candidate
        }
    }
    ::tundra::refuse "$cell_name has no $type from $from to $to"
}

# Figures of one cell at the nominal point from a parsed library. `pins` maps
# our pin names to the library's.
proc ::datasheet::figures {library cell_name arcs pins slew load} {
    set cell [::tundra::liberty::child $library cell $cell_name]
    set result [dict create area [::tundra::liberty::attribute $cell area] \
        leakage [::tundra::liberty::attribute $cell cell_leakage_power]]
    foreach arc $arcs {
        lassign $arc from to
        set their_from [dict get $pins $from]
        set their_to [dict get $pins $to]
        set pin [::tundra::liberty::child $cell pin $their_to]
        set timing [related $pin timing $their_from $cell_name $their_to]
        set power [related $pin internal_power $their_from $cell_name $their_to]
        foreach {name group table} {
            delay_rise timing cell_rise
            delay_fall timing cell_fall
            slew_rise timing rise_transition
            slew_fall timing fall_transition
            energy_rise power rise_power
            energy_fall power fall_power
        } {
            set source [expr {$group eq "timing" ? $timing : $power}]
            set value [::tundra::liberty::lookup [::tundra::liberty::read_table [::tundra::liberty::child $source $table]] $slew $load]
            dict set result $from $to $name [expr {$value * 1000.0}]
        }
    }
    foreach pin [::tundra::liberty::children $cell pin] {
        if {[dict exists $pin attributes capacitance]} {
            dict set result capacitance [lindex [dict get $pin args] 0] [expr {1000.0 * [dict get $pin attributes capacitance]}]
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

proc ::datasheet::run {argv} {
    set options [dict create]
    foreach {key value} $argv {
        if {$key ni {--cell --libs --lef --report --limits --kit-libs --picture --out}} {
            ::tundra::refuse "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {--cell --libs --lef --report --limits --kit-libs --picture --out} {
        if {![dict exists $options $key]} {
            ::tundra::refuse "$key is missing"
        }
    }
    set cell [::tundra::reader::read_cell [dict get $options --cell]]
    set name [dict get $cell name]
    set topology [::tundra::[dict get $cell kind]::topology $cell]
    set corners [::tundra::corners::read [dict get $options --limits]]
    lassign [::tundra::char::nominal_point [dict get $cell drive]] slew load
    set arcs {}
    foreach arc [dict get $topology timing arcs] {
        lappend arcs [list [dict get $arc from] [dict get $arc to]]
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
    if {![dict exists $topology kit cells] || ![dict exists $topology kit pins]} {
        ::tundra::refuse "$name: its kind names no kit cell to compare with"
    }
    set kit [dict get $topology kit]
    set kit_cells [dict get $kit cells]
    if {[llength $kit_cells] != 1} {
        ::tundra::refuse "$name: a comparison with [llength $kit_cells] kit cells is not written yet, only with one"
    }
    set ours [dict create]
    set theirs [dict create]
    set identity [dict create]
    foreach port [dict get $topology ports] {
        dict set identity [lindex $port 0] [lindex $port 0]
    }
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set library [::tundra::liberty::parse [slurp [file join [dict get $options --libs] $corner_name $name.lib]]]
        dict set ours $corner_name [figures $library $name $arcs $identity $slew $load]
        set text [slurp [file join [dict get $options --kit-libs] sg13g2_stdcell_$corner_name.lib]]
        set kit_cell [lindex $kit_cells 0]
        set part [::tundra::liberty::parse [::tundra::liberty::cell_text $text $kit_cell]]
        dict set theirs $corner_name [figures $part $kit_cell $arcs [dict get $kit pins] $slew $load]
    }
    set typical [dict get [lindex $corners 0] name]

    # page
    set lines [list "<!-- Generated by tundra/datasheet.tcl from cells/$name.tcl, views/lib/*/$name.lib and views/lef/$name.lef. -->" \
        "# $name" "" [dict get $topology about] "" \
        "!\[Layout of $name, drawn by KLayout with the kit's layer colours\]([file tail [dict get $options --picture]])" "" \
        "## Ports" ""]
    set header "| port | direction | function |"
    set rule "|---|---|---|"
    foreach corner $corners {
        append header " capacitance at [dict get $corner name] (fF) |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach port [dict get $topology ports] {
        lassign $port pin direction
        if {$direction in {power ground}} {
            continue
        }
        set function [expr {[dict exists $topology timing outputs $pin function] ? "$pin = [dict get $topology timing outputs $pin function]" : ""}]
        set row "| $pin | $direction | $function |"
        foreach corner $corners {
            set value ""
            if {$direction eq "input"} {
                set value [cell [dict get $ours [dict get $corner name] capacitance $pin]]
            }
            append row " $value |"
        }
        lappend lines $row
    }
    lappend lines "| VDD, VSS | supply | |[string repeat { |} [llength $corners]]" ""

    lappend lines "## Size, timing and energy" "" \
        "The cell is [format %.2f $width] x [format %.2f $height] um ($sites sites), [format %.3f [expr {$width * $height}]] um2. Delays are from 50 % of the input to 50 % of the output and slews from 20 % to 80 %, at [format %g [expr {$slew * 1000}]] ps input slew and [format %g [expr {$load * 1000}]] fF load. Energy is the internal energy of one output edge, without the load's CV2. The kit columns are [join $kit_cells {, }], the kit cell that is placed instead, read from the kit's Liberty at the same slew and load." ""
    set header "| figure |"
    set rule "|---|"
    foreach corner $corners {
        append header " $name, [dict get $corner name] |"
        append rule "---|"
    }
    foreach corner $corners {
        if {[dict exists $theirs [dict get $corner name]]} {
            append header " [join $kit_cells {, }], [dict get $corner name] |"
            append rule "---|"
        }
    }
    lappend lines $header $rule
    set rows [list [list "area (um2)" area %.3f]]
    foreach arc $arcs {
        lassign $arc from to
        lappend rows [list "$from to $to delay, $to rising (ps)" [list $from $to delay_rise] %.1f] \
            [list "$from to $to delay, $to falling (ps)" [list $from $to delay_fall] %.1f] \
            [list "$to slew, rising (ps)" [list $from $to slew_rise] %.1f] \
            [list "$to slew, falling (ps)" [list $from $to slew_fall] %.1f] \
            [list "energy, $to rising (fJ)" [list $from $to energy_rise] %.2f] \
            [list "energy, $to falling (fJ)" [list $from $to energy_fall] %.2f]
    }
    lappend rows [list "leakage, mean of the input states (pW)" leakage %.1f]
    foreach row $rows {
        lassign $row label key format
        set text "| $label |"
        foreach source [list $ours $theirs] {
            foreach corner $corners {
                if {[dict exists $source [dict get $corner name]]} {
                    append text " [cell [dict get $source [dict get $corner name] {*}$key] $format] |"
                }
            }
        }
        lappend lines $text
    }
    lappend lines ""

    if {[dict exists $theirs $typical]} {
        set mine [dict get $ours $typical]
        set kit_figures [dict get $theirs $typical]
        lassign [lindex $arcs 0] from to
        set delay_ratio [expr {([dict get $mine $from $to delay_rise] + [dict get $mine $from $to delay_fall]) / ([dict get $kit_figures $from $to delay_rise] + [dict get $kit_figures $from $to delay_fall])}]
        set energy_ratio [expr {([dict get $mine $from $to energy_rise] + [dict get $mine $from $to energy_fall]) / ([dict get $kit_figures $from $to energy_rise] + [dict get $kit_figures $from $to energy_fall])}]
        set area_ratio [expr {[dict get $mine area] / [dict get $kit_figures area]}]
        lappend lines "Against [join $kit_cells {, }] at $typical, $name takes [format %.2f $area_ratio] times the area, its mean $from to $to delay is [format %.2f $delay_ratio] times the kit cell's and its internal energy per pair of edges [format %.2f $energy_ratio] times." ""
    }

    lappend lines "## How the figures were made" "" \
        "The figures come from the characterisation run of \`make lib\`: tundra/characterise.tcl ran ngspice 45 with the kit's models on the RC netlist that \`signoff extract\` writes from the layout, $analyses analyses at [llength $corners] corners. Cell wiring is Magic's nominal R and C at both corners. The kit's figures are its own Liberty tables, interpolated."
    ::tundra::write_file [dict get $options --out] "[join $lines \n]\n"
}

::tundra::command_line datasheet {::datasheet::run $argv}
