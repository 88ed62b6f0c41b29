#!/usr/bin/env tclsh
# Usage: tclsh tundra/write_verilog.tcl OUT.v cells/NAME.tcl ?TYPICAL.lib?
# Without a Liberty the model has no specify block.

lappend auto_path [file dirname [file normalize [info script]]]
package require tundra

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: write_verilog.tcl OUT.v CELL.tcl ?TYPICAL.lib?"
    exit 1
}
lassign $argv out path lib

::tundra::command_line write_verilog {
    set cell [::tundra::reader::read_cell $path]
    set topology [::tundra::[dict get $cell kind]::topology $cell]
    if {$lib eq ""} {
        set text [::tundra::verilog_model $cell $topology]
    } else {
        set library [::tundra::liberty::parse [::tundra::read_text $lib "no Liberty for [dict get $cell name]"]]
        lassign [::tundra::char::nominal_point [dict get $cell drive]] slew load
        set specify [::tundra::verilog_specify $library [dict get $cell name] $slew $load]
        set source "views/[file join {*}[lrange [file split $lib] end-2 end]] (delays at $slew ns input slew and $load pF load"
        if {[lsearch -glob $specify {$setup*}] >= 0} {
            append source ", setup and hold at $slew ns on the data pin and the clock"
        }
        append source ")"
        set text [::tundra::verilog_model $cell $topology $specify $source]
    }
    ::tundra::write_file $out $text
}
