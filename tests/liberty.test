# Liberty writing and reading, table lookup, and the Verilog delays taken
# from a Liberty

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
lappend auto_path [file join $root tundra]
package require tundra

# a two by two library of one buffer
proc sample {} {
    set tables [dict create \
        rise [dict create delay {{0.05 0.07} {0.06 0.08}} slew {{0.02 0.04} {0.03 0.05}} energy {{0.004 0.0041} {0.0042 0.0043}}] \
        fall [dict create delay {{0.055 0.075} {0.065 0.085}} slew {{0.021 0.041} {0.031 0.051}} energy {{0.007 0.0071} {0.0072 0.0073}}]]
    set arc [dict create related A sense positive_unate when {} tables $tables]
    set cell [dict create name buf area 10.8864 leakage {{!A 100.0} {A 80.0}} \
        inputs {A {rise 0.0023 fall 0.0021}} \
        outputs [dict create Y [dict create function A arcs [list $arc]]]]
    return [dict create name tundra_buf_typ corner {name typ process tt vdd 1.2 temp 25} \
        header {{made by a test}} comment "test library" slews {0.015 0.04} loads {0.001 0.003} cell $cell]
}

# sets a key path inside the first arc of Y
proc change_arc {libraryName args} {
    upvar 1 $libraryName library
    set arcs [dict get $library cell outputs Y arcs]
    set arc [lindex $arcs 0]
    dict set arc {*}$args
    dict set library cell outputs Y arcs [lreplace $arcs 0 0 $arc]
}

proc table_of {library pin kind} {
    set cell [::tundra::liberty::child $library cell buf]
    set group [::tundra::liberty::child [::tundra::liberty::child $cell pin $pin] timing]
    ::tundra::liberty::read_table [::tundra::liberty::child $group $kind]
}

test liberty-1.1 {a written library reads back with its figures} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [sample]]]
    set cell [::tundra::liberty::child $library cell buf]
    set input [::tundra::liberty::child $cell pin A]
    list [dict get $library args] [::tundra::liberty::attribute $cell area] \
        [::tundra::liberty::attribute $cell cell_leakage_power] [::tundra::liberty::attribute $input capacitance] \
        [table_of $library Y cell_fall] [::tundra::liberty::attribute $library default_max_transition]
} -result {tundra_buf_typ 10.886 90 0.0022 {{0.015 0.04} {0.001 0.003} {{0.055 0.075} {0.065 0.085}}} 0.04}

foreach {number change message} {
    1.2 {change_arc library tables rise delay {{0.05 0.07}}} {cell_rise: 1 rows for 2 slews}
    1.3 {change_arc library tables fall slew {{0.02 0.04 0.05} {0.03 0.05 0.06}}} {*a row of 3 values for 2 loads}
    1.4 {change_arc library tables rise delay {{0.05 abc} {0.06 0.08}}} {*'abc'*}
    1.5 {change_arc library tables rise delay {{0.05 0} {0.06 0.08}}} {delay of Y rise from A must be a positive number, not '0'}
    1.6 {change_arc library tables fall slew {{0.02 -0.001} {0.03 0.05}}} {slew of Y fall from A must be a positive number, not '-0.001'}
    1.7 {dict set library slews {0.04 0.015}} {tundra_buf_typ: index values must rise strictly}
    1.8 {dict set library loads {0.001 0.001}} {tundra_buf_typ: index values must rise strictly}
    1.9 {dict set library cell area 0} {area of buf must be a positive number, not '0'}
    1.10 {dict set library cell leakage {}} {buf: no leakage state}
    1.11 {dict set library cell leakage {{!A 0} {A 80.0}}} {leakage when !A must be a positive number, not '0'}
    1.12 {dict set library cell inputs A rise nan} {rise capacitance of A must be a positive number, not 'nan'}
} {
    test liberty-$number "a library with a bad figure is not written" -body {
        set library [sample]
        eval $change
        ::tundra::liberty::write $library
    } -returnCodes error -match glob -result $message
}

test liberty-1.13 {numbers keep five significant digits} -body {
    list [::tundra::liberty::number 0.0633037] [::tundra::liberty::number 1e-7] [::tundra::liberty::number -0.0]
} -result {0.063304 1e-07 0}

foreach {number file message} {
    2.1 unclosed.lib {*group library (broken) is not closed}
    2.2 no_semicolon.lib {*';' expected at token*}
    2.3 trailing.lib {*text after the library's closing brace*}
    2.4 not_library.lib {*does not begin with a library group}
    2.5 bad_value.lib {*cell_rise: '0.0x6' in values is not a number}
    2.6 short_row.lib {*cell_rise: a row of 1 for 2 index_2 values}
    2.7 stray.lib {*a stray backslash}
} {
    test liberty-$number "a garbled library fails: $file" -body {
        set channel [open [file join $cases $file]]
        set library [::tundra::liberty::parse [read $channel]]
        close $channel
        table_of $library Y cell_rise
    } -returnCodes error -match glob -result $message
}

test liberty-3.1 {lookup on the grid and between points} -body {
    set table {{0.015 0.04} {0.001 0.003} {{0.05 0.07} {0.06 0.08}}}
    # in the middle of the square: the mean of its corners
    list [::tundra::liberty::lookup $table 0.015 0.003] [format %.4f [::tundra::liberty::lookup $table 0.0275 0.002]] \
        [format %.4f [::tundra::liberty::lookup $table 0.04 0.0015]]
} -result {0.07 0.0650 0.0650}

test liberty-3.2 {a point just inside the index is looked up, one just past it is not} -body {
    set table {{0.015 0.04} {0.001 0.003} {{0.05 0.07} {0.06 0.08}}}
    list [format %.5f [::tundra::liberty::lookup $table 0.04 0.0029999]] \
        [catch {::tundra::liberty::lookup $table 0.04 0.0030001} message] $message \
        [catch {::tundra::liberty::lookup $table 0.0149 0.002} message] $message
} -result {0.08000 1 {0.0030001 lies outside the index 0.001 to 0.003} 1 {0.0149 lies outside the index 0.015 to 0.04}}

test liberty-3.3 {a kit cell is cut out of the kit's library and read} -body {
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set library [::tundra::liberty::parse [::tundra::liberty::cell_text $text sg13g2_buf_1]]
    set cell [::tundra::liberty::child $library cell sg13g2_buf_1]
    list [::tundra::liberty::attribute $cell area] [catch {::tundra::liberty::cell_text $text sg13g2_nothing_1} message] $message
} -result {7.2576 1 {no cell sg13g2_nothing_1 in the library}}

test liberty-4.1 {specify delays are the tables' rise and fall at the given point, not swapped} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [sample]]]
    ::tundra::verilog_specify $library buf 0.04 0.001
} -result {{(A => Y) = (0.0600, 0.0650);}}

test liberty-4.2 {an arc with a when becomes a conditional path} -body {
    set library [sample]
    change_arc library when {B&!C}
    set library [::tundra::liberty::parse [::tundra::liberty::write $library]]
    ::tundra::verilog_specify $library buf 0.015 0.003
} -result {{if (B && !C) (A => Y) = (0.0700, 0.0750);}}

test liberty-4.3 {a point outside the tables is refused} -body {
    set library [::tundra::liberty::parse [::tundra::liberty::write [sample]]]
    ::tundra::verilog_specify $library buf 0.05 0.001
} -returnCodes error -result {0.05 lies outside the index 0.015 to 0.04}

test liberty-4.4 {write_verilog fails on a missing Liberty and writes nothing} -setup {
    set out [makeDirectory verilog_out]
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tundra write_verilog.tcl] [file join $out tdcdly_x1.v] \
        [file join $root cells tdcdly_x1.tcl] [file join $cases missing.lib]} message]
    list $status [string match {*missing.lib: no Liberty for tdcdly_x1*} $message] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory verilog_out
} -result {1 1 {}}

cleanupTests
