# The DCO ring bench: its figures against hand calculations and a second
# simulation, a ring with one reader only, a window too short for its cycles

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases dco_ring]
set config [file join tests cases dco_ring check.toml]
set deck [file join $root benches dco_ring_x1.sp]
set limits [file join $root signoff tundra.limits.toml]
set work [file join $root build test dco_ring]
set typical typ_1p20V_25C
set corners [list $typical slow_1p08V_125C]
file mkdir $work

# signoff sim's extra flags; empty, so that every run is on the extracted cells
set sim_flags {}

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

# A figure file of the Makefile: comments and "name = number" lines only
proc figures {path} {
    if {![file exists $path]} {
        error "no figure file $path: the test suite runs after `make`"
    }
    set found {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp "^(\[a-z\]\[a-z0-9_\]*) = ($::number_pattern)\$" $line -> name value]} {
            error "$path line $number: '$line' is not 'name = number'"
        }
        dict lappend found $name $value
    }
    if {![dict size $found]} {
        error "$path holds no figures"
    }
    return $found
}

# The "name = number" lines of an ngspice log, as the deck echoed them
proc printed {log} {
    set found {}
    foreach line [split [read_file $log] \n] {
        if {[regexp "^(\[a-z\]\[a-z0-9_\]*) = ($::number_pattern)\$" $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

proc figure {found name {index 0}} {
    if {![dict exists $found $name] || $index >= [llength [dict get $found $name]]} {
        error "no figure $name ([expr {$index + 1}] wanted)"
    }
    lindex [dict get $found $name] $index
}

proc near {value reference share} {
    expr {abs($value - $reference) <= $share * abs($reference)}
}

# min and max of one row of the locked limits
proc row_limits {name} {
    set text [read_file $::limits]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$name\"\$" $block]
                && [regexp -line {^min = (\S+)$} $block -> low]
                && [regexp -line {^max = (\S+)$} $block -> high]} {
            return [list $low $high]
        }
    }
    error "the locked limits have no row $name with min and max"
}

# The values of a list that lie outside [low, high]
proc outside {values low high} {
    lmap value $values {
        if {$value < $low || $value > $high} {
            set value
        } else {
            continue
        }
    }
}

# Benches of check.toml run at the typical corner in the background while
# the cases before them go on, some of them in one signoff sim that extracts
# the cells once and runs its benches side by side. A case waits for its own
# bench and gets signoff's exit status, what it printed and the figures of
# the bench's log.
proc start {benches jobs} {
    set out [file join $::work [lindex $benches 0]]
    set channel [open |[list signoff sim $::config {*}$benches -j $jobs --corner $::typical {*}$::sim_flags --out $out 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $benches $out]
    set ::sim_output($channel) {}
}

proc collect {channel benches out} {
    append ::sim_output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    foreach bench $benches {
        set log [file join $out spec $bench $::typical run.log]
        set found [expr {[file exists $log] ? [printed $log] : {}}]
        set ::sim_log($bench) $log
        set ::sim_results($bench) [list $status $::sim_output($channel) $found]
    }
}

proc sim {bench} {
    if {[info exists ::sim_failed($bench)]} {
        error $::sim_failed($bench)
    }
    while {![info exists ::sim_results($bench)]} {
        vwait ::sim_results($bench)
    }
    return $::sim_results($bench)
}

# The bench deck with edits, each of which must match exactly as often as given
proc edited_deck {name edits} {
    set text [read_file $::deck]
    foreach {pattern replacement count} $edits {
        set done [regsub -all -line $pattern $text $replacement text]
        if {$done != $count} {
            error "benches/dco_ring_x1.sp: '$pattern' matched $done times, not $count"
        }
    }
    write_file [file join $::work $name.sp] $text
}

# Writes the decks of a group of benches and starts them. A deck that cannot
# be made fails its own case and leaves the others to run.
proc prepare {jobs decks} {
    set benches {}
    foreach {bench name edits} $decks {
        if {$name eq ""} {
            lappend benches $bench
        } elseif {[catch {edited_deck $name [uplevel #0 $edits]} message]} {
            set ::sim_failed($bench) $message
        } else {
            lappend benches $bench
        }
    }
    if {[llength $benches]} {
        start $benches $jobs
    }
}

# A deck setting, as a number
proc deck_value {pattern} {
    if {![regexp -line $pattern [read_file $::deck] -> value]} {
        error "benches/dco_ring_x1.sp: no line '$pattern'"
    }
    return $value
}

# Edits that make the smaller rings of the cases below. A ring of 1, 2 or 4
# codes ends at that bit of the counter, and the deck's loops stop with it.
proc codes {count} {
    set bit [expr {int(log($count) / log(2))}]
    list \
        {\[tick bit3\]} "\[tick bit$bit\]" 1 \
        {^while code < 8$} "while code < $count" 1 \
        {^  if code < 7$} "  if code < [expr {$count - 1}]" 1 \
        {^while code < 7$} "while code < [expr {$count - 1}]" 1 \
        {freq\[7\]} "freq\[[expr {$count - 1}]\]" 1
}

# Three stages: stages 3 and 4 and their dummies go, stage 2 drives n5, and
# the model ratio counts three stages
set three_stages {
    {^xs[34] .*\n} {} 2
    {^xd[34] .*\n} {} 2
    {^(xs2 n2 en t0 t1 t2) n3 } {\1 n5 } 1
    { v\(n3\)=\{low\} v\(n4\)=\{high\}} {} 1
    {\* 2 \* 5 \*} {* 2 * 3 *} 1
}

# no stopped ring, for the cases that read no off figure
set no_off_run {
    {^alterparam mid=1\n(?:(?!\.endc$).*\n)*} {} 1
}

# Figure files
test dco_ring-1.1 {a figure file is read name by name, in order} -body {
    set found [figures [file join $cases good.txt]]
    list [dict keys $found] [dict get $found model_ratio]
} -result {{freq_code0_ghz model_ratio range} {0.999886 1.00021}}

foreach {number file message} {
    1.2 missing.txt {no figure file *missing.txt*}
    1.3 garbled.txt {*garbled.txt line 3: 'model_ratio = 0.99x' is not 'name = number'}
    1.4 not_a_number.txt {*not_a_number.txt line 2: 'range = nan' is not 'name = number'}
    1.5 empty.txt {*empty.txt holds no figures}
} {
    test dco_ring-$number "a broken figure file fails: $file" -body {
        figures [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# The window check of the one-reader case
test dco_ring-2.1 {values just past either limit of the model row are outside it} -body {
    lassign [row_limits dco_ring_x1_model] low high
    list $low $high [outside [list 0.9499 0.95 1.0 1.05 1.0501] $low $high]
} -result {0.95 1.05 {0.9499 1.0501}}

test dco_ring-2.2 {a row without both limits fails} -body {
    row_limits dco_ring_x1_range
} -returnCodes error -result {the locked limits have no row dco_ring_x1_range with min and max}

# The off figure is the larger part. These lines of the deck run alone, on a
# supply that draws 0.5 nA, with the mid-rail part below and above it.
proc off_figure {mid} {
    set text [read_file $::deck]
    if {![regexp {(?w)^\* stopped ring at its leakage balance.*?(^op$.*?)^\.endc$} $text -> lines]} {
        error "benches/dco_ring_x1.sp: no lines from 'op' to '.endc' after the leakage balance"
    }
    set path [write_file [file join $::work off_figure.sp] \
        "off figure\nvdd a 0 1\nr1 a 0 2e9\n.control\nset off_mid = \"$mid\"\n$lines.endc\n.end\n"]
    set output [exec ngspice -b $path 2>@1]
    figure [printed [write_file [file join $::work off_figure.log] $output]] off_current_ua
}

test dco_ring-3.1 {the leakage balance is taken where it is larger} -body {
    off_figure 0.0003
} -result 0.0005

test dco_ring-3.2 {the mid-rail part is taken where it is larger} -body {
    off_figure 0.0007
} -result 0.0007

# The runs of cases 5 to 7: the ring that must be void runs alone, because
# signoff's exit status covers all the benches of one run.
proc short_window {} {
    set short [expr {[deck_value {^let settle = (\d+)$}] + [deck_value {^let cycles = (\d+)$}] - 1}]
    concat [list {div_factor=\d+ high_cycles=\d+} "div_factor=$short high_cycles=1" 1] [codes 1] $::no_off_run
}
prepare 2 {
    dco_ring_x1_second {} {}
    dco_ring_x1_one_reader one_reader {concat {{^xd[2-5] .*\n} {} 4} [codes 1] $no_off_run}
    dco_ring_x1_three_stages three_stages {concat $three_stages [codes 2]}
}
prepare 1 {
    dco_ring_x1_short_window short_window short_window
}

# Figures of the Makefile's runs against hand calculations from their own
# frequencies and stage delays
foreach corner $corners {
    test dco_ring-4.1-$corner "steps, range, model ratios and off figure at $corner follow from the printed parts" -body {
        set found [figures [file join $root build bench dco_ring_x1_$corner.txt]]
        set problems {}
        set frequencies {}
        for {set code 0} {$code < 8} {incr code} {
            set frequency [figure $found freq_code${code}_ghz]
            set delay [figure $found stage_delay_code${code}_ps]
            lappend frequencies $frequency
            set ratio [expr {$frequency * 1e9 * 2 * 5 * $delay * 1e-12}]
            if {![near [figure $found model_ratio $code] $ratio 1e-4]} {
                lappend problems "code $code: model_ratio [figure $found model_ratio $code], recomputed from the frequency and stage delay $ratio"
            }
        }
        for {set code 0} {$code < 7} {incr code} {
            set step [expr {100 * ([lindex $frequencies $code+1] / [lindex $frequencies $code] - 1)}]
            if {abs([figure $found freq_step_pct $code] - $step) > 1e-3} {
                lappend problems "code $code: freq_step_pct [figure $found freq_step_pct $code], recomputed from the frequencies $step"
            }
        }
        set range [expr {[lindex $frequencies 7] / [lindex $frequencies 0]}]
        if {![near [figure $found range] $range 1e-4]} {
            lappend problems "range [figure $found range], recomputed from the frequencies $range"
        }
        set off [expr {max([figure $found off_mid_ua], [figure $found off_balance_ua])}]
        if {[figure $found off_current_ua] != $off} {
            lappend problems "off_current_ua [figure $found off_current_ua], larger part $off"
        }
        foreach {name count} {model_ratio 8 freq_step_pct 7 range 1 off_current_ua 1} {
            if {[llength [dict get $found $name]] != $count} {
                lappend problems "$name printed [llength [dict get $found $name]] times, not $count"
            }
        }
        set problems
    } -result {}
}

# A second simulation at the typical corner: a three-stage ring at code 1
# from fixed trim levels, each cell on its own supply, gear at 5 ps, figures
# in Hz, s and A, against the bench deck cut to three stages and codes 0 and 1.
# At code 1 a trim bit swapped with T0 gives code 2 or 4, 5.8 or 17 % faster
# in the bench's ring at tt.
test dco_ring-5.1 {code 1 and the off current of a three-stage ring agree with a second simulation within 1 %} -body {
    lassign [sim dco_ring_x1_three_stages] status output found
    if {$status} {
        error "signoff sim of the three-stage ring failed:\n$output"
    }
    lassign [sim dco_ring_x1_second] status output second
    if {$status} {
        error "signoff sim of the second simulation failed:\n$output"
    }
    set problems {}
    foreach {name reference scale} {
        freq_code1_ghz freq_hz 1e-9 stage_delay_code1_ps stage_delay_s 1e12
        off_mid_ua off_mid_a 1e6 off_balance_ua off_balance_a 1e6
    } {
        set value [expr {[figure $second $reference] * $scale}]
        if {$value <= 0 || ![near [figure $found $name] $value 0.01]} {
            lappend problems "$name [figure $found $name], second simulation $value"
        }
    }
    set problems
} -result {}

# The review's case: the reader alone on n1, the other four nand2_1 removed.
# Only the stage that drives n1 is loaded more than the others, so only its
# ratio leaves the window; the bench times that stage (stage 5). Code 0
# shows it, as every code gives about the same ratio.
test dco_ring-6.1 {a ring whose reader on n1 is its only nand2_1 fails the model row} -body {
    lassign [sim dco_ring_x1_one_reader] status output one
    if {$status} {
        error "signoff sim of the one-reader ring failed:\n$output"
    }
    set full [figures [file join $root build bench dco_ring_x1_$typical.txt]]
    lassign [row_limits dco_ring_x1_model] low high
    set ratios [dict get $one model_ratio]
    list [llength $ratios] [expr {[figure $one freq_code0_ghz] > [figure $full freq_code0_ghz]}] \
        [expr {[llength [outside $ratios $low $high]] > 0}]
} -result {1 1 1}

# A code window one rising edge shorter than settling and timing need, in a
# ring of code 0 alone. ngspice goes on and prints figures from stale values,
# so the run must be void.
test dco_ring-7.1 {a ring that runs too few cycles in a code window voids the run} -body {
    lassign [sim dco_ring_x1_short_window] status output found
    set log [read_file $sim_log(dco_ring_x1_short_window)]
    list $status [regexp -line "^dco_ring_x1_short_window $typical: " $output] \
        [regexp -line "^dco_ring_x1_short_window $typical: \[a-z0-9_\]+=" $output] \
        [regexp -line {^ *meas tran last when .* failed!$} $log]
} -result {1 1 0 1}

cleanupTests
