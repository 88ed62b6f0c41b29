# The characteriser against ngspice: a second simulation of one grid point,
# the step-halving run of one arc, and runs that must fail

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases characterise]
lappend auto_path [file join $root tundra]
package require tundra

set netlist [file join $root build extracted tdcdly_x1.spice]
set typical [file join $root views lib typ_1p20V_25C tdcdly_x1.lib]
set limits [file join $root signoff tundra.limits.toml]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set env(PDK) ihp-sg13g2

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value reference share} {
    expr {abs($value - $reference) <= $share * abs($reference)}
}

# A folder with the kit's .spiceinit, as every ngspice run here needs
proc run_folder {name} {
    set folder [makeDirectory $name]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    return $folder
}

proc library_table {library group kind} {
    set cell [::tundra::liberty::child $library cell tdcdly_x1]
    set pin [::tundra::liberty::child $cell pin Y]
    ::tundra::liberty::read_table [::tundra::liberty::child [::tundra::liberty::child $pin $group] $kind]
}

# Energies and the pin capacitance within 3 %. Rise and fall differ by a
# factor of 1.8 in energy at this point, so swapped edges fail too. Delays
# and slews are signoff's arcs check.
test characterise-1.1 {the typical Liberty's energies and pin capacitance at 0.6 ns and 50 fF agree with ngspice's own measures at a 1 ps step} -setup {
    set folder [run_folder second_sim]
} -body {
    if {![file exists $netlist]} {
        error "$netlist is missing: the test suite runs after `make lib`"
    }
    set corner [::tundra::corners::find [::tundra::corners::read $limits] typ_1p20V_25C]
    set deck [string map [list HEADER [::tundra::corners::header $corner $models] NETLIST $netlist] [slurp [file join $cases second_sim.sp]]]
    ::tundra::write_file [file join $folder second_sim.sp] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b second_sim.sp 2>@1} output]
    cd $here
    set measured {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set measured $name $value
        }
    }
    foreach name {rise_charge fall_charge rise_input fall_input low_current high_current end_current} {
        if {![dict exists $measured $name]} {
            error "ngspice printed no $name (exit $status)"
        }
    }

    # energy beyond leakage and the load's CV2, in pJ; input charge over swing, in pF
    set vdd 1.2
    dict with measured {
        set rise_energy [expr {(-$vdd * $rise_charge - 0.5 * $vdd * (-$low_current - $high_current) * 8e-9 - 50e-15 * $vdd * $vdd) * 1e12}]
        set fall_energy [expr {(-$vdd * $fall_charge - 0.5 * $vdd * (-$high_current - $end_current) * 8e-9) * 1e12}]
        set capacitance [expr {0.5 * (-$rise_input + $fall_input) / $vdd * 1e12}]
    }

    set library [::tundra::liberty::parse [slurp $typical]]
    set at {0.6 0.05}
    set cell [::tundra::liberty::child $library cell tdcdly_x1]
    list \
        [within [::tundra::liberty::lookup [library_table $library internal_power rise_power] {*}$at] $rise_energy 0.03] \
        [within [::tundra::liberty::lookup [library_table $library internal_power fall_power] {*}$at] $fall_energy 0.03] \
        [within [::tundra::liberty::attribute [::tundra::liberty::child $cell pin A] capacitance] $capacitance 0.03]
} -cleanup {
    removeDirectory second_sim
} -result {1 1 1}

test characterise-1.2 {halving the maximum step moves no figure of the typical arc by more than its bound} -setup {
    set folder [run_folder halved]
    set saved $::tundra::char::max_step
} -body {
    set cell [::tundra::reader::read_cell [file join $root cells tdcdly_x1.tcl]]
    set description [::tundra::char::description $cell [::tundra::tdcdly::topology $cell]]
    set corner [::tundra::corners::find [::tundra::corners::read $limits] typ_1p20V_25C]
    set grid [::tundra::char::grid x1]
    set arc [lindex [dict get $description arcs] 0]
    set job [dict create id halved type arc vdd 1.2 arc $arc \
        deck [::tundra::char::deck $description $corner [::tundra::corners::header $corner $models] $netlist A] \
        points [::tundra::char::arc_points $arc $grid]]
    set ::tundra::char::max_step [expr {$saved / 2.0}]
    set tables [::tundra::char::arc_tables $arc $grid [dict get [::tundra::char::run_job $folder $job] results]]

    # delays within 1 %, slews within 3 % or 0.5 ps, energies within 3 %
    set library [::tundra::liberty::parse [slurp $typical]]
    set moved {}
    foreach {edge figure group kind share floor} {
        rise delay timing cell_rise 0.01 0
        fall delay timing cell_fall 0.01 0
        rise slew timing rise_transition 0.03 0.0005
        fall slew timing fall_transition 0.03 0.0005
        rise energy internal_power rise_power 0.03 0
        fall energy internal_power fall_power 0.03 0
    } {
        set committed [lindex [library_table $library $group $kind] 2]
        set halved [dict get $tables $edge $figure]
        foreach committed_row $committed halved_row $halved {
            foreach a $committed_row b $halved_row {
                if {abs($a - $b) > max($share * abs($b), $floor)} {
                    lappend moved "$kind: $a at the library's step, $b at half of it"
                }
            }
        }
    }
    set moved
} -cleanup {
    set ::tundra::char::max_step $saved
    removeDirectory halved
} -result {}

test characterise-2.1 {a netlist that ngspice cannot simulate fails the job with ngspice's message} -setup {
    set folder [run_folder broken_job]
} -body {
    set cell [::tundra::reader::read_cell [file join $root cells tdcdly_x1.tcl]]
    set description [::tundra::char::description $cell [::tundra::tdcdly::topology $cell]]
    set corner [::tundra::corners::find [::tundra::corners::read $limits] typ_1p20V_25C]
    set job [dict create id broken type leakage vdd 1.2 \
        deck [::tundra::char::deck $description $corner [::tundra::corners::header $corner $models] [file join $cases broken tdcdly_x1.spice]] \
        points [::tundra::char::leakage_points $description]]
    ::tundra::char::run_job $folder $job
} -cleanup {
    removeDirectory broken_job
} -returnCodes error -match glob -result {ngspice:*}

test characterise-2.2 {a failed job fails the whole run, names the job and writes no Liberty} -setup {
    set out [makeDirectory broken_run]
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tundra characterise.tcl] --workers 2 \
        --extracted [file join $cases broken] --out [file join $out lib] --runs [file join $out runs] \
        --report [file join $out report.txt] [file join $root cells tdcdly_x1.tcl]} output]
    list $status [string match {*characterisation failed:*tdcdly_x1_*: ngspice:*} $output] \
        [file exists [file join $out lib]] [file exists [file join $out report.txt]]
} -cleanup {
    removeDirectory broken_run
} -result {1 1 0 0}

test characterise-2.3 {a missing netlist is refused before any job starts} -setup {
    set out [makeDirectory no_netlist]
} -body {
    exec [info nameofexecutable] [file join $root tundra characterise.tcl] --extracted [file join $out nowhere] \
        --out [file join $out lib] --runs [file join $out runs] --report [file join $out report.txt] [file join $root cells tdcdly_x1.tcl]
} -cleanup {
    removeDirectory no_netlist
} -returnCodes error -match glob -result {characterise: *nowhere/tdcdly_x1.spice: no extracted netlist}

test characterise-2.4 {a pool of no workers is refused} -body {
    exec [info nameofexecutable] [file join $root tundra characterise.tcl] --workers 0 [file join $root cells tdcdly_x1.tcl]
} -returnCodes error -result {characterise: --workers must be a whole number of at least 1, not '0'}

# The tri-state inverter of tests/cases/characterise/tristate stands in for
# dcotrim_b3_x1 until the layout gives its extracted netlist: A to Y while EN
# is high, and EN's enable and disable.
set tristate [file join $cases tristate tsinv_x1.spice]
set tristate_cell {name tsinv_x1 drive x1}
set tristate_topology {
    ports {{A input} {EN input} {Y output} {VDD power} {VSS ground}}
    timing {outputs {Y {function !A three_state !EN}} arcs {{from A to Y} {from EN to Y}}}
}

# the jobs of the tri-state inverter at the typical corner, each cut down to
# the points that `keep` accepts
proc tristate_jobs {netlist keep} {
    set corner [::tundra::corners::find [::tundra::corners::read $::limits] typ_1p20V_25C]
    set description [::tundra::char::description $::tristate_cell $::tristate_topology]
    set jobs [dict create]
    foreach job [::tundra::char::jobs $description $corner [::tundra::corners::header $corner $::models] $netlist [::tundra::char::grid x1]] {
        set type [dict get $job type]
        set kept {}
        foreach point [dict get $job points] {
            if {[apply $keep $type $point]} {
                lappend kept $point
            }
        }
        dict set job points $kept
        dict set jobs $type $job
    }
    return $jobs
}

# runs a second-simulation deck and returns what its measures printed;
# `fill` maps further words of the deck
proc second_sim {folder name netlist names {corner_name typ_1p20V_25C} {fill {}}} {
    set corner [::tundra::corners::find [::tundra::corners::read $::limits] $corner_name]
    set deck [string map [list HEADER [::tundra::corners::header $corner $::models] NETLIST $netlist {*}$fill] [slurp [file join $::cases $name]]]
    ::tundra::write_file [file join $folder $name] $deck
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name 2>@1} output]
    cd $here
    set measured {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set measured $key $value
        }
    }
    foreach key $names {
        if {![dict exists $measured $key]} {
            error "$name: ngspice printed no $key (exit $status)"
        }
    }
    return $measured
}

# The enable rise takes about three times the enable fall and the 1 to Z
# release about twenty times the 0 to Z one here, so 1 % catches a swapped
# edge or a factor of 2. The figures are the state A = 0 at 40 ps and 3 fF.
test characterise-3.1 {an enable delay, slew and energy, a disable delay and energy and Y's capacitance agree with ngspice's own measures} -setup {
    set folder [run_folder second_tristate]
} -body {
    set jobs [tristate_jobs $tristate {{type point} {
        if {$type in {enable disable}} {
            expr {[dict get $point state] == 0 && [dict get $point slew] == 1 && (![dict exists $point load] || [dict get $point load] == 1)}
        } else {
            expr {$type eq "capacitance" && [dict get $point state] eq {A 0 EN 0}}
        }
    }}]
    foreach type {enable disable capacitance} {
        dict set ours $type [dict get [::tundra::char::run_job $folder [dict get $jobs $type]] results]
    }
    set enable [dict get $ours enable {0 1 1}]
    set disable [dict get $ours disable {0 1}]
    set output [dict get $ours capacitance !A&!EN]

    set vdd 1.2
    set theirs [second_sim $folder second_sim_enable.sp $tristate {start_level enable_delay enable_slew enable_charge enable_begin disable_charge disable_begin disable_end}]

    # energy beyond leakage, and on the enable edge beyond the 3 fF load's CV2, in pJ
    dict with theirs {
        set enable_energy [expr {(-$vdd * $enable_charge - 0.5 * $vdd * (-$enable_begin - $disable_begin) * 1.32e-9 - 3e-15 * $vdd * $vdd) * 1e12}]
        set disable_energy [expr {(-$vdd * $disable_charge - 0.5 * $vdd * (-$disable_begin - $disable_end) * 1.32e-9) * 1e12}]
    }
    set released [second_sim $folder second_sim_disable.sp $tristate {enabled half released}]
    set charges [second_sim $folder second_sim_output.sp $tristate {rise_charge fall_charge}]
    list [expr {abs([dict get $theirs start_level]) < 0.012}] \
        [within [dict get $enable rise delay] [expr {[dict get $theirs enable_delay] * 1e9}] 0.01] \
        [within [dict get $enable rise slew] [expr {[dict get $theirs enable_slew] * 1e9}] 0.03] \
        [within [dict get $enable rise energy] $enable_energy 0.03] \
        [within [dict get $enable disable_energy] $disable_energy 0.03] \
        [within [dict get $disable fall delay] [expr {([dict get $released released] - [dict get $released half]) * 1e9}] 0.01] \
        [within [dict get $output capacitance_rise] [expr {-[dict get $charges rise_charge] / $vdd * 1e12}] 0.03] \
        [within [dict get $output capacitance_fall] [expr {[dict get $charges fall_charge] / $vdd * 1e12}] 0.03]
} -cleanup {
    removeDirectory second_tristate
} -result {1 1 1 1 1 1 1 1}

test characterise-3.2 {the A arc of the tri-state inverter simulates EN high only} -body {
    set jobs [tristate_jobs $tristate {{type point} {return 1}}]
    set arc [dict get $jobs arc arc]
    list [dict get $arc states] [lsort -unique [lmap point [dict get $jobs arc points] {dict get $point state}]] \
        [string match "*ven en 0 {level_en*vdd}*" [dict get $jobs arc deck]]
} -result {{{side {EN 1} low 1 high 0}} 0 1}

test characterise-3.3 {a driver that never lets go fails its disable job and names the point} -setup {
    set folder [run_folder stuck_job]
} -body {
    set jobs [tristate_jobs [file join $cases stuck tsinv_x1.spice] {{type point} {
        expr {$type eq "disable" && [dict get $point state] == 0 && [dict get $point slew] == 0}
    }}]
    ::tundra::char::run_job $folder [dict get $jobs disable]
} -cleanup {
    removeDirectory stuck_job
} -returnCodes error -match glob -result {tsinv_x1_typ_1p20V_25C_arc2_disable at state 0, slew 0: y is still driven with * A when its window ends}

# dcotrim_b3_x1 lets go of Y at the slow corner, at the fastest EN edge and
# in its slowest trim state (code 0, A low), in a deck of its own on the
# extracted netlist. There the EN edge couples a short dip of Y's current
# below 10 % of its enabled value about 12 ps before EN's half point, while
# the enable devices still conduct; the current comes back above it and
# falls through it for good over 100 ps later. The committed Liberty's 1 to
# Z cell_fall at 15 ps must agree with that last fall within 5 % or 2 ps.
set dcotrim [file join $root build extracted dcotrim_b3_x1.spice]
set slow_dcotrim [file join $root views lib slow_1p08V_125C dcotrim_b3_x1.lib]

test characterise-3.4 {dcotrim_b3_x1's slow-corner 1 to Z delay at a 15 ps EN edge agrees with the last fall of the current in a second deck} -setup {
    set folder [run_folder second_release]
} -body {
    if {![file exists $dcotrim]} {
        error "$dcotrim is missing: the test suite runs after `make lib`"
    }
    set nodes [lmap port [::tundra::char::subckt_ports $dcotrim dcotrim_b3_x1] {string tolower $port}]
    set measured [second_sim $folder second_sim_release.sp $dcotrim {enabled half released} slow_1p08V_125C [list NODES $nodes]]
    set theirs [expr {([dict get $measured released] - [dict get $measured half]) * 1e9}]

    set library [::tundra::liberty::parse [slurp $slow_dcotrim]]
    set pin [::tundra::liberty::child [::tundra::liberty::child $library cell dcotrim_b3_x1] pin Y]
    set tables {}
    foreach timing [::tundra::liberty::children $pin timing] {
        if {[dict get $timing attributes timing_type] eq "three_state_disable"} {
            lappend tables [::tundra::liberty::read_table [::tundra::liberty::child $timing cell_fall]]
        }
    }
    if {[llength $tables] != 1} {
        error "$slow_dcotrim: [llength $tables] three_state_disable arcs on Y, not 1"
    }
    set ours [::tundra::liberty::lookup [lindex $tables 0] 0.015 0.003]
    if {abs($ours - $theirs) <= max(0.05 * $theirs, 0.002)} {
        return agree
    }
    format "the Liberty gives %.4f ns, the second deck %.4f ns" $ours $theirs
} -cleanup {
    removeDirectory second_release
} -result agree

# tdcsmp_x1's setup and hold at the first grid point, 15 ps on D and CLK,
# in a deck of its own at a 1 ps step whose delays ngspice measures. Each
# constraint must work 2 ps past its table value and be disturbed 2 ps short
# of it, by the definition that the Liberty header states: Q ends within
# 10 % of vdd of its new level, at most 10 % later than with D settled. Here
# setup is 64 ps with D rising and 75 ps with D falling, hold -29 and -13 ps,
# so 2 ps catches a swapped edge, a swapped sign and a factor of 2.
set ff_netlist [file join $root build extracted tdcsmp_x1.spice]
set ff_typical [file join $root views lib typ_1p20V_25C tdcsmp_x1.lib]

# ngspice lines of one case: D's levels and crossings, the run and its measures
proc ff_case {name old new last first second} {
    set edge [expr {$new ? "rise" : "fall"}]
    list "alterparam old=$old" "alterparam new=$new" "alterparam last=$last" "alterparam first=$first" "alterparam second=$second" \
        reset "tran 1p 2.1n 0 1p" "meas tran ${name}_at when v(q)=0.6 $edge=last" "meas tran ${name}_q find v(q) at=2.09n"
}

test characterise-4.1 {setup and hold of the typical Liberty at 15 ps hold in a second simulation: the cell works 2 ps past each and is disturbed 2 ps short} -setup {
    set folder [run_folder second_constraint]
} -body {
    foreach path [list $ff_netlist $ff_typical] {
        if {![file exists $path]} {
            error "$path is missing: the test suite runs after `make lib` and `make views`"
        }
    }
    set library [::tundra::liberty::parse [slurp $ff_typical]]
    set pin [::tundra::liberty::child [::tundra::liberty::child $library cell tdcsmp_x1] pin D]
    set bounds [dict create]
    foreach timing [::tundra::liberty::children $pin timing] {
        set kind [string map {_rising {}} [dict get $timing attributes timing_type]]
        foreach edge {rise fall} {
            lassign [::tundra::liberty::read_table [::tundra::liberty::child $timing ${edge}_constraint]] index_1 index_2 rows
            if {[lindex $index_1 0] != 0.015 || [lindex $index_2 0] != 0.015} {
                error "the constraint tables do not start at 15 ps"
            }
            dict set bounds ${kind}_$edge [expr {[lindex $rows 0 0] * 1e-9}]
        }
    }

    # D settled 0.6 ns before the edge, then each constraint 2 ps past and
    # short; setup and hold in two decks that run side by side
    set groups [dict create setup [ff_case ref_rise 0 1 1 0.9n 3n] hold [ff_case ref_fall 1 0 0 0.9n 3n]]
    foreach {side shift} {in 2e-12 out -2e-12} {
        foreach {edge old new} {rise 0 1 fall 1 0} {
            dict lappend groups setup {*}[ff_case setup_${edge}_$side $old $new $new [expr {1.5e-9 - [dict get $bounds setup_$edge] - $shift}] 3n]
        }
        foreach {edge old new} {rise 1 0 fall 0 1} {
            dict lappend groups hold {*}[ff_case hold_${edge}_$side $old $new $old 0.9n [expr {1.5e-9 + [dict get $bounds hold_$edge] + $shift}]]
        }
    }
    set corner [::tundra::corners::find [::tundra::corners::read $limits] typ_1p20V_25C]
    set runs {}
    dict for {group lines} $groups {
        set deck [string map [list HEADER [::tundra::corners::header $corner $models] NETLIST $ff_netlist CASES [join $lines \n]] \
            [slurp [file join $cases second_sim_constraint.sp]]]
        ::tundra::write_file [file join $folder $group.sp] $deck
        lappend runs [open |[list sh -c "cd '$folder' && exec ngspice -b $group.sp 2>&1"]]
    }
    set output {}
    set status 0
    foreach channel $runs {
        append output [read $channel]
        if {[catch {close $channel}]} {
            set status 1
        }
    }
    set measured {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set measured $key $value
        }
    }
    foreach key {ref_rise_at ref_rise_q ref_fall_at ref_fall_q} {
        if {![dict exists $measured $key]} {
            error "ngspice printed no $key (exit $status)"
        }
    }

    # whether Q took its new level in time; a Q that never crossed did not
    set verdicts {}
    foreach kind {setup hold} {
        foreach {edge new} [expr {$kind eq "setup" ? {rise 1 fall 0} : {rise 0 fall 1}}] {
            set reference [expr {[dict get $measured ref_[expr {$new ? "rise" : "fall"}]_at] - 1.5e-9}]
            foreach side {in out} {
                set name ${kind}_${edge}_$side
                if {![dict exists $measured ${name}_q]} {
                    error "ngspice printed no ${name}_q (exit $status)"
                }
                set captured [expr {abs([dict get $measured ${name}_q] - $new * 1.2) <= 0.12}]
                set late [expr {![dict exists $measured ${name}_at] || [dict get $measured ${name}_at] - 1.5e-9 > 1.1 * $reference}]
                lappend verdicts $name [expr {$captured && !$late ? "works" : "disturbed"}]
            }
        }
    }
    set verdicts
} -cleanup {
    removeDirectory second_constraint
} -result {setup_rise_in works setup_rise_out disturbed setup_fall_in works setup_fall_out disturbed hold_rise_in works hold_rise_out disturbed hold_fall_in works hold_fall_out disturbed}

# Energy within 5 %. With D away from Q the falling edge also turns the
# master over, which costs about 1.75 times as much, so swapped states fail.
test characterise-4.3 {CLK's falling energy in the typical Liberty, with D at Q's level and away from it, agrees with ngspice at 40 ps and a 1 ps step} -setup {
    set folder [run_folder second_clock_energy]
} -body {
    foreach path [list $ff_netlist $ff_typical] {
        if {![file exists $path]} {
            error "$path is missing: the test suite runs after `make lib` and `make views`"
        }
    }
    set corner [::tundra::corners::find [::tundra::corners::read $limits] typ_1p20V_25C]
    set deck [string map [list HEADER [::tundra::corners::header $corner $models] NETLIST $ff_netlist] \
        [slurp [file join $cases second_sim_clock_energy.sp]]]
    ::tundra::write_file [file join $folder second_sim_clock_energy.sp] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b second_sim_clock_energy.sp 2>@1} output]
    cd $here
    set measured {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set measured $key $value
        }
    }
    set vdd [dict get $corner vdd]
    set simulated {}
    foreach level {0 1} {
        foreach key [list charge_$level before_$level after_$level q_$level] {
            if {![dict exists $measured $key]} {
                error "ngspice printed no $key (exit $status)"
            }
        }
        if {[dict get $measured q_$level] > 0.1 * $vdd} {
            error "Q is not held low with D at $level"
        }
        set leakage [expr {0.5 * ([dict get $measured before_$level] + [dict get $measured after_$level]) * 1.5e-9}]
        dict set simulated $level [expr {-$vdd * ([dict get $measured charge_$level] - $leakage) * 1e12}]
    }

    set clock [::tundra::liberty::child [::tundra::liberty::child [::tundra::liberty::parse [slurp $ff_typical]] cell tdcsmp_x1] pin CLK]
    set verdicts {}
    foreach power [::tundra::liberty::children $clock internal_power] {
        set when [::tundra::liberty::attribute $power when]
        if {$when ni {!D&!Q D&!Q}} {
            continue
        }
        set level [expr {$when eq "D&!Q"}]
        set row {}
        foreach item [dict get [::tundra::liberty::child $power fall_power] complex] {
            lassign $item name args
            dict set row $name [split [string map {" " {}} [lindex $args 0]] ,]
        }
        set at [lsearch -real [dict get $row index_1] 0.04]
        if {$at < 0} {
            error "CLK's fall_power when $when has no 40 ps point"
        }
        set table [lindex [dict get $row values] $at]
        lappend verdicts $when [within $table [dict get $simulated $level] 0.05]
    }
    lappend verdicts [expr {[dict get $simulated 1] > 1.5 * [dict get $simulated 0]}]
} -cleanup {
    removeDirectory second_clock_energy
} -result {!D&!Q 1 D&!Q 1 1}

# the jobs of tdcsmp_x1 at the typical corner on another netlist, each cut
# down to its first point
proc ff_jobs {netlist} {
    set cell [::tundra::reader::read_cell [file join $::root cells tdcsmp_x1.tcl]]
    set description [::tundra::char::description $cell [::tundra::tdcsmp::topology $cell]]
    set corner [::tundra::corners::find [::tundra::corners::read $::limits] typ_1p20V_25C]
    set jobs [dict create]
    foreach job [::tundra::char::jobs $description $corner [::tundra::corners::header $corner $::models] $netlist [::tundra::char::grid x1]] {
        dict set job points [lrange [dict get $job points] 0 0]
        dict set jobs [string range [dict get $job id] 24 end] $job
    }
    return $jobs
}

test characterise-4.2 {a buffer in the place of the flip-flop fails its clock job, its setup search and its D job, each naming the point} -setup {
    set folder [run_folder transparent_job]
} -body {
    set jobs [ff_jobs [file join $cases transparent tdcsmp_x1.spice]]
    set messages {}
    foreach name {arc1 setup_D_rise_0 pin_D} {
        catch {::tundra::char::run_job $folder [dict get $jobs $name]} message
        lappend messages $message
    }
    set messages
} -cleanup {
    removeDirectory transparent_job
} -match glob -result {{tdcsmp_x1_typ_1p20V_25C_arc1 at state 0, slew 0, load 0: v(q) is at * V at * s, not within 1 % of vdd of 0.0 V} {tdcsmp_x1_typ_1p20V_25C_setup_D_rise_0 at state 0, slew 0: v(q) is at * V at * s, not within 1 % of vdd of 0.0 V} {tdcsmp_x1_typ_1p20V_25C_pin_D at state !CLK&!D&!Q, slew 0: Q crosses half vdd while D moves}}

cleanupTests
