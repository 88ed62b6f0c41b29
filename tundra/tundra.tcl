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
    if {[catch {
        set channel [open $temp w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force $temp $path
    } message options]} {
        catch {close $channel}
        file delete -force $temp
        return -options $options $message
    }
}

foreach part {template.tcl kinds.tcl reader.tcl schematic.tcl layout.tcl verilog.tcl invariants.tcl} {
    source [file join $::tundra::home $part]
}
foreach path [lsort [glob -directory [file join $::tundra::home kinds] *.tcl]] {
    source $path
}
unset part path
