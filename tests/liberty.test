# Liberty writing and reading, table lookup, and the Verilog delays taken
# from a Liberty

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
lappend auto_path [file join $root tundra]
package require tundra

# a two by two library of one buffer
proc sample {} {
    set tables [dict create \
        rise [dict create delay {{0.05 0.07} {0.06 0.08}} slew {{0.02 0.04} {0.03 0.05}} energy {{0.004 0.0041} {0.0042 0.0043}}] \
        fall [dict create delay {{0.055 0.075} {0.065 0.085}} slew {{0.021 0.041} {0.031 0.051}} energy {{0.007 0.0071} {0.0072 0.0073}}]]
    set arc [dict create related A sense positive_unate when {} tables $tables]
    set cell [dict create name buf area 10.8864 leakage {{!A 100.0} {A 80.0}} \
        inputs {A {rise 0.0023 fall 0.0021}} \
        outputs [dict create Y [dict create function A arcs [list $arc]]]]
    return [dict create name tundra_buf_typ corner {name typ process tt vdd 1.2 temp 25} \
        header {{made by a test}} comment "test library" slews {0.015 0.04} loads {0.001 0.003} cell $cell]
}

# sets a key path inside the first arc of Y
proc change_arc {libraryName args} {
    upvar 1 $libraryName library
    set arcs [dict get $library cell outputs Y arcs]
    set arc [lindex $arcs 0]
    dict set arc {*}$args
    dict set library cell outputs Y arcs [lreplace $arcs 0 0 $arc]
}

proc table_of {library pin kind} {
    set cell [::tundra::liberty::child $library cell buf]
    set group [::tundra::liberty::child [::tundra::liberty::child $cell pin $pin] timing]
    ::tundra::liberty::read_table [::tundra::liberty::child $group $kind]
}

test liberty-1.1 {a written library reads back with its figures} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [sample]]]
    set cell [::tundra::liberty::child $library cell buf]
    set input [::tundra::liberty::child $cell pin A]
    list [dict get $library args] [::tundra::liberty::attribute $cell area] \
        [::tundra::liberty::attribute $cell cell_leakage_power] [::tundra::liberty::attribute $input capacitance] \
        [table_of $library Y cell_fall] [::tundra::liberty::attribute $library default_max_transition]
} -result {tundra_buf_typ 10.886 90 0.0022 {{0.015 0.04} {0.001 0.003} {{0.055 0.075} {0.065 0.085}}} 0.04}

foreach {number change message} {
    1.2 {change_arc library tables rise delay {{0.05 0.07}}} {cell_rise: 1 rows for 2 slews}
    1.3 {change_arc library tables fall slew {{0.02 0.04 0.05} {0.03 0.05 0.06}}} {*a row of 3 values for 2 loads}
    1.4 {change_arc library tables rise delay {{0.05 abc} {0.06 0.08}}} {*'abc'*}
    1.5 {change_arc library tables rise delay {{0.05 -0.0125} {0.06 0.08}}} {delay of Y rise from A at 0.015 ns input slew is -0.0125 ns, before the input starts to move at -0.0125 ns}
    1.5.1 {change_arc library tables rise delay {{0.05 inf} {0.06 0.08}}} {delay of Y rise from A must be a number, not 'inf'}
    1.6 {change_arc library tables fall slew {{0.02 -0.001} {0.03 0.05}}} {slew of Y fall from A must be a positive number, not '-0.001'}
    1.7 {dict set library slews {0.04 0.015}} {tundra_buf_typ: index values must rise strictly}
    1.8 {dict set library loads {0.001 0.001}} {tundra_buf_typ: index values must rise strictly}
    1.9 {dict set library cell area 0} {area of buf must be a positive number, not '0'}
    1.10 {dict set library cell leakage {}} {buf: no leakage state}
    1.11 {dict set library cell leakage {{!A 0} {A 80.0}}} {leakage when !A must be a positive number, not '0'}
    1.12 {dict set library cell inputs A rise nan} {rise capacitance of A must be a positive number, not 'nan'}
} {
    test liberty-$number "a library with a bad figure is not written" -body {
        set library [sample]
        eval $change
        ::tundra::liberty::write $library
    } -returnCodes error -match glob -result $message
}

test liberty-1.13 {numbers keep five significant digits} -body {
    list [::tundra::liberty::number 0.0633037] [::tundra::liberty::number 1e-7] [::tundra::liberty::number -0.0]
} -result {0.063304 1e-07 0}

foreach {number file message} {
    2.1 unclosed.lib {*group library (broken) is not closed}
    2.2 no_semicolon.lib {*';' expected at token*}
    2.3 trailing.lib {*text after the library's closing brace*}
    2.4 not_library.lib {*does not begin with a library group}
    2.5 bad_value.lib {*cell_rise: '0.0x6' in values is not a number}
    2.6 short_row.lib {*cell_rise: a row of 1 for 2 index_2 values}
    2.7 stray.lib {*a stray backslash}
} {
    test liberty-$number "a garbled library fails: $file" -body {
        set channel [open [file join $cases $file]]
        set library [::tundra::liberty::parse [read $channel]]
        close $channel
        table_of $library Y cell_rise
    } -returnCodes error -match glob -result $message
}

test liberty-3.1 {lookup on the grid and between points} -body {
    set table {{0.015 0.04} {0.001 0.003} {{0.05 0.07} {0.06 0.08}}}
    # in the middle of the square: the mean of its corners
    list [::tundra::liberty::lookup $table 0.015 0.003] [format %.4f [::tundra::liberty::lookup $table 0.0275 0.002]] \
        [format %.4f [::tundra::liberty::lookup $table 0.04 0.0015]]
} -result {0.07 0.0650 0.0650}

test liberty-3.2 {a point just inside the index is looked up, one just past it is not} -body {
    set table {{0.015 0.04} {0.001 0.003} {{0.05 0.07} {0.06 0.08}}}
    list [format %.5f [::tundra::liberty::lookup $table 0.04 0.0029999]] \
        [catch {::tundra::liberty::lookup $table 0.04 0.0030001} message] $message \
        [catch {::tundra::liberty::lookup $table 0.0149 0.002} message] $message
} -result {0.08000 1 {0.0030001 lies outside the index 0.001 to 0.003} 1 {0.0149 lies outside the index 0.015 to 0.04}}

test liberty-3.3 {a kit cell is cut out of the kit's library and read} -body {
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set library [::tundra::liberty::parse [::tundra::liberty::cell_text $text sg13g2_buf_1]]
    set cell [::tundra::liberty::child $library cell sg13g2_buf_1]
    list [::tundra::liberty::attribute $cell area] [catch {::tundra::liberty::cell_text $text sg13g2_nothing_1} message] $message
} -result {7.2576 1 {no cell sg13g2_nothing_1 in the library}}

test liberty-4.1 {specify delays are the tables' rise and fall at the given point, not swapped} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [sample]]]
    ::tundra::verilog_specify $library buf 0.04 0.001
} -result {{(A => Y) = (0.0600, 0.0650);}}

test liberty-4.2 {an arc with a when becomes a conditional path} -body {
    set library [sample]
    change_arc library when {B&!C}
    set library [::tundra::liberty::parse [::tundra::liberty::write $library]]
    ::tundra::verilog_specify $library buf 0.015 0.003
} -result {{if (B && !C) (A => Y) = (0.0700, 0.0750);}}

test liberty-4.3 {a point outside the tables is refused} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [sample]]]
    ::tundra::verilog_specify $library buf 0.05 0.001
} -returnCodes error -result {0.05 lies outside the index 0.015 to 0.04}

test liberty-4.4 {write_verilog fails on a missing Liberty and writes nothing} -setup {
    set out [makeDirectory verilog_out]
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tundra write_verilog.tcl] [file join $out tdcdly_x1.v] \
        [file join $root cells tdcdly_x1.tcl] [file join $cases missing.lib]} message]
    list $status [string match {*missing.lib: no Liberty for tdcdly_x1*} $message] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory verilog_out
} -result {1 1 {}}

# a two by two library of one tri-state inverter with a trim pin: A to Y at
# EN high and T0 low, and EN's enable and disable arcs
proc three_state_sample {} {
    set rise_fall [dict create \
        rise [dict create delay {{0.05 0.07} {0.06 0.08}} slew {{0.02 0.04} {0.03 0.05}} energy {{0.004 0.0041} {0.0042 0.0043}}] \
        fall [dict create delay {{0.055 0.075} {0.065 0.085}} slew {{0.021 0.041} {0.031 0.051}} energy {{0.007 0.0071} {0.0072 0.0073}}]]
    set enable [dict create \
        rise [dict create delay {{0.12 0.13} {0.14 0.15}} slew {{0.06 0.07} {0.06 0.07}} energy {{0.019 0.019} {0.018 0.018}}] \
        fall [dict create delay {{0.034 0.039} {0.044 0.05}} slew {{0.038 0.046} {0.039 0.046}} energy {{0.009 0.009} {0.0091 0.0091}}]]
    set disable [dict create rise [dict create delay {{0.004 0.004} {0.006 0.006}}] fall [dict create delay {{0.09 0.09} {0.1 0.1}}]]
    set arcs [list \
        [dict create type combinational related A sense negative_unate when EN&!T0 tables $rise_fall] \
        [dict create type three_state_enable related EN sense positive_unate when {} tables $enable] \
        [dict create type three_state_disable related EN sense negative_unate when {} tables $disable]]
    set cell [dict create name tinv area 10.8864 leakage {{!A&!EN 100.0} {A&EN 80.0}} \
        inputs [dict create A {rise 0.0023 fall 0.0021} EN {rise 0.0068 fall 0.0056 power {fall {0.0027 0.0029}}} T0 {rise 0.001 fall 0.001}] \
        outputs [dict create Y [dict create function !A three_state !EN capacitance {rise 0.0156 fall 0.0139} arcs $arcs]]]
    return [dict create name tundra_tinv_typ corner {name typ process tt vdd 1.2 temp 25} \
        header {{made by a test}} comment "test library" slews {0.015 0.04} loads {0.001 0.003} cell $cell]
}

proc tinv_timing {library type} {
    set pin [::tundra::liberty::child [::tundra::liberty::child $library cell tinv] pin Y]
    foreach timing [::tundra::liberty::children $pin timing] {
        if {[dict get $timing attributes timing_type] eq $type} {
            return $timing
        }
    }
    error "no $type timing"
}

test liberty-5.1 {a three-state output reads back with its three_state, capacitance and arcs} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [three_state_sample]]]
    set pin [::tundra::liberty::child [::tundra::liberty::child $library cell tinv] pin Y]
    set data [dict get [tinv_timing $library combinational] attributes]
    set enable [tinv_timing $library three_state_enable]
    set disable [tinv_timing $library three_state_disable]
    list [::tundra::liberty::attribute $pin three_state] [::tundra::liberty::attribute $pin rise_capacitance] \
        [::tundra::liberty::attribute $pin fall_capacitance] [::tundra::liberty::attribute $pin capacitance] \
        [dict get $data when] [dict get $data sdf_cond] \
        [dict get $enable attributes timing_sense] [lindex [::tundra::liberty::read_table [::tundra::liberty::child $enable cell_rise]] 2] \
        [lindex [::tundra::liberty::read_table [::tundra::liberty::child $enable fall_transition]] 2] \
        [dict get $disable attributes timing_sense] [lindex [::tundra::liberty::read_table [::tundra::liberty::child $disable cell_fall]] 2] \
        [dict get [::tundra::liberty::child $disable rise_transition] args] [dict get [::tundra::liberty::child $disable fall_transition] complex]
} -result {!EN 0.0156 0.0139 0.01475 EN&!T0 {EN && !T0} positive_unate {{0.12 0.13} {0.14 0.15}} {{0.038 0.046} {0.039 0.046}} negative_unate {{0.09 0.09} {0.1 0.1}} scalar {{values 0}}}

test liberty-5.2 {the enable arc has internal power, the disable arc has none, and EN's own power is the disable energy} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [three_state_sample]]]
    set cell [::tundra::liberty::child $library cell tinv]
    set related {}
    foreach power [::tundra::liberty::children [::tundra::liberty::child $cell pin Y] internal_power] {
        lappend related [::tundra::liberty::attribute $power related_pin]
    }
    set en [::tundra::liberty::child [::tundra::liberty::child $cell pin EN] internal_power]
    set template [::tundra::liberty::child $library power_lut_template input_energy_template]
    list $related [lmap group [dict get $en groups] {dict get $group type}] [dict get [lindex [dict get $en groups] 0] complex] \
        [dict get $template attributes] [dict get $template complex] \
        [llength [::tundra::liberty::children [::tundra::liberty::child $cell pin A] internal_power]]
} -result {{A EN} fall_power {{index_1 {{0.015, 0.04}}} {values {{0.0027, 0.0029}}}} {variable_1 input_transition_time} {{index_1 {{0.015, 0.04}}}} 0}

test liberty-5.2.1 {a slow input may lead its output, so a small negative delay is written} -body {
    set library [sample]
    change_arc library tables rise delay {{0.05 -0.0124} {0.06 0.08}}
    regexp {cell_rise[^\n]*\n[^\n]*\n[^\n]*\n[^\n]*\n\s*"0.05, -0.0124"} [::tundra::liberty::write $library]
} -result 1

test liberty-5.3 {a library with no input power has no input energy template} -body {
    string match *input_energy_template* [::tundra::liberty::write [sample]]
} -result 0

proc change_tinv {libraryName args} {
    upvar 1 $libraryName library
    dict set library cell outputs Y {*}$args
}

foreach {number change message} {
    5.4 {dict unset library cell outputs Y capacitance} {three-state output Y has no capacitance}
    5.5 {change_tinv library capacitance fall 0} {fall capacitance of Y must be a positive number, not '0'}
    5.6 {dict unset library cell outputs Y three_state} {Y: a three_state_enable arc on an output that has no three_state}
    5.7 {change_tinv library arcs [lreplace [dict get $library cell outputs Y arcs] 1 1 {type three_state_bus related EN sense positive_unate when {} tables {}}]} {Y: timing type three_state_bus is not written}
    5.8 {dict set library cell inputs EN power {both {0.0027 0.0029}}} {internal power of EN on a both edge}
    5.9 {dict set library cell inputs EN power {fall {0.0027}}} {fall_power: 1 values for 2 slews}
    5.10 {change_tinv library arcs [lreplace [dict get $library cell outputs Y arcs] 2 2 {type three_state_disable related EN sense negative_unate when {} tables {rise {delay {{0.004 0.006} {0.006 -0.034}}} fall {delay {{0.09 0.09} {0.1 0.1}}}}}]} {delay of Y rise from EN at 0.04 ns input slew is -0.034 ns, before the input starts to move at -0.033333 ns}
    5.11 {change_tinv library arcs [lreplace [dict get $library cell outputs Y arcs] 0 0 [dict replace [lindex [dict get $library cell outputs Y arcs] 0] when EN+T0]]} {condition 'EN+T0' holds '+'}
} {
    test liberty-$number "a three-state library with a bad part is not written" -body {
        set library [three_state_sample]
        eval $change
        ::tundra::liberty::write $library
    } -returnCodes error -match glob -result $message
}

test liberty-6.1 {EN's enable and disable arcs make one six-delay path, with the enable's delays for 01 and 10} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [three_state_sample]]]
    ::tundra::verilog_specify $library tinv 0.04 0.001
} -result {{if (EN && !T0) (A => Y) = (0.0600, 0.0650);} {(EN => Y) = (0.1400, 0.0440, 0.0060, 0.1400, 0.1000, 0.0440);}}

test liberty-6.2 {an enable arc without its disable arc is refused} -body {
    set library [three_state_sample]
    change_tinv library arcs [lrange [dict get $library cell outputs Y arcs] 0 1]
    ::tundra::verilog_specify [::tundra::liberty::parse [::tundra::liberty::write $library]] tinv 0.04 0.001
} -returnCodes error -result {tinv: EN to Y has no three_state_disable arc}

test liberty-6.3 {two enable arcs from one pin are refused} -body {
    set library [three_state_sample]
    set arcs [dict get $library cell outputs Y arcs]
    change_tinv library arcs [linsert $arcs 1 [lindex $arcs 1]]
    ::tundra::verilog_specify [::tundra::liberty::parse [::tundra::liberty::write $library]] tinv 0.04 0.001
} -returnCodes error -result {tinv: two three_state_enable arcs from EN to Y}

# a two by two library of one flip-flop, Q takes D at the rising edge of
# CLK, with constraints on a two by two grid of its own
proc ff_sample {} {
    set tables [dict create \
        rise [dict create delay {{0.16 0.19} {0.17 0.2}} slew {{0.03 0.05} {0.031 0.051}} energy {{0.019 0.0191} {0.0192 0.0193}}] \
        fall [dict create delay {{0.2 0.23} {0.21 0.24}} slew {{0.028 0.048} {0.029 0.049}} energy {{0.021 0.0211} {0.0212 0.0213}}]]
    set setup [dict create rise {{0.065 0.041} {0.076 0.052}} fall {{0.073 0.05} {0.084 0.061}}]
    set hold [dict create rise {{-0.033 -0.02} {-0.04 -0.027}} fall {{-0.014 0.001} {-0.021 -0.006}}]
    set inputs [dict create \
        D [dict create rise 0.00234 fall 0.00235 powers {!CLK {rise {0.01 0.0102} fall {0.0115 0.0117}} CLK {rise {0.002 0.0021} fall {0.0025 0.0026}}} \
            constraints [list [dict create type setup_rising related CLK tables $setup] [dict create type hold_rising related CLK tables $hold]]] \
        CLK [dict create rise 0.00308 fall 0.00307 clock 1 powers {!D&!Q {rise {0.011 0.0112} fall {0.014 0.0142}} D&!Q {rise {0.0 0.0} fall {0.021 0.0212}}}]]
    set arc [dict create type rising_edge related CLK sense non_unate when {} tables $tables]
    set cell [dict create name dff area 36.288 leakage {{!D&!CLK&!Q 328.0} {D&CLK&Q 316.9}} inputs $inputs \
        outputs [dict create Q [dict create function IQ arcs [list $arc]]] \
        ff {states {IQ IQN} clocked_on CLK next_state D}]
    return [dict create name tundra_dff_typ corner {name typ process tt vdd 1.2 temp 25} \
        header {{made by a test}} comment "test library" slews {0.015 0.04} loads {0.001 0.003} \
        constraint_slews {0.015 0.1} cell $cell]
}

proc dff_group {library pin type} {
    foreach timing [::tundra::liberty::children [::tundra::liberty::child [::tundra::liberty::child $library cell dff] pin $pin] timing] {
        if {[dict get $timing attributes timing_type] eq $type} {
            return $timing
        }
    }
    error "no $type timing on $pin"
}

test liberty-7.1 {a flip-flop reads back with its ff group, its clock pin, its rising_edge arc and D's setup and hold} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [ff_sample]]]
    set cell [::tundra::liberty::child $library cell dff]
    set ff [::tundra::liberty::child $cell ff]
    set template [::tundra::liberty::child $library lu_table_template constraint_template]
    set setup [dff_group $library D setup_rising]
    set hold [dff_group $library D hold_rising]
    set edge [dff_group $library Q rising_edge]
    list [dict get $ff args] [dict get $ff attributes] [::tundra::liberty::attribute [::tundra::liberty::child $cell pin CLK] clock] \
        [dict exists [::tundra::liberty::child $cell pin D] attributes clock] \
        [dict get $template attributes] [dict get $template complex] \
        [dict get $setup attributes] [::tundra::liberty::read_table [::tundra::liberty::child $setup rise_constraint]] \
        [lindex [::tundra::liberty::read_table [::tundra::liberty::child $hold fall_constraint]] 2] \
        [dict get $edge attributes] [lindex [::tundra::liberty::read_table [::tundra::liberty::child $edge cell_fall]] 2] \
        [::tundra::liberty::attribute [::tundra::liberty::child $cell pin Q] function]
} -result {{IQ IQN} {clocked_on CLK next_state D} true 0 {variable_1 constrained_pin_transition variable_2 related_pin_transition} {{index_1 {{0.015, 0.1}}} {index_2 {{0.015, 0.1}}}} {related_pin CLK timing_type setup_rising} {{0.015 0.1} {0.015 0.1} {{0.065 0.041} {0.076 0.052}}} {{-0.014 0.001} {-0.021 -0.006}} {related_pin CLK timing_sense non_unate timing_type rising_edge} {{0.2 0.23} {0.21 0.24}} IQ}

test liberty-7.1.1 {each input power group of the flip-flop has its when, and CLK's rising edge with D away from Q is 0} -body {
    set cell [::tundra::liberty::child [::tundra::liberty::parse [::tundra::liberty::write [ff_sample]]] cell dff]
    set found {}
    foreach pin {CLK D} {
        foreach power [::tundra::liberty::children [::tundra::liberty::child $cell pin $pin] internal_power] {
            lappend found $pin [::tundra::liberty::attribute $power when]
            foreach edge {rise fall} {
                foreach item [dict get [::tundra::liberty::child $power ${edge}_power] complex] {
                    if {[lindex $item 0] eq "values"} {
                        lappend found [string map {, {}} [lindex $item 1 0]]
                    }
                }
            }
        }
    }
    set found
} -result {CLK !D&!Q {0.011 0.0112} {0.014 0.0142} CLK D&!Q {0 0} {0.021 0.0212} D !CLK {0.01 0.0102} {0.0115 0.0117} D CLK {0.002 0.0021} {0.0025 0.0026}}

proc change_dff {libraryName args} {
    upvar 1 $libraryName library
    dict set library {*}$args
}

foreach {number change message} {
    7.2 {dict unset library constraint_slews} {tundra_dff_typ: constraints but no constraint slews}
    7.3 {dict set library constraint_slews {0.1 0.015}} {tundra_dff_typ: index values must rise strictly}
    7.4 {dict set library cell inputs D constraints [list [dict create type setup_falling related CLK tables {}]]} {D: constraint type setup_falling is not written}
    7.5 {dict set library cell inputs D constraints [list [dict create type setup_rising related D tables {rise {{0.1 0.1} {0.1 0.1}} fall {{0.1 0.1} {0.1 0.1}}}]]} {D: a setup_rising constraint against D, which clocks no flip-flop of the cell}
    7.6 {dict set library cell inputs D constraints [list [dict create type hold_rising related CLK tables {rise {{0.1 nan} {0.1 0.1}} fall {{0.1 0.1} {0.1 0.1}}}]]} {'nan' is not a number}
    7.7 {dict set library cell inputs D constraints [list [dict create type hold_rising related CLK tables {rise {{0.1 0.1}} fall {{0.1 0.1} {0.1 0.1}}}]]} {rise_constraint: 1 rows for 2 slews}
    7.8 {dict unset library cell ff; dict unset library cell inputs D constraints} {Q: a rising_edge arc from CLK, which clocks no flip-flop of the cell}
    7.9 {dict set library cell ff clocked_on C} {D: a setup_rising constraint against CLK, which clocks no flip-flop of the cell}
    7.9.1 {dict set library cell ff clocked_on C; dict unset library cell inputs D constraints; dict set library cell outputs Q arcs {}} {dff: the flip-flop is clocked on C, which is no input}
} {
    test liberty-$number "a flip-flop library with a bad part is not written" -body {
        set library [ff_sample]
        eval $change
        ::tundra::liberty::write $library
    } -returnCodes error -match glob -result $message
}

test liberty-7.11 {the clock arc is an edge path from D, and setup and hold are each D edge's table at one slew on D and CLK, not swapped} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [ff_sample]]]
    ::tundra::verilog_specify $library dff 0.015 0.003
} -result {{(posedge CLK => (Q +: D)) = (0.1900, 0.2300);} {$setup(posedge D, posedge CLK, 0.0650);} {$setup(negedge D, posedge CLK, 0.0730);} {$hold(posedge CLK, posedge D, -0.0330);} {$hold(posedge CLK, negedge D, -0.0140);}}

test liberty-7.12 {a constraint between the index points is interpolated on both indices} -body {
    # rise setup at 0.04 ns on D and CLK: share 0.025 / 0.085 = 0.29412 of each step,
    # 0.065 + 0.29412 x (0.041 - 0.065) = 0.057941 and 0.076 + 0.29412 x (0.052 - 0.076) = 0.068941,
    # then 0.057941 + 0.29412 x 0.011 = 0.061176
    set library [::tundra::liberty::parse [::tundra::liberty::write [ff_sample]]]
    lindex [::tundra::verilog_specify $library dff 0.04 0.003] 1
} -result {$setup(posedge D, posedge CLK, 0.0612);}

test liberty-7.13 {an output that is the inverse state has negative polarity} -body {
    set library [ff_sample]
    dict set library cell outputs Q function IQN
    lindex [::tundra::verilog_specify [::tundra::liberty::parse [::tundra::liberty::write $library]] dff 0.015 0.003] 0
} -result {(posedge CLK => (Q -: D)) = (0.1900, 0.2300);}

test liberty-7.14 {a next state that is not one pin gives no data source, and is refused} -body {
    set library [ff_sample]
    dict set library cell ff next_state D&CLK
    ::tundra::verilog_specify [::tundra::liberty::parse [::tundra::liberty::write $library]] dff 0.015 0.003
} -returnCodes error -result {dff: next_state 'D&CLK' is not one pin, so the edge path has no data source}

test liberty-7.15 {a rising_edge arc in a Liberty without its ff group is refused} -body {
    set text [::tundra::liberty::write [ff_sample]]
    regsub {    ff \(IQ,IQN\) \{[^\}]*\}\n} $text {} text
    ::tundra::verilog_specify [::tundra::liberty::parse $text] dff 0.015 0.003
} -returnCodes error -result {dff: 0 flip-flops are clocked on CLK, not one}

cleanupTests
