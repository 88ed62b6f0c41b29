#!/usr/bin/env tclsh
# Usage: tclsh tundra/characterise.tcl [options] cells/NAME.tcl ...
#   --workers N        size of the pool (default 8)
#   --limits FILE      corners (default signoff/tundra.limits.toml)
#   --extracted DIR    netlists from signoff extract (default build/extracted)
#   --lef DIR          cell LEF, for the area (default build/views/lef)
#   --out DIR          Liberty, as DIR/CORNER/NAME.lib (default build/views/lib)
#   --runs DIR         job files and one run folder a worker (default build/char)
#   --report FILE      run counts and wall times (default build/char/report.txt)

lappend auto_path [file dirname [file normalize [info script]]]
package require tundra

namespace eval ::pool {
    variable queue {}
    variable idle {}
    variable busy {}
    variable failures {}
    variable finished 0
    variable outstanding 0
    variable on_done {}
}

# Fixed-size pool of worker processes, each with its own folder. Jobs go to
# whichever worker is idle, and on_done hears of each finished job.
proc ::pool::run {jobs workers folder on_done_command} {
    variable queue $jobs
    variable idle {}
    variable busy [dict create]
    variable failures {}
    variable finished 0
    variable outstanding [llength $jobs]
    variable on_done $on_done_command
    variable channels {}
    set script [file join $::tundra::home char_worker.tcl]
    set count [expr {min($workers, [llength $jobs])}]
    for {set k 1} {$k <= $count} {incr k} {
        set channel [open |[list [info nameofexecutable] $script [file join $folder worker$k] 2>@1] r+]
        fconfigure $channel -buffering line -blocking 0
        fileevent $channel readable [list ::pool::answer $channel]
        lappend channels $channel
        give $channel
    }
    if {$outstanding} {
        vwait ::pool::finished
    }
    foreach channel $channels {
        catch {close $channel}
    }
    return $failures
}

proc ::pool::give {channel} {
    variable queue
    variable busy
    variable failures
    if {![llength $queue] || [llength $failures]} {
        return
    }
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    dict set busy $channel $job
    puts $channel [dict get $job path]
}

proc ::pool::answer {channel} {
    variable busy
    variable failures
    variable outstanding
    variable on_done
    if {[gets $channel line] < 0} {
        if {[eof $channel]} {
            fileevent $channel readable {}
            if {[dict exists $busy $channel]} {
                lappend failures "a worker ended during [dict get $busy $channel path]"
                dict unset busy $channel
            }
            settle
        }
        return
    }
    if {[catch {lindex $line 0} verdict] || $verdict ni {done failed}} {
        lappend failures "a worker said: $line"
        settle
        return
    }
    set job [dict get $busy $channel]
    dict unset busy $channel
    incr outstanding -1
    if {$verdict eq "failed"} {
        lappend failures "[dict get $job id]: [lindex $line 2]"
    } else {
        {*}$on_done $job [lindex $line 2]
    }
    give $channel
    settle
}

# Ends the wait once nothing runs and either the queue is empty or a job failed
proc ::pool::settle {} {
    variable busy
    variable queue
    variable failures
    variable finished
    if {[dict size $busy] == 0 && (![llength $queue] || [llength $failures])} {
        set ::pool::finished 1
    }
}

namespace eval ::main {
    variable options {
        --workers 8
        --limits signoff/tundra.limits.toml
        --extracted build/extracted
        --lef build/views/lef
        --out build/views/lib
        --runs build/char
        --report build/char/report.txt
    }
    variable parts {}
    variable results {}
    variable remaining {}
    variable started {}
    variable times {}
}

proc ::main::usage {} {
    puts stderr "usage: characterise.tcl \[--workers N\] \[--limits FILE\] \[--extracted DIR\] \[--lef DIR\] \[--out DIR\] \[--runs DIR\] \[--report FILE\] cells/NAME.tcl ..."
    exit 1
}


proc ::main::area {lef name} {
    if {![file exists $lef]} {
        ::tundra::char::fail "$lef: no LEF for $name"
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO\\s+$name\\M.*?\\mSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        ::tundra::char::fail "$lef: no SIZE for MACRO $name"
    }
    return [expr {$width * $height}]
}

# Called by the pool as each job ends. A job's parts are kept by number and
# merged in that order, so the figures come out in the same order whatever
# order the parts finish in.
proc ::main::collect {job seconds} {
    variable parts
    variable remaining
    variable started
    variable times
    set channel [open [dict get $job path].result]
    set result [read $channel]
    close $channel
    set key [list [dict get $job cell] [dict get $job corner]]
    dict set parts $key [dict get $job id] [dict get $job part] $result
    lappend times [list [file rootname [file tail [dict get $job path]]] $seconds [dict get $job cost] [dict get $job job type] [dict get $job cell]]
    dict incr remaining $key -1
    if {[dict get $remaining $key] == 0} {
        set seconds [expr {([clock milliseconds] - [dict get $started [dict get $job cell]]) / 1000.0}]
        set runs 0
        dict for {id numbered} [dict get $parts $key] {
            dict for {number done} $numbered {
                incr runs [dict get $done runs]
            }
        }
        puts [format "characterise: %s at %s done, %d jobs, %d analyses, %.1f s after the start" \
            [dict get $job cell] [dict get $job corner] [dict size [dict get $parts $key]] $runs $seconds]
        flush stdout
    }
}

proc ::main::run {argv} {
    variable options
    variable parts
    variable results
    variable remaining
    variable started
    variable times
    set cells {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set word [lindex $argv $k]
        if {[dict exists $options $word]} {
            incr k
            if {$k >= [llength $argv]} {
                usage
            }
            dict set options $word [lindex $argv $k]
        } elseif {[string match --* $word]} {
            usage
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        usage
    }
    set workers [dict get $options --workers]
    if {![regexp {^[1-9][0-9]*$} $workers]} {
        ::tundra::char::fail "--workers must be a whole number of at least 1, not '$workers'"
    }
    set runs_folder [file normalize [dict get $options --runs]]
    set corners [::tundra::corners::read [dict get $options --limits]]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set begun [clock milliseconds]

    # plan: the jobs of every cell at every corner
    set jobs {}
    set plans {}
    foreach path $cells {
        set cell [::tundra::reader::read_cell $path]
        set name [dict get $cell name]
        set topology [::tundra::[dict get $cell kind]::topology $cell]
        set description [::tundra::char::description $cell $topology]
        set netlist [file normalize [file join [dict get $options --extracted] $name.spice]]
        set grid [::tundra::char::grid [dict get $cell drive]]
        dict set plans $name [dict create description $description grid $grid \
            area [area [file join [dict get $options --lef] $name.lef] $name] netlist $netlist]
        foreach corner $corners {
            set header [::tundra::corners::header $corner $models]
            set folder [file join $runs_folder jobs $name [dict get $corner name]]
            file delete -force $folder
            file mkdir $folder
            foreach job [::tundra::char::jobs $description $corner $header $netlist $grid] {
                set pieces [::tundra::char::parts $job]
                set number 0
                foreach piece $pieces {
                    incr number
                    set file [dict get $job id]
                    if {[llength $pieces] > 1} {
                        append file _part$number
                    }
                    lappend jobs [dict create path [file join $folder $file.job] cell $name \
                        corner [dict get $corner name] id [dict get $job id] part $number job $piece \
                        cost [::tundra::char::job_cost $piece]]
                }
            }
        }
    }

    # longest first, so that the short ones fill the gaps at the end
    set jobs [lsort -decreasing -command ::main::by_cost $jobs]
    foreach job $jobs {
        ::tundra::write_file [dict get $job path] [dict get $job job]
        dict incr remaining [list [dict get $job cell] [dict get $job corner]]
        if {![dict exists $started [dict get $job cell]]} {
            dict set started [dict get $job cell] [clock milliseconds]
        }
    }

    puts [format "characterise: %d jobs on %d workers" [llength $jobs] $workers]
    flush stdout
    set failures [::pool::run $jobs $workers $runs_folder ::main::collect]
    if {[llength $failures]} {
        ::tundra::char::fail "characterisation failed:\n  [join $failures "\n  "]"
    }
    dict for {key jobs_of_key} $parts {
        dict for {id numbered} $jobs_of_key {
            dict set results $key $id [::tundra::char::merged_parts $numbered]
        }
    }
    set wall [expr {([clock milliseconds] - $begun) / 1000.0}]

    # libraries
    set report {}
    dict for {name plan} $plans {
        set counts {}
        foreach corner $corners {
            set key [list $name [dict get $corner name]]
            set library [::tundra::char::library $plan $corner [dict get $results $key]]
            ::tundra::write_file [file join [dict get $options --out] [dict get $corner name] $name.lib] [::tundra::liberty::write $library]
            set runs 0
            dict for {id done} [dict get $results $key] {
                incr runs [dict get $done runs]
            }
            lappend counts [dict get $corner name] $runs
        }
        set seconds 0.0
        foreach row $times {
            if {[lindex $row 4] eq $name} {
                set seconds [expr {$seconds + [lindex $row 1]}]
            }
        }
        lappend report [list $name $counts $seconds]
    }
    write_report [dict get $options --report] $workers $report $wall
}

proc ::main::by_cost {first second} {
    expr {[dict get $first cost] < [dict get $second cost] ? -1 : ([dict get $first cost] > [dict get $second cost] ? 1 : 0)}
}

proc ::main::write_report {path workers rows wall} {
    variable times
    if {[catch {exec nproc} cores]} {
        set cores unknown
    }
    set lines [list "# Generated by tundra/characterise.tcl: analyses and wall time of one characterisation run" \
        "workers $workers, cores $cores (nproc)"]
    set analyses 0
    foreach row $rows {
        lassign $row name counts seconds
        set total 0
        set parts {}
        foreach {corner runs} $counts {
            lappend parts "$corner $runs"
            incr total $runs
        }
        lappend lines [format "cell %s analyses %d (%s) in workers %.1f s" $name $total [join $parts {, }] $seconds]
        incr analyses $total
    }
    lappend lines "analyses $analyses" [format "wall %.1f s" $wall]
    set busy 0.0
    foreach row $times {
        set busy [expr {$busy + [lindex $row 1]}]
    }
    lappend lines [format "jobs %d, %.1f s in workers" [llength $times] $busy]
    set types [dict create]
    foreach row $times {
        dict lappend types [lindex $row 3] [lindex $row 1]
    }
    foreach type [lsort [dict keys $types]] {
        set seconds [dict get $types $type]
        lappend lines [format "type %s: %d jobs, %.1f s" $type [llength $seconds] [tcl::mathop::+ {*}$seconds]]
    }
    foreach row [lrange [lsort -real -decreasing -index 1 $times] 0 4] {
        lappend lines [format "longest %s %.1f s (estimate %.1f)" {*}[lrange $row 0 2]]
    }
    ::tundra::write_file $path "[join $lines \n]\n"
    puts [format "characterise: %d analyses on %d workers in %.1f s" $analyses $workers $wall]
}

::tundra::command_line characterise {::main::run $argv}
