#!/usr/bin/env tclsh
# Usage: tclsh tundra/check_cell.tcl PATH...

lappend auto_path [file dirname [file normalize [info script]]]
package require tundra

if {![llength $argv]} {
    puts stderr "check_cell: no cell file given"
    exit 1
}
foreach path $argv {
    if {[catch {::tundra::reader::read_cell $path} result options]} {
        if {[dict get $options -errorcode] ne {TUNDRA REFUSED}} {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "check_cell: $result"
        exit 1
    }
    puts "[dict get $result name] ok"
}
