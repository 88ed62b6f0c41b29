#!/usr/bin/env tclsh
# Usage: tclsh tundra/generate.tcl OUT_DIR cells/NAME.tcl ...
# Writes OUT_DIR/{xschem,magic}/NAME.* and OUT_DIR/lef/tundra_site.lef

lappend auto_path [file dirname [file normalize [info script]]]
package require tundra

if {[llength $argv] < 2} {
    puts stderr "usage: generate.tcl OUT_DIR CELL.tcl ..."
    exit 1
}
set out [lindex $argv 0]

# read and check every cell before anything is written
set jobs {}
foreach path [lrange $argv 1 end] {
    if {[catch {
        set cell [::tundra::reader::read_cell $path]
        set kind [dict get $cell kind]
        if {[namespace which ::tundra::${kind}::topology] eq ""} {
            ::tundra::refuse "$path: kind $kind has no generator yet"
        }
        set topology [::tundra::${kind}::topology $cell]
        set views [dict create \
            xschem/[dict get $cell name].sch [::tundra::schematic::write $cell $topology] \
            magic/[dict get $cell name].tcl [::tundra::layout::write $cell $topology]]
        lappend jobs $views
    } message options]} {
        if {[dict get $options -errorcode] eq {TUNDRA REFUSED}} {
            puts stderr "generate: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}

foreach views $jobs {
    dict for {path text} $views {
        ::tundra::write_file [file join $out $path] $text
    }
}
::tundra::write_file [file join $out lef tundra_site.lef] [::tundra::site_lef]
