# The datasheet's figures against hand arithmetic and ngspice, and the inputs it refuses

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

# dcotrim_b3_x1 from the hand-written inputs of tests/cases/datasheet

set cases [file join $root tests cases datasheet]
set kit_libs [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corner_names {typ_1p20V_25C slow_1p08V_125C}

# Runs the datasheet on the DCO stage; `changes` replaces options, and --bench
# stands for both bench files
proc dco_sheet {out args} {
    set options [dict create --cell [file join $::root cells dcotrim_b3_x1.tcl] --libs [file join $::cases lib] \
        --lef [file join $::cases dcotrim_b3_x1.lef] --report [file join $::cases report.txt] \
        --limits [file join $::root signoff tundra.limits.toml] --kit-libs $::kit_libs --picture dcotrim_b3_x1.png \
        --out $out --kit [file join $::cases dcostage_kit.tcl] \
        --bench [lmap corner $::corner_names {file join $::cases bench dco_ring_x1_$corner.txt}]]
    foreach {key value} $args {
        dict set options $key $value
    }
    set command [list [info nameofexecutable] [file join $::root tundra datasheet.tcl]]
    dict for {key value} $options {
        if {$key eq "--bench"} {
            foreach path $value {
                lappend command --bench $path
            }
        } else {
            lappend command $key $value
        }
    }
    set status [catch {exec {*}$command} message]
    return [list $status $message]
}

# A copy of the case's Liberty or bench files with one edit, which must change the text
proc edited {folder part corner map} {
    set source [expr {$part eq "lib" ? [file join $::cases lib $corner dcotrim_b3_x1.lib] : [file join $::cases bench dco_ring_x1_$corner.txt]}]
    set text [slurp $source]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the edit $map changes nothing in $source"
    }
    foreach name $::corner_names {
        if {$part eq "lib"} {
            file mkdir [file join $folder lib $name]
            file copy -force [file join $::cases lib $name dcotrim_b3_x1.lib] [file join $folder lib $name]
        } else {
            file mkdir [file join $folder bench]
            file copy -force [file join $::cases bench dco_ring_x1_$name.txt] [file join $folder bench]
        }
    }
    set path [expr {$part eq "lib" ? [file join $folder lib $corner dcotrim_b3_x1.lib] : [file join $folder bench dco_ring_x1_$corner.txt]}]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc benches {folder} {
    lmap corner $::corner_names {file join $folder bench dco_ring_x1_$corner.txt}
}

# A refusal: exit 1, the message, and no page
proc refused {result out pattern} {
    lassign $result status message
    list $status [string match $pattern $message] [file exists $out]
}

proc page_row {text label} {
    foreach line [split $text \n] {
        if {[string match "| $label |*" $line]} {
            return [lmap cell [lrange [split $line |] 2 end-1] {string trim $cell}]
        }
    }
    error "no row '$label' in the page"
}

set page_folder [makeDirectory datasheet_dco]
set page_result [dco_sheet [file join $page_folder dcotrim_b3_x1.md]]
set page [expr {[lindex $page_result 0] ? "" : [slurp [file join $page_folder dcotrim_b3_x1.md]]}]

test datasheet-2.1 {the DCO stage's page is written from the test inputs} -body {
    set page_result
} -result {0 {}}

test datasheet-2.2 {code 0 and code 7 are taken by their conditions, whatever their order in the file} -body {
    # typical holds codes 0, 3, 7 and slow 7, 3, 0, each with its own values
    list [lrange [page_row $page {A to Y delay at code 0, Y rising (ps)}] 0 1] \
        [lrange [page_row $page {A to Y delay at code 0, Y falling (ps)}] 0 1] \
        [lrange [page_row $page {A to Y delay at code 7, Y rising (ps)}] 0 1] \
        [lrange [page_row $page {energy at code 7, Y falling (fJ)}] 0 1]
} -result {{61.2 93.4} {58.3 89.1} {31.1 47.8} {3.10 2.55}}

test datasheet-2.3 {the enable delays are the three-state enable tables, rise and fall not swapped, and the kit gives none} -body {
    list [page_row $page {EN to Y enable delay, Y rising (ps)}] [page_row $page {EN to Y enable delay, Y falling (ps)}]
} -result {{45.0 69.0 {} {}} {39.8 61.2 {} {}}}

test datasheet-2.4 {the kit column is sg13g2_einvn_2's rise delay at 40 ps and 3 fF plus its own Z capacitance} -body {
    # typical cell_rise of A to Z: 27.603 and 165.46 ps at 18.6 ps, 45.2149 and
    # 200.734 ps at 96.6 ps, for loads of 5.56376 and 51.3638 fF. Z's rise
    # capacitance is 4.56375 fF, so the load is 7.56375 fF.
    # Load share 1.99999 / 45.8 = 0.043668, slew share 21.4 / 78 = 0.27436:
    # 33.623 ps and 52.006 ps along the loads, then 33.623 + 0.27436 x 18.383 = 38.667 ps.
    # With the fall capacitance (7.43291 fF) instead, the same reading gives 47.6 ps.
    lindex [page_row $page {A to Y delay at code 0, Y rising (ps)}] 2
} -result 38.7

# Its tables start at 1 fF plus Z's own capacitance, so the kit column reads
# them at 3 fF plus that capacitance. ngspice on the kit's netlist with 3 fF
# gave 38.1 ps rising and 33.3 ps falling. With the other edge's capacitance the
# page would say 47.6 ps rising, so 2 ps catches a swapped edge as well as a factor of 2.
test datasheet-2.8 {the kit columns of sg13g2_einvn_2 agree with ngspice on the kit's netlist at 3 fF} -setup {
    set folder [makeDirectory datasheet_kit_load]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
} -body {
    set corner [::tundra::corners::find [::tundra::corners::read [file join $root signoff tundra.limits.toml]] typ_1p20V_25C]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set deck [string map [list HEADER [::tundra::corners::header $corner $models] KIT $kit] [slurp [file join $cases kit_load.sp]]]
    ::tundra::write_file [file join $folder kit_load.sp] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b kit_load.sp 2>@1} output]
    cd $here
    set measured {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set measured $name [expr {$value * 1e12}]
        }
    }
    foreach name {rise_delay fall_delay} {
        if {![dict exists $measured $name]} {
            error "ngspice printed no $name (exit $status)"
        }
    }
    set rise [lindex [page_row $page {A to Y delay at code 0, Y rising (ps)}] 2]
    set fall [lindex [page_row $page {A to Y delay at code 0, Y falling (ps)}] 2]
    list [expr {abs($rise - [dict get $measured rise_delay]) <= 2.0}] [expr {abs($fall - [dict get $measured fall_delay]) <= 2.0}]
} -cleanup {
    removeDirectory datasheet_kit_load
} -result {1 1}

test datasheet-2.5 {the kit assembly's area is the sum of the kit's areas} -body {
    # kit typical Liberty: einvn_8 39.9168, einvn_4 23.5872, einvn_2 16.3296,
    # nand2_1 7.2576, inv_1 5.4432 um2.
    # main leg 2 x 39.9168 + 16.3296 = 96.1632, trims 16.3296 + 23.5872 + 39.9168 = 79.8336,
    # enables 3 x 7.2576 + 5.4432 = 27.216, total 203.2128 um2.
    # Ours over it: 5.76 x 7.56 = 43.5456, / 203.2128 = 0.2143.
    list [page_row $page {kit assembly}] [page_row $page {main leg}] \
        [regexp {dcotrim_b3_x1 takes 0\.21 times the area of the kit assembly\.} $page]
} -result {{{10 cells} 203.213} {{2 x sg13g2_einvn_8, sg13g2_einvn_2} 96.163} 1}

test datasheet-2.6 {frequency against code is the bench files' figures at both corners} -body {
    list [page_row $page {0 (000)}] [page_row $page {1 (001)}] [page_row $page {7 (111)}] \
        [page_row $page {range, frequency at code 7 over code 0}] [page_row $page {supply current of the ring with EN low (uA)}]
} -result {{0.880 {} 0.570 {}} {0.950 8.0 0.615 7.9} {1.560 9.9 0.990 9.4} {1.773 1.737} {0.21 0.87}}

# refusals of the Liberty
foreach {number about corner map pattern} {
    3.1 {a Liberty without code 7} typ_1p20V_25C {EN&T0&T1&T2 EN&T0&!T1&T2}
        {*dcotrim_b3_x1 has no timing from A to Y when EN&T0&T1&T2*}
    3.2 {a Liberty with code 0 twice} slow_1p08V_125C {EN&T0&T1&!T2 EN&!T0&!T1&!T2}
        {*dcotrim_b3_x1 has 2 groups of timing from A to Y when EN&!T0&!T1&!T2*}
    3.3 {a Liberty whose Y is not three-state} slow_1p08V_125C {{three_state : "!EN";} {}}
        {*pin Y has three_state none in the Liberty, but !EN in its kind*}
    3.4 {a Liberty without the enable arc} typ_1p20V_25C {three_state_enable three_state_disable}
        {*dcotrim_b3_x1 has no timing from EN to Y (three_state_enable)*}
    3.5 {a Liberty without T1's capacitance} typ_1p20V_25C {{capacitance : 0.0018;} {}}
        {*dcotrim_b3_x1 at typ_1p20V_25C: input T1 has no capacitance in the Liberty*}
} {
    test datasheet-$number "$about is refused and writes no page" -setup {
        set folder [makeDirectory datasheet_case]
    } -body {
        edited $folder lib $corner $map
        refused [dco_sheet [file join $folder out.md] --libs [file join $folder lib]] [file join $folder out.md] $pattern
    } -cleanup {
        removeDirectory datasheet_case
    } -result {1 1 0}
}

# refusals of the bench files
set typical_text [slurp [file join $cases bench dco_ring_x1_typ_1p20V_25C.txt]]
regexp {range = (\S+)} $typical_text -> typical_range
foreach {number about map pattern} [list \
    4.1 {a garbled line} {{freq_code3_ghz = 1.1100} {freq_code3_ghz = 1.11O0}} \
        {*line 5: 'freq_code3_ghz = 1.11O0' is not 'name = number'*} \
    4.2 {a missing code} {{freq_code5_ghz = 1.3000} {}} \
        {*no frequency at code 5 (freq_code5_ghz)*} \
    4.3 {a repeated code} {{freq_code2_ghz = 1.0300} "freq_code2_ghz = 1.0300\nfreq_code2_ghz = 1.0400"} \
        {*line 5: a second frequency at code 2*} \
    4.4 {a code past the last} {{freq_code7_ghz = 1.5600} "freq_code7_ghz = 1.5600\nfreq_code8_ghz = 1.7000"} \
        {*freq_code8_ghz, but the cell's codes are 0 to 7*} \
    4.5 {six steps} {{freq_step_pct = 9.8592} {}} \
        {*6 lines freq_step_pct, not 7*} \
    4.6 {two steps in the wrong order} {"freq_step_pct = 7.9545\nfreq_step_pct = 8.4211" "freq_step_pct = 8.4211\nfreq_step_pct = 7.9545"} \
        {*freq_step_pct number 1 is 8.4211 %, but codes 0 to 1 rise by 7.95 %*} \
    4.7 {a range just past its tolerance} [list "range = $typical_range" "range = [format %.4f [expr {1.56 / 0.88 * 1.006}]]"] \
        {*range is 1.7834, but the frequencies give 1.773*} \
    4.8 {a step just past its tolerance} {{freq_step_pct = 8.4211} {freq_step_pct = 8.6311}} \
        {*freq_step_pct number 2 is 8.6311 %, but codes 1 to 2 rise by 8.42 %*} \
    4.9 {no off current} {{off_current_ua = 0.2100} {}} \
        {*no off_current_ua*} \
] {
    test datasheet-$number "a bench file with $about is refused and writes no page" -setup {
        set folder [makeDirectory datasheet_case]
    } -body {
        edited $folder bench typ_1p20V_25C $map
        refused [dco_sheet [file join $folder out.md] --bench [benches $folder]] [file join $folder out.md] $pattern
    } -cleanup {
        removeDirectory datasheet_case
    } -result {1 1 0}
}

test datasheet-4.10 {a range and a step just inside their tolerances are taken} -setup {
    set folder [makeDirectory datasheet_case]
} -body {
    edited $folder bench typ_1p20V_25C [list "range = $typical_range" "range = [format %.4f [expr {1.56 / 0.88 * 1.004}]]" \
        {freq_step_pct = 8.4211} {freq_step_pct = 8.6111}]
    set result [dco_sheet [file join $folder out.md] --bench [benches $folder]]
    list $result [page_row [slurp [file join $folder out.md]] {2 (010)}] [page_row [slurp [file join $folder out.md]] {range, frequency at code 7 over code 0}]
} -cleanup {
    removeDirectory datasheet_case
} -result {{0 {}} {1.030 8.6 0.665 8.1} {1.780 1.737}}

test datasheet-4.11 {a missing bench file is refused} -setup {
    set folder [makeDirectory datasheet_case]
} -body {
    refused [dco_sheet [file join $folder out.md] --bench [list [file join $cases bench dco_ring_x1_typ_1p20V_25C.txt] [file join $folder dco_ring_x1_slow_1p08V_125C.txt]]] \
        [file join $folder out.md] {*dco_ring_x1_slow_1p08V_125C.txt: no such file*}
} -cleanup {
    removeDirectory datasheet_case
} -result {1 1 0}

foreach {number about files pattern} {
    4.12 {a corner without a bench file} {typ_1p20V_25C} {*dcotrim_b3_x1: no --bench file for slow_1p08V_125C*}
    4.13 {one corner twice} {typ_1p20V_25C typ_1p20V_25C slow_1p08V_125C} {*a second ring bench file for typ_1p20V_25C*}
} {
    test datasheet-$number "$about is refused" -setup {
        set folder [makeDirectory datasheet_case]
    } -body {
        refused [dco_sheet [file join $folder out.md] --bench [lmap corner $files {file join $cases bench dco_ring_x1_$corner.txt}]] \
            [file join $folder out.md] $pattern
    } -cleanup {
        removeDirectory datasheet_case
    } -result {1 1 0}
}

foreach {number about name} {
    4.14 {a corner that the limits do not hold} dco_ring_x1_fast_1p32V_m40C.txt
    4.15 {the ring of another drive} dco_ring_x2_slow_1p08V_125C.txt
} {
    test datasheet-$number "a bench file named for $about is refused" -setup {
        set folder [makeDirectory datasheet_case]
        file copy [file join $cases bench dco_ring_x1_slow_1p08V_125C.txt] [file join $folder $name]
    } -body {
        refused [dco_sheet [file join $folder out.md] --bench [list [file join $cases bench dco_ring_x1_typ_1p20V_25C.txt] [file join $folder $name]]] \
            [file join $folder out.md] "*$name: a ring bench file of dcotrim_b3_x1 is named dco_ring_x1_CORNER.txt*"
    } -cleanup {
        removeDirectory datasheet_case
    } -result {1 1 0}
}

test datasheet-4.16 {a bench file for a kind without a ring bench is refused} -setup {
    set folder [makeDirectory datasheet_case]
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tundra datasheet.tcl] --cell [file join $root cells tdcdly_x1.tcl] \
        --libs [file join $root views lib] --lef [file join $root views lef tdcdly_x1.lef] --report [file join $root doc runs characterise_8_workers.txt] \
        --limits [file join $root signoff tundra.limits.toml] --kit-libs $kit_libs --picture tdcdly_x1.png \
        --out [file join $folder out.md] --bench [file join $cases bench dco_ring_x1_typ_1p20V_25C.txt]} message]
    refused [list $status $message] [file join $folder out.md] {*kind tdcdly has no ring bench*}
} -cleanup {
    removeDirectory datasheet_case
} -result {1 1 0}

# refusals of the kit comparison
foreach {number about kit pattern} {
    5.1 {a condition that no arc has}
        {cells {sg13g2_einvn_2} pins {A A Y Z} when {{code 0} EN&!T0&!T1&!T2 {code 9} EN&T0&T1&T3}}
        {*shows code 9 (EN&T0&T1&T3), which is the condition of no arc*}
    5.2 {no condition for a kind whose arcs have them}
        {cells {sg13g2_einvn_2} pins {A A Y Z}}
        {*its arcs have conditions, and its kit comparison names none to show*}
    5.3 {an assembly cell that the kit lacks}
        {cells {sg13g2_einvn_2} pins {A A Y Z} when {{code 0} EN&!T0&!T1&!T2} assembly {{main leg} {sg13g2_einvn_16}}}
        {*no cell sg13g2_einvn_16 in the library*}
    5.4 {two kit cells}
        {cells {sg13g2_einvn_2 sg13g2_einvn_4} pins {A A Y Z} when {{code 0} EN&!T0&!T1&!T2}}
        {*a comparison with 2 kit cells is not written yet, only with one*}
    5.5 {an unknown key}
        {cells {sg13g2_einvn_2} pins {A A Y Z} when {{code 0} EN&!T0&!T1&!T2} area {sg13g2_einvn_8}}
        {*unknown key area in its kit comparison*}
    5.6 {one condition twice}
        {cells {sg13g2_einvn_2} pins {A A Y Z} when {{code 0} EN&!T0&!T1&!T2 {code zero} !T0&EN&!T1&!T2}}
        {*shows !T0&EN&!T1&!T2 twice*}
    5.7 {no pin of the kit cell for ours}
        {cells {sg13g2_einvn_2} pins {A A} when {{code 0} EN&!T0&!T1&!T2}}
        {*the kit comparison maps no pin of sg13g2_einvn_2 to Y*}
} {
    test datasheet-$number "a kit comparison with $about is refused" -setup {
        set folder [makeDirectory datasheet_case]
        makeFile $kit kit.tcl $folder
    } -body {
        refused [dco_sheet [file join $folder out.md] --kit [file join $folder kit.tcl]] [file join $folder out.md] $pattern
    } -cleanup {
        removeDirectory datasheet_case
    } -result {1 1 0}
}

test datasheet-6.1 {dcostage's own kit key is the comparison that these tests use} -body {
    set topology [::tundra::dcostage::topology [::tundra::reader::read_cell [file join $root cells dcotrim_b3_x1.tcl]]]
    set theirs [dict get $topology kit]
    set wanted [slurp [file join $cases dcostage_kit.tcl]]
    set differ {}
    foreach key [lsort -unique [concat [dict keys $theirs] [dict keys $wanted]]] {
        if {![dict exists $theirs $key] || ![dict exists $wanted $key]
            || [lmap item [dict get $theirs $key] {list {*}$item}] ne [lmap item [dict get $wanted $key] {list {*}$item}]} {
            lappend differ $key
        }
    }
    set differ
} -result {}

removeDirectory datasheet_dco

# tdcsmp_x1, from the committed views and the build's characterisation report

proc ff_row {label} {
    page_row [slurp [file join $::root doc datasheets tdcsmp_x1.md]] $label
}

test datasheet-5.1 {the kit columns are sg13g2_dfrbpq_1's setup and hold tables at 40 ps on D and CLK, interpolated as in the comment, and its pin capacitances} -body {
    # kit typical tables at D and CLK slews of 18.6 and 516.36 ps, share
    # 21.4 / 497.76 = 0.042993 of the step on both indices.
    # setup, D rising: 112.479, 40.1797 (D 18.6 ps), 274.294, 185.892 ps (D 516.36 ps):
    # 109.371 and 270.493 ps along CLK, then 109.371 + 0.042993 x 161.123 = 116.298 ps.
    # hold, D rising: -58.6846, -5.23815, -194.428, -140.055 ps:
    # -56.387 and -192.090 ps along CLK, then -56.387 - 0.042993 x 135.704 = -62.221 ps.
    # Its pins' capacitance attributes are 1.41954 fF (D) and 2.76976 fF (CLK).
    list [lindex [ff_row {setup, D rising (ps)}] 2] [lindex [ff_row {hold, D rising (ps)}] 2] \
        [lindex [ff_row {D capacitance (fF)}] 2] [lindex [ff_row {CLK capacitance (fF)}] 2]
} -result {116.3 -62.2 1.42 2.77}

test datasheet-5.2 {our columns are the Liberty's clock to Q at the grid point, its constraints at 40 ps and its pin capacitances, rise and fall not swapped} -body {
    set expected {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set library [::tundra::liberty::parse [slurp [file join $root views lib $corner tdcsmp_x1.lib]]]
        set cell [::tundra::liberty::child $library cell tdcsmp_x1]
        set edge [::tundra::liberty::child [::tundra::liberty::child $cell pin Q] timing]
        foreach kind {cell_rise cell_fall} {
            dict lappend expected $kind [format %.1f [expr {1000 * [lindex [::tundra::liberty::read_table [::tundra::liberty::child $edge $kind]] 2 1 1]}]]
        }
        foreach pin {D CLK} {
            dict lappend expected $pin [format %.2f [expr {1000 * [::tundra::liberty::attribute [::tundra::liberty::child $cell pin $pin] capacitance]}]]
        }
        foreach timing [::tundra::liberty::children [::tundra::liberty::child $cell pin D] timing] {
            foreach kind {rise_constraint fall_constraint} {
                dict lappend expected [dict get $timing attributes timing_type]/$kind \
                    [format %.1f [expr {1000 * [::tundra::liberty::lookup [::tundra::liberty::read_table [::tundra::liberty::child $timing $kind]] 0.04 0.04]}]]
            }
        }
    }
    set shown [dict create \
        cell_rise [lrange [ff_row {CLK to Q delay, Q rising (ps)}] 0 1] cell_fall [lrange [ff_row {CLK to Q delay, Q falling (ps)}] 0 1] \
        setup_rising/rise_constraint [lrange [ff_row {setup, D rising (ps)}] 0 1] setup_rising/fall_constraint [lrange [ff_row {setup, D falling (ps)}] 0 1] \
        hold_rising/rise_constraint [lrange [ff_row {hold, D rising (ps)}] 0 1] hold_rising/fall_constraint [lrange [ff_row {hold, D falling (ps)}] 0 1] \
        D [lrange [ff_row {D capacitance (fF)}] 0 1] CLK [lrange [ff_row {CLK capacitance (fF)}] 0 1]]
    set differ {}
    dict for {key values} $expected {
        if {$values ne [dict get $shown $key]} {
            lappend differ "$key: $values in the Liberty, [dict get $shown $key] on the page"
        }
    }
    set differ
} -result {}

test datasheet-5.4 {a flip-flop Liberty without D's hold is refused and writes no page} -setup {
    set folder [makeDirectory datasheet_ff_case]
} -body {
    ::tundra::write_file [file join $folder report.txt] "cell tdcsmp_x1 analyses 2 (typ_1p20V_25C 1, slow_1p08V_125C 1) wall 1.0 s\n"
    foreach corner $corner_names {
        file mkdir [file join $folder lib $corner]
        set text [slurp [file join $root views lib $corner tdcsmp_x1.lib]]
        if {$corner eq "slow_1p08V_125C"} {
            set changed [string map {hold_rising setup_falling} $text]
            if {$changed eq $text} {
                error "the Liberty has no hold_rising"
            }
            set text $changed
        }
        ::tundra::write_file [file join $folder lib $corner tdcsmp_x1.lib] $text
    }
    set status [catch {exec [info nameofexecutable] [file join $root tundra datasheet.tcl] --cell [file join $root cells tdcsmp_x1.tcl] \
        --libs [file join $folder lib] --lef [file join $root views lef tdcsmp_x1.lef] --report [file join $folder report.txt] \
        --limits [file join $root signoff tundra.limits.toml] --kit-libs $kit_libs --picture tdcsmp_x1.png \
        --out [file join $folder out.md]} message]
    list $status [string match {*tdcsmp_x1 has no timing from CLK to D (hold_rising)*} $message] [file exists [file join $folder out.md]]
} -cleanup {
    removeDirectory datasheet_ff_case
} -result {1 1 0}

cleanupTests
