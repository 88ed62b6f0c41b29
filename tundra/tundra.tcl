# tundra: generator of digital-PLL front-end cells for IHP SG13G2

package require Tcl 8.6
package provide tundra 0.1

namespace eval ::tundra {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

# Every refusal of an input or a view raises this, so callers can tell it
# from a bug in the generator
proc ::tundra::refuse {message} {
    return -code error -errorcode {TUNDRA REFUSED} $message
}

# Write a file through a temporary name, so an interrupted run never leaves half a view
proc ::tundra::write_file {path text} {
    file mkdir [file dirname $path]
    set temp $path.[pid].tmp
    set channel [open $temp w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $temp $path
}

foreach part {template.tcl kinds.tcl reader.tcl} {
    set path [file join $::tundra::home $part]
    if {[file exists $path]} {
        source $path
    }
}
foreach path [lsort [glob -nocomplain -directory [file join $::tundra::home kinds] *.tcl]] {
    source $path
}
foreach part {schematic.tcl layout.tcl verilog.tcl lefsite.tcl invariants.tcl} {
    set path [file join $::tundra::home $part]
    if {[file exists $path]} {
        source $path
    }
}
unset -nocomplain part path
