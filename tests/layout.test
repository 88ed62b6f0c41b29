# Stick plans: every refusal names the row, the column and the net, exits
# non-zero and writes no view

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
lappend auto_path [file join $root tundra]
package require tundra

# generate.tcl on tdcdly_x1 with the devices and plan of a case file;
# returns {status first-line files-written}
proc try_plan {name {cell tdcdly_x1}} {
    set out [makeDirectory plan_$name]
    set status [catch {exec [info nameofexecutable] [file join $::root tundra generate.tcl] \
        --topology [file join $::cases $name.tcl] $out [file join $::root cells $cell.tcl]} output]
    set written [glob -nocomplain -directory $out -tails */*]
    removeDirectory plan_$name
    return [list $status [lindex [split $output \n] 0] $written]
}

test layout-1.1 {a wire on Metal1 track 1 is refused} -body {
    try_plan track_1
} -match glob -result {1 {*row bottom, column 1, net A: Metal1 track '1' is outside tracks 2 to 7} {}}

test layout-1.2 {a wire on Metal1 track 8 is refused} -body {
    try_plan track_8
} -match glob -result {1 {*row bottom, column 1, net A: Metal1 track '8' is outside tracks 2 to 7} {}}

test layout-2.1 {a split column with contacts on 1.26 and 1.68 um is refused} -body {
    try_plan split_tracks
} -match glob -result {1 {*row bottom, column 1, net A: a split column's PMOS contact must be on track 5 (2.1 um), not 4} {}}

test layout-2.2 {a split column's NMOS of 0.565 um is refused} -body {
    try_plan split_wide
} -match glob -result {1 {*row bottom, column 1, net A: the split column's NMOS N1 is 0.565 um wide, more than 0.56 um} {}}

test layout-2.3 {a split column's NMOS of 0.56 um is drawn} -body {
    try_plan split_limit
} -result {0 {} {lef/tundra_site.lef magic/tdcdly_x1.tcl xschem/tdcdly_x1.sch}}

test layout-3.1 {Metal2 on track 0 lies on the left edge and is refused} -body {
    try_plan metal2_track_0
} -match glob -result {1 {*row bottom, column 1, net mid: Metal2 track '0' is not between 1 and 2; *} {}}

test layout-3.2 {Metal2 on track n lies on the right edge and is refused} -body {
    try_plan metal2_track_n
} -match glob -result {1 {*row bottom, column 1, net mid: Metal2 track '3' is not between 1 and 2; *} {}}

test layout-4.1 {a Metal1 wire run through another net's contact is refused} -body {
    try_plan through_contact
} -match glob -result {1 {*row bottom, column 1, net A: its Metal1 touches net mid} {}}

test layout-4.2 {a poly run across diffusion, which would make a device, is refused} -body {
    try_plan poly_on_diffusion
} -match glob -result {1 {*row bottom, column 1, net A: its poly crosses the diffusion of column 1} {}}

test layout-5.1 {a terminal that no wire reaches is refused} -body {
    try_plan unreached
} -match glob -result {1 {*row bottom, column 1, net mid: the PMOS contact at 1.5 is not reached from the NMOS contact at 1.5 *} {}}

test layout-6.1 {a gate contact over the NMOS is refused} -body {
    try_plan pad_on_nmos
} -match glob -result {1 {*row bottom, column 1, net A: gate contact on track 2 (0.84 um) is not in the channel *} {}}

test layout-6.2 {a column narrower than its contacts and gate need is refused} -body {
    try_plan too_narrow
} -match glob -result {1 {*row bottom, column 1, net A: width 0.5 is below the least width 0.51 of its nodes} {}}

test layout-6.3 {a device left out of the plan is refused} -body {
    try_plan device_left_out
} -match glob -result {1 {*device N2 is in no column of the plan} {}}

test layout-6.4 {an unknown column type is refused} -body {
    try_plan unknown_column
} -match glob -result {1 {*row bottom, column 1: column type 'diode' is not gate, split or break} {}}

test layout-6.5 {a plan file cut short is refused} -body {
    try_plan garbled
} -match glob -result {1 {*garbled.tcl: not a dict of devices and plan} {}}

test layout-6.6 {a missing plan file is refused} -body {
    try_plan no_such_plan
} -match glob -result {1 {*no_such_plan.tcl: no such topology file} {}}

test layout-7.1 {both cells' own plans draw} -body {
    set drawn {}
    foreach name {tdcdly_x1 tdcsmp_x1} {
        set cell [::tundra::reader::read_cell [file join $root cells $name.tcl]]
        lassign [::tundra::layout::build $cell [::tundra::[dict get $cell kind]::topology $cell]] width
        lappend drawn $name [expr {round($width / $::tundra::template::site_width)}]
    }
    set drawn
} -result {tdcdly_x1 3 tdcsmp_x1 10}

test layout-7.2 {every Metal2 of tdcsmp_x1 sits on a track between 1 and n - 1} -body {
    set cell [::tundra::reader::read_cell [file join $root cells tdcsmp_x1.tcl]]
    lassign [::tundra::layout::build $cell [::tundra::tdcsmp::topology $cell]] width rects
    set tracks {}
    foreach rect [lsearch -all -inline -index 0 $rects m2] {
        lassign $rect - x1 - x2
        set k [expr {($x1 + $x2) / 2.0 / $::tundra::template::track_x}]
        if {abs($k - round($k)) > 1e-9} {
            return "off the grid: $rect"
        }
        lappend tracks [expr {round($k)}]
    }
    set n [expr {round($width / $::tundra::template::site_width)}]
    set sorted [lsort -integer -unique $tracks]
    list $sorted [expr {[lindex $sorted 0] >= 1 && [lindex $sorted end] <= $n - 1}]
} -result {{1 2 3 4 5 6 7} 1}

test layout-7.3 {each of tdcsmp_x1's split columns keeps its NMOS within 0.56 and its PMOS within 0.98 um} -body {
    set cell [::tundra::reader::read_cell [file join $root cells tdcsmp_x1.tcl]]
    set topology [::tundra::tdcsmp::topology $cell]
    set devices {}
    foreach device [dict get $topology devices] {
        dict set devices [dict get $device name] $device
    }
    set over {}
    dict for {row plan} [dict get $topology plan rows] {
        foreach column [dict get $plan columns] {
            if {[lindex $column 0] ne "split"} {
                continue
            }
            set options [lrange $column 1 end]
            foreach side {n p} limit {0.56 0.98} {
                set w [dict get $devices [dict get $options $side] w]
                if {$w > $limit + 1e-9} {
                    lappend over [dict get $options $side]
                }
            }
        }
    }
    set over
} -result {}

test layout-7.4 {the series nodes of tdcsmp_x1's feedback stacks get no contact, every other node does} -body {
    set cell [::tundra::reader::read_cell [file join $root cells tdcsmp_x1.tcl]]
    set topology [::tundra::tdcsmp::topology $cell]
    set devices {}
    foreach device [dict get $topology devices] {
        dict set devices [dict get $device name] $device
    }
    set uses [::tundra::layout::uses $devices]
    set ports [lmap port [dict get $topology ports] {lindex $port 0}]
    set found {}
    foreach row {bottom top} {
        set drawn [::tundra::layout::draw_row $cell $row [dict get $topology plan rows $row] $devices $uses $ports]
        foreach node [dict get $drawn geometry nodes] {
            foreach side {n p} {
                lassign [dict get $node $side] net kind
                if {$kind eq "series"} {
                    lappend found $net
                }
            }
        }
    }
    lsort $found
} -result {fmn fmp fsn fsp}

# Magic's DRC and the kit's KLayout LVS on a plan that only the tests use
test layout-8.1 {gate columns of one device each draw clean in Magic and match the schematic} -setup {
    set out [makeDirectory plan_one_device]
} -body {
    exec [info nameofexecutable] [file join $root tundra generate.tcl] --topology [file join $cases one_device_columns.tcl] \
        $out [file join $root cells tdcdly_x1.tcl]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $out
    set status [catch {exec env TUNDRA_CELL=tdcdly_x1 TUNDRA_SCRIPT=[file join $out magic tdcdly_x1.tcl] \
        TUNDRA_MAG=[file join $out mag] TUNDRA_GDS=[file join $out gds] TUNDRA_LEF=[file join $out lef] \
        magic -dnull -noconsole -rcfile $rc [file join $root tundra magic_build.tcl]} magic]
    cd $here
    set lvs [exec $::env(PYTHON_EXE) [file join $root tundra klayout_lvs.py] --gds [file join $out gds tdcdly_x1.gds] \
        --netlist [file join $root views spice tdcdly_x1.spice] --cell tdcdly_x1 --out [file join $out lvs]]
    list [lsearch -inline -regexp [split $magic \n] {^magic_build:}] [string trim $lvs]
} -cleanup {
    removeDirectory plan_one_device
} -result {{magic_build: tdcdly_x1 written} {klayout_lvs: tdcdly_x1 match}}

cleanupTests
