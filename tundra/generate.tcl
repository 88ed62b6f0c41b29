#!/usr/bin/env tclsh
# Usage: tclsh tundra/generate.tcl ?--topology FILE? OUT_DIR ?cells/NAME.tcl ...?
# Writes OUT_DIR/{xschem,magic}/NAME.* and OUT_DIR/lef/tundra_site.lef, the
# site LEF alone when no cell is given.
# --topology takes a dict whose devices and plan replace the kind's, to try
# a stick plan before it goes into the kind's file.

lappend auto_path [file dirname [file normalize [info script]]]
package require tundra

set variant ""
if {[lindex $argv 0] eq "--topology"} {
    set variant [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 1} {
    puts stderr "usage: generate.tcl ?--topology FILE? OUT_DIR ?CELL.tcl ...?"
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
        if {$variant ne ""} {
            set topology [::tundra::layout::variant $topology $variant]
        }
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
