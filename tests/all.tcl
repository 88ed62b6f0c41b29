# Runs the tcltest files side by side, each in its own tclsh and folder, and sums the results

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc listed_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)\s} $line -> name]} {
            dict set misses $name 1
        }
    }
    close $channel
    return $misses
}

proc usage {message} {
    puts stderr "all.tcl: $message"
    puts stderr "usage: tclsh tests/all.tcl ?-jobs N? ?-pending FILE? ?-folder DIR? ?FILE ...?"
    exit 1
}

# nproc counts the cores this process may use, so taskset limits it too
proc cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# At most -jobs files run at once, else TUNDRA_TEST_JOBS, else one per core.
# A failure that signoff/pending lists as tests:NAME does not fail the run,
# but a listed name that passes or never ran does.
set pending signoff/pending
set jobs ""
set folder [file join build test]
while {[string match -* [lindex $argv 0]]} {
    if {[llength $argv] < 2} {
        usage "[lindex $argv 0] needs a value"
    }
    lassign $argv option value
    switch -- $option {
        -pending {set pending $value}
        -jobs {set jobs $value}
        -folder {set folder $value}
        default {usage "unknown option $option"}
    }
    set argv [lrange $argv 2 end]
}
if {$jobs eq "" && [info exists env(TUNDRA_TEST_JOBS)]} {
    set jobs $env(TUNDRA_TEST_JOBS)
}
if {$jobs eq ""} {
    set jobs [cores]
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage "the number of jobs must be a whole number of at least 1, not '$jobs'"
}
set folder [file normalize $folder]

set files [lsort [glob -nocomplain -directory tests *.test]]
if {[llength $argv]} {
    set files $argv
}
if {![llength $files]} {
    puts stderr "all.tcl: no test files"
    exit 1
}
set files [lmap file $files {file normalize $file}]

# one folder per file, even for two files of the same name
set names {}
foreach file $files {
    set name [file rootname [file tail $file]]
    if {$name eq ""} {
        set name test
    }
    set base $name
    set count 1
    while {$name in $names} {
        set name $base-[incr count]
    }
    lappend names $name
}

# One thread for any OpenMP tool that a file starts. ngspice ignores this
# and runs two threads unless its deck or session says set num_threads=1.
set env(OMP_NUM_THREADS) 1

# Slowest first, by the seconds of the last run, so that a long file does
# not start last. A file without a time starts first.
set durations_path [file join $folder durations.txt]
set durations {}
if {[file readable $durations_path]} {
    set channel [open $durations_path]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 1]]} {
            dict set durations {*}$line
        }
    }
    close $channel
}
set queue {}
for {set index 0} {$index < [llength $files]} {incr index} {
    set name [lindex $names $index]
    lappend queue [list $index [expr {[dict exists $durations $name] ? [dict get $durations $name] : Inf}]]
}
set queue [lmap item [lsort -real -decreasing -index 1 $queue] {lindex $item 0}]

# Each file's folder, build/test/NAME, is its tcltest -tmpdir, so no two
# files share a scratch path. The working folder stays the project's root,
# because tundra/characterise.tcl reads signoff/tundra.limits.toml from there.
proc start {index} {
    global files names folder started output status running
    set file [lindex $files $index]
    set work [file join $folder [lindex $names $index]]
    file delete -force $work
    file mkdir $work
    set started($index) [clock milliseconds]
    set output($index) ""
    set failed [catch {open |[list [info nameofexecutable] $file -verbose pfs -tmpdir $work 2>@1] r} channel]
    if {$failed} {
        set output($index) "all.tcl: cannot start $file: $channel"
        finish $index 1
        return
    }
    incr running
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $index $channel]
}

proc collect {index channel} {
    global output running
    append output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    incr running -1
    finish $index $failed
}

proc finish {index failed} {
    global started seconds status queue jobs running
    set seconds($index) [expr {([clock milliseconds] - $started($index)) / 1000.0}]
    set status($index) $failed
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue next]
        start $next
    }
    report
}

# Results

set passed 0
set failed {}
set broken {}
set reported 0

# Prints the files in the order given, each as soon as it and all before it are done
proc report {} {
    global files reported status
    while {$reported < [llength $files] && [info exists status($reported)]} {
        summarise $reported
        incr reported
    }
    if {$reported == [llength $files]} {
        set ::done 1
    }
}

proc summarise {index} {
    global files output status seconds passed failed broken
    set file [lindex $files $index]
    set counted 0
    set failed_here 0
    set broken_here 0
    foreach line [split $output($index) \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
            incr counted
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend failed $name
            incr failed_here
            incr counted
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            # no test may be skipped: a skip is a failure
            lappend failed $name
            incr failed_here
            incr counted
        } elseif {[regexp {^Test file error|^Error in} $line]} {
            lappend broken "$file: $line"
            incr broken_here
        }
    }
    if {$status($index) && !$failed_here} {
        lappend broken "$file: exited with an error"
        incr broken_here
    }
    if {!$counted} {
        lappend broken "$file: ran no test"
        incr broken_here
    }
    puts [format "%-32s %3d cases %6.1f s" [file tail $file] $counted $seconds($index)]
    if {$status($index) || $failed_here || $broken_here} {
        foreach line [split $output($index) \n] {
            if {![regexp {^\+\+\+\+ } $line]} {
                puts "    $line"
            }
        }
    }
    flush stdout
}

set misses [listed_misses $pending]
set running 0
while {$running < $jobs && [llength $queue]} {
    set queue [lassign $queue next]
    start $next
}
if {![info exists done]} {
    vwait done
}

for {set index 0} {$index < [llength $files]} {incr index} {
    dict set durations [lindex $names $index] $seconds($index)
}
file mkdir $folder
set channel [open $durations_path w]
dict for {name time} $durations {
    puts $channel [list $name $time]
}
close $channel

set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
set stale {}
dict for {name -} $misses {
    if {$name ni $failed} {
        lappend stale $name
    }
}
foreach line $broken {
    puts "broken: $line"
}
foreach name $unlisted {
    puts "failed: $name"
}
foreach name $stale {
    puts "stale pending row: tests:$name passes or does not exist"
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $unlisted] || [llength $stale] || [llength $broken] ? 1 : 0}]
