# The characteriser's planning, its corner reader, the pick of the slowest
# side state and the leakage reading

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
set fixtures [file join $root tests fixtures signoff_decks]
lappend auto_path [file join $root tundra]
package require tundra

test char-1.1 {functions in Liberty syntax} -body {
    set results {}
    foreach {function values} {
        A {A 1}
        !A {A 1}
        A&B {A 1 B 0}
        A|B {A 1 B 0}
        A^B {A 1 B 1}
        (A&!B)|C {A 1 B 0 C 0}
        !(A|B)&1 {A 0 B 0}
    } {
        lappend results [::tundra::char::evaluate $function $values]
    }
    set results
} -result {1 0 0 1 0 1 1}

foreach {number function values message} {
    1.2 A&C {A 1 B 0} {function 'A&C' names C, which has no value}
    1.3 A+B {A 1 B 0} {function 'A+B' holds '+'}
    1.4 A&&B {A 1 B 0} {function 'A&&B' cannot be read*}
    1.5 {(A&B} {A 1 B 0} {function '(A&B' cannot be read*}
    1.6 {} {A 1} {function '' is empty}
} {
    test char-$number "a function that cannot be read fails: '$function'" -body {
        ::tundra::char::evaluate $function $values
    } -returnCodes error -match glob -result $message
}

test char-2.1 {a buffer's arc is positive unate with one state} -body {
    set states [::tundra::char::states {A} A A]
    list $states [::tundra::char::sense $states]
} -result {{{side {} low 0 high 1}} positive_unate}

test char-2.2 {an AND's arc from A needs B high} -body {
    set states [::tundra::char::states {A B} A&B A]
    list $states [::tundra::char::sense $states]
} -result {{{side {B 1} low 0 high 1}} positive_unate}

test char-2.3 {an XOR's arc has two states of opposite sense} -body {
    set states [::tundra::char::states {A B} A^B A]
    list [llength $states] [::tundra::char::sense $states]
} -result {2 non_unate}

test char-2.4 {a NAND is negative unate, and a when keeps one of its states} -body {
    set all [::tundra::char::states {A B C} !(A&B&C) A]
    set kept [::tundra::char::states {A B C} !(A&B&C) A {B&C}]
    list [llength $all] [::tundra::char::sense $all] $kept
} -result {1 negative_unate {{side {B 1 C 1} low 1 high 0}}}

test char-2.5 {an arc that never moves its output fails} -body {
    ::tundra::char::states {A B} A&B A {!B}
} -returnCodes error -result {A never moves the output of 'A&B' when !B}

test char-3.1 {tdcdly_x1's description has one arc A to Y} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set description [::tundra::char::description $cell [::tundra::tdcdly::topology $cell]]
    list [dict get $description inputs] [dict get $description outputs] [dict get $description functions] \
        [llength [dict get $description arcs]] [dict get [lindex [dict get $description arcs] 0] sense]
} -result {A Y {Y A} 1 positive_unate}

test char-3.2 {an output key that the characteriser does not handle is refused by name} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict set topology timing outputs Y max_fanout 4
    ::tundra::char::description $cell $topology
} -returnCodes error -result {tdcdly_x1: output Y: the characteriser does not handle 'max_fanout' yet}

test char-3.3 {an arc from a pin that is not an input fails} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict set topology timing arcs {{from Y to Y}}
    ::tundra::char::description $cell $topology
} -returnCodes error -result {tdcdly_x1: arc from Y, which is not an input port}

# the trim stage: eight A arcs, one for each code, and the enable arc
set dco {kind dcostage drive x1 trim_bits 3 name dcotrim_b3_x1}
set dco_topology [::tundra::dcostage::topology $dco]

test char-3.4 {the trim stage's A arcs are combinational at one enabled state each, and EN's is a three-state arc} -body {
    set description [::tundra::char::description $dco $dco_topology]
    set arcs [dict get $description arcs]
    set first [lindex $arcs 0]
    set last [lindex $arcs end]
    list [dict get $description three_states] [llength $arcs] \
        [dict get $first type] [dict get $first sense] [dict get $first states] \
        [dict get $last type] [dict get $last sense] [dict get $last disable_sense] [llength [dict get $last states]] \
        [lindex [dict get $last states] 0] [lindex [dict get $last states] end]
} -result {{Y !EN} 9 combinational negative_unate {{side {EN 1 T0 0 T1 0 T2 0} low 1 high 0}} three_state positive_unate negative_unate 16 {side {A 0 T0 0 T1 0 T2 0} enable 1 value 1} {side {A 1 T0 1 T1 1 T2 1} enable 1 value 0}}

test char-3.5 {an A arc without a when never takes a state in which Y is disabled} -body {
    set topology $dco_topology
    dict set topology timing arcs {{from A to Y}}
    set states [dict get [lindex [dict get [::tundra::char::description $dco $topology] arcs] 0] states]
    list [llength $states] [lsort -unique [lmap state $states {dict get $state side EN}]]
} -result {8 1}

test char-3.6 {a disabled state is left out in both directions of the moving pin} -body {
    # B disables the output when it is low, C when A is high: only B=1, C=0 is left
    ::tundra::char::states {A B C} !A A {} {!B|(C&A)}
} -result {{side {B 1 C 0} low 1 high 0}}

test char-3.7 {an arc from a trim bit, which never moves an enabled Y, fails} -body {
    set topology $dco_topology
    dict set topology timing arcs {{from T0 to Y}}
    ::tundra::char::description $dco $topology
} -returnCodes error -result {T0 never moves the output of '!A' while it is enabled}

foreach {number three_state message} {
    3.8 {!OE} {dcotrim_b3_x1: output Y: three_state: function '!OE' names OE, which has no value}
    3.9 {!EN&} {dcotrim_b3_x1: output Y: three_state: function '!EN&' cannot be read*}
    3.10 {EN+A} {dcotrim_b3_x1: output Y: three_state: function 'EN+A' holds '+'}
    3.11 {} {dcotrim_b3_x1: output Y: three_state: function '' is empty}
    3.12 {EN|!EN} {dcotrim_b3_x1: output Y: three_state 'EN|!EN' is 1 in every input state}
} {
    test char-$number "a three_state that cannot be used fails: '$three_state'" -body {
        set topology $dco_topology
        dict set topology timing outputs Y three_state $three_state
        ::tundra::char::description $dco $topology
    } -returnCodes error -match glob -result $message
}

test char-3.13 {a three_state that names a pin with no value fails when its states are listed} -body {
    set states [::tundra::char::three_state_states {A OE} !A EN OE]
    list $states [::tundra::char::three_state_senses $states]
} -returnCodes error -result {function 'EN' names EN, which has no value}

test char-3.14 {an active-low enable: enable on its falling edge, negative unate, and a positive disable} -body {
    set states [::tundra::char::three_state_states {A OE} !A OE OE]
    list $states [::tundra::char::three_state_senses $states]
} -result {{{side {A 0} enable 0 value 1} {side {A 1} enable 0 value 0}} {negative_unate positive_unate}}

test char-3.15 {an enable pin that also moves the enabled output is refused} -body {
    set topology $dco_topology
    dict set topology timing outputs Y {function A^EN three_state !EN&T0}
    dict set topology timing arcs {{from EN to Y}}
    ::tundra::char::description $dco $topology
} -returnCodes error -result {dcotrim_b3_x1: EN both enables Y and moves it while it is enabled, which the characteriser does not handle}

test char-3.16 {a pin that enables in some states and disables in others is non-unate} -body {
    ::tundra::char::three_state_senses [::tundra::char::three_state_states {A EN B} !A EN^B EN]
} -result {non_unate non_unate}

# results of an arc with two side states on a 1 x 2 grid
proc point {rise fall {capacitance 0.002}} {
    dict create rise [dict create delay $rise slew [expr {$rise / 2}] energy [expr {$rise / 10}]] \
        fall [dict create delay $fall slew [expr {$fall / 2}] energy [expr {$fall / 10}]] \
        capacitance_rise $capacitance capacitance_fall $capacitance
}
set arc {from A to Y states {{side {B 0}} {side {B 1}}}}
set grid {slews {0.04} loads {0.001 0.003}}

test char-4.1 {each table entry comes from the slower state, whichever state that is} -body {
    set results [dict create \
        {0 0 0} [point 0.050 0.061] {1 0 0} [point 0.052 0.060] \
        {0 0 1} [point 0.071 0.080] {1 0 1} [point 0.070 0.082]]
    set tables [::tundra::char::arc_tables $arc $grid $results]
    list [dict get $tables rise delay] [dict get $tables rise state] [dict get $tables fall delay] [dict get $tables fall state] \
        [dict get $tables rise slew] [lmap value [lindex [dict get $tables fall energy] 0] {format %.4g $value}]
} -result {{{0.052 0.071}} {{1 0}} {{0.061 0.082}} {{0 1}} {{0.026 0.0355}} {0.0061 0.0082}}

test char-4.2 {the same values in the other order pick the other state} -body {
    set results [dict create \
        {1 0 0} [point 0.050 0.061] {0 0 0} [point 0.052 0.060] \
        {1 0 1} [point 0.071 0.080] {0 0 1} [point 0.070 0.082]]
    set tables [::tundra::char::arc_tables $arc $grid $results]
    list [dict get $tables rise delay] [dict get $tables rise state] [dict get $tables fall delay] [dict get $tables fall state]
} -result {{{0.052 0.071}} {{0 1}} {{0.061 0.082}} {{1 0}}}

test char-4.3 {a missing point fails} -body {
    set results [dict create {0 0 0} [point 0.050 0.061] {1 0 0} [point 0.052 0.060] {0 0 1} [point 0.071 0.080]]
    ::tundra::char::arc_tables $arc $grid $results
} -returnCodes error -result {arc A to Y: no result for state 1 at slew 0, load 1}

test char-4.4 {pin capacitance is the greatest over the side states, in both orders} -setup {
    set saved $::tundra::char::nominal
    set ::tundra::char::nominal {slew 0 load 0}
} -body {
    set first [::tundra::char::arc_capacitance $arc [dict create {0 0 0} [point 0.05 0.06 0.0021] {1 0 0} [point 0.05 0.06 0.0023]]]
    set second [::tundra::char::arc_capacitance $arc [dict create {0 0 0} [point 0.05 0.06 0.0023] {1 0 0} [point 0.05 0.06 0.0021]]]
    list $first $second
} -cleanup {
    set ::tundra::char::nominal $saved
} -result {{rise 0.0023 fall 0.0023} {rise 0.0023 fall 0.0023}}

# an enable arc with four side states on a 1 x 2 grid: states 0 and 1 drive
# Y high once enabled, states 2 and 3 drive it low
set enable_arc {from EN to Y states {
    {side {A 0 T0 0} enable 1 value 1} {side {A 0 T0 1} enable 1 value 1}
    {side {A 1 T0 0} enable 1 value 0} {side {A 1 T0 1} enable 1 value 0}}}
proc enabled {edge delay {energy 0.003}} {
    dict create $edge [dict create delay $delay slew [expr {$delay / 2}] energy [expr {$delay / 10}]] \
        disable_energy $energy capacitance_rise 0.004 capacitance_fall 0.003
}

test char-4.5 {an enable table takes each edge from the slower of the states that give it, in both orders} -body {
    set picks {}
    foreach order {{0 1 2 3} {1 0 3 2}} {
        lassign $order a b c d
        set results [dict create \
            [list $a 0 0] [enabled rise 0.120] [list $b 0 0] [enabled rise 0.118] \
            [list $c 0 0] [enabled fall 0.041] [list $d 0 0] [enabled fall 0.043] \
            [list $a 0 1] [enabled rise 0.130] [list $b 0 1] [enabled rise 0.131] \
            [list $c 0 1] [enabled fall 0.052] [list $d 0 1] [enabled fall 0.050]]
        lassign [::tundra::char::three_state_edges $enable_arc] edges
        set tables [::tundra::char::arc_tables $enable_arc $grid $results {delay slew energy} $edges]
        lappend picks [dict get $tables rise delay] [dict get $tables rise state] [dict get $tables fall delay] [dict get $tables fall state]
    }
    set picks
} -result {{{0.120 0.131}} {{0 1}} {{0.043 0.052}} {{3 2}} {{0.120 0.131}} {{1 0}} {{0.043 0.052}} {{2 3}}}

test char-4.6 {a state that lacks the edge it should give fails} -body {
    set results [dict create {0 0 0} [enabled rise 0.12] {1 0 0} [enabled fall 0.118] {2 0 0} [enabled fall 0.041] {3 0 0} [enabled fall 0.043] \
        {0 0 1} [enabled rise 0.13] {1 0 1} [enabled rise 0.131] {2 0 1} [enabled fall 0.052] {3 0 1} [enabled fall 0.05]]
    lassign [::tundra::char::three_state_edges $enable_arc] edges
    ::tundra::char::arc_tables $enable_arc $grid $results {delay slew energy} $edges
} -returnCodes error -result {arc EN to Y: state 1 gives no rise edge at slew 0, load 0}

test char-4.7 {an arc none of whose states gives a rise fails} -body {
    ::tundra::char::arc_tables $enable_arc $grid {} delay {fall fall fall fall}
} -returnCodes error -result {arc EN to Y: no state gives a rise edge}

test char-4.8 {disable tables: 0 to Z is the rise, 1 to Z the fall, the slower state at each slew, repeated over the loads} -body {
    set picks {}
    foreach order {{0 1 2 3} {1 0 3 2}} {
        lassign $order a b c d
        set results [dict create \
            [list $a 0] {fall {delay 0.090}} [list $b 0] {fall {delay 0.095}} \
            [list $c 0] {rise {delay 0.004}} [list $d 0] {rise {delay 0.003}}]
        set tables [::tundra::char::disable_tables $enable_arc $grid $results]
        lappend picks [dict get $tables rise delay] [dict get $tables rise state] [dict get $tables fall delay] [dict get $tables fall state]
    }
    set picks
} -result {{{0.004 0.004}} {{2 2}} {{0.095 0.095}} {{1 1}} {{0.004 0.004}} {{3 3}} {{0.095 0.095}} {{0 0}}}

test char-4.9 {a disable table with a state missing fails} -body {
    ::tundra::char::disable_tables $enable_arc $grid {{0 0} {fall {delay 0.09}} {1 0} {fall {delay 0.095}} {2 0} {rise {delay 0.004}}}
} -returnCodes error -result {arc EN to Y: no result for state 3 at slew 0, load 0}

test char-4.10 {disable energy is the greatest over the states at the nominal load, in both orders, on the pin's falling edge} -setup {
    set saved $::tundra::char::nominal
    set ::tundra::char::nominal {slew 0 load 1}
} -body {
    set energies {}
    foreach order {{0 1 2 3} {3 2 1 0}} {
        lassign $order a b c d
        set results [dict create \
            [list $a 0 1] [enabled rise 0.12 0.0031] [list $b 0 1] [enabled rise 0.12 0.0029] \
            [list $c 0 1] [enabled fall 0.04 0.0025] [list $d 0 1] [enabled fall 0.04 0.0027] \
            [list $a 0 0] [enabled rise 0.12 0.0090]]
        lappend energies [::tundra::char::disable_energy $enable_arc $grid $results]
    }
    set energies
} -cleanup {
    set ::tundra::char::nominal $saved
} -result {{fall 0.0031} {fall 0.0031}}

test char-4.11 {a point without its disable energy fails} -setup {
    set saved $::tundra::char::nominal
    set ::tundra::char::nominal {slew 0 load 1}
} -body {
    ::tundra::char::disable_energy $enable_arc $grid [dict create {0 0 1} [enabled rise 0.12] {1 0 1} {rise {delay 0.12}}]
} -cleanup {
    set ::tundra::char::nominal $saved
} -returnCodes error -result {arc EN to Y: no disable energy for state 1 at slew 0}

# the jobs of the trim stage at the typical corner; only the netlist's port
# order is read, from the schematic netlist that xschem wrote for the stage
set dco_netlist [file join $root tests fixtures dcotrim_b3_x1_schematic.spice]
set typical {name typ_1p20V_25C process tt vdd 1.2 temp 25 res typ cap typ hbt typ}

test char-9.1 {the trim stage's jobs: an arc job for each code, an enable and a disable job, four capacitance jobs and the leakage} -body {
    set description [::tundra::char::description $dco $dco_topology]
    set jobs [::tundra::char::jobs $description $typical HEADER $dco_netlist [::tundra::char::grid x1]]
    set plan {}
    set analyses 0
    foreach job $jobs {
        set points [dict get $job points]
        set two [llength [lsearch -all -exact [lmap point $points {expr {[dict exists $point edges] ? [dict get $point edges] : ""}}] 2]]
        lappend plan [string range [dict get $job id] 28 end] [dict get $job type] [llength $points] $two
        incr analyses [llength $points]
    }
    list $plan $analyses
} -result {{arc1 arc 25 0 arc2 arc 25 0 arc3 arc 25 0 arc4 arc 25 0 arc5 arc 25 0 arc6 arc 25 0 arc7 arc 25 0 arc8 arc 25 0 arc9 enable 400 80 arc9_disable disable 80 0 cap_T0 capacitance 16 0 cap_T1 capacitance 16 0 cap_T2 capacitance 16 0 cap_Y capacitance 16 0 leakage leakage 32 0} 776}

test char-9.2 {no arc job of the trim stage sets EN low, and Y's capacitance job sets it low in every point} -body {
    set description [::tundra::char::description $dco $dco_topology]
    set levels {}
    foreach job [::tundra::char::jobs $description $typical HEADER $dco_netlist [::tundra::char::grid x1]] {
        switch -- [dict get $job type] {
            arc {
                foreach point [dict get $job points] {
                    lappend levels arc [dict get [lindex [dict get $job arc states] [dict get $point state]] side EN]
                }
            }
            capacitance {
                if {[dict get $job pin] eq "Y"} {
                    foreach point [dict get $job points] {
                        lappend levels Y [dict get $point params level_en]
                    }
                }
            }
        }
    }
    lsort -unique $levels
} -result {0 1 Y arc}

test char-9.3 {the enable deck holds Y through a conductance that is off at the operating point and before the edge} -body {
    set description [::tundra::char::description $dco $dco_topology]
    set deck [::tundra::char::deck $description $typical HEADER $dco_netlist EN enable Y]
    list [regexp -line {^\.param load=1e-15 ramp=1e-10 window=1e-9 start=5e-10$} $deck] \
        [regexp -line {^ven en 0 pwl\(0 \{rest\*vdd\} \{start\} \{rest\*vdd\} \{start\+ramp\} \{\(1-rest\)\*vdd\}} $deck] \
        [regexp -line {^vhold_y hold_y 0 pwl\(0 0 1e-11 0 2e-11 1e-2 \{start-6e-11\} 1e-2 \{start-4e-11\} 0\)$} $deck] \
        [regexp -line {^bhold_y y 0 i=v\(hold_y\)\*\(v\(y\)-v\(rail_y\)\)$} $deck] \
        [regexp -line {^cload_y y 0 \{load\}$} $deck] [regexp -line {^va a 0 \{level_a\*vdd\}$} $deck]
} -result {1 1 1 1 1 1}

test char-9.4 {the disable deck clamps Y and loads it with nothing else, and the output deck drives Y} -body {
    set description [::tundra::char::description $dco $dco_topology]
    set disable [::tundra::char::deck $description $typical HEADER $dco_netlist EN disable Y]
    set output [::tundra::char::deck $description $typical HEADER $dco_netlist Y output]
    list [regexp -line {^vclamp_y y 0 \{0.5\*vdd\}$} $disable] [regexp {cload_y|hold} $disable] \
        [regexp -line {^vy y 0 pwl\(0 0 \{start\} 0 \{start\+ramp\} \{vdd\}} $output] [regexp {cload_y} $output] \
        [regexp -line {^ven en 0 \{level_en\*vdd\}$} $output]
} -result {1 0 1 0 1}

foreach {number arguments message} {
    9.5 {EN sideways Y} {deck mode sideways is not known}
    9.6 {EN enable Z} {a enable deck needs an output, not 'Z'}
    9.7 {EN output} {an output deck moves an output, not 'EN'}
} {
    test char-$number "a deck that cannot be made is refused: $arguments" -body {
        set description [::tundra::char::description $dco $dco_topology]
        ::tundra::char::deck $description $typical HEADER $dco_netlist {*}$arguments
    } -returnCodes error -result $message
}

test char-9.9 {a capacitance job for an output that is never disabled is refused} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set description [::tundra::char::description $cell [::tundra::tdcdly::topology $cell]]
    ::tundra::char::capacitance_points $description Y [::tundra::char::grid x1]
} -returnCodes error -result {Y is an output that is never disabled, so its capacitance cannot be measured}

test char-9.8 {tdcdly_x1 keeps its two jobs, and its arc deck has no three-state parts} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set description [::tundra::char::description $cell [::tundra::tdcdly::topology $cell]]
    set netlist [file join $root tests cases characterise broken tdcdly_x1.spice]
    set jobs [::tundra::char::jobs $description $typical HEADER $netlist [::tundra::char::grid x1]]
    set deck [dict get [lindex $jobs 0] deck]
    list [lmap job $jobs {dict get $job id}] [lmap job $jobs {llength [dict get $job points]}] \
        [regexp {rest|rail|hold|clamp} $deck] [regexp -line {^\.param load=1e-15 ramp=1e-10 window=1e-9 start=1e-10$} $deck]
} -result {{tdcdly_x1_typ_1p20V_25C_arc1 tdcdly_x1_typ_1p20V_25C_leakage} {25 2} 0 1}

# results of every job of the tri-state inverter on a 1 x 1 grid, with the
# figures of each state that the tests below change
set tsinv_cell {name tsinv_x1 drive x1}
set tsinv_topology {
    ports {{A input} {EN input} {Y output} {VDD power} {VSS ground}}
    timing {outputs {Y {function !A three_state !EN}} arcs {{from A to Y} {from EN to Y}}}
}
proc tsinv_results {{y_capacitance {0.013 0.014}}} {
    set prefix tsinv_x1_typ_1p20V_25C
    set arc [dict create rise {delay 0.05 slew 0.04 energy 0.004} fall {delay 0.045 slew 0.03 energy 0.005} \
        capacitance_rise 0.0021 capacitance_fall 0.0022]
    lassign $y_capacitance first second
    dict create \
        ${prefix}_arc1 [dict create results [dict create {0 0 0} $arc]] \
        ${prefix}_arc2 [dict create results [dict create \
            {0 0 0} {rise {delay 0.11 slew 0.06 energy 0.019} disable_energy 0.0027 capacitance_rise 0.0031 capacitance_fall 0.0025} \
            {1 0 0} {fall {delay 0.035 slew 0.04 energy 0.009} disable_energy 0.0023 capacitance_rise 0.0033 capacitance_fall 0.0024}]] \
        ${prefix}_arc2_disable [dict create results [dict create {0 0} {fall {delay 0.09}} {1 0} {rise {delay 0.004}}]] \
        ${prefix}_cap_Y [dict create results [dict create !A&!EN [dict create capacitance_rise $first capacitance_fall 0.012] \
            A&!EN [dict create capacitance_rise $second capacitance_fall 0.011]]] \
        ${prefix}_leakage [dict create results {{{A 0 EN 0} 60.0} {{A 0 EN 1} 70.0} {{A 1 EN 0} 80.0} {{A 1 EN 1} 90.0}}]
}

test char-10.1 {the tri-state inverter's library: Y's three_state, capacitance and three arcs, EN's capacitance and disable energy} -setup {
    set saved $::tundra::char::nominal
    set ::tundra::char::nominal {slew 0 load 0}
} -body {
    set description [::tundra::char::description $tsinv_cell $tsinv_topology]
    set plan [dict create description $description grid {slews {0.04} loads {0.003}} area 5.0]
    set cell [dict get [::tundra::char::library $plan $typical [tsinv_results]] cell]
    set y [dict get $cell outputs Y]
    list [dict get $y three_state] [dict get $y capacitance] [lmap arc [dict get $y arcs] {dict get $arc type}] \
        [lmap arc [dict get $y arcs] {dict get $arc sense}] [dict get [lindex [dict get $y arcs] 2] tables] \
        [dict get $cell inputs EN] [dict get $cell inputs A] [llength [dict get $cell leakage]]
} -cleanup {
    set ::tundra::char::nominal $saved
} -result {!EN {rise 0.014 fall 0.012} {combinational three_state_enable three_state_disable} {negative_unate positive_unate negative_unate} {rise {delay 0.004 state 1} fall {delay 0.09 state 0}} {rise 0.0033 fall 0.0025 power {fall 0.0027}} {rise 0.0021 fall 0.0022} 4}

test char-10.2 {Y's capacitance is the greater over its states in the other order too} -setup {
    set saved $::tundra::char::nominal
    set ::tundra::char::nominal {slew 0 load 0}
} -body {
    set description [::tundra::char::description $tsinv_cell $tsinv_topology]
    set plan [dict create description $description grid {slews {0.04} loads {0.003}} area 5.0]
    dict get [::tundra::char::library $plan $typical [tsinv_results {0.014 0.013}]] cell outputs Y capacitance
} -cleanup {
    set ::tundra::char::nominal $saved
} -result {rise 0.014 fall 0.012}

test char-10.3 {a library without the disable job's results fails and names the job} -setup {
    set saved $::tundra::char::nominal
    set ::tundra::char::nominal {slew 0 load 0}
} -body {
    set description [::tundra::char::description $tsinv_cell $tsinv_topology]
    set plan [dict create description $description grid {slews {0.04} loads {0.003}} area 5.0]
    ::tundra::char::library $plan $typical [dict remove [tsinv_results] tsinv_x1_typ_1p20V_25C_arc2_disable]
} -cleanup {
    set ::tundra::char::nominal $saved
} -returnCodes error -result {tsinv_x1 at typ_1p20V_25C: no result of tsinv_x1_typ_1p20V_25C_arc2_disable}

test char-10.4 {a library whose capacitance job has no state fails} -setup {
    set saved $::tundra::char::nominal
    set ::tundra::char::nominal {slew 0 load 0}
} -body {
    set description [::tundra::char::description $tsinv_cell $tsinv_topology]
    set plan [dict create description $description grid {slews {0.04} loads {0.003}} area 5.0]
    set results [tsinv_results]
    dict set results tsinv_x1_typ_1p20V_25C_cap_Y results {}
    ::tundra::char::library $plan $typical $results
} -cleanup {
    set ::tundra::char::nominal $saved
} -returnCodes error -result {tsinv_x1 at typ_1p20V_25C: no state of Y gives a capacitance}

test char-5.1 {leakage is the power that every source delivers} -body {
    set lines {{ngspice 57 -> print i(vvdd) i(va)} {i(vvdd) = -8.49290e-11} {i(va) = -1.2e-11}}
    # 1.2 V x 84.929 pA + 1.2 V x 12 pA
    format %.3f [::tundra::char::leakage_from $lines {vvdd 1.2 va 1.2}]
} -result 116.315

foreach {number lines message} {
    5.2 {{i(vvdd) = -8.49290e-11}} {no value of i(va) in the operating point's output}
    5.3 {{i(vvdd) = -8.4929x-11} {i(va) = 0}} {i(vvdd) = -8.4929x-11 is not a number}
    5.4 {{i(vvdd) = -8.49290e-11} {i(vvdd) = -8.49290e-11} {i(va) = 0}} {two values of i(vvdd) in one operating point}
    5.5 {{i(vvdd) = 1e-15} {i(va) = 0}} {the sources deliver -0.0012 pW: not a leakage}
    5.6 {} {no value of i(vvdd) in the operating point's output}
} {
    test char-$number "leakage output that cannot be used fails" -body {
        ::tundra::char::leakage_from $lines {vvdd 1.2 va 1.2}
    } -returnCodes error -result $message
}

test char-5.7 {a supply just above zero is taken, one just below is not} -body {
    list [format %.4f [::tundra::char::leakage_from {{i(vvdd) = -1e-16} {i(va) = 0}} {vvdd 1.0 va 0}]] \
        [catch {::tundra::char::leakage_from {{i(vvdd) = 1e-16} {i(va) = 0}} {vvdd 1.0 va 0}}]
} -result {0.0001 1}

test char-6.1 {the locked limits give the two corners} -body {
    set corners [::tundra::corners::read [file join $root signoff tundra.limits.toml]]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner res]
    }
    set names
} -result {typ_1p20V_25C tt 1.2 typ slow_1p08V_125C ss 1.08 wcs}

foreach {number file message} {
    6.2 no_name.toml {*the corner at line 1 has no name}
    6.3 garbled.toml {*line 4: vdd = 1.2V is neither a quoted string nor a number}
    6.4 unknown_key.toml {*line 5: the characteriser does not know the corner key params}
    6.5 repeated_key.toml {*line 5: vdd is given twice in one corner}
    6.6 no_corner.toml {*no \[\[corner\]\] table}
    6.7 missing.toml {*no such file}
    6.8 not_a_pair.toml {*line 3: 'process' is not a key and a value}
} {
    test char-$number "a corner file that cannot be used fails: $file" -body {
        ::tundra::corners::read [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test char-7.1 {each corner's header has the same lines as signoff's own deck} -body {
    set corners [::tundra::corners::read [file join $root signoff tundra.limits.toml]]
    set differ {}
    foreach corner $corners {
        set channel [open [file join $fixtures logic_head_[dict get $corner name].sp]]
        set theirs [lrange [split [string trim [read $channel]] \n] 1 end]
        close $channel
        regexp {^\.lib (\S+)/cornerMOSlv.lib} [lindex $theirs 0] -> models
        set ours [split [::tundra::corners::header $corner $models] \n]
        foreach a $ours b $theirs {
            if {[string trim $a] ne [string trim $b]} {
                lappend differ "[dict get $corner name]: '$a' against '$b'"
            }
        }
    }
    set differ
} -result {}

test char-7.2 {a process without a diode section is refused} -body {
    ::tundra::corners::header {name odd process sf vdd 1.2 temp 25 res typ cap typ hbt typ} /models
} -returnCodes error -result {corner odd: process sf has no diode section in the kit}

# a flip-flop stand-in: its clock-to-output delay grows as the margin shrinks
# and it stops capturing below 20 ps
proc stand_in {margin} {
    if {$margin < 20e-12} {
        return ""
    }
    return [expr {50e-12 + 1e-21 / ($margin - 15e-12)}]
}
proc works {margin} {
    ::tundra::char::pushed_out [stand_in $margin] 50.2e-12
}

test char-8.1 {bisection ends on the passing side within its last bracket} -body {
    # 50 ps + 1e-21 / (m - 15 ps) reaches 1.1 x 50.2 ps at m = 15 ps + 1e-21 / 5.22e-12 = 206.57 ps
    set found [::tundra::char::bisect works 400e-12 0 16]
    list [expr {$found >= 206.56e-12}] [expr {$found - 206.57e-12 < 400e-12 / 65536 + 0.01e-12}]
} -result {1 1}

test char-8.2 {a delay just past 10 % longer fails, one just inside works} -body {
    list [::tundra::char::pushed_out 55.0e-12 50e-12] [::tundra::char::pushed_out 55.01e-12 50e-12] \
        [::tundra::char::pushed_out {} 50e-12]
} -result {1 0 0}

test char-8.3 {a bracket whose safe end fails, or whose unsafe end works, is refused} -body {
    list [catch {::tundra::char::bisect works 100e-12 0 8} first] $first \
        [catch {::tundra::char::bisect works 400e-12 300e-12 8} second] $second
} -result {1 {the cell fails even at 100e-12} 1 {the cell still works at 300e-12, so the search bracket holds no limit}}

test char-8.4 {a search runs a fixed number of probes} -body {
    set ::probes 0
    proc counted {margin} {
        incr ::probes
        works $margin
    }
    ::tundra::char::bisect counted 400e-12 0 10
    set ::probes
} -result 12

cleanupTests
