# The flip-flop sizing bench: its searches and verdicts on a model flip-flop whose
# figures follow from a hand calculation, broken inputs, and the extracted cell against second decks

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
set driver [file join $root benches sizing tdcsmp_x1.tcl]
set limits [file join $root signoff tundra.limits.toml]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set extracted [file join $root build extracted tdcsmp_x1.spice]
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
source $driver
set work [makeDirectory sizing]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value reference share} {
    expr {abs($value - $reference) <= $share * abs($reference)}
}

# A model flip-flop in place of ngspice. A D edge is taken when it crosses
# before its decision point, and within `reach` of that point it pushes the
# clock to Q out by k over its distance. Times are in ps, the model's
# capacitances in fF.
proc model_flop {model point} {
    set ps 1e-12
    switch -- [dict get $point kind] {
        capacitance {
            set level [dict get $point level]
            return [dict create rise [expr {[dict get $model rise_d$level] * 1e-15}] fall [expr {[dict get $model fall_d$level] * 1e-15}]]
        }
        energy {
            return [dict create energy 30e-15]
        }
    }
    set old [dict get $point old]
    set new [dict get $point new]
    set edge [expr {$new ? "rise" : "fall"}]
    set back [expr {$new ? "fall" : "rise"}]
    set first [expr {[dict get $point first] / $ps}]
    set delay [dict get $model delay_$edge]
    if {$first >= [dict get $model decision_$edge]} {
        return [dict create delay {} final $old]
    }
    set distance [expr {[dict get $model decision_$edge] - $first}]
    if {$distance < [dict get $model reach]} {
        set delay [expr {$delay + [dict get $model k] / $distance}]
    }
    if {[dict get $point second] ne ""} {
        set second [expr {[dict get $point second] / $ps}]
        if {$second < [dict get $model decision_$back]} {
            return [dict create delay {} final $old]
        }
        set distance [expr {$second - [dict get $model decision_$back]}]
        if {$distance < [dict get $model reach]} {
            set delay [expr {$delay + [dict get $model k] / $distance}]
        }
    }
    return [dict create delay [expr {$delay * $ps}] final $new]
}

# decision points -80 and -95 ps, clock to Q 150 ps rising and 130 ps falling
set flop {
    decision_rise -80.0 decision_fall -95.0 delay_rise 150.0 delay_fall 130.0 k 300.0 reach 200.0
    rise_d0 3.0 fall_d0 2.9 rise_d1 3.2 fall_d1 3.1
}

# Test 1: searches that cannot bracket

test sizing-1.1 {a setup search that still works at its unsafe end stops with the figure's name} -body {
    # D rising is still taken 700 ps after CLK, beyond the bracket's 660 ps
    ::ffbench::figures [list model_flop [dict replace $flop decision_rise 700.0]]
} -returnCodes error -match glob -result {setup, D rise, CLK slew 40 ps: the cell still works at -6.6e-10, so the search bracket holds no limit}

test sizing-1.2 {a setup search that fails at its safe end stops with the figure's name} -body {
    # so wide a reach that D 660 ps ahead of CLK pushes the delay out by more
    # than 10 % over D 990 ps ahead: 150 + 30000/580 > 1.1 (150 + 30000/910)
    ::ffbench::figures [list model_flop [dict replace $flop k 30000.0 reach 5000.0]]
} -returnCodes error -match glob -result {setup, D rise, CLK slew 40 ps: the cell fails even at 6.6e-10}

test sizing-1.3 {a decision search that cannot bracket stops} -body {
    set model [dict replace $flop decision_fall 700.0]
    ::ffbench::search "decision point, D fall" [list ::ffbench::decision_probe [list model_flop $model] 40.0 1] -6.6e-10 6.6e-10
} -returnCodes error -match glob -result {decision point, D fall: the cell still works at 6.6e-10*}

test sizing-1.4 {a run that cannot bracket writes no report, and removes an old one} -setup {
    set out [file join $work broken_report.txt]
    ::tundra::write_file $out "an old report\n"
} -body {
    set status [catch {::ffbench::report_cell $out command {} [list model_flop [dict replace $flop decision_rise 700.0]]} message]
    list $status [file exists $out]
} -result {1 0}

# Test 2: figures of the model flip-flop against a hand calculation. Setup
# of D rising: 150 + 300/(-80 - t) <= 165 for t <= -100, so 100 ps. Hold of
# D rising: D rises after CLK while Q falls, 130 + 300/(t + 80) <= 143 for t
# >= -56.92 ps. D falling: setup 95 + 300/13 = 118.08 ps, hold -95 + 300/15
# = -75 ps. Each search ends on its passing side within 0.1 ps.

test sizing-2.1 {setup, hold, window and decision points of the model flip-flop} -body {
    set figures [::ffbench::figures [list model_flop $flop]]
    set result {}
    foreach {name value side} {
        setup_d_rise_ps 100.0 above hold_d_rise_ps -56.923 above window_d_rise_ps 43.077 above
        setup_d_fall_ps 118.077 above hold_d_fall_ps -75.0 above window_d_fall_ps 43.077 above
        decision_d_rise_ps -80.0 below decision_d_fall_ps -95.0 below
        slow_clock_setup_d_rise_ps 100.0 above slow_clock_hold_d_fall_ps -75.0 above
        decision_difference_ps 15.0 near
    } {
        set measured [dict get $figures $name]
        set offset [expr {$side eq "above" ? $measured - $value : $value - $measured}]
        if {$side eq "near" ? abs($offset) > 0.1001 : $offset < -0.001 || $offset > 0.2001} {
            lappend result "$name [format %.3f $measured], not $value"
        }
    }
    lappend result [format %.1f [dict get $figures clk_to_q_rise_ps]] [format %.1f [dict get $figures clk_to_q_fall_ps]]
} -result {150.0 130.0}

test sizing-2.2 {the CLK capacitance is the greatest of the four, whichever state gives it} -body {
    set low [::ffbench::figures [list model_flop [dict replace $flop fall_d0 3.4]]]
    set high [::ffbench::figures [list model_flop $flop]]
    list [dict get $low clk_capacitance_ff] [dict get $high clk_capacitance_ff]
} -result {3.4 3.2}

# Test 3: picks and differences in both orders

test sizing-3.1 {the decision difference is D rising minus D falling, in either order of the edges} -body {
    list [::ffbench::decision_difference {rise -80.0 fall -95.0}] [::ffbench::decision_difference {fall -95.0 rise -80.0}] \
        [::ffbench::decision_difference {rise -95.0 fall -80.0}] [::ffbench::decision_difference {fall -80.0 rise -95.0}]
} -result {15.0 15.0 -15.0 -15.0}

test sizing-3.2 {a decision difference with an edge missing fails} -body {
    ::ffbench::decision_difference {rise -80.0}
} -returnCodes error -result {no decision point for D's fall}

test sizing-3.3 {the greatest value and its key, in either order} -body {
    list [::ffbench::greatest {a 1.0 b 2.0}] [::ffbench::greatest {b 2.0 a 1.0}] [catch {::ffbench::greatest {}}]
} -result {{b 2.0} {b 2.0} 1}

# Test 4: targets just inside and just past each bound

proc ours {args} {
    dict merge {clk_capacitance_ff 3.0 decision_difference_ps 0.5 window_d_rise_ps 30.0 window_d_fall_ps 30.0
        clk_to_q_rise_ps 100.0 clk_to_q_fall_ps 100.0 width_sites 9.0} $args
}

proc verdict {corner figure bound ours} {
    set kit {clk_to_q_rise_ps 100.0 clk_to_q_fall_ps 100.0}
    foreach row [::ffbench::verdicts $corner $ours $kit] {
        lassign $row name text verdict
        if {$name eq $figure && [string match $bound $text]} {
            return $verdict
        }
    }
    error "no row $figure $bound"
}

foreach {number figure bound inside past} {
    4.1 clk_capacitance_ff {<= 3.5 fF} 3.499 3.501
    4.2 decision_difference_ps {within 2 ps} 1.999 2.001
    4.3 decision_difference_ps {within 2 ps} -1.999 -2.001
    4.4 decision_difference_ps {goal: within 1 ps} 0.999 -1.001
    4.5 window_d_rise_ps {<= 40 ps} 39.999 40.001
    4.6 window_d_fall_ps {<= 40 ps} 39.999 40.001
    4.7 clk_to_q_rise_ps {<= 110.00 ps*} 109.999 110.001
    4.8 clk_to_q_fall_ps {<= 110.00 ps*} 109.999 110.001
    4.9 width_sites {<= 10 sites} 10.0 10.0417
} {
    test sizing-$number "$figure: [format %g $inside] is met and [format %g $past] is not" -body {
        list [verdict typ_1p20V_25C $figure $bound [ours $figure $inside]] \
            [verdict typ_1p20V_25C $figure $bound [ours $figure $past]]
    } -result {met {not met}}
}

test sizing-4.10 {the capacitance and window targets hold at tt only, the others at both corners} -body {
    lsort -unique [lmap row [::ffbench::verdicts slow_1p08V_125C [ours] {clk_to_q_rise_ps 100.0 clk_to_q_fall_ps 100.0}] {lindex $row 0}]
} -result {clk_to_q_fall_ps clk_to_q_rise_ps decision_difference_ps width_sites}

test sizing-4.11 {the clock-to-Q bound follows the kit's edge of the same name} -body {
    set rows [::ffbench::verdicts typ_1p20V_25C [ours clk_to_q_rise_ps 120.0 clk_to_q_fall_ps 120.0] {clk_to_q_rise_ps 100.0 clk_to_q_fall_ps 120.0}]
    lmap row $rows {if {[string match clk_to_q* [lindex $row 0]]} {lindex $row 2} else continue}
} -result {{not met} met}

# Test 5: waveforms, reports and LEFs that are broken

# An edge run's waveform: CLK's measured edge, and Q through the given
# points, each {ps after CLK's 50 % crossing, volts}, level before the first
# and after the last
proc edge_wave {point q_points} {
    set timing [::ffbench::timing $point]
    set clock [dict get $timing clock]
    set ramp [dict get $timing ramp_clock]
    set end [expr {[dict get $timing stop] + 1e-11}]
    set q_times [list 0.0]
    set q_values [list [lindex $q_points 1]]
    foreach {after volts} $q_points {
        lappend q_times [expr {$clock + $after * 1e-12}]
        lappend q_values $volts
    }
    lappend q_times $end
    lappend q_values [lindex $q_points end]
    set times [lsort -real -unique [concat $q_times [list [expr {$clock - 0.5 * $ramp}] [expr {$clock + 0.5 * $ramp}]]]]
    set clk [lmap t $times {::tundra::measure::value_at [list 0.0 [expr {$clock - 0.5 * $ramp}] [expr {$clock + 0.5 * $ramp}] $end] {0.0 0.0 1.2 1.2} $t}]
    set q [lmap t $times {::tundra::measure::value_at $q_times $q_values $t}]
    return [dict create time $times v(clk) $clk v(q) $q]
}

set ::ffbench::vdd 1.2
set rising_point {kind edge clock_slew 40.0 old 0 new 1 first -1e-10 second {}}

test sizing-5.1 {clock to Q runs to Q's last crossing towards its new level} -body {
    # Q rises at 100 ps, falls back at 200 ps and rises for good at 300 ps
    set wave [edge_wave $rising_point {90 0.0 110 1.2 190 1.2 210 0.0 290 0.0 310 1.2}]
    set seen [::ffbench::observe $wave $rising_point]
    list [format %.1f [expr {[dict get $seen delay] * 1e12}]] [dict get $seen final]
} -result {300.0 1}

test sizing-5.2 {a Q between the rails when the window ends has not taken the new level} -body {
    # Q creeps to 0.5 V in one run and to 0.8 V, past half VDD, in the other
    set result {}
    foreach end {0.5 0.8} {
        set seen [::ffbench::observe [edge_wave $rising_point [list 90 0.0 1000 $end]] $rising_point]
        lappend result [expr {[dict get $seen delay] ne ""}] [dict get $seen final] \
            [::ffbench::works [list apply {{seen point} {set seen}} $seen] $rising_point 1e-9] \
            [::ffbench::decision_probe [list apply {{seen point} {set seen}} $seen] 40.0 0 -1e-10]
    }
    lappend result [catch {::ffbench::clock_to_q [list apply {{seen point} {set seen}} $seen] 40.0 1} message] $message
} -result {0 {} 0 0 1 {} 0 0 1 {Q does not rise at CLK's edge with D settled before it}}

test sizing-5.3 {a Q that the first clock pulse did not load fails} -body {
    set wave [edge_wave $rising_point {0 1.2}]
    ::ffbench::observe $wave $rising_point
} -returnCodes error -result {Q is not 0 as CLK rises, so the first clock edge did not load it}

test sizing-5.4 {a Q that stays at its old level gives no delay} -body {
    set wave [edge_wave $rising_point {0 0.0}]
    ::ffbench::observe $wave $rising_point
} -result {delay {} final 0}

foreach {number file message} {
    5.5 wave_no_current.wave {*header*does not name time v(clk) v(d) v(q) i(vclk) i(vvdd)}
    5.6 wave_text.wave {*line 4: '1.2x' is not a number}
    5.7 wave_nan.wave {*line 5: 'nan' is not a number}
    5.8 wave_truncated.wave {*line 6: 4 fields, 6 expected}
    5.9 wave_missing.wave {*no waveform file}
} {
    test sizing-$number "a broken ngspice waveform fails: $file" -body {
        ::ffbench::read_wave [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test sizing-5.10 {a whole report is read back} -body {
    set report [::ffbench::read_report [file join $cases reports tdcsmp_x1_typ_1p20V_25C.txt]]
    list [dict get $report cell] [dict get $report corner] [dict get $report window_d_rise_ps]
} -result {tdcsmp_x1 typ_1p20V_25C 55.49}

foreach {number file message} {
    5.11 no_figure.txt {*: no hold_d_fall_ps}
    5.12 text.txt {*line 12: clk_to_q_rise_ps = 165.6x is not a number}
    5.13 nan.txt {*line 12: clk_to_q_rise_ps = nan is not a number}
    5.14 truncated.txt {*line 12: 'clk_to_q_rise_ps =' is not 'name = value'}
    5.15 twice.txt {*line 13: clk_to_q_rise_ps is given twice}
    5.16 missing.txt {*no report}
} {
    test sizing-$number "a broken report fails: $file" -body {
        ::ffbench::read_report [file join $cases broken $file]
    } -returnCodes error -match glob -result $message
}

test sizing-5.17 {the area of a cell from its LEF, and its width in sites} -body {
    set tdcsmp [::ffbench::area [file join $cases cells.lef] tdcsmp_x1]
    set kit [::ffbench::area [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] sg13g2_dfrbpq_1]
    # 12.96 x 3.78 um is 48.989 um2 and 27 sites
    lmap figure {area_um2 width_sites} {list [format %.3f [dict get $tdcsmp $figure]] [format %.3f [dict get $kit $figure]]}
} -result {{32.659 48.989} {9.000 27.000}}

foreach {number macro message} {
    5.18 tdcsmp_x2 {*cells.lef: no MACRO tdcsmp_x2}
    5.19 nosize_x1 {*cells.lef: MACRO nosize_x1 has no SIZE}
    5.20 garbled_x1 {*cells.lef: MACRO garbled_x1 has SIZE 4.32x BY 7.56}
} {
    test sizing-$number "a LEF without a good SIZE for $macro fails" -body {
        ::ffbench::area [file join $cases cells.lef] $macro
    } -returnCodes error -match glob -result $message
}

test sizing-5.21 {the table of four reports, with its verdicts} -body {
    set paths [glob -directory [file join $cases reports] *.txt]
    set text [::ffbench::table $paths {tclsh benches/sizing/tdcsmp_x1.tcl table}]
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(typ|slow)_} $line] || [regexp {^  (CLK capacitance, greatest|decision points|CLK to Q, Q rising|window, D rising|width \(sites)} $line]} {
            lappend rows [regsub -all {\s+} [string trim $line] { }]
        }
    }
    list [lindex [split $text \n] 0] $rows
} -result {{# Generated by benches/sizing/tdcsmp_x1.tcl: tclsh benches/sizing/tdcsmp_x1.tcl table} {typ_1p20V_25C {CLK capacitance, greatest (fF) 7.21 <= 3.5 fF not met 3.32} {CLK to Q, Q rising (ps) 165.65 <= 165.66 ps (1.1 x kit) met 150.60} {window, D rising (ps) 55.5 <= 40 ps not met 138.2} {decision points, rising - falling (ps) 14.0 within 2 ps not met 4.3} {width (sites of 0.48 um) 9.00 <= 10 sites met 27.00} slow_1p08V_125C {CLK capacitance, greatest (fF) 7.21 3.32} {CLK to Q, Q rising (ps) 250.00 <= 275.00 ps (1.1 x kit) met 250.00} {window, D rising (ps) 90.0 80.0} {decision points, rising - falling (ps) 1.0 within 2 ps met 3.0} {width (sites of 0.48 um) 9.00 <= 10 sites met 27.00}}}

test sizing-5.22 {a table short of a report fails} -body {
    set paths [glob -directory [file join $cases reports] *_typ_1p20V_25C.txt]
    ::ffbench::table $paths command
} -returnCodes error -result {no report of tdcsmp_x1 at slow_1p08V_125C}

test sizing-5.23 {a subcircuit's ports across continuation lines, and the kit's RESET_B held high} -body {
    set ports [::ffbench::subckt_ports [file join $cases netlists.spice] kit_like]
    set nodes [::ffbench::port_nodes $ports]
    set deck [::ffbench::deck kit_like $nodes netlist.spice header]
    list $ports $nodes [regexp -line {^vreset_b reset_b 0 \{vdd\}$} $deck] [regexp -line {^xdut q clk d reset_b vdd vss kit_like$} $deck]
} -result {{Q CLK D RESET_B VDD VSS} {q clk d reset_b vdd vss} 1 1}

foreach {number subckt message} {
    5.24 scan_like {port SCD is none of D, CLK, Q, VDD, VSS and RESET_B}
    5.25 no_q {the subcircuit has no port Q}
    5.26 twice {port d is given twice}
    5.27 absent {*netlists.spice: no .subckt absent}
} {
    test sizing-$number "a subcircuit that the bench cannot drive fails: $subckt" -body {
        ::ffbench::port_nodes [::ffbench::subckt_ports [file join $cases netlists.spice] $subckt]
    } -returnCodes error -match glob -result $message
}

test sizing-5.28 {a netlist without its subcircuit's name is refused on the command line} -body {
    set status [catch {exec [info nameofexecutable] $driver measure --corner typ_1p20V_25C --out [file join $work unused.txt] \
        --netlist [file join $cases netlists.spice]} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {tdcsmp_x1.tcl: --netlist and --subckt go together}}

# Test 6: ngspice

# A run folder with the kit's .spiceinit
proc run_folder {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    return $folder
}

# A second deck runs beside the bench: start_deck launches ngspice in the
# folder, and deck_result waits for it and returns its exit status and measures
proc start_deck {folder name text} {
    ::tundra::write_file [file join $folder $name] $text
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $name 2>@1] r]
    cd $here
    return $channel
}

proc deck_result {channel} {
    set output [read $channel]
    set status [catch {close $channel}]
    set measured {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set measured $key $value
        }
    }
    return [list $status $measured]
}

proc corner_header {name} {
    ::tundra::corners::header [::tundra::corners::find [::tundra::corners::read $::limits] $name] $::models
}

proc open_bench {folder corner_name} {
    set corner [::tundra::corners::find [::tundra::corners::read $::limits] $corner_name]
    set nodes [::ffbench::port_nodes [::ffbench::subckt_ports $::extracted tdcsmp_x1]]
    ::tundra::write_file [file join $folder bench.sp] [::ffbench::deck tdcsmp_x1 $nodes $::extracted [::tundra::corners::header $corner $::models]]
    set ::ffbench::vdd [dict get $corner vdd]
    set ::ffbench::session [::tundra::session::open $folder [file join $folder bench.sp]]
}

# Charge over swing is a difference of the charges that CLK's net holds in
# two settled states, so a current of 3 uA, slow enough that every inner
# node follows, must move CLK from rail to rail in C VDD / I. It agrees with
# the bench to 0.2 %. Between 20 and 80 % alone the same deck reads the
# clock inverter's Miller charge over part of the swing, 6.0 to 7.9 fF by
# the current on this cell, so that span is not compared. All four states
# give 3.08 fF within 0.2 %, so the case catches a wrong scale but cannot
# tell a swapped edge or level of D.
test sizing-6.1 {CLK capacitance of the extracted cell at tt against a constant current, within 3 %} -setup {
    set folder [run_folder capacitance]
} -body {
    if {![file exists $extracted]} {
        error "$extracted is missing: the test suite runs after `make lib`"
    }
    set decks {}
    set bench {}
    foreach level {0 1} {
        foreach {direction sign} {rise 1 fall -1} {
            dict set decks $level $direction [start_deck $folder current_d${level}_$direction.sp [string map [list \
                HEADER [corner_header typ_1p20V_25C] NETLIST $extracted \
                NODES [::ffbench::port_nodes [::ffbench::subckt_ports $extracted tdcsmp_x1]] SUBCKT tdcsmp_x1 \
                LEVEL $level SIGN $sign CURRENT 3e-6 STOP 5.5n] [slurp [file join $cases constant_current.sp]]]]
        }
    }
    open_bench $folder typ_1p20V_25C
    set status [catch {
        foreach level {0 1} {
            dict set bench $level [::ffbench::simulate [dict create kind capacitance clock_slew 40.0 level $level]]
        }
    } message]
    ::tundra::session::close $::ffbench::session
    set runs [dict map {level channels} $decks {dict map {direction channel} $channels {deck_result $channel}}]
    if {$status} {
        error $message
    }
    set result {}
    foreach level {0 1} {
        foreach {direction sign} {rise 1 fall -1} {
            lassign [dict get $runs $level $direction] code measured
            foreach name {t_end clk_start q_level} {
                if {![dict exists $measured $name]} {
                    error "ngspice printed no $name for D $level $direction (exit $code)"
                }
            }
            set swing [expr {abs(($sign + 1) / 2 * 1.2 - [dict get $measured clk_start])}]
            set current [expr {3e-6 * ([dict get $measured t_end] - 2.1005e-9) / $swing}]
            set figure [dict get $bench $level $direction]
            if {![within $figure $current 0.03] || abs([dict get $measured q_level] - $level * 1.2) > 0.12} {
                lappend result "D $level $direction: bench [format %.3f [expr {$figure * 1e15}]] fF, current [format %.3f [expr {$current * 1e15}]] fF, Q [dict get $measured q_level] V"
            }
        }
    }
    set result
} -result {}

# A second deck clocks the cell every 4 ns with D toggling a quarter period
# ahead of each edge, and ngspice's own measures give both clock-to-Q delays
# and the energy of two cycles, one with Q falling and one with Q rising.
# Q rises in 162 ps and falls in 206 ps here, so swapped edges fail.
test sizing-6.2 {clock to Q and energy of the extracted cell at tt against ngspice's own measures, within 1 %} -setup {
    set folder [run_folder second]
    set cycles $::ffbench::energy_cycles
    set ::ffbench::energy_cycles 2
} -body {
    if {![file exists $extracted]} {
        error "$extracted is missing: the test suite runs after `make lib`"
    }
    set deck [start_deck $folder second.sp [string map [list HEADER [corner_header typ_1p20V_25C] NETLIST $extracted] \
        [slurp [file join $cases second_sim.sp]]]]
    open_bench $folder typ_1p20V_25C
    set status [catch {
        set bench [dict create rise [::ffbench::clock_to_q ::ffbench::simulate 40.0 1] fall [::ffbench::clock_to_q ::ffbench::simulate 40.0 0] \
            energy [dict get [::ffbench::simulate {kind energy clock_slew 40.0}] energy]]
    } message]
    ::tundra::session::close $::ffbench::session
    lassign [deck_result $deck] code measured
    if {$status} {
        error $message
    }
    foreach name {rise_delay fall_delay charge} {
        if {![dict exists $measured $name]} {
            error "ngspice printed no $name (exit $code)"
        }
    }
    set second [dict create rise [dict get $measured rise_delay] fall [dict get $measured fall_delay] \
        energy [expr {-1.2 * [dict get $measured charge] / 2}]]
    set result {}
    foreach name {rise fall energy} {
        if {![within [dict get $bench $name] [dict get $second $name] 0.01]} {
            lappend result "$name: bench [dict get $bench $name], second deck [dict get $second $name]"
        }
    }
    set result
} -cleanup {
    set ::ffbench::energy_cycles $cycles
} -result {}

# D's and CLK's 50 % crossings in the bench's own deck fall where the point
# puts them, so the sign of every constraint is that of the point
test sizing-6.3 {D crosses half VDD 100 ps ahead of CLK in a setup point} -setup {
    set folder [run_folder crossings]
} -body {
    if {![file exists $extracted]} {
        error "$extracted is missing: the test suite runs after `make lib`"
    }
    open_bench $folder typ_1p20V_25C
    set status [catch {
        ::ffbench::simulate {kind edge clock_slew 40.0 old 0 new 1 first -1e-10 second {}}
        set wave [::ffbench::read_wave [file join $folder point.wave]]
    } message]
    ::tundra::session::close $::ffbench::session
    if {$status} {
        error $message
    }
    set times [dict get $wave time]
    set clock [::tundra::measure::cross $times [dict get $wave v(clk)] 0.6 rise 2.7e-9]
    set data [::tundra::measure::cross $times [dict get $wave v(d)] 0.6 rise 2e-9]
    format %.2f [expr {($data - $clock) * 1e12}]
} -result {-100.00}

# The bench's decision point of D rising, at a 10 ps step for speed, against
# a second deck at the same step that moves D 1 ps either side of it: Q must
# end high before it and low after. At this step D falling's point lies
# 1.45 ps before D rising's (-49.39 and -47.94 ps), so a swapped edge puts
# the later deck on the wrong side, and a swapped sign fails by far. The
# search keeps its 0.1 ps resolution to hold that margin.
test sizing-6.4 {the decision point of D rising at tt against a second deck, within 1 ps} -setup {
    set folder [run_folder decision]
    set step $::ffbench::max_step
    set ::ffbench::max_step 1e-11
} -body {
    if {![file exists $extracted]} {
        error "$extracted is missing: the test suite runs after `make lib`"
    }
    open_bench $folder typ_1p20V_25C
    set period [::ffbench::edge_period 40.0]
    set status [catch {
        set decision [::ffbench::search "decision point, D rise" [list ::ffbench::decision_probe ::ffbench::simulate 40.0 0] \
            [expr {-0.25 * $period}] [expr {0.25 * $period}]]
    } message]
    ::tundra::session::close $::ffbench::session
    if {$status} {
        error $message
    }
    set runs {}
    foreach {offset level} {-1 1 1 0} {
        set tau [format %.3f [expr {$decision * 1e12 + $offset}]]
        lappend runs $tau $level [start_deck $folder decision_$offset.sp [string map [list HEADER [corner_header typ_1p20V_25C] \
            NETLIST $extracted TAU $tau STEP 10p] [slurp [file join $cases decision.sp]]]]
    }
    set result {}
    foreach {tau level channel} $runs {
        lassign [deck_result $channel] code measured
        foreach name {q_end q_before} {
            if {![dict exists $measured $name]} {
                error "ngspice printed no $name at $tau ps (exit $code)"
            }
        }
        if {[dict get $measured q_before] > 0.12 || abs([dict get $measured q_end] - $level * 1.2) > 0.12} {
            lappend result "D at $tau ps: Q [dict get $measured q_before] V before CLK, [dict get $measured q_end] V at the end"
        }
    }
    set result
} -cleanup {
    set ::ffbench::max_step $step
} -result {}

test sizing-6.5 {a cell that ignores CLK stops the driver, which writes no report} -body {
    set out [file join $work buffer_report.txt]
    ::tundra::write_file $out "an old report\n"
    set status [catch {exec [info nameofexecutable] $driver measure --corner typ_1p20V_25C --out $out --max-step 10 \
        --netlist [file join $cases buffer.spice] --subckt buffer --runs $work} output]
    list $status [lindex [split $output \n] 0] [file exists $out]
} -result {1 {tdcsmp_x1.tcl: buffer at typ_1p20V_25C: Q is not 0 as CLK rises, so the first clock edge did not load it} 0}

cleanupTests
