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

test generate-1.5 {with no cell the site LEF alone is written, and with no folder the usage is printed} -setup {
    set out [makeDirectory generate_site]
} -body {
    generate $out
    list [lsort [glob -directory $out -tails */*]] \
        [catch {exec [info nameofexecutable] [file join $::root tundra generate.tcl]} message] $message
} -cleanup {
    removeDirectory generate_site
} -result {lef/tundra_site.lef 1 {usage: generate.tcl ?--topology FILE? OUT_DIR ?CELL.tcl ...?}}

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

# the DCO stage at every trim width that has a stick plan
proc magic_and_lvs {out cell} {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $out
    catch {exec env TUNDRA_CELL=$cell TUNDRA_SCRIPT=[file join $out magic $cell.tcl] \
        TUNDRA_MAG=[file join $out mag] TUNDRA_GDS=[file join $out gds] TUNDRA_LEF=[file join $out lef] \
        magic -dnull -noconsole -rcfile $rc [file join $::root tundra magic_build.tcl]} magic
    cd $here
    # xschem keeps its settings in HOME/.xschem, so each run gets a HOME of its own
    file mkdir [file join $out spice] [file join $out home .xschem]
    exec env HOME=[file join $out home] xschem --rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc] -n -s -q -x \
        -o [file join $out spice] --tcl {set lvs_netlist 1; set top_subckt 1; set undo_type memory} \
        [file join $out xschem $cell.sch] >& /dev/null
    catch {exec $::env(PYTHON_EXE) [file join $::root tundra klayout_lvs.py] --gds [file join $out gds $cell.gds] \
        --netlist [file join $out spice $cell.spice] --cell $cell --out [file join $out lvs]} lvs
    return [list [lsearch -inline -regexp [split $magic \n] {^magic_build:}] [string trim $lvs]]
}

foreach {number bits sites} {5.1 1 13 5.2 2 12} {
    test generate-$number "the DCO stage with $bits trim bits draws clean in Magic and matches its schematic" -setup {
        set out [makeDirectory generate_dcotrim_b$bits]
    } -body {
        set cell dcotrim_b${bits}_x1
        generate $out [file join $cases dcostage $cell.tcl]
        set text [::tundra::read_text [file join $out magic $cell.tcl] "no layout script"]
        regexp {FIXED_BBOX "0 0 ([0-9.]+) } $text -> width
        list [expr {round($width / 0.48)}] {*}[magic_and_lvs $out $cell]
    } -cleanup {
        removeDirectory generate_dcotrim_b$bits
    } -result [list $sites "magic_build: dcotrim_b${bits}_x1 written" "klayout_lvs: dcotrim_b${bits}_x1 match"]
}

test generate-5.3 {the DCO stage with 4 trim bits is refused by name, since it has no stick plan yet} -setup {
    set out [makeDirectory generate_dcotrim_b4]
} -body {
    generate $out [file join $cases dcostage dcotrim_b4_x1.tcl]
} -cleanup {
    removeDirectory generate_dcotrim_b4
} -match glob -result {1 {*dcostage has no stick plan for trim_bits 4 yet*} {}}

test generate-5.4 {the trim-leg fault applies to the generator and gives T0 the widest leg and T2 the narrowest} -setup {
    set copy [makeDirectory generate_fault]
    file copy [file join $root tundra] [file join $copy tundra]
} -body {
    exec patch -p1 -d $copy -i [file join $root tests faults trim_legs_swapped.patch] >@stdout
    set script [file join $copy probe.tcl]
    ::tundra::write_file $script [join [list \
        [list lappend auto_path [file join $copy tundra]] \
        {package require tundra} \
        [list set cell [::tundra::reader::read_cell [file join $root cells dcotrim_b3_x1.tcl]]] \
        {set widths {}} \
        {foreach device [dict get [::tundra::dcostage::topology $cell] devices] {
            if {[string match NTL* [dict get $device name]]} {dict set widths [dict get $device g] [dict get $device w]}
        }} \
        {puts [lsort -stride 2 $widths]}] \n]
    exec [info nameofexecutable] $script
} -cleanup {
    removeDirectory generate_fault
} -result {T0 0.56 T1 0.30 T2 0.30}

test generate-5.5 {without the fault, T0 has the long narrow leg and T2 the widest} -body {
    set cell [::tundra::reader::read_cell [file join $root cells dcotrim_b3_x1.tcl]]
    set found {}
    foreach device [dict get [::tundra::dcostage::topology $cell] devices] {
        if {[string match NAL* [dict get $device name]]} {
            dict set found [dict get $device name] [list [dict get $device w] [dict get $device l]]
        }
    }
    lsort -stride 2 $found
} -result {NAL0 {0.30 0.55} NAL1 {0.30 0.13} NAL2 {0.56 0.13}}

test generate-6.1 {the sampler fault applies to the generator and gives the input inverter CLK and the clock inverter D} -setup {
    set copy [makeDirectory generate_sampler_fault]
    file copy [file join $root tundra] [file join $copy tundra]
} -body {
    exec patch -p1 -d $copy -i [file join $root tests faults sampler_swapped.patch] >@stdout
    set script [file join $copy probe.tcl]
    ::tundra::write_file $script [join [list \
        [list lappend auto_path [file join $copy tundra]] \
        {package require tundra} \
        [list set cell [::tundra::reader::read_cell [file join $root cells tdcsmp_x1.tcl]]] \
        {set topology [::tundra::tdcsmp::topology $cell]} \
        {set gates {}} \
        {foreach device [dict get $topology devices] {
            if {[dict get $device name] in {ND NC}} {dict set gates [dict get $device name] [dict get $device g]}
        }} \
        {set pins [dict get $topology plan pins]} \
        {puts [list {*}[lsort -stride 2 $gates] D [dict get $pins D] CLK [dict get $pins CLK]]}] \n]
    exec [info nameofexecutable] $script
} -cleanup {
    removeDirectory generate_sampler_fault
} -result {NC D ND CLK D {bottom 8 5} CLK {bottom 7 4}}

test generate-6.2 {without the fault, the input inverter takes D and the clock inverter CLK} -body {
    set cell [::tundra::reader::read_cell [file join $root cells tdcsmp_x1.tcl]]
    set topology [::tundra::tdcsmp::topology $cell]
    set gates {}
    foreach device [dict get $topology devices] {
        if {[dict get $device name] in {ND NC}} {dict set gates [dict get $device name] [dict get $device g]}
    }
    set pins [dict get $topology plan pins]
    list {*}[lsort -stride 2 $gates] D [dict get $pins D] CLK [dict get $pins CLK]
} -result {NC CLK ND D D {bottom 7 4} CLK {bottom 8 5}}

cleanupTests
