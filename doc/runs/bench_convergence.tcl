#!/usr/bin/env tclsh
# Convergence study of the DCO ring and TDC line benches against a tight reference

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

set runs build/convergence
set out doc/runs/bench_convergence.txt
set jobs 3
set only {}
set corners {typ_1p20V_25C slow_1p08V_125C}
set command [concat tclsh doc/runs/bench_convergence.tcl $argv]

foreach {option value} $argv {
    switch -- $option {
        --runs {set runs $value}
        --out {set out $value}
        --jobs {set jobs $value}
        --only {set only [split $value ,]}
        default {
            puts stderr "usage: tclsh doc/runs/bench_convergence.tcl ?--runs DIR? ?--out FILE? ?--jobs N? ?--only NAME,...?"
            exit 2
        }
    }
}

# Candidates

# DCO ring: settle is the rise of n1 after a code change that starts the
# timed cycles, window the divider's count of rising edges in each code, off
# the length of the stopped-ring run in ns
set ring_candidates {
    reference   {settle 3 cycles 10 window 15 step 1p   reltol 1e-5 method gear off 10}
    present     {settle 3 cycles 10 window 15 step 20p  reltol 1e-3 method trap off 10}
    s2c5w8      {settle 2 cycles 5  window 8  step 20p  reltol 1e-3 method trap off 10}
    s2c3w6      {settle 2 cycles 3  window 6  step 20p  reltol 1e-3 method trap off 10}
    s2c2w5      {settle 2 cycles 2  window 5  step 20p  reltol 1e-3 method trap off 10}
    s2c1w4      {settle 2 cycles 1  window 4  step 20p  reltol 1e-3 method trap off 10}
    s1c2w4      {settle 1 cycles 2  window 4  step 20p  reltol 1e-3 method trap off 10}
}

# TDC line: stop is the end of the transient
set tdc_candidates {
    reference   {step 1p   reltol 1e-5 method gear stop 3.6n}
    present     {step 5p   reltol 1e-4 method trap stop 3.6n}
    trap_0p5    {step 0.5p reltol 1e-4 method trap stop 3.6n}
    trap_2p     {step 2p   reltol 1e-4 method trap stop 3.6n}
    trap_10p    {step 10p  reltol 1e-4 method trap stop 3.6n}
    trap_20p    {step 20p  reltol 1e-4 method trap stop 3.6n}
}

set benches {
    dco_ring_x1 {deck benches/dco_ring_x1.sp cells {dcotrim_b3_x1} candidates ring_candidates}
    tdc_line {deck benches/tdc_line.sp cells {tdcdly_x1 tdcsmp_x1} candidates tdc_candidates}
}

# Judged figures with a tenth of their limit, then figures that are shown only
set judged {
    dco_ring_x1 {freq_step_pct 0.05 model_ratio 0.005 range 0.13 off_current_ua 0.1}
    tdc_line {spread_pct 0.5}
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Decks

proc edit {text pattern replacement deck} {
    if {[regsub -all -line $pattern $text $replacement text] != 1} {
        error "$deck: '$pattern' does not match exactly once"
    }
    return $text
}

proc ring_deck {deck settings} {
    dict with settings {}
    set text [read_file $deck]
    set high [expr {$window / 2}]
    foreach {pattern replacement} [list \
            {^\.options reltol=\S+ method=\S+$} ".options reltol=$reltol method=$method" \
            {div_factor=\d+ high_cycles=\d+} "div_factor=$window high_cycles=$high" \
            {^tran 1p 1u 0 \S+$} "tran 1p 1u 0 $step" \
            {^let settle = \d+$} "let settle = $settle" \
            {^let cycles = \d+$} "let cycles = $cycles" \
            {^tran 1p \S+ 0 \S+$\n(meas tran mid_supply avg i\(vdd\) from=0) to=\S+$} \
                "tran 1p ${off}n 0 $step\n\\1 to=${off}n"] {
        set text [edit $text $pattern $replacement $deck]
    }
    return $text
}

proc tdc_deck {deck settings} {
    dict with settings {}
    set text [read_file $deck]
    foreach {pattern replacement} [list \
            {^\.options klu reltol=\S+ method=\S+$} ".options klu reltol=$reltol method=$method" \
            {^tran 0\.1p \S+ 0 \S+$} "tran 0.1p $stop 0 $step"] {
        set text [edit $text $pattern $replacement $deck]
    }
    return $text
}

# Runs

# A run is kept while its deck, cells and corner are unchanged, so the
# reference runs need not be repeated for every candidate added.
proc inputs {deck_text cells corner} {
    set text "$corner\n$deck_text"
    foreach cell $cells {
        append text [read_file build/extracted/$cell.spice]
    }
    return $text
}

proc plan {} {
    global benches corners runs only
    set plan {}
    set config "include = \"signoff/tundra.toml\"\n"
    dict for {bench info} $benches {
        set deck [dict get $info deck]
        foreach {name settings} [set ::[dict get $info candidates]] {
            if {[llength $only] && $name ni $only && "$bench.$name" ni $only} {
                continue
            }
            set label ${bench}_$name
            set text [expr {$bench eq "dco_ring_x1" ? [ring_deck $deck $settings] : [tdc_deck $deck $settings]}]
            set path [write_file [file join $runs decks $label.sp] $text]
            append config "\n\[\[bench\]\]\nname = \"$label\"\ndeck = \"$path\"\n"
            append config "cell = \[[join [lmap cell [dict get $info cells] {string cat \" $cell \"}] {, }]\]\n"
            foreach corner $corners {
                dict set plan $label $corner [dict create bench $bench name $name settings $settings \
                    inputs [inputs $text [dict get $info cells] $corner] \
                    folder [file join $runs $label $corner]]
            }
        }
    }
    write_file [file join $runs check.toml] $config
    return $plan
}

proc done {run} {
    set stamp [file join [dict get $run folder] inputs.txt]
    expr {[file exists $stamp] && [file exists [file join [dict get $run folder] time.txt]]
        && [read_file $stamp] eq [dict get $run inputs]}
}

proc start {label corner run} {
    global runs
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder
    set command [list /usr/bin/time -f "%e %U %S" -o [file join $folder time.txt] \
        signoff sim [file join $runs check.toml] $label --corner $corner --out [file join $folder sim]]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $label $corner $run]
    incr ::running
    puts "started $label $corner"
}

proc finish {channel label corner run} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set folder [dict get $run folder]
    write_file [file join $folder signoff.txt] $::output($channel)
    unset ::output($channel)
    write_file [file join $folder status.txt] $status
    write_file [file join $folder inputs.txt] [dict get $run inputs]
    incr ::running -1
    puts "finished $label $corner (exit $status)"
    set ::tick 1
}

proc run_all {plan} {
    global jobs
    set ::running 0
    set queue {}
    dict for {label by_corner} $plan {
        dict for {corner run} $by_corner {
            if {![done $run]} {
                lappend queue [list $label $corner $run]
            }
        }
    }
    # the slow reference runs go first
    set queue [lsort -command {apply {{a b} {
        expr {[string match *_reference [lindex $b 0]] - [string match *_reference [lindex $a 0]]}
    }}} $queue]
    while {[llength $queue] || $::running} {
        while {[llength $queue] && $::running < $jobs} {
            start {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::tick
    }
}

# Results

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc results {label corner run} {
    global number
    set folder [dict get $run folder]
    set log [file join $folder sim spec $label $corner run.log]
    # time writes a line of its own before the figures when the command fails
    lassign [lindex [split [string trim [read_file [file join $folder time.txt]]] \n] end] wall user system
    set result [dict create wall $wall cpu [expr {$user + $system}] \
        status [string trim [read_file [file join $folder status.txt]]] figures {} meas {}]
    if {![file exists $log]} {
        return $result
    }
    set figures {}
    set meas {}
    foreach line [split [read_file $log] \n] {
        if {[regexp "^(\[a-z\]\[a-z0-9_\]*) = ($number)\$" $line -> name value]} {
            dict lappend figures $name $value
        } elseif {[regexp "^(change|first|last) +=  ?($number)" $line -> name value]} {
            dict lappend meas $name $value
        }
    }
    dict set result figures $figures
    dict set result meas $meas
    return $result
}

# Largest change of any value printed under a name, absolute or in percent
proc move {candidate reference name {relative 0}} {
    if {![dict exists $candidate $name] || ![dict exists $reference $name]} {
        return {}
    }
    set values [dict get $candidate $name]
    set references [dict get $reference $name]
    if {[llength $values] != [llength $references]} {
        return {}
    }
    set largest 0.0
    foreach value $values base $references {
        set change [expr {abs($value - $base)}]
        if {$relative} {
            set change [expr {100.0 * $change / abs($base)}]
        }
        set largest [expr {max($largest, $change)}]
    }
    return $largest
}

# Fewest cycles left in any code window after the last timed rise
proc spare {result} {
    set meas [dict get $result meas]
    set freq {}
    for {set code 0} {$code < 8} {incr code} {
        if {![dict exists $result figures freq_code${code}_ghz]} {
            return {}
        }
        lappend freq [dict get $result figures freq_code${code}_ghz]
    }
    if {![dict exists $meas change] || [llength [dict get $meas change]] != 7} {
        return {}
    }
    set fewest {}
    foreach change [dict get $meas change] last [lrange [dict get $meas last] 0 6] ghz [lrange $freq 0 6] {
        set cycles [expr {($change - $last) * $ghz * 1e9}]
        if {$fewest eq "" || $cycles < $fewest} {
            set fewest $cycles
        }
    }
    return $fewest
}

proc format_move {value limit} {
    if {$value eq ""} {
        return "void"
    }
    set mark [expr {$limit ne "" && $value > $limit ? "*" : ""}]
    return [format %.4g $value]$mark
}

proc describe {bench settings} {
    dict with settings {}
    if {$bench eq "dco_ring_x1"} {
        return "rise $settle, $cycles timed, window $window, step $step, $method, reltol $reltol, off run ${off} ns"
    }
    return "step $step, $method, reltol $reltol, stop $stop"
}

proc git_head {} {
    set head [exec git rev-parse HEAD]
    set dirty [exec git status --porcelain -- benches doc/runs/bench_convergence.tcl]
    expr {$dirty eq "" ? $head : "$head, with uncommitted changes to the decks or this script"}
}

proc report {plan} {
    global benches judged corners command runs out
    set lines {}
    lappend lines "# Generated by doc/runs/bench_convergence.tcl: $command"
    lappend lines ""
    lappend lines "Convergence of the DCO ring and TDC line benches"
    lappend lines ""
    lappend lines "How it was run"
    lappend lines "  Commit [git_head]."
    lappend lines "  [exec ngspice -v | grep -m1 ngspice-], one thread, seed 1, on build/extracted/*.spice."
    lappend lines "  Every candidate is the bench deck of that commit with the settings below set by"
    lappend lines "  edits, run with signoff sim at each corner ($runs/check.toml names the copies)."
    lappend lines "  At most three runs went at once, on a machine shared with other work, so wall"
    lappend lines "  times carry some noise. CPU is ngspice's and signoff's user and system time."
    lappend lines "  A move is the largest change of any value printed under the figure's name"
    lappend lines "  (every code of the ring), against the reference run of the same bench and corner."
    lappend lines "  A move marked * exceeds a tenth of the figure's limit."
    lappend lines ""
    lappend lines "Tenths of the limits"
    dict for {bench figures} $judged {
        foreach {name tenth} $figures {
            lappend lines [format "  %-28s %s" $bench.$name $tenth]
        }
    }
    dict for {bench info} $benches {
        lappend lines ""
        lappend lines "$bench candidates"
        foreach {name settings} [set ::[dict get $info candidates]] {
            if {[dict exists $plan ${bench}_$name]} {
                lappend lines [format "  %-12s %s" $name [describe $bench $settings]]
            }
        }
        foreach corner $corners {
            set reference {}
            if {[dict exists $plan ${bench}_reference $corner]} {
                set reference [results ${bench}_reference $corner [dict get $plan ${bench}_reference $corner]]
            }
            lappend lines ""
            lappend lines "$bench at $corner, moves against run ${bench}_reference"
            if {$bench eq "dco_ring_x1"} {
                set header [format "  %-12s %8s %8s %10s %10s %8s %10s %8s %8s %6s" run wall_s cpu_s \
                    step_pp ratio range off_ua freq_% delay_ps spare]
            } else {
                set header [format "  %-12s %8s %8s %10s %8s %8s %8s %8s %8s" run wall_s cpu_s \
                    spread_pp spread_% rise_pp fall_pp res_ps tap_ps]
            }
            lappend lines $header
            foreach {name settings} [set ::[dict get $info candidates]] {
                set label ${bench}_$name
                if {![dict exists $plan $label $corner]} {
                    continue
                }
                set result [results $label $corner [dict get $plan $label $corner]]
                set figures [dict get $result figures]
                set base [expr {[llength $reference] ? [dict get $reference figures] : {}}]
                set limits [dict get $judged $bench]
                set cells [list [format %.1f [dict get $result wall]] [format %.1f [dict get $result cpu]]]
                if {$bench eq "dco_ring_x1"} {
                    foreach {figure tenth} $limits {
                        lappend cells [format_move [move $figures $base $figure] $tenth]
                    }
                    set frequency [lmap code {0 1 2 3 4 5 6 7} {move $figures $base freq_code${code}_ghz 1}]
                    set delay [lmap code {0 1 2 3 4 5 6 7} {move $figures $base stage_delay_code${code}_ps}]
                    lappend cells [format_move [expr {"" in $frequency ? "" : [tcl::mathfunc::max 0 {*}$frequency]}] {}]
                    lappend cells [format_move [expr {"" in $delay ? "" : [tcl::mathfunc::max 0 {*}$delay]}] {}]
                    set fewest [spare $result]
                    lappend cells [expr {$fewest eq "" ? "-" : [format %.2f $fewest]}]
                    lappend lines [format "  %-12s %8s %8s %10s %10s %8s %10s %8s %8s %6s" $name {*}$cells]
                } else {
                    lappend cells [format_move [move $figures $base spread_pct] 0.5]
                    lappend cells [expr {[dict exists $figures spread_pct] ? [format %.3f [dict get $figures spread_pct]] : "void"}]
                    lappend cells [format_move [move $figures $base spread_rise_pct] {}]
                    lappend cells [format_move [move $figures $base spread_fall_pct] {}]
                    set resolution [list [move $figures $base resolution_rise_ps] [move $figures $base resolution_fall_ps]]
                    lappend cells [format_move [expr {"" in $resolution ? "" : [tcl::mathfunc::max 0 {*}$resolution]}] {}]
                    set taps {}
                    for {set tap 1} {$tap <= 16} {incr tap} {
                        lappend taps [move $figures $base tap${tap}_rise_ps] [move $figures $base tap${tap}_fall_ps]
                    }
                    lappend cells [format_move [expr {"" in $taps ? "" : [tcl::mathfunc::max 0 {*}$taps]}] {}]
                    lappend lines [format "  %-12s %8s %8s %10s %8s %8s %8s %8s %8s" $name {*}$cells]
                }
            }
            if {[llength $reference]} {
                lappend lines "  reference figures: [reference_figures $bench [dict get $reference figures]]"
            }
        }
    }
    lappend lines ""
    lappend lines "Columns"
    lappend lines "  wall_s, cpu_s: one signoff sim of the bench at the corner."
    lappend lines "  dco_ring_x1: moves of freq_step_pct (percentage points), model_ratio, range and"
    lappend lines "  off_current_ua (uA); freq_%, the largest move of a code's frequency in percent;"
    lappend lines "  delay_ps, the largest move of a code's stage delay; spare, the fewest cycles"
    lappend lines "  between the last timed rise of n1 and the code change, over codes 0 to 6."
    lappend lines "  tdc_line: move of spread_pct (percentage points) and its value; moves of"
    lappend lines "  spread_rise_pct and spread_fall_pct; the largest move of a resolution and of"
    lappend lines "  any of the 32 tap delays (ps)."
    write_file $out [join $lines \n]\n
}

proc reference_figures {bench figures} {
    set names [expr {$bench eq "dco_ring_x1"
        ? {range off_current_ua} : {spread_pct spread_rise_pct spread_fall_pct resolution_rise_ps resolution_fall_ps}}]
    set parts {}
    if {$bench eq "dco_ring_x1"} {
        foreach name {freq_step_pct model_ratio} {
            set values [dict get $figures $name]
            lappend parts "$name [tcl::mathfunc::min {*}$values] to [tcl::mathfunc::max {*}$values]"
        }
    }
    foreach name $names {
        lappend parts "$name [dict get $figures $name]"
    }
    join $parts ", "
}

set plan [plan]
run_all $plan
report $plan
puts "wrote $out"
