#!/usr/bin/env tclsh
# Usage: tclsh tundra/char_worker.tcl FOLDER
# One worker of the characteriser's pool: reads job files on stdin, runs each
# in FOLDER, writes JOB.result beside the job and answers done or failed.

lappend auto_path [file dirname [file normalize [info script]]]
package require tundra

set folder [file normalize [lindex $argv 0]]
file mkdir $folder
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]

while {[gets stdin path] >= 0} {
    set begun [clock milliseconds]
    if {[catch {
        set channel [open $path]
        set job [read $channel]
        close $channel
        set result [::tundra::char::run_job $folder $job]
        ::tundra::write_file $path.result $result
    } message]} {
        puts [list failed $path $message]
    } else {
        puts [list done $path [expr {([clock milliseconds] - $begun) / 1000.0}]]
    }
    flush stdout
}
