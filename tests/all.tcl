# Runs every tests/*.test in its own tclsh and sums the results. A failure
# counts against the exit code unless signoff/pending lists it as a miss
# (key tests:NAME); a listed miss that passes is an error too.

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

set pending signoff/pending
if {[lindex $argv 0] eq "-pending"} {
    set pending [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set files [lsort [glob -nocomplain -directory tests *.test]]
if {[llength $argv]} {
    set files $argv
}
if {![llength $files]} {
    puts stderr "all.tcl: no test files"
    exit 1
}

set misses [listed_misses $pending]
set passed 0
set failed {}
set broken {}
foreach file $files {
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file -verbose pfs 2>@1} output options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set counted 0
    set failed_here 0
    foreach line [split $output \n] {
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
        }
    }
    if {$status && !$failed_here} {
        lappend broken "$file: exited with an error"
    }
    if {!$counted} {
        lappend broken "$file: ran no test"
    }
    puts [format "%-32s %3d cases %6.1f s" [file tail $file] $counted $seconds]
    if {$status || $failed_here || [llength $broken]} {
        foreach line [split $output \n] {
            if {![regexp {^\+\+\+\+ } $line]} {
                puts "    $line"
            }
        }
    }
}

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
