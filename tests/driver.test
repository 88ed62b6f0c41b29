# tests/all.tcl: listed misses, stale rows, files side by side and the closing line

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set samples [file join $root tests cases driver]
set sample [file join $samples sample.test]

proc closing {output} {
    set lines [split [string trim $output] \n]
    set lines [lsearch -all -inline -not -exact $lines {child process exited abnormally}]
    return [lindex $lines end]
}

# Runs all.tcl with its own folder of runs; returns the exit status and what it printed
proc run_all {args} {
    set runs [makeDirectory runs]
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -folder $runs {*}$args} output]
    removeDirectory runs
    return [list $status [string map {"\nchild process exited abnormally" ""} $output]]
}

proc drive {pending} {
    set list [makeFile $pending pending.txt]
    lassign [run_all -pending $list $::sample] status output
    removeFile pending.txt
    return [list $status [closing $output]]
}

proc samples {args} {
    lmap name $args {file join $::samples $name.test}
}

# the per-file lines, name and cases
proc file_lines {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+\.test)\s+(\d+) cases} $line -> name cases]} {
            lappend found $name $cases
        }
    }
    return $found
}

set no_misses [makeFile "" no_misses.txt]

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
    lassign [run_all -pending $no_misses [file join $samples missing.test]] status output
    list $status [closing $output]
} -result {1 {0 passed, 0 failed}}

test driver-1.5 {a skipped test is a failure} -body {
    lassign [run_all -pending $no_misses {*}[samples skipped]] status output
    list $status [regexp -line {^failed: skipped-2$} $output] [closing $output]
} -result {1 1 {1 passed, 1 failed}}

test driver-1.6 {a file that stops with an error, and one that runs no test, are broken} -body {
    lassign [run_all -pending $no_misses {*}[samples broken empty]] status output
    list $status [regexp -line {^broken: .*broken.test: exited with an error$} $output] \
        [regexp -line {^broken: .*empty.test: ran no test$} $output] [closing $output]
} -result {1 1 1 {1 passed, 0 failed}}

test driver-2.1 {two files run at once, each in its own folder} -body {
    lassign [run_all -pending $no_misses -jobs 2 {*}[samples together_a together_b]] status output
    list $status [closing $output]
} -result {0 {4 passed, 0 failed}}

test driver-2.2 {with -jobs 1 the files run one after the other} -setup {
    set env(DRIVER_POLLS) 5
} -body {
    lassign [run_all -pending $no_misses -jobs 1 {*}[samples together_a together_b]] status output
    list $status [regexp -line {^failed: together_a-2$} $output] [closing $output]
} -cleanup {
    unset env(DRIVER_POLLS)
} -result {1 1 {3 passed, 1 failed}}

test driver-2.3 {TUNDRA_TEST_JOBS limits the files that run at once} -setup {
    set env(DRIVER_POLLS) 5
    set env(TUNDRA_TEST_JOBS) 1
} -body {
    lassign [run_all -pending $no_misses {*}[samples together_a together_b]] status output
    list $status [closing $output]
} -cleanup {
    unset env(DRIVER_POLLS) env(TUNDRA_TEST_JOBS)
} -result {1 {3 passed, 1 failed}}

test driver-2.4 {a failing file beside a passing one: lines in the given order, and only the failure's output} -body {
    # passing.test is given first and finishes last
    lassign [run_all -pending $no_misses -jobs 2 {*}[samples passing sample]] status output
    list $status [file_lines $output] [regexp -line {^    ==== sample-2 FAILED$} $output] \
        [regexp {passing-1} $output] [regexp -line {^failed: sample-2$} $output] [closing $output]
} -result {1 {passing.test 1 sample.test 2} 1 0 1 {2 passed, 1 failed}}

test driver-2.5 {a number of jobs that is not a whole number is refused} -body {
    lassign [run_all -jobs two $sample] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {all.tcl: the number of jobs must be a whole number of at least 1, not 'two'}}

cleanupTests
