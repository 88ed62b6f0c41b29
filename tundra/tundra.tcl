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

# Whole text of a file; a missing one is refused with the caller's words
proc ::tundra::read_text {path missing} {
    if {![file exists $path]} {
        return -code error -errorcode {TUNDRA MISSING} "$path: $missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a command-line tool's body: our own refusals print as one line, any
# other error with its trace, and both exit 1
proc ::tundra::command_line {name body} {
    if {[catch {uplevel #0 $body} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "TUNDRA"} {
            puts stderr "$name: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}

foreach part {template.tcl kinds.tcl reader.tcl schematic.tcl layout.tcl verilog.tcl invariants.tcl measure.tcl corners.tcl session.tcl char.tcl liberty.tcl} {
    source [file join $::tundra::home $part]
}
foreach path [lsort [glob -directory [file join $::tundra::home kinds] *.tcl]] {
    source $path
}
unset part path
