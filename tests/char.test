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

test char-3.2 {a three-state output is refused by name until the characteriser handles it} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict set topology timing outputs Y three_state !A
    ::tundra::char::description $cell $topology
} -returnCodes error -result {tdcdly_x1: output Y: the characteriser does not handle 'three_state' yet}

test char-3.3 {an arc from a pin that is not an input fails} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict set topology timing arcs {{from Y to Y}}
    ::tundra::char::description $cell $topology
} -returnCodes error -result {tdcdly_x1: arc from Y, which is not an input port}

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
