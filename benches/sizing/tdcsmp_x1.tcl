#!/usr/bin/env tclsh
# Sizing bench of tdcsmp_x1 beside the kit's sg13g2_dfrbpq_1, one ngspice session per cell and corner

set ::ffbench_home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $::ffbench_home tundra]
package require tundra

namespace eval ::ffbench {
    variable root $::ffbench_home
    variable script [file normalize [info script]]
    variable typical typ_1p20V_25C
    variable corner_names {typ_1p20V_25C slow_1p08V_125C}

    # stimulus: slews in ps (20 to 80 %), load in F
    variable data_slew 40.0
    variable clock_slew 40.0
    variable slow_clock_slew 600.0
    variable load 3e-15
    variable lead 1e-10
    variable energy_period 4e-9
    variable energy_cycles 4

    # solver and search
    variable max_step 2e-12
    # The bench keeps the options and edge window that its report was made
    # with, which the characteriser has since left.
    variable options "klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16"
    variable window {1e-9 3.0 4e4}
    variable resolution 1e-13
    variable push_out 0.1
    # Q must sit within this share of VDD of a rail when a window ends
    variable resolved_share 0.1
    variable site_width 0.48

    # the two cells of `make sizing`, paths from the project's root
    variable cells {
        tdcsmp_x1 {netlist build/extracted/tdcsmp_x1.spice lef build/views/lef/tdcsmp_x1.lef}
        sg13g2_dfrbpq_1 {netlist build/extracted/sg13g2_dfrbpq_1.spice lef KIT/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef}
    }
    variable ours tdcsmp_x1
    variable kit sg13g2_dfrbpq_1

    # figures of one report, in the order they are written
    variable figure_names {
        clk_capacitance_rise_d0_ff clk_capacitance_fall_d0_ff clk_capacitance_rise_d1_ff clk_capacitance_fall_d1_ff
        clk_capacitance_ff
        clk_to_q_rise_ps clk_to_q_fall_ps
        setup_d_rise_ps hold_d_rise_ps window_d_rise_ps
        setup_d_fall_ps hold_d_fall_ps window_d_fall_ps
        decision_d_rise_ps decision_d_fall_ps decision_difference_ps
        slow_clock_clk_to_q_rise_ps slow_clock_clk_to_q_fall_ps
        slow_clock_setup_d_rise_ps slow_clock_hold_d_rise_ps slow_clock_window_d_rise_ps
        slow_clock_setup_d_fall_ps slow_clock_hold_d_fall_ps slow_clock_window_d_fall_ps
        energy_per_cycle_fj energy_period_ns
    }
    variable area_names {width_um height_um area_um2 width_sites}
    variable text_names {cell corner netlist subckt ngspice}
    variable run_names {transients wall_s max_step_ps resolution_ps}

    # state of the open session
    variable session {}
    variable vdd {}
    variable transients 0
}

proc ::ffbench::fail {message} {
    return -code error -errorcode {TUNDRA SIZING} $message
}

proc ::ffbench::ps {seconds} {
    expr {$seconds * 1e12}
}

# Netlist

# Ports of a subcircuit, with continuation lines joined
proc ::ffbench::subckt_ports {netlist name} {
    set text [::tundra::read_text $netlist "no netlist"]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            return [lsearch -all -inline -not -regexp [lrange $words 2 end] {=}]
        }
    }
    fail "$netlist: no .subckt $name"
}

# Bench nodes in the subcircuit's port order. RESET_B, of the kit's
# flip-flop, has a source of its own held at VDD.
proc ::ffbench::port_nodes {ports} {
    set required {D CLK Q VDD VSS}
    set nodes {}
    set seen {}
    foreach port $ports {
        set name [string toupper $port]
        if {$name ni [list {*}$required RESET_B]} {
            fail "port $port is none of D, CLK, Q, VDD, VSS and RESET_B"
        }
        if {$name in $seen} {
            fail "port $port is given twice"
        }
        lappend seen $name
        lappend nodes [string tolower $name]
    }
    foreach name $required {
        if {$name ni $seen} {
            fail "the subcircuit has no port $name"
        }
    }
    return $nodes
}

proc ::ffbench::deck {subckt nodes netlist header} {
    variable load
    variable lead
    set lines [list "* tdcsmp_x1 sizing bench on $subckt" $header \
        ".param ramp_clock=1e-10 ramp_data=1e-10 period=3e-9 lead=$lead load=$load" \
        ".param level_a=0 level_b=0 level_c=0 first=1e-9 second=2e-9 toggle=0 toggle_at=1e-9" \
        ".include \"$netlist\"" \
        "xdut $nodes $subckt" \
        "vvdd vdd 0 {vdd}" \
        "vvss vss 0 0"]
    if {"reset_b" in $nodes} {
        lappend lines "vreset_b reset_b 0 {vdd}"
    }
    # D is the sum of its edges and, for the energy run, a toggle every period
    lappend lines \
        "vclk clk 0 pulse(0 {vdd} {lead} {ramp_clock} {ramp_clock} {period/2-ramp_clock} {period})" \
        "vd d toggled pwl(0 {level_a*vdd} {first-ramp_data/2} {level_a*vdd} {first+ramp_data/2} {level_b*vdd} {second-ramp_data/2} {level_b*vdd} {second+ramp_data/2} {level_c*vdd})" \
        "vtoggle toggled 0 pulse(0 {toggle*vdd} {toggle_at-ramp_data/2} {ramp_data} {ramp_data} {period-ramp_data} {2*period})" \
        "cload q 0 {load}" \
        ".option $::ffbench::options" \
        ".end"
    return "[join $lines \n]\n"
}

# Timing of a point
#
# Every run starts with CLK low and one clock pulse that loads Q with D's
# first level. The second rising edge of CLK is the one measured, and D's
# edges are placed against its 50 % crossing. An edge run stops as CLK
# starts to fall again. The period is two windows of an edge.

proc ::ffbench::ramp {slew} {
    lassign $::tundra::char::thresholds middle low high
    expr {$slew * 1e-12 / ($high - $low)}
}

proc ::ffbench::edge_period {clock_slew} {
    variable data_slew
    variable load
    variable window
    lassign $window base ramps per_farad
    set ramp [expr {max([ramp $clock_slew], [ramp $data_slew])}]
    expr {2.0 * ($base + $ramps * $ramp + $per_farad * $load)}
}

# Parameters of a point, the time of the measured clock edge and the stop
proc ::ffbench::timing {point} {
    variable data_slew
    variable lead
    variable energy_period
    variable energy_cycles
    set kind [dict get $point kind]
    set ramp_clock [ramp [dict get $point clock_slew]]
    set ramp_data [ramp $data_slew]
    set params [dict create ramp_clock $ramp_clock ramp_data $ramp_data toggle 0]
    switch -- $kind {
        energy {
            set period $energy_period
            set clock [expr {$lead + $period + 0.5 * $ramp_clock}]
            dict set params level_a 0
            dict set params level_b 0
            dict set params level_c 0
            dict set params toggle 1
            dict set params toggle_at [expr {$clock - 0.25 * $period}]
            set stop [expr {$lead + ($energy_cycles + 2) * $period}]
            set first [expr {$clock - 0.375 * $period}]
            set second [expr {$clock + $period}]
        }
        capacitance {
            set period [edge_period [dict get $point clock_slew]]
            set clock [expr {$lead + $period + 0.5 * $ramp_clock}]
            foreach name {level_a level_b level_c} {
                dict set params $name [dict get $point level]
            }
            dict set params toggle_at $clock
            set stop [expr {$lead + 2.0 * $period}]
            set first [expr {$clock - 0.375 * $period}]
            set second [expr {$clock + $period}]
        }
        edge {
            set period [edge_period [dict get $point clock_slew]]
            set clock [expr {$lead + $period + 0.5 * $ramp_clock}]
            set old [dict get $point old]
            set new [dict get $point new]
            set first [expr {$clock + [dict get $point first]}]
            if {[dict get $point second] eq ""} {
                set second [expr {$clock + $period}]
                set last $new
            } else {
                set second [expr {$clock + [dict get $point second]}]
                set last $old
            }
            dict set params level_a $old
            dict set params level_b $new
            dict set params level_c $last
            dict set params toggle_at $clock
            set stop [expr {$lead + 1.5 * $period}]
            set earliest [expr {$lead + 0.5 * $period + $ramp_clock + $ramp_data}]
            if {$first < $earliest || $second - $first < $ramp_data || ($last != $new && $second + 0.5 * $ramp_data > $stop)} {
                fail "D's edges at [format %.1f [ps [expr {$first - $clock}]]] and [format %.1f [ps [expr {$second - $clock}]]] ps from CLK's lie outside the run"
            }
        }
        default {
            fail "no point of kind '$kind'"
        }
    }
    dict set params period $period
    dict set params first $first
    dict set params second $second
    return [dict create params $params clock $clock stop $stop period $period \
        ramp_clock $ramp_clock ramp_data $ramp_data]
}

# Waveforms

# Crossings of half VDD from t0 to t1, as {time rise|fall} pairs in order
proc ::ffbench::crossings {times values level t0 t1} {
    set found {}
    foreach ta [lrange $times 0 end-1] va [lrange $values 0 end-1] tb [lrange $times 1 end] vb [lrange $values 1 end] {
        if {$tb < $t0} {
            continue
        }
        if {$ta > $t1} {
            break
        }
        foreach direction {rise fall} {
            set at [::tundra::measure::segment_cross $ta $va $tb $vb $level $direction]
            if {$at ne "" && $at >= $t0 && $at <= $t1} {
                lappend found [list $at $direction]
            }
        }
    }
    return $found
}

# Level of Q at time t: 0 or 1 within resolved_share of VDD of a rail, or
# empty between them
proc ::ffbench::level_at {wave t} {
    variable vdd
    variable resolved_share
    set value [::tundra::measure::value_at [dict get $wave time] [dict get $wave v(q)] $t]
    if {$value <= $resolved_share * $vdd} {
        return 0
    }
    if {$value >= (1.0 - $resolved_share) * $vdd} {
        return 1
    }
    return ""
}

proc ::ffbench::settled_level {wave t what} {
    variable vdd
    variable resolved_share
    set level [level_at $wave $t]
    if {$level eq ""} {
        set value [::tundra::measure::value_at [dict get $wave time] [dict get $wave v(q)] $t]
        fail "Q is at [format %.3f $value] V $what, not within [format %g [expr {$resolved_share * 100}]] % of VDD of a rail"
    }
    return $level
}

# One edge run: clock to Q from CLK's 50 % crossing to Q's last crossing
# towards the new level, or empty, and the level that Q ends at. A D edge
# close enough to the decision point leaves Q between the rails when the
# window ends; that Q has not taken the new level, and its final level is
# empty.
proc ::ffbench::observe_edge {wave point timing} {
    variable vdd
    set times [dict get $wave time]
    set middle [expr {0.5 * $vdd}]
    set nominal [dict get $timing clock]
    set clock [::tundra::measure::cross $times [dict get $wave v(clk)] $middle rise [expr {$nominal - [dict get $timing ramp_clock]}]]
    if {abs($clock - $nominal) > 1e-14} {
        fail "CLK crosses half VDD at [format %.4f [ps $clock]] ps, not at [format %.4f [ps $nominal]] ps"
    }
    if {[settled_level $wave $clock "as CLK rises"] != [dict get $point old]} {
        fail "Q is not [dict get $point old] as CLK rises, so the first clock edge did not load it"
    }
    set stop [dict get $timing stop]
    set final [level_at $wave $stop]
    set towards [expr {[dict get $point new] ? "rise" : "fall"}]
    set delay ""
    foreach crossing [crossings $times [dict get $wave v(q)] $middle $clock $stop] {
        lassign $crossing at direction
        if {$direction eq $towards} {
            set delay [expr {$at - $clock}]
        }
    }
    return [dict create delay $delay final $final]
}

# Charge over swing of CLK's own source in the windows of its second rise
# and fall, after one pulse has loaded Q with D
proc ::ffbench::observe_capacitance {wave point timing} {
    variable vdd
    set times [dict get $wave time]
    set current [dict get $wave i(vclk)]
    set period [dict get $timing period]
    set begin [expr {[dict get $timing clock] - 0.5 * [dict get $timing ramp_clock]}]
    set result [dict create]
    foreach {direction t0 t1} [list rise $begin [expr {$begin + 0.5 * $period}] fall [expr {$begin + 0.5 * $period}] [expr {$begin + $period}]] {
        set charge [::tundra::measure::integral $times $current $t0 $t1]
        set capacitance [expr {($direction eq "rise" ? -$charge : $charge) / $vdd}]
        if {$capacitance <= 0} {
            fail "CLK takes [format %.4g $capacitance] F on its $direction: not a capacitance"
        }
        dict set result $direction $capacitance
    }
    foreach t [list $begin [dict get $timing stop]] {
        if {[settled_level $wave $t "at [format %.1f [ps $t]] ps"] != [dict get $point level]} {
            fail "Q is not at D's level [dict get $point level] at [format %.1f [ps $t]] ps"
        }
    }
    return $result
}

# Energy from VDD over whole cycles, in which Q must toggle once a cycle
proc ::ffbench::observe_energy {wave point timing} {
    variable vdd
    variable energy_cycles
    set times [dict get $wave time]
    set period [dict get $timing period]
    set t0 [expr {[dict get $timing clock] + 0.875 * $period}]
    set t1 [expr {$t0 + $energy_cycles * $period}]
    set toggles [crossings $times [dict get $wave v(q)] [expr {0.5 * $vdd}] $t0 $t1]
    set directions [lmap crossing $toggles {lindex $crossing 1}]
    if {[llength $toggles] != $energy_cycles || [llength [lsearch -all -exact $directions rise]] != $energy_cycles / 2} {
        fail "Q crosses half VDD [llength $toggles] times ([join $directions {, }]) in $energy_cycles cycles of D toggling"
    }
    set charge [::tundra::measure::integral $times [dict get $wave i(vvdd)] $t0 $t1]
    return [dict create energy [expr {-$vdd * $charge / $energy_cycles}]]
}

proc ::ffbench::read_wave {path} {
    ::tundra::measure::read_wrdata $path {v(clk) v(d) v(q) i(vclk) i(vvdd)}
}

proc ::ffbench::observe {wave point} {
    set timing [timing $point]
    switch -- [dict get $point kind] {
        edge {return [observe_edge $wave $point $timing]}
        capacitance {return [observe_capacitance $wave $point $timing]}
        energy {return [observe_energy $wave $point $timing]}
    }
}

# One transient in the open session
proc ::ffbench::simulate {point} {
    variable session
    variable max_step
    variable transients
    set timing [timing $point]
    set wave_path [file join [dict get $session folder] point.wave]
    file delete $wave_path
    set commands {}
    dict for {name value} [dict get $timing params] {
        lappend commands "alterparam $name=$value"
    }
    # past the stop, so that the figures at the stop are inside the waveform
    lappend commands reset "tran 1e-12 [expr {[dict get $timing stop] + 1e-11}] 0 $max_step" \
        "wrdata [file tail $wave_path] v(clk) v(d) v(q) i(vclk) i(vvdd)"
    ::tundra::session::run $session [join $commands \n]
    incr transients
    observe [read_wave $wave_path] $point
}

# Figures
#
# Setup is how long D must be stable before CLK's 50 % crossing, hold how
# long after it, and either may be negative. A point works while Q ends at
# the captured level and its clock to Q is at most push_out longer than with
# D settled long before.

proc ::ffbench::halvings {safe unsafe} {
    variable resolution
    expr {max(1, int(ceil(log(abs($unsafe - $safe) / $resolution) / log(2.0))))}
}

proc ::ffbench::works {run point reference} {
    variable push_out
    set seen [{*}$run $point]
    if {[dict get $seen final] ne [dict get $point new]} {
        return 0
    }
    ::tundra::char::pushed_out [dict get $seen delay] $reference $push_out
}

proc ::ffbench::setup_probe {run clock_slew old reference value} {
    works $run [dict create kind edge clock_slew $clock_slew old $old new [expr {!$old}] first [expr {-$value}] second {}] $reference
}

proc ::ffbench::hold_probe {run clock_slew old reference value} {
    set period [edge_period $clock_slew]
    works $run [dict create kind edge clock_slew $clock_slew old $old new [expr {!$old}] first [expr {-0.375 * $period}] second $value] $reference
}

proc ::ffbench::decision_probe {run clock_slew old value} {
    set seen [{*}$run [dict create kind edge clock_slew $clock_slew old $old new [expr {!$old}] first $value second {}]]
    expr {[dict get $seen final] eq [expr {!$old}]}
}

proc ::ffbench::search {what probe safe unsafe} {
    if {[catch {::tundra::char::bisect $probe $safe $unsafe [halvings $safe $unsafe]} value]} {
        fail "$what: $value"
    }
    return $value
}

# Clock to Q with D settled 3/8 of a period before the edge
proc ::ffbench::clock_to_q {run clock_slew new} {
    set period [edge_period $clock_slew]
    set point [dict create kind edge clock_slew $clock_slew old [expr {!$new}] new $new first [expr {-0.375 * $period}] second {}]
    set seen [{*}$run $point]
    if {[dict get $seen delay] eq "" || [dict get $seen final] ne $new} {
        fail "Q does not [expr {$new ? "rise" : "fall"}] at CLK's edge with D settled before it"
    }
    return [dict get $seen delay]
}

# Greatest of a dict's values and its key; the first key wins a tie
proc ::ffbench::greatest {values} {
    set best {}
    dict for {key value} $values {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    if {$best eq ""} {
        fail "nothing to take the greatest of"
    }
    return $best
}

# Decision points keyed by D edge; the difference is D rising minus D falling
proc ::ffbench::decision_difference {decisions} {
    foreach edge {rise fall} {
        if {![dict exists $decisions $edge]} {
            fail "no decision point for D's $edge"
        }
    }
    expr {[dict get $decisions rise] - [dict get $decisions fall]}
}

# Setup, hold and window of both D edges at one CLK slew, in ps, with the
# clock to Q they are pushed out from
proc ::ffbench::constraints {run clock_slew prefix} {
    set period [edge_period $clock_slew]
    set figures [dict create]
    foreach {name new} {rise 1 fall 0} {
        set reference($new) [clock_to_q $run $clock_slew $new]
        dict set figures ${prefix}clk_to_q_${name}_ps [ps $reference($new)]
    }
    foreach {edge new} {rise 1 fall 0} {
        set old [expr {!$new}]
        set where "D ${edge}, CLK slew [format %g $clock_slew] ps"
        set setup [search "setup, $where" [list ::ffbench::setup_probe $run $clock_slew $old $reference($new)] \
            [expr {0.25 * $period}] [expr {-0.25 * $period}]]
        # D's late edge here is the rising one when Q falls, so the hold of D rising keeps a 0
        set hold [search "hold, $where" [list ::ffbench::hold_probe $run $clock_slew $new $reference($old)] \
            [expr {0.25 * $period}] [expr {-0.125 * $period}]]
        dict set figures ${prefix}setup_d_${edge}_ps [ps $setup]
        dict set figures ${prefix}hold_d_${edge}_ps [ps $hold]
        dict set figures ${prefix}window_d_${edge}_ps [ps [expr {$setup + $hold}]]
    }
    return $figures
}

proc ::ffbench::figures {run} {
    variable clock_slew
    variable slow_clock_slew
    variable energy_period
    set figures [dict create]

    # CLK capacitance with Q equal to D
    set capacitances [dict create]
    foreach level {0 1} {
        set seen [{*}$run [dict create kind capacitance clock_slew $clock_slew level $level]]
        foreach direction {rise fall} {
            dict set capacitances clk_capacitance_${direction}_d${level}_ff [expr {[dict get $seen $direction] * 1e15}]
        }
    }
    set figures [dict merge $figures $capacitances]
    dict set figures clk_capacitance_ff [lindex [greatest $capacitances] 1]

    set figures [dict merge $figures [constraints $run $clock_slew {}]]

    set period [edge_period $clock_slew]
    set decisions [dict create]
    foreach {edge old} {rise 0 fall 1} {
        dict set decisions $edge [search "decision point, D $edge" [list ::ffbench::decision_probe $run $clock_slew $old] \
            [expr {-0.25 * $period}] [expr {0.25 * $period}]]
        dict set figures decision_d_${edge}_ps [ps [dict get $decisions $edge]]
    }
    dict set figures decision_difference_ps [ps [decision_difference $decisions]]

    set figures [dict merge $figures [constraints $run $slow_clock_slew slow_clock_]]

    set seen [{*}$run [dict create kind energy clock_slew $clock_slew]]
    dict set figures energy_per_cycle_fj [expr {[dict get $seen energy] * 1e15}]
    dict set figures energy_period_ns [expr {$energy_period * 1e9}]
    return $figures
}

# Area

# Width, height and area of a macro from its LEF, with the width in sites
proc ::ffbench::area {lef name} {
    variable site_width
    set text [::tundra::read_text $lef "no LEF"]
    if {![regexp "\\mMACRO\\s+$name\\s.*?\\mEND\\s+$name\\M" $text block]} {
        fail "$lef: no MACRO $name"
    }
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $block -> width height]} {
        fail "$lef: MACRO $name has no SIZE"
    }
    foreach value [list $width $height] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$lef: MACRO $name has SIZE $width BY $height"
        }
    }
    return [dict create width_um $width height_um $height area_um2 [expr {$width * $height}] \
        width_sites [expr {$width / $site_width}]]
}

# Reports

proc ::ffbench::ngspice_version {} {
    if {[catch {exec ngspice --version} output]} {
        fail "ngspice --version failed: $output"
    }
    if {![regexp {ngspice-(\S+)} $output -> version]} {
        fail "ngspice --version names no version"
    }
    return ngspice-$version
}

# One "name = value" line per figure, under a line that names the command
proc ::ffbench::report_text {command info figures} {
    variable text_names
    variable figure_names
    variable area_names
    variable run_names
    set lines [list "# Generated by benches/sizing/tdcsmp_x1.tcl: $command"]
    foreach name $text_names {
        lappend lines "$name = [dict get $info $name]"
    }
    foreach name [concat $figure_names $area_names $run_names] {
        if {[dict exists $figures $name]} {
            lappend lines [format "%s = %.6g" $name [dict get $figures $name]]
        }
    }
    return "[join $lines \n]\n"
}

# A report back as a dict; text names keep their value, every other line must
# hold a number, and every figure must be there
proc ::ffbench::read_report {path} {
    variable text_names
    variable figure_names
    variable run_names
    set result [dict create]
    set number 0
    foreach line [split [::tundra::read_text $path "no report"] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (.+)$} $line -> name value]} {
            fail "$path line $number: '$line' is not 'name = value'"
        }
        if {[dict exists $result $name]} {
            fail "$path line $number: $name is given twice"
        }
        if {$name ni $text_names && (![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value])} {
            fail "$path line $number: $name = $value is not a number"
        }
        dict set result $name $value
    }
    foreach name [concat $text_names $figure_names $run_names] {
        if {![dict exists $result $name]} {
            fail "$path: no $name"
        }
    }
    return $result
}

# Figures of one cell by `run`, and its report; nothing is written unless
# every figure was measured
proc ::ffbench::report_cell {out command info run {figures {}}} {
    variable transients
    variable max_step
    variable resolution
    set begun [clock milliseconds]
    set transients 0
    file delete $out
    set figures [dict merge $figures [::ffbench::figures $run]]
    dict set figures transients $transients
    dict set figures wall_s [expr {([clock milliseconds] - $begun) / 1000.0}]
    dict set figures max_step_ps [ps $max_step]
    dict set figures resolution_ps [ps $resolution]
    ::tundra::write_file $out [report_text $command $info $figures]
    return $figures
}

# Measures one cell at one corner in its own run folder
proc ::ffbench::measure {options command} {
    variable session
    variable vdd
    set netlist [file normalize [dict get $options --netlist]]
    set subckt [dict get $options --subckt]
    set corner [::tundra::corners::find [::tundra::corners::read [dict get $options --limits]] [dict get $options --corner]]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set nodes [port_nodes [subckt_ports $netlist $subckt]]
    set figures [dict create]
    if {[dict get $options --lef] ne ""} {
        set figures [area [dict get $options --lef] $subckt]
    }
    set info [dict create cell $subckt corner [dict get $corner name] netlist [dict get $options --netlist] \
        subckt $subckt ngspice [ngspice_version]]

    set folder [file normalize [file join [dict get $options --runs] ${subckt}_[dict get $corner name]]]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set deck [file join $folder bench.sp]
    ::tundra::write_file $deck [deck $subckt $nodes $netlist [::tundra::corners::header $corner $models]]

    set vdd [dict get $corner vdd]
    set session [::tundra::session::open $folder $deck]
    set status [catch {report_cell [dict get $options --out] $command $info ::ffbench::simulate $figures} result caught]
    ::tundra::session::close $session
    set session {}
    if {$status} {
        return -options $caught "$subckt at [dict get $corner name]: $result"
    }
    return $result
}

# Targets

# Verdicts of tdcsmp_x1's figures at one corner against the targets, the
# kit's figures of the same run giving the clock-to-Q bounds. Each row is
# figure, bound as text, verdict.
proc ::ffbench::verdicts {corner ours kit} {
    variable typical
    set rows {}
    if {$corner eq $typical} {
        lappend rows [list clk_capacitance_ff "<= 3.5 fF" [met [dict get $ours clk_capacitance_ff] 3.5]]
    }
    set difference [expr {abs([dict get $ours decision_difference_ps])}]
    lappend rows [list decision_difference_ps "within 2 ps" [met $difference 2.0]] \
        [list decision_difference_ps "goal: within 1 ps" [met $difference 1.0]]
    if {$corner eq $typical} {
        foreach edge {rise fall} {
            lappend rows [list window_d_${edge}_ps "<= 40 ps" [met [dict get $ours window_d_${edge}_ps] 40.0]]
        }
    }
    foreach edge {rise fall} {
        set bound [expr {1.1 * [dict get $kit clk_to_q_${edge}_ps]}]
        lappend rows [list clk_to_q_${edge}_ps [format "<= %.2f ps (1.1 x kit)" $bound] [met [dict get $ours clk_to_q_${edge}_ps] $bound]]
    }
    lappend rows [list width_sites "<= 10 sites" [met [dict get $ours width_sites] 10.0]]
    return $rows
}

proc ::ffbench::met {value bound} {
    expr {$value <= $bound ? "met" : "not met"}
}

# Table

namespace eval ::ffbench {
    variable labels {
        clk_capacitance_ff          {CLK capacitance, greatest (fF)}
        clk_capacitance_rise_d0_ff  {  rising, D and Q low (fF)}
        clk_capacitance_fall_d0_ff  {  falling, D and Q low (fF)}
        clk_capacitance_rise_d1_ff  {  rising, D and Q high (fF)}
        clk_capacitance_fall_d1_ff  {  falling, D and Q high (fF)}
        clk_to_q_rise_ps            {CLK to Q, Q rising (ps)}
        clk_to_q_fall_ps            {CLK to Q, Q falling (ps)}
        setup_d_rise_ps             {setup, D rising (ps)}
        hold_d_rise_ps              {hold, D rising (ps)}
        window_d_rise_ps            {window, D rising (ps)}
        setup_d_fall_ps             {setup, D falling (ps)}
        hold_d_fall_ps              {hold, D falling (ps)}
        window_d_fall_ps            {window, D falling (ps)}
        decision_d_rise_ps          {decision point, D rising (ps)}
        decision_d_fall_ps          {decision point, D falling (ps)}
        decision_difference_ps      {decision points, rising - falling (ps)}
        slow_clock_clk_to_q_rise_ps {600 ps CLK: CLK to Q, Q rising (ps)}
        slow_clock_clk_to_q_fall_ps {600 ps CLK: CLK to Q, Q falling (ps)}
        slow_clock_setup_d_rise_ps  {600 ps CLK: setup, D rising (ps)}
        slow_clock_hold_d_rise_ps   {600 ps CLK: hold, D rising (ps)}
        slow_clock_window_d_rise_ps {600 ps CLK: window, D rising (ps)}
        slow_clock_setup_d_fall_ps  {600 ps CLK: setup, D falling (ps)}
        slow_clock_hold_d_fall_ps   {600 ps CLK: hold, D falling (ps)}
        slow_clock_window_d_fall_ps {600 ps CLK: window, D falling (ps)}
        energy_per_cycle_fj         {energy per cycle, D toggling (fJ)}
        width_um                    {width (um)}
        width_sites                 {width (sites of 0.48 um)}
        area_um2                    {area (um2)}
        wall_s                      {wall time of the session (s)}
        transients                  {transients}
    }
}

proc ::ffbench::number {name value} {
    if {$name eq "transients"} {
        return [format %d [expr {int($value)}]]
    }
    if {[string match *_ff $name] || $name eq "width_sites" || [string match *clk_to_q_* $name]} {
        return [format %.2f $value]
    }
    if {[string match *_um $name] || $name eq "area_um2"} {
        return [format %.3f $value]
    }
    return [format %.1f $value]
}

# The table of both cells at every corner from their four reports
proc ::ffbench::table {paths command} {
    variable ours
    variable kit
    variable corner_names
    variable labels
    variable energy_period
    variable data_slew
    variable clock_slew
    variable slow_clock_slew
    variable load
    variable push_out
    variable site_width
    variable energy_cycles
    variable resolved_share
    set reports [dict create]
    foreach path $paths {
        set report [read_report $path]
        set key [list [dict get $report cell] [dict get $report corner]]
        if {[dict exists $reports $key]} {
            fail "$path: a second report of [join $key { at }]"
        }
        foreach name {width_um area_um2 width_sites} {
            if {![dict exists $report $name]} {
                fail "$path: no $name, so the report was made without a LEF"
            }
        }
        dict set reports $key $report
    }
    foreach corner $corner_names {
        foreach cell [list $ours $kit] {
            if {![dict exists $reports [list $cell $corner]]} {
                fail "no report of $cell at $corner"
            }
        }
    }
    set first [dict get $reports [list $ours [lindex $corner_names 0]]]
    foreach key [dict keys $reports] {
        set report [dict get $reports $key]
        foreach name {ngspice max_step_ps resolution_ps energy_period_ns} {
            if {[dict get $report $name] ne [dict get $first $name]} {
                fail "the reports differ in $name: [dict get $report $name] for [join $key { at }], [dict get $first $name] for $ours"
            }
        }
    }

    set settled [lmap slew [list $clock_slew $slow_clock_slew] {format %.2f [expr {0.375 * [edge_period $slew] * 1e9}]}]
    set lines [list "# Generated by benches/sizing/tdcsmp_x1.tcl: $command" "" \
        "tdcsmp_x1 sizing bench on extracted netlists, beside sg13g2_dfrbpq_1" "" \
        "How it was run" \
        "  [dict get $first ngspice], one session and one thread for each cell and corner, seed 1." \
        "  The kit's models and library sections are those of the characteriser, at" \
        "  typ_1p20V_25C (mos_tt, 1.20 V, 25 C) and slow_1p08V_125C (mos_ss, 1.08 V, 125 C)." \
        "  Options: $::ffbench::options, maximum step [format %g [dict get $first max_step_ps]] ps." \
        "  Netlists: [dict get $reports [list $ours [lindex $corner_names 0]] netlist] and" \
        "  [dict get $reports [list $kit [lindex $corner_names 0]] netlist], whose RESET_B is held at VDD by a source of its own." \
        "  D and CLK are straight ramps of [format %g $data_slew] ps from 20 to 80 % ([format %.1f [expr {$data_slew / 0.6}]] ps from 0 to 100 %), Q carries" \
        "  [format %g [expr {$load * 1e15}]] fF, and delays are taken at 50 % of VDD. Every run loads Q with one clock pulse" \
        "  first and measures the second rising edge of CLK." \
        "  CLK to Q: D settled [lindex $settled 0] ns before the edge ([lindex $settled 1] ns with the 600 ps CLK). The delay" \
        "  runs to Q's last crossing of half VDD." \
        "  Setup is how long D must be stable before CLK's 50 % crossing and hold how long after it." \
        "  Either may be negative, and the window is setup + hold. The hold of D rising keeps a 0 in" \
        "  Q while D rises after the edge, and that of D falling keeps a 1. Each is bisected to" \
        "  [format %g [dict get $first resolution_ps]] ps or finer on a [format %g [expr {$push_out * 100}]] % push-out of clock to Q over its settled value, with Q" \
        "  at the captured level, and the passing side of the last bracket is given. Q is at a level" \
        "  when it is within [format %g [expr {$resolved_share * 100}]] % of VDD of it as the run ends, half a clock period after the edge." \
        "  Decision point: the time of D's 50 % crossing, against CLK's, after which Q is no longer at" \
        "  the new level as the run ends, bisected to the same resolution." \
        "  The 600 ps CLK rows repeat setup and hold with CLK's slew at 600 ps and D's at [format %g $data_slew] ps." \
        "  CLK capacitance: charge over swing from CLK's own source over the windows of its second rise" \
        "  and fall, with D held and Q equal to D. The figure is the greatest of rise and fall with D" \
        "  low and high." \
        "  Energy: drawn from VDD over $energy_cycles whole cycles of a [format %g [expr {$energy_period * 1e9}]] ns clock, with D toggling a quarter" \
        "  period before every rising edge of CLK, divided by $energy_cycles. It includes Q's load and the leakage." \
        "  Area: from the LEF SIZE (build/views/lef/tdcsmp_x1.lef, and the kit's sg13g2_stdcell LEF for" \
        "  sg13g2_dfrbpq_1), width in sites of [format %g $site_width] um." \
        "  Targets: 'met' means at most the bound. The CLK capacitance and the windows are judged at" \
        "  tt, the decision points, CLK to Q and the width at both corners."]
    foreach corner $corner_names {
        set mine [dict get $reports [list $ours $corner]]
        set theirs [dict get $reports [list $kit $corner]]
        set judged [dict create]
        foreach row [verdicts $corner $mine $theirs] {
            lassign $row name bound verdict
            dict lappend judged $name [list $bound $verdict]
        }
        lappend lines "" $corner [format "  %-40s %10s  %-28s %-8s %16s" figure $ours target verdict $kit]
        dict for {name label} $labels {
            set left [number $name [dict get $mine $name]]
            set right [number $name [dict get $theirs $name]]
            set targets [expr {[dict exists $judged $name] ? [dict get $judged $name] : [list {{} {}}]}]
            set first_row 1
            foreach target $targets {
                lassign $target bound verdict
                if {$first_row} {
                    lappend lines [format "  %-40s %10s  %-28s %-8s %16s" $label $left $bound $verdict $right]
                } else {
                    lappend lines [string trimright [format "  %-40s %10s  %-28s %-8s" "" "" $bound $verdict]]
                }
                set first_row 0
            }
        }
    }
    return "[join $lines \n]\n"
}

# Command line

proc ::ffbench::usage {} {
    fail "usage: tdcsmp_x1.tcl measure --corner NAME --out FILE \[--netlist FILE --subckt NAME\] \[--lef FILE\] \[--runs DIR\] \[--limits FILE\] \[--max-step PS\]
       tdcsmp_x1.tcl table --out FILE REPORT ...
       tdcsmp_x1.tcl sizing --out FILE \[--workers N\] \[--runs DIR\] \[--max-step PS\]"
}

# Options after the mode word; the rest are plain arguments
proc ::ffbench::parse {words defaults} {
    set options $defaults
    set rest {}
    for {set k 0} {$k < [llength $words]} {incr k} {
        set word [lindex $words $k]
        if {[string match --* $word]} {
            if {![dict exists $defaults $word] || $k + 1 >= [llength $words]} {
                usage
            }
            dict set options $word [lindex $words [incr k]]
        } else {
            lappend rest $word
        }
    }
    return [list $options $rest]
}

proc ::ffbench::set_max_step {text} {
    variable max_step
    if {![string is double -strict $text] || $text <= 0} {
        fail "--max-step must be a positive number of ps, not '$text'"
    }
    set max_step [expr {$text * 1e-12}]
}

proc ::ffbench::kit_path {path} {
    string map [list KIT [file join $::env(PDK_ROOT) ihp-sg13g2]] $path
}

# The four measurements as child processes, at most `workers` at once
proc ::ffbench::run_all {options command} {
    variable script
    variable cells
    variable corner_names
    set workers [dict get $options --workers]
    # the machine is shared, so no more than two ngspice processes run at once
    if {$workers ni {1 2}} {
        fail "--workers must be 1 or 2, not '$workers'"
    }
    set runs [dict get $options --runs]
    set queue {}
    set reports {}
    foreach corner $corner_names {
        dict for {cell paths} $cells {
            set report [file join $runs ${cell}_$corner.txt]
            file delete $report
            lappend reports $report
            lappend queue [list $cell $corner [list [info nameofexecutable] $script measure --corner $corner \
                --netlist [dict get $paths netlist] --subckt $cell --lef [kit_path [dict get $paths lef]] \
                --runs $runs --max-step [dict get $options --max-step] --out $report]]
        }
    }
    set failures {}
    set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $workers} {
            lassign [lindex $queue 0] cell corner words
            set queue [lrange $queue 1 end]
            set channel [open |[list {*}$words 2>@1] r]
            fconfigure $channel -blocking 0
            dict set ::ffbench::children $channel [dict create cell $cell corner $corner output {} started [clock milliseconds]]
            fileevent $channel readable [list ::ffbench::child_output $channel]
            lappend running $channel
        }
        vwait ::ffbench::ended
        set channel $::ffbench::ended
        set running [lsearch -all -inline -not -exact $running $channel]
        set child [dict get $::ffbench::children $channel]
        set seconds [expr {([clock milliseconds] - [dict get $child started]) / 1000.0}]
        if {[dict get $child status]} {
            lappend failures "[dict get $child cell] at [dict get $child corner]: [string trim [dict get $child output]]"
            puts [format "sizing: %s at %s failed after %.1f s" [dict get $child cell] [dict get $child corner] $seconds]
        } else {
            puts [format "sizing: %s at %s done in %.1f s" [dict get $child cell] [dict get $child corner] $seconds]
        }
        flush stdout
    }
    if {[llength $failures]} {
        fail "the bench failed:\n  [join $failures "\n  "]"
    }
    ::tundra::write_file [dict get $options --out] [table $reports $command]
}

proc ::ffbench::child_output {channel} {
    append data [read $channel]
    dict with ::ffbench::children $channel {
        append output $data
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message]
        dict set ::ffbench::children $channel status $status
        if {$status} {
            dict with ::ffbench::children $channel {
                append output $message
            }
        }
        set ::ffbench::ended $channel
    }
}

proc ::ffbench::main {words} {
    variable root
    set command "tclsh benches/sizing/tdcsmp_x1.tcl [join $words { }]"
    set mode [lindex $words 0]
    set words [lrange $words 1 end]
    set limits [file join $root signoff tundra.limits.toml]
    switch -- $mode {
        measure {
            lassign [parse $words [list --corner {} --out {} --netlist {} --subckt {} --lef {} \
                --runs [file join $root build sizing] --limits $limits --max-step 2]] options rest
            if {[llength $rest] || [dict get $options --corner] eq "" || [dict get $options --out] eq ""} {
                usage
            }
            if {([dict get $options --netlist] eq "") != ([dict get $options --subckt] eq "")} {
                fail "--netlist and --subckt go together"
            }
            if {[dict get $options --netlist] eq ""} {
                dict set options --netlist [file join $root build extracted tdcsmp_x1.spice]
                dict set options --subckt tdcsmp_x1
                if {[dict get $options --lef] eq ""} {
                    dict set options --lef [file join $root build views lef tdcsmp_x1.lef]
                }
            }
            set_max_step [dict get $options --max-step]
            set figures [measure $options $command]
            puts [format "sizing: %s at %s, %d transients in %.1f s" [dict get $options --subckt] \
                [dict get $options --corner] [dict get $figures transients] [dict get $figures wall_s]]
        }
        table {
            lassign [parse $words {--out {}}] options rest
            if {![llength $rest] || [dict get $options --out] eq ""} {
                usage
            }
            ::tundra::write_file [dict get $options --out] [table $rest $command]
        }
        sizing {
            lassign [parse $words {--out {} --workers 2 --runs build/sizing --max-step 2}] options rest
            if {[llength $rest] || [dict get $options --out] eq ""} {
                usage
            }
            set_max_step [dict get $options --max-step]
            # the cells' paths are the project's, so the children run from its root
            dict set options --out [file normalize [dict get $options --out]]
            dict set options --runs [file normalize [dict get $options --runs]]
            cd $root
            run_all $options $command
        }
        default {
            usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::ffbench::script} {
    ::tundra::command_line tdcsmp_x1.tcl {::ffbench::main $argv}
}
