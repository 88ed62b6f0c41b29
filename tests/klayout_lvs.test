# The kit's KLayout LVS deck on tdcdly_x1, run by tundra/klayout_lvs.py

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases klayout_lvs]
set gds [file join $root build gds tdcdly_x1.gds]
set netlist [file join $root views spice tdcdly_x1.spice]
set work [makeDirectory klayout_lvs]

# Returns the script's exit status and what it printed
proc klayout_lvs {args} {
    set command [list $::env(PYTHON_EXE) [file join $::root tundra klayout_lvs.py] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output result]} {
        if {[lindex [dict get $result -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $result $output
        }
        set status [lindex [dict get $result -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# The four deck runs on the built GDS start together, and each case that
# reads one waits for it. A run is kept for the report cases.
proc start_lvs {name netlist} {
    set command [list $::env(PYTHON_EXE) [file join $::root tundra klayout_lvs.py] --gds $::gds --netlist $netlist \
        --cell tdcdly_x1 --out [file join $::work $name]]
    set ::decks($name) [open |[list {*}$command 2>@1] r]
}

proc lvs {name} {
    if {![info exists ::runs($name)]} {
        set output [read $::decks($name)]
        set status 0
        if {[catch {close $::decks($name)} message result]} {
            if {[lindex [dict get $result -errorcode] 0] ne "CHILDSTATUS"} {
                return -options $result $message
            }
            set status [lindex [dict get $result -errorcode] 2]
        }
        set ::runs($name) [list $status [string trimright $output \n]]
    }
    return $::runs($name)
}

start_lvs match $netlist
foreach name {width gate pins} {
    start_lvs $name [file join $cases $name.spice]
}

proc report {name} {
    file join $::work $name tdcdly_x1.lvsdb
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Deck runs
test klayout_lvs-1.1 {the built tdcdly_x1 matches its xschem netlist} -body {
    list {*}[lvs match] [read_file [file join $work match tdcdly_x1.verdict]]
} -result [list 0 {klayout_lvs: tdcdly_x1 match} "tdcdly_x1 match\n"]

test klayout_lvs-1.2 {a wider MN2 in the netlist fails} -body {
    lvs width
} -match glob -result {1 {klayout_lvs: tdcdly_x1 FAIL: mismatch: *device */N2: match with warning*}}

test klayout_lvs-1.3 {the gate of MN2 on another net fails} -body {
    lvs gate
} -match glob -result {1 {klayout_lvs: tdcdly_x1 FAIL: mismatch: *device */N2: mismatch*}}

test klayout_lvs-1.4 {pins A and Y swapped in the netlist fail} -body {
    list {*}[lvs pins] [read_file [file join $work pins tdcdly_x1.verdict]]
} -match glob -result {1 {*FAIL: mismatch: Port mismatch 'A' vs. 'Y'*} {tdcdly_x1 FAIL mismatch: Port mismatch*}}

# Inputs
test klayout_lvs-2.1 {a missing GDS fails} -body {
    klayout_lvs --gds [file join $work nothere.gds] --netlist $netlist --cell tdcdly_x1 --out [file join $work no_gds]
} -match glob -result {1 {klayout_lvs: tdcdly_x1 FAIL: GDS */nothere.gds does not exist}}

test klayout_lvs-2.2 {a missing netlist fails} -body {
    klayout_lvs --gds $gds --netlist [file join $work nothere.spice] --cell tdcdly_x1 --out [file join $work no_netlist]
} -match glob -result {1 {klayout_lvs: tdcdly_x1 FAIL: netlist */nothere.spice does not exist}}

test klayout_lvs-2.3 {an empty netlist fails} -body {
    set empty [write_file [file join $work empty.spice] {}]
    klayout_lvs --gds $gds --netlist $empty --cell tdcdly_x1 --out [file join $work empty_netlist]
} -match glob -result {1 {klayout_lvs: tdcdly_x1 FAIL: netlist */empty.spice is empty}}

test klayout_lvs-2.4 {a cell that the GDS does not hold fails} -body {
    klayout_lvs --gds $gds --netlist $netlist --cell tdcdly_x2 --out [file join $work other_cell]
} -match glob -result {1 {klayout_lvs: tdcdly_x2 FAIL: GDS */tdcdly_x1.gds has no cell tdcdly_x2}}

test klayout_lvs-2.5 {a netlist without the cell's subcircuit fails} -body {
    klayout_lvs --gds $gds --netlist [file join $cases renamed.spice] --cell tdcdly_x1 --out [file join $work renamed]
} -match glob -result {1 {klayout_lvs: tdcdly_x1 FAIL: netlist */renamed.spice has no .subckt tdcdly_x1}}

# Reports read without a deck run
test klayout_lvs-3.1 {the report of the matching run reads as a match} -body {
    lvs match
    klayout_lvs --report [report match] --cell tdcdly_x1
} -result {0 {klayout_lvs: tdcdly_x1 match}}

test klayout_lvs-3.2 {the report of the swapped pins fails on its port check alone} -body {
    lvs pins
    klayout_lvs --report [report pins] --cell tdcdly_x1
} -result {1 {klayout_lvs: tdcdly_x1 FAIL: mismatch: Port mismatch 'A' vs. 'Y'; Port mismatch 'Y' vs. 'A'}}

test klayout_lvs-3.3 {a missing report fails} -body {
    klayout_lvs --report [file join $work nothere.lvsdb] --cell tdcdly_x1
} -match glob -result {1 {*FAIL: report */nothere.lvsdb does not exist}}

test klayout_lvs-3.4 {an empty report fails} -body {
    klayout_lvs --report [write_file [file join $work empty.lvsdb] {}] --cell tdcdly_x1
} -match glob -result {1 {*FAIL: report */empty.lvsdb is empty}}

test klayout_lvs-3.5 {a report cut in half fails} -body {
    lvs match
    set text [read_file [report match]]
    set half [write_file [file join $work half.lvsdb] [string range $text 0 [expr {[string length $text] / 2}]]]
    klayout_lvs --report $half --cell tdcdly_x1
} -match glob -result {1 {*FAIL: cannot read report */half.lvsdb: *}}

test klayout_lvs-3.6 {a report without its cross-reference section fails} -body {
    lvs match
    set text [read_file [report match]]
    set cut [write_file [file join $work no_xref.lvsdb] [string range $text 0 [string first "\nZ(\n" $text]]]
    klayout_lvs --report $cut --cell tdcdly_x1
} -match glob -result {1 {*FAIL: report */no_xref.lvsdb has no cross-reference}}

test klayout_lvs-3.7 {a text file that is not a report fails} -body {
    klayout_lvs --report [write_file [file join $work text.lvsdb] "tdcdly_x1 match\n"] --cell tdcdly_x1
} -match glob -result {1 {*FAIL: report */text.lvsdb is not a KLayout LVS database}}

cleanupTests
