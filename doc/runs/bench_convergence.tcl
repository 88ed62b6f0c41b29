#!/usr/bin/env tclsh
# Convergence study of the DCO ring and TDC line benches against a tight reference

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

set runs build/convergence
set out doc/runs/bench_convergence.txt
set jobs 3
set only {}
set simulate 1
set corners {typ_1p20V_25C slow_1p08V_125C}
set command [concat tclsh doc/runs/bench_convergence.tcl $argv]

foreach {option value} $argv {
    switch -- $option {
        --runs {set runs $value}
        --out {set out $value}
        --jobs {set jobs $value}
        --only {set only [split $value ,]}
        --simulate {set simulate $value}
        default {
            puts stderr "usage: tclsh doc/runs/bench_convergence.tcl ?--runs DIR? ?--out FILE? ?--jobs N? ?--only NAME,...? ?--simulate 0|1?"
            exit 2
        }
    }
}

# Candidates

# DCO ring: settle is the rise of n1 after a code change that starts the
# timed cycles, window the divider's count of rising edges in each code, off
# the length of the stopped-ring run in ns, and off_step its maximum step
# where it differs from the running ring's
set ring_candidates {
    reference   {settle 3 cycles 10 window 15 step 1p   reltol 1e-5 method gear off 10}
    present     {settle 3 cycles 10 window 15 step 20p  reltol 1e-3 method trap off 10}
    s2c5w8      {settle 2 cycles 5  window 8  step 20p  reltol 1e-3 method trap off 10}
    s2c3w6      {settle 2 cycles 3  window 6  step 20p  reltol 1e-3 method trap off 10}
    s2c2w5      {settle 2 cycles 2  window 5  step 20p  reltol 1e-3 method trap off 10}
    s2c1w4      {settle 2 cycles 1  window 4  step 20p  reltol 1e-3 method trap off 10}
    s1c2w4      {settle 1 cycles 2  window 4  step 20p  reltol 1e-3 method trap off 10}
    s2c1w4_40p  {settle 2 cycles 1  window 4  step 40p  reltol 1e-3 method trap off 10}
    s2c1w4_r2   {settle 2 cycles 1  window 4  step 20p  reltol 2e-3 method trap off 10}
    s2c1w4_10p  {settle 2 cycles 1  window 4  step 10p  reltol 1e-3 method trap off 10}
    s2c1w4_5p   {settle 2 cycles 1  window 4  step 5p   reltol 1e-3 method trap off 10}
    s2c1w4_r4   {settle 2 cycles 1  window 4  step 20p  reltol 1e-4 method trap off 10}
    s2c1w4_15p  {settle 2 cycles 1  window 4  step 15p  reltol 1e-3 method trap off 10}
    s2c1w4_10p_r2 {settle 2 cycles 1  window 4  step 10p  reltol 2e-3 method trap off 10}
    s2c2w5_10p  {settle 2 cycles 2  window 5  step 10p  reltol 1e-3 method trap off 10}
    s2c2w5_15p  {settle 2 cycles 2  window 5  step 15p  reltol 1e-3 method trap off 10}
    s2c1w4_10p_off {settle 2 cycles 1  window 4  step 10p  reltol 1e-3 method trap off 10 off_step 200p}
    s2c1w4_15p_off {settle 2 cycles 1  window 4  step 15p  reltol 1e-3 method trap off 10 off_step 200p}
}

# TDC line: stop is the end of the transient
set tdc_candidates {
    reference   {step 1p   reltol 1e-5 method gear stop 3.6n}
    present     {step 5p   reltol 1e-4 method trap stop 3.6n}
    trap_0p5    {step 0.5p reltol 1e-4 method trap stop 3.6n}
    trap_1p     {step 1p   reltol 1e-4 method trap stop 3.6n}
    trap_2p     {step 2p   reltol 1e-4 method trap stop 3.6n}
    trap_6p     {step 6p   reltol 1e-4 method trap stop 3.6n}
    trap_7p     {step 7p   reltol 1e-4 method trap stop 3.6n}
    trap_8p     {step 8p   reltol 1e-4 method trap stop 3.6n}
    trap_10p    {step 10p  reltol 1e-4 method trap stop 3.6n}
    trap_20p    {step 20p  reltol 1e-4 method trap stop 3.6n}
    trap_40p    {step 40p  reltol 1e-4 method trap stop 3.6n}
    rel3_5p     {step 5p   reltol 1e-3 method trap stop 3.6n}
    rel3_6p     {step 6p   reltol 1e-3 method trap stop 3.6n}
    rel3_7p     {step 7p   reltol 1e-3 method trap stop 3.6n}
    rel3_8p     {step 8p   reltol 1e-3 method trap stop 3.6n}
    rel3_10p    {step 10p  reltol 1e-3 method trap stop 3.6n}
    rel3_20p    {step 20p  reltol 1e-3 method trap stop 3.6n}
    rel3_6p_end {step 6p   reltol 1e-3 method trap stop 3.3n}
}

set benches {
    dco_ring_x1 {deck benches/dco_ring_x1.sp cells {dcotrim_b3_x1} candidates ring_candidates}
    tdc_line {deck benches/tdc_line.sp cells {tdcdly_x1 tdcsmp_x1} candidates tdc_candidates}
}

# judged figures and a tenth of their limits
set judged {
    dco_ring_x1 {freq_step_pct 0.05 model_ratio 0.005 range 0.13 off_current_ua 0.1}
    tdc_line {spread_pct 0.5}
}

# the candidates that the bench decks take, and why
set choice {
    dco_ring_x1 {dco_ring_x1 takes s2c1w4_15p_off. Cycles hardly matter: from the second rise after a code change, one timed cycle moves no judged figure more than the present ten do, while timing from the first rise (s1c2w4) moves the steps by over ten times the allowance. The step sets the error, about in proportion to its square. At 20 ps freq_step_pct moves by more than the allowance at tt for two of the five cycle counts that settle to the second or third rise (s2c5w8, s2c2w5), so the present step is not converged either, and 40 ps moves it further. At 15 ps it stays inside with both cycle counts tried (s2c1w4_15p, s2c2w5_15p). A looser reltol (s2c1w4_r2) moves the steps more and keeps the time points that the step limit sets, so reltol stays at 1e-3. The stopped ring's current hardly moves, and a 200 ps step there gives the same off figure.}
    tdc_line {tdc_line takes trap_6p. At 10 ps and above spread_pct moves by more than the allowance at tt. At 7 and 8 ps it stays inside, but a tap moves by more than 0.2 ps at tt, the tolerance within which tests/tdc_line.test holds a tap against its second simulation, so 6 ps is the coarsest step taken. reltol 1e-3 (rel3_6p) moves nothing against 1e-4 but keeps the same time points, which the step limit sets, and saves no time that these runs can tell from their noise, so reltol stays at 1e-4. A coarse step reads the spread high, because its error differs from tap to tap (column spread_%). Ending at 3.3 ns (rel3_6p_end) changes no figure and saves 8 % of the time points, but leaves only two tap delays after the last judged tap's falling edge at ss, so the run keeps 3.6 ns.}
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
    set off_step [dict get $settings step]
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
                "tran 1p ${off}n 0 $off_step\n\\1 to=${off}n"] {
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

# A run is kept while its deck, cells and corner are unchanged, comments
# aside, so the reference runs need not be repeated for every candidate added.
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
            set label ${bench}_$name
            set text [expr {$bench eq "dco_ring_x1" ? [ring_deck $deck $settings] : [tdc_deck $deck $settings]}]
            set path [write_file [file join $runs decks $label.sp] $text]
            append config "\n\[\[bench\]\]\nname = \"$label\"\ndeck = \"$path\"\n"
            append config "cell = \[[join [lmap cell [dict get $info cells] {string cat \" $cell \"}] {, }]\]\n"
            # the ring's reference runs over 30 minutes at ss
            append config "minutes = 120\n"
            if {[llength $only] && $name ni $only && "$bench.$name" ni $only} {
                continue
            }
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

proc uncommented {text} {
    regsub -all -line {^[ \t]*\*.*\n} $text {}
}

# a run that signoff stopped at its time-out is run again
proc done {run} {
    set folder [dict get $run folder]
    set stamp [file join $folder inputs.txt]
    expr {[file exists $stamp] && [file exists [file join $folder time.txt]]
        && [uncommented [read_file $stamp]] eq [uncommented [dict get $run inputs]]
        && ![string match "*had not finished after*" [read_file [file join $folder signoff.txt]]]}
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
    if {![done $run]} {
        return [dict create wall 0 cpu 0 status - figures {} meas {}]
    }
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
        if {[regexp {^No. of Data Rows : (\d+)} $line -> rows] && ![dict exists $result rows]} {
            dict set result rows $rows
        }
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
    return [format %.3g $value]$mark
}

proc largest {values} {
    expr {"" in $values ? "" : [tcl::mathfunc::max 0 {*}$values]}
}

proc describe {bench settings} {
    dict with settings {}
    if {$bench eq "dco_ring_x1"} {
        set off_step [expr {[dict exists $settings off_step] ? [dict get $settings off_step] : $step}]
        return "rise $settle, $cycles timed, window $window, $step, $method, reltol $reltol, off run ${off} ns at $off_step"
    }
    return "$step, $method, reltol $reltol, to $stop"
}

proc git_head {} {
    set head [exec git rev-parse --short HEAD]
    set dirty [exec git status --porcelain -- benches doc/runs/bench_convergence.tcl]
    expr {$dirty eq "" ? $head : "$head, with uncommitted changes to the decks or this script"}
}

proc dco_ring_x1_row {name result base} {
    set figures [dict get $result figures]
    set cells [list $name [format %.1f [dict get $result wall]] [format %.1f [dict get $result cpu]]]
    foreach {figure tenth} [dict get $::judged dco_ring_x1] {
        lappend cells [format_move [move $figures $base $figure] $tenth]
    }
    set codes {0 1 2 3 4 5 6 7}
    lappend cells [format_move [largest [lmap code $codes {move $figures $base freq_code${code}_ghz 1}]] {}]
    lappend cells [format_move [largest [lmap code $codes {move $figures $base stage_delay_code${code}_ps}]] {}]
    set fewest [spare $result]
    lappend cells [expr {$fewest eq "" ? "-" : [format %.2f $fewest]}]
    format "  %-14s %7s %7s %8s %8s %8s %8s %7s %8s %5s" {*}$cells
}

proc tdc_line_row {name result base} {
    set figures [dict get $result figures]
    set cells [list $name [format %.1f [dict get $result wall]] [format %.1f [dict get $result cpu]] \
        [expr {[dict exists $result rows] ? [dict get $result rows] : "-"}]]
    lappend cells [format_move [move $figures $base spread_pct] 0.5]
    lappend cells [expr {[dict exists $figures spread_pct] ? [format %.3f [dict get $figures spread_pct]] : "void"}]
    lappend cells [format_move [move $figures $base spread_rise_pct] {}]
    lappend cells [format_move [move $figures $base spread_fall_pct] {}]
    lappend cells [format_move [largest [list [move $figures $base resolution_rise_ps] [move $figures $base resolution_fall_ps]]] {}]
    set taps {}
    for {set tap 1} {$tap <= 16} {incr tap} {
        lappend taps [move $figures $base tap${tap}_rise_ps] [move $figures $base tap${tap}_fall_ps]
    }
    lappend cells [format_move [largest $taps] {}]
    format "  %-14s %7s %7s %5s %9s %8s %8s %8s %7s %7s" {*}$cells
}

proc reference_figures {bench figures} {
    set parts {}
    if {$bench eq "dco_ring_x1"} {
        foreach name {freq_step_pct model_ratio} {
            set values [dict get $figures $name]
            lappend parts "$name [tcl::mathfunc::min {*}$values] to [tcl::mathfunc::max {*}$values]"
        }
        set names {range off_current_ua}
    } else {
        set names {spread_pct spread_rise_pct spread_fall_pct resolution_rise_ps resolution_fall_ps}
    }
    foreach name $names {
        lappend parts "$name [dict get $figures $name]"
    }
    return "  Run ${bench}_reference: [join $parts {, }]."
}

proc wrap {text} {
    set lines {}
    set line " "
    foreach word [split $text] {
        if {[string length "$line $word"] > 86} {
            lappend lines $line
            set line " "
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

proc report {plan} {
    global benches corners command runs out choice
    set lines [list "# Generated by doc/runs/bench_convergence.tcl: $command" ""]
    lappend lines "Convergence of the DCO ring and TDC line benches" ""
    lappend lines "How it was run"
    foreach paragraph [list \
            "Commit [git_head], [exec ngspice -v | grep -m1 -o {ngspice-[0-9]*}], one thread, seed 1, on the netlists that signoff extracts from build/gds at each run." \
            "Every candidate is the bench deck with the settings below put in by edits, run by signoff sim at each corner ($runs/check.toml names the copies). The reference of each bench keeps the present cycles (rise 3, ten timed, 15 edges a code) and runs gear at reltol 1e-5 and at most 1 ps. A run is kept and reused while its deck without comments, its cells and its corner are unchanged, so every row below comes from decks that equal, comments aside, those that this commit gives." \
            "At most three runs went at once on a machine shared with other work, so wall and CPU times (user and system, signoff and ngspice) carry some noise. A move is the largest change of any value printed under the figure's name (every code of the ring), against the reference of the same bench and corner. A move marked * is larger than the allowance, a tenth of the figure's limit: 0.05 percentage points for freq_step_pct, 0.005 for model_ratio, 0.13 for range, 0.1 uA for off_current_ua and 0.5 percentage points for spread_pct."] {
        lappend lines {*}[wrap $paragraph] ""
    }
    dict for {bench info} $benches {
        lappend lines "$bench candidates"
        foreach {name settings} [set ::[dict get $info candidates]] {
            if {[dict exists $plan ${bench}_$name]} {
                lappend lines [format "  %-14s %s" $name [describe $bench $settings]]
            }
        }
        foreach corner $corners {
            if {![dict exists $plan ${bench}_reference $corner]} {
                continue
            }
            set reference [results ${bench}_reference $corner [dict get $plan ${bench}_reference $corner]]
            set base [dict get $reference figures]
            lappend lines "" "$bench at $corner"
            if {$bench eq "dco_ring_x1"} {
                lappend lines [format "  %-14s %7s %7s %8s %8s %8s %8s %7s %8s %5s" run wall_s cpu_s \
                    step_pp ratio range off_ua freq_% delay_ps spare]
            } else {
                lappend lines [format "  %-14s %7s %7s %5s %9s %8s %8s %8s %7s %7s" run wall_s cpu_s rows \
                    spread_pp spread_% rise_pp fall_pp res_ps tap_ps]
            }
            foreach {name settings} [set ::[dict get $info candidates]] {
                set label ${bench}_$name
                if {[dict exists $plan $label $corner]} {
                    set result [results $label $corner [dict get $plan $label $corner]]
                    lappend lines [${bench}_row $name $result $base]
                }
            }
            if {[dict size $base]} {
                lappend lines {*}[wrap [string trim [reference_figures $bench $base]]]
            }
        }
        lappend lines ""
    }
    lappend lines "Columns"
    foreach paragraph {
        "wall_s and cpu_s are one signoff sim of the bench at the corner, Magic's extraction included."
        "dco_ring_x1: moves of freq_step_pct (percentage points), model_ratio, range and off_current_ua (uA), the largest move of a code's frequency (%) and of its stage delay (ps), and spare, the fewest cycles between the last timed rise of n1 and the next code change, over codes 0 to 6."
        "tdc_line: rows, the time points that ngspice kept; moves of spread_pct (percentage points) and its value, moves of spread_rise_pct and spread_fall_pct, and the largest move of a resolution and of any of the 32 tap delays (ps)."
    } {
        lappend lines {*}[wrap $paragraph]
    }
    lappend lines "" "Choice"
    dict for {bench text} $choice {
        lappend lines {*}[wrap $text] ""
    }
    write_file $out [join [lrange $lines 0 end-1] \n]\n
}

set plan [plan]
if {$simulate} {
    run_all $plan
}
report $plan
puts "wrote $out"
