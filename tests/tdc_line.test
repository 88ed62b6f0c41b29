# The TDC line bench: its measures on a line of ideal sources, the line
# without its driver and dummy, and one tap against a second simulation

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tundra]
package require tundra

set cases [file join $root tests cases tdc_line]
set config [file join tests cases tdc_line check.toml]
set deck [file join $root benches tdc_line.sp]
set limits [file join $root signoff tundra.limits.toml]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set work [file join $root build test tdc_line]
set typical typ_1p20V_25C
file mkdir $work
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# The "name = number" lines of a log, as the deck echoed them. A line that
# starts like a figure of the deck but does not end in a number fails.
proc printed {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(spread|resolution|tap)[a-z0-9_]* = } $line]
                && ![regexp "^(\[a-z\]\[a-z0-9_\]*) = ($::number_pattern)\$" $line]} {
            error "'$line' is not 'name = number'"
        }
        if {[regexp "^(\[a-z\]\[a-z0-9_\]*) = ($::number_pattern)\$" $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

proc figure {found name} {
    if {![dict exists $found $name]} {
        error "no figure $name"
    }
    if {[llength [dict get $found $name]] != 1} {
        error "figure $name printed [llength [dict get $found $name]] times"
    }
    dict get $found $name
}

# The judged taps of one edge in ps, 16 unless given
proc taps {found edge {count 16}} {
    for {set tap 1} {$tap <= $count} {incr tap} {
        lappend delays [figure $found tap${tap}_${edge}_ps]
    }
    return $delays
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc spread {values} {
    expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / [mean $values]}
}

# max of one row of the locked limits
proc row_max {name} {
    set text [read_file $::limits]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$name\"\$" $block] && [regexp -line {^max = (\S+)$} $block -> high]} {
            return $high
        }
    }
    error "the locked limits have no row $name with a max"
}

# The bench's .control block on a line of ideal sources: node k rises and
# falls the given stage delays (ps, 18 each) after node k - 1, with 50 ps
# ramps. A stage listed in "stuck" never falls. Returns the log.
proc ideal_line {name rise fall {stuck {}}} {
    set text [read_file $::deck]
    if {![regexp {(?w)^\.control$.*^\.endc$} $text control]} {
        error "benches/tdc_line.sp: no .control block"
    }
    set lines [list "ideal line $name" ".param vdd=1.2" "vdd vline 0 {vdd}"]
    set up 500.0
    set down 1300.0
    for {set node 0} {$node <= 18} {incr node} {
        if {$node > 0} {
            set up [expr {$up + [lindex $rise $node-1]}]
            set down [expr {$down + [lindex $fall $node-1]}]
        }
        if {$node in $stuck} {
            lappend lines "v$node n$node 0 pwl(0 0 ${up}p 0 [expr {$up + 50}]p {vdd})"
        } else {
            lappend lines "v$node n$node 0 pwl(0 0 ${up}p 0 [expr {$up + 50}]p {vdd} ${down}p {vdd} [expr {$down + 50}]p 0)"
        }
    }
    set path [write_file [file join $::work $name.sp] "[join $lines \n]\n$control\n.end\n"]
    catch {exec ngspice -b $path 2>@1} output
    write_file [file join $::work $name.log] $output
    return $output
}

# 18 stage delays: driver, 16 taps, dummy
proc stages {driver taps dummy} {
    concat [list $driver] $taps [list $dummy]
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance}
}

# The deck on ideal sources
test tdc_line-1.1 {each tap figure is the delay of its own stage, and the driver and dummy are left out} -body {
    set rise [lmap tap {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {expr {60.0 + $tap}}]
    set fall [lmap tap {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {expr {90.0 - $tap}}]
    set found [printed [ideal_line order [stages 40 $rise 20] [stages 30 $fall 10]]]
    set problems {}
    foreach edge {rise fall} values [list $rise $fall] {
        foreach tap {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} value [taps $found $edge] reference $values {
            if {![near $value $reference 0.001]} {
                lappend problems "tap $tap $edge: $value ps, stage delay $reference ps"
            }
        }
        if {![near [figure $found resolution_${edge}_ps] [mean $values] 0.001]} {
            lappend problems "resolution_${edge}_ps [figure $found resolution_${edge}_ps], mean [mean $values]"
        }
        if {![near [figure $found spread_${edge}_pct] [spread $values] 0.001]} {
            lappend problems "spread_${edge}_pct [figure $found spread_${edge}_pct], from the stage delays [spread $values]"
        }
    }
    set pooled [spread [concat $rise $fall]]
    if {![near [figure $found spread_pooled_pct] $pooled 0.001]} {
        lappend problems "spread_pooled_pct [figure $found spread_pooled_pct], from the stage delays $pooled"
    }
    foreach edge {rise fall} {
        if {![near [figure $found tap_slew_${edge}_ps] 30 0.001]} {
            lappend problems "tap_slew_${edge}_ps [figure $found tap_slew_${edge}_ps], ramp 30 ps from 20 % to 80 %"
        }
    }
    set problems
} -result {}

# One slow tap on one edge, the other edge even. Its place in the line moves
# between the cases, so the worst is picked wherever it sits.
foreach {number slow_edge place} {2.1 rise 1 2.2 fall 1 2.3 rise 16 2.4 fall 16} {
    test tdc_line-$number "spread_pct is the $slow_edge edge's when that edge has a slow tap $place" -body {
        set even [lrepeat 16 65.0]
        set uneven [lreplace $even $place-1 $place-1 66.5]
        if {$slow_edge eq "rise"} {
            set rise $uneven
            set fall $even
        } else {
            set rise $even
            set fall $uneven
        }
        set found [printed [ideal_line worse_$number [stages 65 $rise 65] [stages 64 $fall 64]]]
        list [near [figure $found spread_pct] [spread $uneven] 0.001] \
            [near [figure $found spread_pct] [figure $found spread_${slow_edge}_pct] 0] \
            [expr {[figure $found spread_pct] > 2}]
    } -result {1 1 1}
}

# A line with 15 taps of 100 ps and one of 105.03 or 105.00 ps spreads by 5.014
# or 4.984 % of its mean, on either side of the locked row's 5 %.
foreach {number slow side} {3.1 105.03 above 3.2 105.00 below} {
    test tdc_line-$number "a line that spreads just $side the locked maximum" -body {
        set rise [lreplace [lrepeat 16 100.0] 7 7 $slow]
        set found [printed [ideal_line limit_$side [stages 100 $rise 100] [stages 100 [lrepeat 16 100.0] 100]]]
        set high [row_max tdc_spread]
        list $high [expr {[figure $found spread_pct] > $high ? "above" : "below"}]
    } -result [list 5 $side]
}

# ngspice goes on after a failed measure with the last tap's values, so the
# run must show the failure for signoff to void it.
test tdc_line-4.1 {a tap whose falling edge never arrives fails its measure} -body {
    set output [ideal_line stuck [stages 65 [lrepeat 16 65.0] 65] [stages 64 [lrepeat 16 64.0] 64] 9]
    regexp -line {^ *meas tran output_fall when v\(n9\)=.* failed!$} $output
} -result 1

test tdc_line-4.2 {a log whose figure is not a number fails} -body {
    printed [read_file [file join $cases garbled.log]]
} -returnCodes error -result {'spread_pct = 0.15x' is not 'name = number'}

test tdc_line-4.3 {a log without the spread fails} -body {
    figure [printed [read_file [file join $cases no_spread.log]]] spread_pct
} -returnCodes error -result {no figure spread_pct}

test tdc_line-4.4 {a log with the spread twice fails} -body {
    figure [printed [read_file [file join $cases twice.log]]] spread_pct
} -returnCodes error -result {figure spread_pct printed 2 times}

# Runs in the background while the cases before them go on. A case waits
# for its own run and gets its exit status and output.
proc start {name folder command} {
    set here [pwd]
    cd $folder
    set channel [open |[concat $command [list 2>@1]] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $name]
    set ::run_output($name) {}
}

proc collect {channel name} {
    append ::run_output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set ::run_finished($name) [list $status $::run_output($name)]
}

proc finished {name} {
    if {[info exists ::run_failed($name)]} {
        error $::run_failed($name)
    }
    while {![info exists ::run_finished($name)]} {
        vwait ::run_finished($name)
    }
    return $::run_finished($name)
}

# The bench deck with edits, each of which must match exactly as often as given
proc edited_deck {name edits} {
    set text [read_file $::deck]
    foreach {pattern replacement count} $edits {
        set done [regsub -all -line $pattern $text $replacement text]
        if {$done != $count} {
            error "benches/tdc_line.sp: '$pattern' matched $done times, not $count"
        }
    }
    write_file [file join $::work $name.sp] $text
}

# The bench's line cut to six stages, four judged taps between the driver and
# the dummy, with the slew taken at judged tap 2, and its run cut to 2 ns
set short_line {
    {^xs?(?:[7-9]|1[0-8]) .*\n} {} 24
    { v\(n(?:[7-9]|1[0-8])\)(?= |$)} {} 12
    {^let taps = 16$} {let taps = 4} 1
    {v\(n9\)=} {v(n3)=} 4
    {^(tran 0\.1p) \S+ } {\1 2n } 1
}

# the same line without its driver and dummy
set no_ends {
    {^x1 .*\n} {} 1
    {^xs1 .*\n} {} 1
    {^x6 .*\n} {} 1
    {^xs6 .*\n} {} 1
    {^vedge n0 } {vedge n1 } 1
    { v\(n0\)| v\(n6\)} {} 2
}

# The short line with and without its ends, side by side in one signoff sim
# that extracts the cells once
proc bench_start {} {
    if {[catch {
        edited_deck short $::short_line
        edited_deck no_ends [concat $::short_line $::no_ends]
    } message]} {
        set ::run_failed(benches) $message
        return
    }
    start benches $::root [list signoff sim $::config tdc_line_short tdc_line_no_ends -j 2 \
        --corner $::typical --out [file join $::work benches]]
}

proc bench_run {bench} {
    lassign [finished benches] status output
    set log [file join $::work benches spec $bench $::typical run.log]
    if {![file exists $log]} {
        error "signoff sim $bench wrote no run log (exit $status):\n$output"
    }
    list $status $output [printed [read_file $log]]
}

# The second simulation: the tap between a driver and a load in a line of 5
# tdcdly_x1 with a sampler on every output, plain ngspice on the netlists of
# build/extracted at a 1 ps step, gear and reltol 1e-5, figures in s. It
# stands for judged tap 2 of the short line, whose input also comes from a
# stage that the driver feeds. At tt the tap's rise and fall differ by about
# 0.7 ps, so 0.2 ps catches a swapped edge or a factor of 2, and the case says so.
proc second_deck {netlists} {
    lassign $netlists delay sampler
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            error "$netlist is missing: the test suite runs after `make lib`"
        }
    }
    set corner [::tundra::corners::find [::tundra::corners::read $::limits] $::typical]
    set text [string map [list HEADER [::tundra::corners::header $corner $::models] \
        DELAY_NETLIST $delay SAMPLER_NETLIST $sampler STEP 1p] [read_file [file join $::cases second.sp]]]
    set folder [file join $::work second]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    write_file [file join $folder second.sp] $text
    return $folder
}

proc second_sim {} {
    lassign [finished second] status output
    write_file [file join $::work second second.log] $output
    set measured {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set measured $name $value
        }
    }
    foreach name {rise_delay_s fall_delay_s} {
        if {![dict exists $measured $name]} {
            error "second.sp: ngspice printed no $name (exit $status)"
        }
    }
    return $measured
}

# the runs of cases 5 and 6
bench_start
if {[catch {second_deck [list [file join $root build extracted tdcdly_x1.spice] [file join $root build extracted tdcsmp_x1.spice]]} message]} {
    set run_failed(second) $message
} else {
    start second [file join $work second] {ngspice -b second.sp}
}

test tdc_line-5.1 {the bench deck's spread and resolutions at tt follow from the taps of each edge, on four judged taps} -body {
    lassign [bench_run tdc_line_short] status output found
    if {$status} {
        error "signoff sim tdc_line_short failed:\n$output"
    }
    set rise [taps $found rise 4]
    set fall [taps $found fall 4]
    set problems {}
    foreach {name value} [list spread_rise_pct [spread $rise] spread_fall_pct [spread $fall] \
            spread_pct [expr {max([spread $rise], [spread $fall])}] spread_pooled_pct [spread [concat $rise $fall]]] {
        if {![near [figure $found $name] $value 0.005]} {
            lappend problems "$name [figure $found $name], from the taps $value"
        }
    }
    foreach {name value} [list resolution_rise_ps [mean $rise] resolution_fall_ps [mean $fall]] {
        if {![near [figure $found $name] $value 0.001]} {
            lappend problems "$name [figure $found $name], from the taps $value"
        }
    }
    set problems
} -result {}

# The review's case: end taps run faster than inner ones, and the line
# without its driver and dummy must show it. Its bench is not a row of the
# locked limits, so the test holds its spread against the row's maximum.
test tdc_line-5.2 {the line without its driver and dummy spreads more than the line with them, beyond the row's maximum} -body {
    lassign [bench_run tdc_line_short] status output found
    lassign [bench_run tdc_line_no_ends] no_ends_status no_ends_output no_ends
    if {$no_ends_status} {
        error "signoff sim tdc_line_no_ends failed:\n$no_ends_output"
    }
    list [expr {[figure $no_ends spread_pct] > [figure $found spread_pct]}] \
        [expr {[figure $no_ends spread_pct] > [row_max tdc_spread]}]
} -result {1 1}

test tdc_line-6.1 {tap 2 and the resolutions at tt agree with a second simulation within 0.2 ps} -body {
    set second [second_sim]
    lassign [bench_run tdc_line_short] status output found
    if {$status} {
        error "signoff sim tdc_line_short failed:\n$output"
    }
    set problems {}
    foreach edge {rise fall} {
        set reference [expr {[dict get $second ${edge}_delay_s] * 1e12}]
        foreach name [list tap2_${edge}_ps resolution_${edge}_ps] {
            if {![near [figure $found $name] $reference 0.2]} {
                lappend problems "$name [figure $found $name], second simulation $reference ps"
            }
        }
    }
    if {abs([dict get $second rise_delay_s] - [dict get $second fall_delay_s]) * 1e12 <= 0.4} {
        lappend problems "rise and fall differ by less than twice the tolerance, so a swapped edge would pass"
    }
    set problems
} -result {}

test tdc_line-6.2 {the second simulation fails without its netlist} -body {
    second_deck [list [file join $work nowhere tdcdly_x1.spice] [file join $root build extracted tdcsmp_x1.spice]]
} -returnCodes error -match glob -result {*nowhere/tdcdly_x1.spice is missing: the test suite runs after `make lib`}

cleanupTests
