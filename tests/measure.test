# Waveform reading and the characteriser's measurements, on waveforms whose
# figures are written out in the comments below

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases measure]
lappend auto_path [file join $root tundra]
package require tundra

set names {v(a) v(y) i(vvdd) i(va)}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# arc.wave, at vdd 1.2 V: A rises from 1.0 to 1.1 ns and Y from 1.2 to 1.4 ns;
# A falls from 2.0 to 2.1 ns and Y from 2.2 to 2.5 ns. The supply draws 10 uA
# throughout, plus triangles of 1 mA over 0.2 ns and 0.5 mA over 0.3 ns; A's
# source gives triangles of 24 uA over 0.2 ns.

test measure-1.1 {a wrdata file is read column by column} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    list [dict keys $wave] [llength [dict get $wave time]] [lindex [dict get $wave v(y)] 4]
} -result {{time v(a) v(y) i(vvdd) i(va)} 12 6.00000000e-01}

foreach {number file message} {
    1.2 missing.wave {*no waveform file}
    1.3 no_current.wave {*header*does not name time v(a) v(y) i(vvdd) i(va)}
    1.4 garbled.wave {*line 7: '1.2e+00x' is not a number}
    1.5 short.wave {*line 9: 3 fields, 5 expected}
    1.6 backwards.wave {*line 6: time 1.15000000e-09 runs backwards}
    1.7 nan.wave {*line 8: 'nan' is not a number}
    1.8 empty.wave {*1 lines, a transient needs*}
} {
    test measure-$number "a broken waveform file fails: $file" -body {
        ::tundra::measure::read_wrdata [file join $cases $file] $names
    } -returnCodes error -match glob -result $message
}

test measure-1.9 {a column asked for under another name fails} -body {
    ::tundra::measure::read_wrdata [file join $cases arc.wave] {v(a) v(z) i(vvdd) i(va)}
} -returnCodes error -match glob -result {*column 'v(y)' where 'v(z)' was asked for}

test measure-2.1 {crossings are interpolated between points} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    set times [dict get $wave time]
    list [near [::tundra::measure::cross $times [dict get $wave v(a)] 0.6 rise] 1.05e-9] \
        [near [::tundra::measure::cross $times [dict get $wave v(a)] 0.6 fall] 2.05e-9] \
        [near [::tundra::measure::cross_before $times [dict get $wave v(y)] 0.24 rise 1.3e-9] 1.24e-9]
} -result {1 1 1}

test measure-2.2 {a level just below the peak is crossed, one just above is not} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    set times [dict get $wave time]
    set below [::tundra::measure::cross $times [dict get $wave v(y)] 1.1999 rise]
    list [expr {$below > 1.39e-9 && $below < 1.4e-9}] \
        [catch {::tundra::measure::cross $times [dict get $wave v(y)] 1.2001 rise} message] $message
} -result {1 1 {no rise through 1.2001 after -inf}}

test measure-2.3 {a crossing before the start time is not taken} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    ::tundra::measure::cross [dict get $wave time] [dict get $wave v(a)] 0.6 rise 1.06e-9
} -returnCodes error -result {no rise through 0.6 after 1.06e-9}

test measure-3.1 {the integral of a triangle is half its base times its height} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    set times [dict get $wave time]
    # 24 uA over 0.2 ns: 2.4 fC
    near [::tundra::measure::integral $times [dict get $wave i(va)] 1.0e-9 1.2e-9] -2.4e-15
} -result 1

test measure-3.2 {an integral between points takes the interpolated ends} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    # the first half of the triangle: 1.2 fC
    near [::tundra::measure::integral [dict get $wave time] [dict get $wave i(va)] 0.5e-9 1.1e-9] -1.2e-15
} -result 1

test measure-3.3 {a time outside the waveform fails} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    ::tundra::measure::value_at [dict get $wave time] [dict get $wave v(a)] 3.02e-9
} -returnCodes error -match glob -result {time 3.02e-9 lies outside the waveform*}

test measure-4.1 {an edge gives the delay from 50 % to 50 % and the slew from 20 % to 80 %} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    set rise [::tundra::measure::edge $wave v(a) v(y) rise rise 1.2 1e-9]
    set fall [::tundra::measure::edge $wave v(a) v(y) fall fall 1.2 2e-9]
    # rise: 1.30 - 1.05 ns and 1.36 - 1.24 ns; fall: 2.35 - 2.05 ns and 0.6 x 0.3 ns
    list [near [dict get $rise delay] 0.25e-9] [near [dict get $rise slew] 0.12e-9] \
        [near [dict get $fall delay] 0.30e-9] [near [dict get $fall slew] 0.18e-9]
} -result {1 1 1 1}

test measure-4.2 {an output edge of the wrong sense is not found} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    ::tundra::measure::edge $wave v(a) v(y) fall rise 1.2 2e-9
} -returnCodes error -result {no rise through 0.6 after 2e-9}

test measure-4.3 {an output just outside 1 % of its rail has not settled, one just inside has} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    # Y rises at 6 V/ns between 1.3 and 1.4 ns: 11.88 mV below the rail at 1.39802 ns
    set inside [::tundra::measure::settled $wave v(y) 1.2 1.2 1.39802e-9]
    list [near $inside 1.18812 1e-6] [catch {::tundra::measure::settled $wave v(y) 1.2 1.2 1.39798e-9} message] $message
} -match glob -result {1 1 {v(y) is at 1.188 V at 1.398e-09 s, not within 1 % of vdd of 1.2 V}}

test measure-5.1 {an arc point's figures against the hand calculation} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    set arc {from A to Y}
    set state {side {} low 0 high 1}
    set point [::tundra::char::measure_arc $wave $arc $state {window 1e-9 load 1e-14} 1.2]
    # rise energy: 1.2 V x 0.1 pC less 10 fF x 1.44 V2; fall energy: 1.2 V x 0.075 pC.
    # The 10 uA that flows throughout is leakage and is taken off. A takes
    # 2.4 fC over 1.2 V both ways: 2 fF.
    list [near [dict get $point rise delay] 0.25] [near [dict get $point rise slew] 0.12] \
        [near [dict get $point fall delay] 0.30] [near [dict get $point fall slew] 0.18] \
        [near [dict get $point rise energy] [expr {0.12 - 0.0144}] 1e-6] [near [dict get $point fall energy] 0.09 1e-6] \
        [near [dict get $point capacitance_rise] 0.002 1e-6] [near [dict get $point capacitance_fall] 0.002 1e-6]
} -cleanup {
    set ::tundra::char::start $saved
} -result {1 1 1 1 1 1 1 1}

test measure-5.2 {an inverting arc asked of a buffer's waveform fails, because Y falls only in the next window} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    ::tundra::char::measure_arc $wave {from A to Y} {side {} low 1 high 0} {window 1e-9 load 1e-14} 1.2
} -cleanup {
    set ::tundra::char::start $saved
} -returnCodes error -result {y crosses half vdd after its window ends}

test measure-5.3 {an output that has not settled when its window ends fails} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $names]
    # a window of 0.395 ns ends while Y still rises
    ::tundra::char::measure_arc $wave {from A to Y} {side {} low 0 high 1} {window 0.395e-9 load 1e-14} 1.2
} -cleanup {
    set ::tundra::char::start $saved
} -returnCodes error -match glob -result {v(y) is at*not within 1 % of vdd*}

cleanupTests
