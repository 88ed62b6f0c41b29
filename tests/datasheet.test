# The datasheet's figures, one of them against the arithmetic written out in its comment

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tundra]
package require tundra

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc row {label} {
    foreach line [split [slurp [file join $::root doc datasheets tdcdly_x1.md]] \n] {
        if {[string match "| $label |*" $line]} {
            return [lmap cell [lrange [split $line |] 2 end-1] {string trim $cell}]
        }
    }
    error "no row '$label' in the datasheet"
}

test datasheet-1.1 {the kit column is sg13g2_buf_1's rise delay at 40 ps and 3 fF, interpolated as in the comment} -body {
    # kit typical cell_rise around the point: 49.7009 and 115.315 ps at 18.6 ps,
    # 82.9743 and 149.228 ps at 96.6 ps, for loads of 1 and 23.4 fF.
    # Slew share (40 - 18.6) / 78 = 0.27436, load share 2 / 22.4 = 0.089286:
    # 55.559 ps and 88.890 ps along the loads, then 55.559 + 0.27436 x 33.331 = 64.704 ps
    lindex [row {A to Y delay, Y rising (ps)}] 2
} -result 64.7

test datasheet-1.2 {our columns are the Liberty tables at the grid point, rise and fall not swapped} -body {
    set figures {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set library [::tundra::liberty::parse [slurp [file join $root views lib $corner tdcdly_x1.lib]]]
        set timing [::tundra::liberty::child [::tundra::liberty::child [::tundra::liberty::child $library cell tdcdly_x1] pin Y] timing]
        foreach kind {cell_rise cell_fall} {
            lappend figures [format %.1f [expr {1000 * [lindex [::tundra::liberty::read_table [::tundra::liberty::child $timing $kind]] 2 1 1]}]]
        }
    }
    set rise [row {A to Y delay, Y rising (ps)}]
    set fall [row {A to Y delay, Y falling (ps)}]
    expr {$figures eq [list [lindex $rise 0] [lindex $fall 0] [lindex $rise 1] [lindex $fall 1]] ? "agree" : "$figures against $rise and $fall"}
} -result agree

test datasheet-1.3 {a missing Liberty fails and writes no datasheet} -setup {
    set out [makeDirectory datasheet_out]
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tundra datasheet.tcl] --cell [file join $root cells tdcdly_x1.tcl] \
        --libs [file join $out nowhere] --lef [file join $root views lef tdcdly_x1.lef] --report [file join $root doc runs characterise_8_workers.txt] \
        --limits [file join $root signoff tundra.limits.toml] --kit-libs [file join $out nowhere] --picture tdcdly_x1.png \
        --out [file join $out tdcdly_x1.md]} message]
    list $status [string match {*nowhere/typ_1p20V_25C/tdcdly_x1.lib: no such file*} $message] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory datasheet_out
} -result {1 1 {}}

cleanupTests
