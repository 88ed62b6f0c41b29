#!/usr/bin/env tclsh
# Convergence study of the characteriser's simulator settings
#
# Usage: tclsh doc/runs/char_convergence.tcl [--workers N] [--extracted DIR] [--out FILE]
#
# Runs chosen points of the characteriser's own jobs with its settings, with
# the same options but trtol left at ngspice's 7, with a tight run (gear,
# reltol 1e-5, 1 ps maximum step), and with its settings but every window
# twice as long, and writes each figure against the tight run. It exits 1
# when a figure of the chosen settings is outside its limit. Run from the
# project's root after `make cells` and the extraction.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tundra]
package require tundra

# cell, job, point as keys that the point must match, and a label
set cases {
    tdcdly_x1     arc1           {slew 1 load 1}          nominal
    tdcdly_x1     arc1           {slew 0 load 0}          {15 ps, 1 fF}
    tdcdly_x1     arc1           {slew 4 load 4}          {600 ps, 50 fF}
    dcotrim_b3_x1 arc1           {slew 1 load 1}          {nominal, code 0}
    dcotrim_b3_x1 arc1           {slew 0 load 0}          {15 ps, 1 fF, code 0}
    dcotrim_b3_x1 arc1           {slew 4 load 4}          {600 ps, 50 fF, code 0}
    dcotrim_b3_x1 arc9           {state 0 slew 1 load 1}  {enable, nominal}
    dcotrim_b3_x1 arc9_disable   {state 0 slew 1}         {disable, 40 ps}
    dcotrim_b3_x1 cap_T0         {}                       {T0, first state}
    dcotrim_b3_x1 cap_Y          {}                       {Y disabled, first state}
    tdcsmp_x1     arc1           {state 0 slew 1 load 1}  {clock to Q, nominal}
    tdcsmp_x1     arc1           {state 0 slew 1 load 4}  {clock to Q, 40 ps, 50 fF}
    tdcsmp_x1     pin_CLK        {slew 1}                 {CLK, first state}
    tdcsmp_x1     pin_D          {slew 1}                 {D, first state}
    tdcsmp_x1     setup_D_rise_0 {slew 0}                 {D 15 ps, CLK 15 ps}
    tdcsmp_x1     setup_D_fall_0 {slew 0}                 {D 15 ps, CLK 15 ps}
    tdcsmp_x1     hold_D_rise_0  {slew 0}                 {D 15 ps, CLK 15 ps}
    tdcsmp_x1     hold_D_fall_0  {slew 0}                 {D 15 ps, CLK 15 ps}
    tdcsmp_x1     setup_D_rise_4 {slew 4}                 {D 600 ps, CLK 600 ps}
    tdcsmp_x1     hold_D_fall_4  {slew 4}                 {D 600 ps, CLK 600 ps}
}
set settings {chosen trtol_7 tight window_x2}

proc usage {} {
    puts stderr "usage: char_convergence.tcl \[--workers N\] \[--extracted DIR\] \[--out FILE\]"
    exit 1
}

# Options, maximum step and window scale of a setting, from the
# characteriser's own
proc setting {name} {
    set options $::tundra::char::options
    set step $::tundra::char::max_step
    set scale 1
    switch -- $name {
        chosen {}
        window_x2 {
            set scale 2
        }
        trtol_7 {
            if {![regsub {\s*\mtrtol=\S+} $options {} options]} {
                error "the characteriser's options set no trtol: $options"
            }
        }
        tight {
            regsub {\mmethod=\S+} $options method=gear options
            regsub {\mreltol=\S+} $options reltol=1e-5 options
            set step 1e-12
        }
        default {
            error "no setting $name"
        }
    }
    list $options $step $scale
}

# The job of one case at one corner, cut down to the point that it names
proc case_job {cell id match corner_name extracted} {
    set description_cell [::tundra::reader::read_cell [file join $::root cells $cell.tcl]]
    set topology [::tundra::[dict get $description_cell kind]::topology $description_cell]
    set description [::tundra::char::description $description_cell $topology]
    set grid [::tundra::char::grid [dict get $description_cell drive]]
    set corner [::tundra::corners::find [::tundra::corners::read [file join $::root signoff tundra.limits.toml]] $corner_name]
    set header [::tundra::corners::header $corner [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]]
    set netlist [file normalize [file join $extracted $cell.spice]]
    foreach job [::tundra::char::jobs $description $corner $header $netlist $grid] {
        if {[dict get $job id] ne [::tundra::char::job_id $cell $corner_name $id]} {
            continue
        }
        foreach point [dict get $job points] {
            set fits 1
            dict for {key value} $match {
                if {![dict exists $point $key] || [dict get $point $key] != $value} {
                    set fits 0
                }
            }
            if {$fits} {
                return [dict replace $job points [list $point]]
            }
        }
        error "$cell $id at $corner_name has no point with $match"
    }
    error "$cell at $corner_name has no job $id"
}

# Figures of a job's result as name and value, in ns, pJ and pF
proc figures {type result} {
    set found {}
    dict for {key point} [dict get $result results] {
        if {$type eq "constraint"} {
            lappend found constraint [dict get $point constraint] reference_delay [dict get $point reference]
            continue
        }
        dict for {name value} $point {
            if {$name in {rise fall}} {
                dict for {figure number} $value {
                    lappend found ${name}_$figure $number
                }
            } elseif {[string is double -strict $value]} {
                lappend found $name $value
            }
        }
    }
    return $found
}

# One case at one corner and setting, in this process: its figures and the
# CPU seconds of its ngspice session
proc run_one {cell id match corner_name setting_name extracted folder} {
    lassign [setting $setting_name] ::tundra::char::options ::tundra::char::max_step scale
    foreach name {window_base window_ramps window_per_farad} {
        set ::tundra::char::$name [expr {$scale * [set ::tundra::char::$name]}]
    }
    set job [case_job $cell $id $match $corner_name $extracted]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]

    # CPU time of ngspice, read before the session closes
    rename ::tundra::session::close ::tundra::session::close_without_count
    proc ::tundra::session::close {session} {
        set pid [lindex [pid [dict get $session channel]] end]
        if {![catch {::open /proc/$pid/stat} channel]} {
            set fields [split [read $channel]]
            ::close $channel
            set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
            set ::cpu [expr {$ticks / double([exec getconf CLK_TCK])}]
        }
        ::tundra::session::close_without_count $session
    }
    set ::cpu ""
    set result [::tundra::char::run_job $folder $job]
    if {$::cpu eq ""} {
        error "no CPU time of the ngspice session"
    }
    list [figures [dict get $job type] $result] [dict get $result runs] $::cpu
}

# Limit of a figure: 1 % of the tight value, and for a time at least 0.5 ps
proc limit {name tight} {
    set share [expr {0.01 * abs($tight)}]
    if {[regexp {delay|slew|constraint} $name]} {
        return [expr {max($share, 0.0005)}]
    }
    return $share
}

proc main {argv} {
    set workers 4
    set extracted [file join $::root build extracted]
    set out [file join $::root doc runs char_convergence.txt]
    foreach {option value} $argv {
        switch -- $option {
            --workers {set workers $value}
            --extracted {set extracted [file normalize $value]}
            --out {set out $value}
            --one {
                lassign $value cell id match corner setting folder
                puts [list ok [run_one $cell $id $match $corner $setting $extracted $folder]]
                exit 0
            }
            default usage
        }
    }
    if {![regexp {^[1-9][0-9]*$} $workers]} {
        usage
    }
    set corners {typ_1p20V_25C slow_1p08V_125C}
    set folder [file join $::root build convergence]
    file delete -force $folder

    # every case at every corner and setting, longest first
    set runs {}
    foreach corner $corners {
        foreach {cell id match label} $::cases {
            foreach setting $::settings {
                set weight [expr {($setting eq "tight" ? 10 : 1) * ([string match *_D_* $id] ? 10 : 1)}]
                lappend runs [list $weight $cell $id $match $label $corner $setting]
            }
        }
    }
    set runs [lsort -integer -decreasing -index 0 $runs]
    set results [dict create]
    set running [dict create]
    set number 0
    while {[llength $runs] || [dict size $running]} {
        while {[llength $runs] && [dict size $running] < $workers} {
            lassign [lindex $runs 0] - cell id match label corner setting
            set runs [lrange $runs 1 end]
            set run_folder [file join $folder run[incr number]]
            set channel [open |[list [info nameofexecutable] [info script] --extracted $extracted \
                --one [list $cell $id $match $corner $setting $run_folder] 2>@1]]
            dict set running $channel [list $cell $id $label $corner $setting]
        }
        set ::finished ""
        dict for {channel what} $running {
            fileevent $channel readable [list set ::finished $channel]
        }
        vwait ::finished
        set channel $::finished
        set text [read $channel]
        set status [catch {close $channel} message]
        set what [dict get $running $channel]
        dict unset running $channel
        set line [lindex [split [string trim $text] \n] end]
        if {$status || [lindex $line 0] ne "ok"} {
            puts stderr "char_convergence: [join $what { }] failed:\n$text"
            exit 1
        }
        dict set results $what [lindex $line 1]
        puts "char_convergence: [join $what { }] done"
    }
    if {[write_report $out $results $corners]} {
        exit 1
    }
}

proc write_report {path results corners} {
    set commit [string trim [exec git -C $::root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $::root status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
    set lines [list "# Generated by doc/runs/char_convergence.tcl on commit $commit$dirty"]
    foreach name $::settings {
        lassign [setting $name] options step scale
        lappend lines "# $name: $options, maximum step [format %g [expr {$step * 1e12}]] ps, windows times $scale"
    }
    lappend lines \
        "# Each figure against the tight run, in ps, fJ and fF. limit: 1 % of the tight value, for a time at least 0.5 ps." \
        "# The verdicts judge chosen and trtol_7 against the tight run, and window_x2 against chosen." \
        "" [format "%-15s %-6s %-15s %-28s %-20s %10s %10s %8s %10s %10s %7s %7s %7s" \
            cell corner job point figure tight chosen limit trtol_7 window_x2 chosen trtol_7 window]
    set outside [dict create chosen 0 trtol_7 0 window_x2 0]
    set cpu [dict create]
    foreach corner $corners {
        foreach {cell id match label} $::cases {
            set figures [dict create]
            foreach setting $::settings {
                lassign [dict get $results [list $cell $id $label $corner $setting]] found runs seconds
                dict set figures $setting $found
                dict set cpu $setting runs [expr {[dict exists $cpu $setting runs] ? [dict get $cpu $setting runs] + $runs : $runs}]
                dict set cpu $setting seconds [expr {[dict exists $cpu $setting seconds] ? [dict get $cpu $setting seconds] + $seconds : $seconds}]
            }
            dict for {name tight} [dict get $figures tight] {
                set chosen [dict get $figures chosen $name]
                set loose [dict get $figures trtol_7 $name]
                set longer [dict get $figures window_x2 $name]
                set limit [limit $name $tight]
                set verdicts {}
                foreach setting {chosen trtol_7 window_x2} value [list $chosen $loose $longer] against [list $tight $tight $chosen] {
                    if {abs($value - $against) <= $limit} {
                        lappend verdicts met
                    } else {
                        lappend verdicts [expr {$setting eq "chosen" ? "MISSED" : "missed"}]
                        dict incr outside $setting
                    }
                }
                lappend lines [format "%-15s %-6s %-15s %-28s %-20s %10.3f %10.3f %8.3f %10.3f %10.3f %7s %7s %7s" \
                    $cell [string range $corner 0 3] $id $label $name [expr {$tight * 1e3}] [expr {$chosen * 1e3}] \
                    [expr {$limit * 1e3}] [expr {$loose * 1e3}] [expr {$longer * 1e3}] {*}$verdicts]
            }
        }
    }
    lappend lines "" [format "figures outside the limit: chosen %d, trtol_7 %d, window_x2 %d" \
        [dict get $outside chosen] [dict get $outside trtol_7] [dict get $outside window_x2]]
    foreach setting $::settings {
        lappend lines [format "ngspice CPU, %s: %d analyses, %.1f s, %.3f s an analysis with its share of session start" \
            $setting [dict get $cpu $setting runs] [dict get $cpu $setting seconds] \
            [expr {[dict get $cpu $setting seconds] / [dict get $cpu $setting runs]}]]
    }
    ::tundra::write_file $path "[join $lines \n]\n"
    set failures [dict get $outside chosen]
    puts "char_convergence: wrote $path, [expr {$failures ? "$failures figures outside the limit" : "every figure within its limit"}]"
    return $failures
}

main $argv
