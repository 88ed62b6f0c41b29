package require tcltest
namespace import ::tcltest::*

# Beside its twin, each file marks its start in the folder above its own and
# waits for the twin's mark. DRIVER_POLLS shortens the wait.
set self [file rootname [file tail [info script]]]
set twin [string map {_a _b _b _a} $self]
set shared [file dirname [temporaryDirectory]]
set polls [expr {[info exists env(DRIVER_POLLS)] ? $env(DRIVER_POLLS) : 500}]
close [open [file join $shared $self.started] w]

test $self-1 {the file runs in its own folder} -body {
    file tail [temporaryDirectory]
} -result $self

test $self-2 {the twin runs at the same time} -body {
    for {set poll 0} {$poll < $polls && ![file exists [file join $shared $twin.started]]} {incr poll} {
        after 20
    }
    file exists [file join $shared $twin.started]
} -result 1

cleanupTests
