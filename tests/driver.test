# tests/all.tcl: listed misses, stale rows and the closing line

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sample [file join $root tests cases driver sample.test]

proc closing {output} {
    set lines [split [string trim $output] \n]
    set lines [lsearch -all -inline -not -exact $lines {child process exited abnormally}]
    return [lindex $lines end]
}

proc drive {pending} {
    set list [makeFile $pending pending.txt]
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -pending $list $::sample} output]
    removeFile pending.txt
    return [list $status [closing $output]]
}

test driver-1.1 {an unlisted failure fails the run} -body {
    drive ""
} -result {1 {1 passed, 1 failed}}

test driver-1.2 {a listed miss is counted but does not fail the run} -body {
    drive "tests:sample-2  deliberately failing case of the driver's own test\n"
} -result {0 {1 passed, 1 failed}}

test driver-1.3 {a listed miss that passes is a stale row and fails the run} -body {
    drive "tests:sample-2  fails\ntests:sample-1  listed but passing\n"
} -result {1 {1 passed, 1 failed}}

test driver-1.4 {a test file that does not exist fails the run} -body {
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] [file join $::root tests cases driver missing.test]} output]
    list $status [closing $output]
} -result {1 {0 passed, 0 failed}}

cleanupTests
