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

test generate-2.1 {a column whose NMOS and PMOS gates differ is refused} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    set devices [dict get $topology devices]
    lset devices 1 [dict replace [lindex $devices 1] g mid]
    ::tundra::layout::write $cell [dict replace $topology devices $devices]
} -returnCodes error -match glob -result {tdcdly_x1: layout: column N1/P1: the gates are on A and mid*}

test generate-2.2 {a second column whose gate pad would land on the first column's output is refused} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    set devices [dict get $topology devices]
    lappend devices {name N3 type nmos w 0.5 l 0.13 d VSS g A s mid} {name P3 type pmos w 0.5 l 0.13 d VDD g A s mid}
    dict set topology devices $devices
    dict set topology rows bottom columns {{N1 P1} {N3 P3}}
    ::tundra::layout::write $cell $topology
} -returnCodes error -match glob -result {tdcdly_x1: layout: the gate pad of column * would sit on the mid strap*}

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

proc overlaps {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

test generate-3.1 {a bottom row flipped in x keeps pins and vias on their own nets} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict set topology rows bottom mirror 1
    dict set topology rows top mirror 0
    lassign [::tundra::layout::build $cell $topology] width rects labels
    set label [lsearch -inline -index 0 $labels A]
    set found {}
    foreach rect $rects {
        if {[lindex $rect 0] eq "pc" && [overlaps [list m1 {*}[lrange $label 2 end]] $rect]} {
            lappend found gate
        }
        if {[lindex $rect 0] eq "via1" && [lindex $rect 2] < 3.78 && [overlaps [list m1 {*}[lrange $label 2 end]] $rect]} {
            lappend found via
        }
    }
    set found
} -result gate

test generate-3.2 {rows flipped so that no Metal2 track serves both ends of a net are refused} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    dict set topology rows bottom mirror 1
    ::tundra::layout::build $cell $topology
} -returnCodes error -match glob -result {tdcdly_x1: layout: net mid: no Metal2 track*}

test generate-3.3 {the Metal2 crossing sits on a Metal2 track} -body {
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

test generate-3.4 {a net with two shapes in one row is refused, not left unjoined} -body {
    set cell {kind tdcdly drive x1 name tdcdly_x1}
    set topology [::tundra::tdcdly::topology $cell]
    set devices [dict get $topology devices]
    lappend devices {name N0 type nmos w 0.5 l 0.13 d VSS g A s VSS} {name P0 type pmos w 0.76 l 0.13 d VDD g A s VDD}
    dict set topology devices $devices
    dict set topology rows bottom columns {{N0 P0} {N1 P1}}
    ::tundra::layout::build $cell $topology
} -returnCodes error -match glob -result {tdcdly_x1: layout: net A has several shapes in the bottom row*}

cleanupTests
