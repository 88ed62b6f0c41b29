# The generator's command line and the layout writer's refusals

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases generate]
lappend auto_path [file join $root tundra]
package require tundra

proc generate {out args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tundra generate.tcl] $out {*}$args} output]
    return [list $status $output [glob -nocomplain -directory $out *]]
}

test generate-1.1 {a good cell writes its schematic, its layout script and the site LEF} -setup {
    set out [makeDirectory generate_good]
} -body {
    generate $out [file join $root cells tdcdly_x1.tcl]
    lsort [glob -directory $out -tails */*]
} -cleanup {
    removeDirectory generate_good
} -result {lef/tundra_site.lef magic/tdcdly_x1.tcl xschem/tdcdly_x1.sch}

test generate-1.4 {both cells of the first release generate together} -setup {
    set out [makeDirectory generate_both]
} -body {
    generate $out [file join $root cells tdcdly_x1.tcl] [file join $root cells tdcsmp_x1.tcl]
    lsort [glob -directory $out -tails */*]
} -cleanup {
    removeDirectory generate_both
} -result {lef/tundra_site.lef magic/tdcdly_x1.tcl magic/tdcsmp_x1.tcl xschem/tdcdly_x1.sch xschem/tdcsmp_x1.sch}

test generate-1.2 {a refused dict exits non-zero and writes nothing, not even for the good cell before it} -setup {
    set out [makeDirectory generate_bad]
} -body {
    generate $out [file join $root cells tdcdly_x1.tcl] [file join $cases tdcdly_x1.tcl]
} -cleanup {
    removeDirectory generate_bad
} -match glob -result {1 {*tdcdly_x1.tcl*drive*} {}}

test generate-1.3 {a kind without a generator yet is refused by name} -setup {
    set out [makeDirectory generate_kind]
} -body {
    generate $out [file join $cases pfd_rd2_x1.tcl]
} -cleanup {
    removeDirectory generate_kind
} -match glob -result {1 {*kind pfd has no generator yet*} {}}

test generate-2.1 {a gate column whose NMOS and PMOS gates differ is refused} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    set devices [dict get $topology devices]
    lset devices 1 [dict replace [lindex $devices 1] g mid]
    ::tundra::layout::write $cell [dict replace $topology devices $devices]
} -returnCodes error -match glob -result {tdcdly_x1: layout: row bottom, column 1, net A: the gates of N1 and P1 are on A and mid; a split column is needed}

test generate-2.2 {a gate contact moved onto its neighbour's strap is refused as a short} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict set topology plan rows bottom columns {{gate n N1 p P1 pad 4 shift 0.2}}
    ::tundra::layout::write $cell $topology
} -returnCodes error -match glob -result {tdcdly_x1: layout: row bottom, column 1, net *: its Metal1 touches net *}

test generate-2.3 {the cell is a whole number of sites wide and every rectangle is on the 5 nm grid} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    lassign [::tundra::layout::build $cell [::tundra::tdcdly::topology $cell]] width rects
    set off {}
    foreach rect $rects {
        foreach value [lrange $rect 1 end] {
            if {abs($value * 200 - round($value * 200)) > 1e-6} {
                lappend off $rect
            }
        }
    }
    list [expr {abs($width / $::tundra::template::site_width - round($width / $::tundra::template::site_width)) < 1e-9}] $off
} -result {1 {}}

test generate-3.1 {the Metal2 crossing of tdcdly_x1 sits on a Metal2 track} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    lassign [::tundra::layout::build $cell [::tundra::tdcdly::topology $cell]] width rects
    set off {}
    foreach rect [lsearch -all -inline -index 0 $rects m2] {
        lassign $rect - x1 - x2
        set centre [expr {($x1 + $x2) / 2.0 / $::tundra::template::track_x}]
        if {abs($centre - round($centre)) > 1e-9} {
            lappend off $rect
        }
    }
    list [llength [lsearch -all -index 0 $rects m2]] $off
} -result {1 {}}

test generate-3.2 {a plan that asks for fewer sites than its rows need is refused} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict set topology plan sites 2
    ::tundra::layout::build $cell $topology
} -returnCodes error -match glob -result {tdcdly_x1: layout: the plan gives 2 sites, and its rows need 3}

test generate-3.3 {a port without a pin in the plan is refused} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict unset topology plan pins Y
    ::tundra::layout::build $cell $topology
} -returnCodes error -match glob -result {tdcdly_x1: layout: port Y has no pin in the plan}

cleanupTests
