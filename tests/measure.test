# Waveform reading and the characteriser's measurements, on waveforms whose
# figures are written out in the comments below

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases measure]
lappend auto_path [file join $root tundra]
package require tundra

set names {v(a) v(y) i(vvdd) i(va)}
set arc_names [concat $names v(charge_vdd) v(charge_a)]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# arc.wave, at vdd 1.2 V: A rises from 1.0 to 1.1 ns and Y from 1.2 to 1.4 ns;
# A falls from 2.0 to 2.1 ns and Y from 2.2 to 2.5 ns. The supply draws 10 uA
# throughout, plus triangles of 1 mA over 0.2 ns and 0.5 mA over 0.3 ns; A's
# source gives triangles of 24 uA over 0.2 ns. As in the characteriser's
# decks, v(charge_X) is the integrator of source X's current over 1 nF: the
# running integral of the current less its value at 0, negated, over 1 nF.

test measure-1.1 {a wrdata file is read column by column} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    list [dict keys $wave] [llength [dict get $wave time]] [lindex [dict get $wave v(y)] 4]
} -result {{time v(a) v(y) i(vvdd) i(va) v(charge_vdd) v(charge_a)} 12 6.00000000e-01}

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
    ::tundra::measure::read_wrdata [file join $cases arc.wave] {v(a) v(z) i(vvdd) i(va) v(charge_vdd) v(charge_a)}
} -returnCodes error -match glob -result {*column 'v(y)' where 'v(z)' was asked for}

test measure-2.1 {crossings are interpolated between points} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    set times [dict get $wave time]
    list [near [::tundra::measure::cross $times [dict get $wave v(a)] 0.6 rise] 1.05e-9] \
        [near [::tundra::measure::cross $times [dict get $wave v(a)] 0.6 fall] 2.05e-9] \
        [near [::tundra::measure::cross_before $times [dict get $wave v(y)] 0.24 rise 1.3e-9] 1.24e-9]
} -result {1 1 1}

test measure-2.2 {a level just below the peak is crossed, one just above is not} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    set times [dict get $wave time]
    set below [::tundra::measure::cross $times [dict get $wave v(y)] 1.1999 rise]
    list [expr {$below > 1.39e-9 && $below < 1.4e-9}] \
        [catch {::tundra::measure::cross $times [dict get $wave v(y)] 1.2001 rise} message] $message
} -result {1 1 {no rise through 1.2001 after -inf}}

test measure-2.3 {a crossing before the start time is not taken} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    ::tundra::measure::cross [dict get $wave time] [dict get $wave v(a)] 0.6 rise 1.06e-9
} -returnCodes error -result {no rise through 0.6 after 1.06e-9}

test measure-3.1 {the integral of a triangle is half its base times its height} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    set times [dict get $wave time]
    # 24 uA over 0.2 ns: 2.4 fC
    near [::tundra::measure::integral $times [dict get $wave i(va)] 1.0e-9 1.2e-9] -2.4e-15
} -result 1

test measure-3.2 {an integral between points takes the interpolated ends} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    # the first half of the triangle: 1.2 fC
    near [::tundra::measure::integral [dict get $wave time] [dict get $wave i(va)] 0.5e-9 1.1e-9] -1.2e-15
} -result 1

test measure-3.3 {a time outside the waveform fails} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    ::tundra::measure::value_at [dict get $wave time] [dict get $wave v(a)] 3.02e-9
} -returnCodes error -match glob -result {time 3.02e-9 lies outside the waveform*}

test measure-4.1 {an edge gives the delay from 50 % to 50 % and the slew from 20 % to 80 %} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    set rise [::tundra::measure::edge $wave v(a) v(y) rise rise 1.2 1e-9]
    set fall [::tundra::measure::edge $wave v(a) v(y) fall fall 1.2 2e-9]
    # rise: 1.30 - 1.05 ns and 1.36 - 1.24 ns; fall: 2.35 - 2.05 ns and 0.6 x 0.3 ns
    list [near [dict get $rise delay] 0.25e-9] [near [dict get $rise slew] 0.12e-9] \
        [near [dict get $fall delay] 0.30e-9] [near [dict get $fall slew] 0.18e-9]
} -result {1 1 1 1}

test measure-4.2 {an output edge of the wrong sense is not found} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    ::tundra::measure::edge $wave v(a) v(y) fall rise 1.2 2e-9
} -returnCodes error -result {no rise through 0.6 after 2e-9}

test measure-4.3 {an output just outside 1 % of its rail has not settled, one just inside has} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    # Y rises at 6 V/ns between 1.3 and 1.4 ns: 11.88 mV below the rail at 1.39802 ns
    set inside [::tundra::measure::settled $wave v(y) 1.2 1.2 1.39802e-9]
    list [near $inside 1.18812 1e-6] [catch {::tundra::measure::settled $wave v(y) 1.2 1.2 1.39798e-9} message] $message
} -match glob -result {1 1 {v(y) is at 1.188 V at 1.398e-09 s, not within 1 % of vdd of 1.2 V}}

test measure-5.1 {an arc point's figures against the hand calculation} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    set arc {from A to Y}
    set state {side {} low 0 high 1}
    set point [::tundra::char::measure_arc $wave $arc $state {window 1e-9 load 1e-14} 1.2]
    # rise energy: 1.2 V x (0.1 pC and 10 uA over the 1 ns window) less 10 fF
    # x 1.44 V2; fall energy: 1.2 V x (0.075 pC and 0.01 pC). The 10 uA that
    # flows throughout stays in. A takes 2.4 fC over 1.2 V both ways: 2 fF.
    list [near [dict get $point rise delay] 0.25] [near [dict get $point rise slew] 0.12] \
        [near [dict get $point fall delay] 0.30] [near [dict get $point fall slew] 0.18] \
        [near [dict get $point rise energy] [expr {0.132 - 0.0144}] 1e-6] [near [dict get $point fall energy] 0.102 1e-6] \
        [near [dict get $point capacitance_rise] 0.002 1e-6] [near [dict get $point capacitance_fall] 0.002 1e-6]
} -cleanup {
    set ::tundra::char::start $saved
} -result {1 1 1 1 1 1 1 1}

test measure-5.2 {an inverting arc asked of a buffer's waveform fails, because Y falls only in the next window} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    ::tundra::char::measure_arc $wave {from A to Y} {side {} low 1 high 0} {window 1e-9 load 1e-14} 1.2
} -cleanup {
    set ::tundra::char::start $saved
} -returnCodes error -result {y crosses half vdd after its window ends}

test measure-5.3 {an output that has not settled when its window ends fails} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    # a window of 0.395 ns ends while Y still rises
    ::tundra::char::measure_arc $wave {from A to Y} {side {} low 0 high 1} {window 0.395e-9 load 1e-14} 1.2
} -cleanup {
    set ::tundra::char::start $saved
} -returnCodes error -match glob -result {v(y) is at*not within 1 % of vdd*}

test measure-6.1 {extremes take the points inside and both interpolated ends} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    # Y rises 1.3 to 1.4 ns and falls 2.2 to 2.5 ns: 0.6 V at 1.3 ns, 0.6 V at 2.35 ns
    list [::tundra::measure::extremes [dict get $wave time] [dict get $wave v(y)] 1.3e-9 2.35e-9] \
        [catch {::tundra::measure::extremes [dict get $wave time] [dict get $wave v(y)] 2e-9 1e-9} message] $message
} -result {{0.6 1.2} 1 {extremes from 2e-9 to 1e-9 run backwards}}

# enable.wave, at vdd 1.2 V: EN rises from 1.0 to 1.1 ns and Y, held at 0
# before, rises from 1.2 to 1.4 ns. EN falls from 2.0 to 2.1 ns and Y, now
# disabled, is kicked to 1.25 V. The supply draws 10 uA throughout, plus
# triangles of 1 mA over 0.2 ns and 0.2 mA over 0.2 ns. EN's source gives
# 24 uA over 0.2 ns on the rise and takes 12 uA over 0.2 ns on the fall.
set enable_names {v(en) v(y) i(vvdd) i(ven) v(charge_vdd) v(charge_en)}
set enable_arc {from EN to Y}
set high_state {side {A 0} enable 1 value 1}

test measure-7.1 {an enable point's figures against the hand calculation} -setup {
    set saved $::tundra::char::enable_start
    set ::tundra::char::enable_start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases enable.wave] $enable_names]
    set point [::tundra::char::measure_enable $wave $enable_arc $high_state {window 1e-9 load 1e-14} 1.2]
    # delay 1.30 - 1.05 ns, slew 1.36 - 1.24 ns; enable energy 1.2 V x (0.1 pC
    # and 10 uA over 1 ns) less 10 fF x 1.44 V2, disable energy 1.2 V x (0.02
    # pC and 0.01 pC); EN takes 2.4 fC rising and gives back 1.2 fC falling
    # over 1.2 V
    list [dict keys $point] [near [dict get $point rise delay] 0.25] [near [dict get $point rise slew] 0.12] \
        [near [dict get $point rise energy] [expr {0.132 - 0.0144}] 1e-6] [near [dict get $point disable_energy] 0.036 1e-6] \
        [near [dict get $point capacitance_rise] 0.002 1e-6] [near [dict get $point capacitance_fall] 0.001 1e-6]
} -cleanup {
    set ::tundra::char::enable_start $saved
} -result {{rise capacitance_rise disable_energy capacitance_fall} 1 1 1 1 1 1}

test measure-7.2 {an enable point of one edge leaves the disable edge out} -setup {
    set saved $::tundra::char::enable_start
    set ::tundra::char::enable_start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases enable.wave] $enable_names]
    dict keys [::tundra::char::measure_enable $wave $enable_arc $high_state {window 1e-9 load 1e-14} 1.2 1]
} -cleanup {
    set ::tundra::char::enable_start $saved
} -result {rise capacitance_rise}

test measure-7.3 {an enable that should drive low fails on this waveform, because Y does not start at the other rail} -setup {
    set saved $::tundra::char::enable_start
    set ::tundra::char::enable_start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases enable.wave] $enable_names]
    ::tundra::char::measure_enable $wave $enable_arc {side {A 1} enable 1 value 0} {window 1e-9 load 1e-14} 1.2
} -cleanup {
    set ::tundra::char::enable_start $saved
} -returnCodes error -result {v(y) is at 0 V at 1e-09 s, not within 1 % of vdd of 1.2 V}

test measure-7.4 {an enable on the falling edge of its pin fails, because the pin falls only in the next window} -setup {
    set saved $::tundra::char::enable_start
    set ::tundra::char::enable_start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases enable.wave] $enable_names]
    ::tundra::char::measure_enable $wave $enable_arc {side {A 0} enable 0 value 1} {window 1e-9 load 1e-14} 1.2
} -cleanup {
    set ::tundra::char::enable_start $saved
} -returnCodes error -result {en crosses half vdd after its window ends}

test measure-7.5 {a disabled output that is kicked past half vdd fails} -setup {
    set saved $::tundra::char::enable_start
    set ::tundra::char::enable_start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases enable_kicked.wave] $enable_names]
    ::tundra::char::measure_enable $wave $enable_arc $high_state {window 1e-9 load 1e-14} 1.2
} -cleanup {
    set ::tundra::char::enable_start $saved
} -returnCodes error -result {y crosses half vdd while it is disabled}

test measure-7.6 {an enable whose output crosses half vdd after its window fails} -setup {
    set saved $::tundra::char::enable_start
    set ::tundra::char::enable_start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases enable.wave] $enable_names]
    ::tundra::char::measure_enable $wave $enable_arc $high_state {window 0.25e-9 load 1e-14} 1.2
} -cleanup {
    set ::tundra::char::enable_start $saved
} -returnCodes error -result {y crosses half vdd after its window ends}

test measure-7.7 {an output 11.9 mV from its other rail when the enable starts is taken, one 12.1 mV away is not} -setup {
    set saved $::tundra::char::enable_start
    set ::tundra::char::enable_start 1e-9
} -body {
    set inside [::tundra::measure::read_wrdata [file join $cases enable_start_inside.wave] $enable_names]
    set outside [::tundra::measure::read_wrdata [file join $cases enable_start_outside.wave] $enable_names]
    list [dict exists [::tundra::char::measure_enable $inside $enable_arc $high_state {window 1e-9 load 1e-14} 1.2] rise] \
        [catch {::tundra::char::measure_enable $outside $enable_arc $high_state {window 1e-9 load 1e-14} 1.2} message] $message
} -cleanup {
    set ::tundra::char::enable_start $saved
} -result {1 1 {v(y) is at 0.0121 V at 1e-09 s, not within 1 % of vdd of 0.0 V}}

test measure-7.8 {a disabled output kicked to 0.1 mV above half vdd is taken, one 0.1 mV below is not} -setup {
    set saved $::tundra::char::enable_start
    set ::tundra::char::enable_start 1e-9
} -body {
    set inside [::tundra::measure::read_wrdata [file join $cases disabled_inside.wave] $enable_names]
    set outside [::tundra::measure::read_wrdata [file join $cases disabled_outside.wave] $enable_names]
    list [dict exists [::tundra::char::measure_enable $inside $enable_arc $high_state {window 1e-9 load 1e-14} 1.2] disable_energy] \
        [catch {::tundra::char::measure_enable $outside $enable_arc $high_state {window 1e-9 load 1e-14} 1.2} message] $message
} -cleanup {
    set ::tundra::char::enable_start $saved
} -result {1 1 {y crosses half vdd while it is disabled}}

# disable.wave: EN falls from 1.0 to 1.1 ns, through half vdd at 1.05 ns.
# The driver gives 100 uA into the clamp until 1.05 ns, then straight down
# to 5 uA at 1.25 ns, where it stays.
set disable_names {v(en) i(vclamp_y)}

test measure-8.1 {a disable delay runs to 10 % of the enabled current, against a hand calculation} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases disable.wave] $disable_names]
    set point [::tundra::char::measure_disable $wave $enable_arc $high_state {window 1e-9} 1.2]
    # 10 uA is 0.9 / 0.95 of the way down the line from 1.05 to 1.25 ns
    list [dict keys $point] [near [dict get $point fall delay] [expr {0.9 / 0.95 * 0.2}] 1e-6]
} -cleanup {
    set ::tundra::char::start $saved
} -result {fall 1}

test measure-8.2 {a driver that should pull low fails on a current that pushes high} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases disable.wave] $disable_names]
    ::tundra::char::measure_disable $wave $enable_arc {side {A 1} enable 1 value 0} {window 1e-9} 1.2
} -cleanup {
    set ::tundra::char::start $saved
} -returnCodes error -result {y, driven low, gives 0.0001 A into half vdd, which is no driver}

test measure-8.3 {a driver just above the least current is taken, one just below is not} -setup {
    set saved [list $::tundra::char::start $::tundra::char::least_drive]
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases disable.wave] $disable_names]
    set ::tundra::char::least_drive 0.99e-4
    set taken [dict exists [::tundra::char::measure_disable $wave $enable_arc $high_state {window 1e-9} 1.2] fall]
    set ::tundra::char::least_drive 1.01e-4
    list $taken [catch {::tundra::char::measure_disable $wave $enable_arc $high_state {window 1e-9} 1.2}]
} -cleanup {
    lassign $saved ::tundra::char::start ::tundra::char::least_drive
} -result {1 1}

test measure-8.4 {a driver left at 5 % is released at a 5.1 % share, and still driven at 4.9 %} -setup {
    set saved [list $::tundra::char::start $::tundra::char::release_share]
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases disable.wave] $disable_names]
    set ::tundra::char::release_share 0.051
    set released [dict exists [::tundra::char::measure_disable $wave $enable_arc $high_state {window 1e-9} 1.2] fall]
    set ::tundra::char::release_share 0.049
    list $released [catch {::tundra::char::measure_disable $wave $enable_arc $high_state {window 1e-9} 1.2} message] $message
} -cleanup {
    lassign $saved ::tundra::char::start ::tundra::char::release_share
} -result {1 1 {y is still driven with 5e-06 A when its window ends}}

test measure-8.5 {a driver still on when its window ends fails} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases disable.wave] $disable_names]
    # the window ends at 1.2 ns, before the current reaches 10 uA
    ::tundra::char::measure_disable $wave $enable_arc $high_state {window 0.2e-9} 1.2
} -cleanup {
    set ::tundra::char::start $saved
} -returnCodes error -match glob -result {y is still driven with 2.875e-05 A when its window ends}

# disable_dip.wave: EN falls from 1.0 to 1.1 ns, through half vdd at 1.05
# ns. The driver gives 100 uA until 1.0 ns, dips to -6 uA at 1.02 ns, so
# that it first falls through 10 uA at 1.016981 ns, comes back to 135 uA at
# 1.06 ns and 109 uA at 1.1 ns, and then falls to 5 uA at 1.26 ns, where it
# stays. disable_dip_low.wave is the same current negated, of a driver that
# pulls low.
test measure-8.7 {a current that dips below 10 % and comes back is released at its last fall, against a hand calculation} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set high [::tundra::measure::read_wrdata [file join $cases disable_dip.wave] $disable_names]
    set low [::tundra::measure::read_wrdata [file join $cases disable_dip_low.wave] $disable_names]
    set fall [::tundra::char::measure_disable $high $enable_arc $high_state {window 1e-9} 1.2]
    set rise [::tundra::char::measure_disable $low $enable_arc {side {A 1} enable 1 value 0} {window 1e-9} 1.2]
    # 10 uA is 99 / 104 of the way down the line from 109 uA at 1.1 ns to 5 uA at 1.26 ns
    set last [expr {1.1 + 0.16 * 99.0 / 104.0 - 1.05}]
    list [dict keys $fall] [near [dict get $fall fall delay] $last 1e-6] [dict keys $rise] [near [dict get $rise rise delay] $last 1e-6]
} -cleanup {
    set ::tundra::char::start $saved
} -result {fall 1 rise 1}

test measure-8.6 {a disable waveform without the clamp's current fails} -body {
    ::tundra::measure::read_wrdata [file join $cases disable.wave] {v(en) i(vvdd)}
} -returnCodes error -match glob -result {*column 'i(vclamp_y)' where 'i(vvdd)' was asked for}

# capacitance.wave: Y's own source drives it up from 1.0 to 1.1 ns and down
# from 2.0 to 2.1 ns, giving 1.8 fC and taking back 1.56 fC
test measure-9.1 {a pin's capacitance is charge over swing in each window, against a hand calculation} -setup {
    set saved $::tundra::char::start
    set ::tundra::char::start 1e-9
} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases capacitance.wave] {v(y) i(vy) v(charge_y)}]
    set point [::tundra::char::measure_capacitance $wave Y {window 1e-9} 1.2]
    list [near [dict get $point capacitance_rise] 0.0015 1e-6] [near [dict get $point capacitance_fall] 0.0013 1e-6]
} -cleanup {
    set ::tundra::char::start $saved
} -result {1 1}

# The integrator holds the operating point's current, 10 uA here, which the
# charge adds back: from 1.2 to 1.4 ns the supply gives 0.1 pC of its
# triangle and 2 fC of that current.
test measure-10.1 {the charge of a source is read from its integrator, with the operating point's current added back} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    list [near [::tundra::char::charge $wave vdd 1.2e-9 1.4e-9] -1.02e-13 1e-6] \
        [near [::tundra::char::charge $wave a 1.0e-9 1.2e-9] -2.4e-15 1e-6] [near [::tundra::char::charge $wave a 2.0e-9 2.2e-9] 2.4e-15 1e-6]
} -result {1 1 1}

test measure-10.2 {a waveform without a source's integrator or its current fails} -body {
    set wave [::tundra::measure::read_wrdata [file join $cases arc.wave] $arc_names]
    list [catch {::tundra::char::charge [dict remove $wave v(charge_vdd)] vdd 1.2e-9 1.4e-9} message] $message \
        [catch {::tundra::char::charge [dict remove $wave i(va)] a 1.2e-9 1.4e-9} message] $message
} -result {1 {the waveform has no v(charge_vdd)} 1 {the waveform has no i(va)}}

cleanupTests
