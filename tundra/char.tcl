# Characterisation of one cell at one corner: the jobs, their decks, the
# measurements of each grid point, and the tables they make

namespace eval ::tundra::char {
    # index grids by drive, slews and loads in ns and pF
    variable grids {
        x1 {slews {0.015 0.04 0.1 0.25 0.6} loads {0.001 0.003 0.008 0.02 0.05}}
        x2 {slews {0.015 0.04 0.1 0.25 0.6} loads {0.002 0.006 0.016 0.04 0.1}}
    }
    # the point that the datasheet and the Verilog delays are read at
    variable nominal {slew 1 load 1}
    variable thresholds {0.5 0.2 0.8}
    # an output must be within this share of vdd of its rail when its window ends
    variable settle_share 0.01
    variable start 1e-10
    variable options "klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16"
    variable max_step 1e-11
}

proc ::tundra::char::fail {message} {
    return -code error -errorcode {TUNDRA CHAR} $message
}

# Liberty function syntax: names, 0, 1, !, &, |, ^ and parentheses
proc ::tundra::char::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $function]
    if {![llength $tokens]} {
        fail "function '$function' is empty"
    }
    set expression ""
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                fail "function '$function' names $token, which has no value"
            }
            append expression [expr {[dict get $values $token] ? 1 : 0}]
        } elseif {$token in {0 1 ( )}} {
            append expression $token
        } elseif {$token eq "!"} {
            append expression "!"
        } elseif {$token eq "&"} {
            append expression "&&"
        } elseif {$token eq "|"} {
            append expression "||"
        } elseif {$token eq "^"} {
            append expression "^"
        } else {
            fail "function '$function' holds '$token'"
        }
    }
    # the expression holds only the tokens above, so it is safe to substitute
    if {[catch {expr "!!($expression)"} result]} {
        fail "function '$function' cannot be read: $result"
    }
    return $result
}

# Every assignment of the given pins, as dicts, in counting order
proc ::tundra::char::assignments {pins} {
    set result [list {}]
    foreach pin $pins {
        set next {}
        foreach partial $result {
            lappend next [dict set partial $pin 0]
            lappend next [dict set partial $pin 1]
        }
        set result $next
    }
    return $result
}

# The side states under which `from` moves `to`, each with the output before
# and after a rising edge on `from`
proc ::tundra::char::states {inputs function from {when {}}} {
    set sides [lsearch -all -inline -not -exact $inputs $from]
    set states {}
    foreach side [assignments $sides] {
        if {$when ne "" && ![evaluate $when $side]} {
            continue
        }
        set low [evaluate $function [dict replace $side $from 0]]
        set high [evaluate $function [dict replace $side $from 1]]
        if {$low != $high} {
            lappend states [dict create side $side low $low high $high]
        }
    }
    if {![llength $states]} {
        fail "$from never moves the output of '$function'[expr {$when eq {} ? {} : " when $when"}]"
    }
    return $states
}

proc ::tundra::char::sense {states} {
    set rising 0
    set falling 0
    foreach state $states {
        if {[dict get $state high]} {
            incr rising
        } else {
            incr falling
        }
    }
    if {$falling == 0} {
        return positive_unate
    }
    if {$rising == 0} {
        return negative_unate
    }
    return non_unate
}

# Timing description of a cell from its kind: inputs, outputs with their
# functions, and the arcs
proc ::tundra::char::description {cell topology} {
    set name [dict get $cell name]
    if {![dict exists $topology timing]} {
        fail "$name: its kind gives no timing description"
    }
    set timing [dict get $topology timing]
    set inputs {}
    set outputs {}
    foreach port [dict get $topology ports] {
        lassign $port pin direction
        switch -- $direction {
            input {lappend inputs $pin}
            output {lappend outputs $pin}
        }
    }
    foreach key [dict keys $timing] {
        if {$key ni {outputs arcs}} {
            fail "$name: the characteriser does not handle '$key' yet"
        }
    }
    dict for {pin output} [dict get $timing outputs] {
        if {$pin ni $outputs} {
            fail "$name: $pin has a function but is not an output port"
        }
        foreach key [dict keys $output] {
            if {$key ne "function"} {
                fail "$name: output $pin: the characteriser does not handle '$key' yet"
            }
        }
    }
    foreach pin $outputs {
        if {![dict exists $timing outputs $pin function]} {
            fail "$name: output $pin has no function"
        }
    }
    set arcs {}
    foreach arc [dict get $timing arcs] {
        set from [dict get $arc from]
        set to [dict get $arc to]
        if {$from ni $inputs} {
            fail "$name: arc from $from, which is not an input port"
        }
        if {$to ni $outputs} {
            fail "$name: arc to $to, which is not an output port"
        }
        set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        set states [states $inputs [dict get $timing outputs $to function] $from $when]
        lappend arcs [dict create from $from to $to when $when states $states sense [sense $states]]
    }
    if {![llength $arcs]} {
        fail "$name: no arcs"
    }
    return [dict create name $name drive [dict get $cell drive] inputs $inputs outputs $outputs \
        functions [dict map {pin output} [dict get $timing outputs] {dict get $output function}] arcs $arcs]
}

proc ::tundra::char::grid {drive} {
    variable grids
    if {![dict exists $grids $drive]} {
        fail "no index grid for drive $drive"
    }
    return [dict get $grids $drive]
}

# Port order of the extracted subcircuit
proc ::tundra::char::subckt_ports {netlist name} {
    foreach line [split [::tundra::read_text $netlist "no extracted netlist"] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" [string trim $line] -> ports]} {
            return $ports
        }
    }
    fail "$netlist: no .subckt $name"
}

# Deck of one job. Every number that changes from point to point is a
# parameter, so the session steps through its grid with alterparam.
proc ::tundra::char::deck {description corner header netlist {moving {}}} {
    variable options
    variable start
    set name [dict get $description name]
    set ports [subckt_ports $netlist $name]
    set lines [list "* tundra characterisation of $name at [dict get $corner name]" $header]
    lappend lines ".param load=1e-15 ramp=1e-10 window=1e-9 start=$start"
    foreach pin [dict get $description inputs] {
        lappend lines ".param level_[string tolower $pin]=0"
    }
    lappend lines ".include \"$netlist\""

    set nodes {}
    foreach port $ports {
        lappend nodes [string tolower $port]
    }
    lappend lines "xdut $nodes $name" "vvdd vdd 0 {vdd}" "vvss vss 0 0"
    foreach pin [dict get $description inputs] {
        set node [string tolower $pin]
        if {$pin eq $moving} {
            lappend lines "v$node $node 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {start+window} {vdd} {start+window+ramp} 0)"
        } else {
            lappend lines "v$node $node 0 {level_$node*vdd}"
        }
    }
    foreach pin [dict get $description outputs] {
        set node [string tolower $pin]
        lappend lines "cload_$node $node 0 {load}"
    }
    lappend lines ".option $options" ".end"
    return "[join $lines \n]\n"
}

# Window of one edge: long enough for the slowest load to settle
proc ::tundra::char::window {ramp load} {
    return [expr {1e-9 + 3.0 * $ramp + 40e-9 * $load * 1e12}]
}

# Points of an arc job: every state at every slew and load, in that order
proc ::tundra::char::arc_points {arc grid} {
    variable thresholds
    lassign $thresholds middle low high
    set points {}
    set state_index 0
    foreach state [dict get $arc states] {
        set slew_index 0
        foreach slew [dict get $grid slews] {
            set load_index 0
            foreach load [dict get $grid loads] {
                set ramp [expr {$slew * 1e-9 / ($high - $low)}]
                set farads [expr {$load * 1e-12}]
                lappend points [dict create state $state_index slew $slew_index load $load_index \
                    params [dict create ramp $ramp load $farads window [window $ramp $farads]]]
                incr load_index
            }
            incr slew_index
        }
        incr state_index
    }
    return $points
}

# Measurements of one arc point from its waveform. Energies are in pJ and
# capacitances in pF, delays and slews in ns.
proc ::tundra::char::measure_arc {wave arc state params vdd} {
    variable thresholds
    variable settle_share
    variable start
    set from [string tolower [dict get $arc from]]
    set to [string tolower [dict get $arc to]]
    set window [dict get $params window]
    set load [dict get $params load]
    set input v($from)
    set output v($to)
    set times [dict get $wave time]
    set supply [dict get $wave i(vvdd)]
    set source [dict get $wave i(v$from)]

    set result [dict create]
    foreach {edge begin input_direction} [list first $start rise second [expr {$start + $window}] fall] {
        set finish [expr {$begin + $window}]
        set after [expr {$input_direction eq "rise" ? [dict get $state high] : [dict get $state low]}]
        set output_direction [expr {$after ? "rise" : "fall"}]
        set measured [::tundra::measure::edge $wave $input $output $input_direction $output_direction $vdd $begin $thresholds]
        if {[dict get $measured output_at] > $finish} {
            fail "$to crosses half vdd after its window ends"
        }
        ::tundra::measure::settled $wave $output [expr {$after ? $vdd : 0.0}] $vdd $finish $settle_share

        set drawn [expr {-$vdd * [::tundra::measure::integral $times $supply $begin $finish]}]
        set leak_before [expr {-$vdd * [::tundra::measure::value_at $times $supply $begin]}]
        set leak_after [expr {-$vdd * [::tundra::measure::value_at $times $supply $finish]}]
        set energy [expr {$drawn - 0.5 * ($leak_before + $leak_after) * $window}]
        if {$output_direction eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        set charge [::tundra::measure::integral $times $source $begin $finish]
        set capacitance [expr {($input_direction eq "rise" ? -$charge : $charge) / $vdd}]

        dict set result $output_direction [dict create \
            delay [expr {[dict get $measured delay] * 1e9}] \
            slew [expr {[dict get $measured slew] * 1e9}] \
            energy [expr {$energy * 1e12}]]
        dict set result capacitance_$input_direction [expr {$capacitance * 1e12}]
    }
    return $result
}

# Tables of an arc from its points: at each slew and load, the side state
# with the longest delay of that output edge gives the delay, the slew and
# the energy of the edge.
proc ::tundra::char::arc_tables {arc grid results} {
    set slews [llength [dict get $grid slews]]
    set loads [llength [dict get $grid loads]]
    set states [llength [dict get $arc states]]
    set tables [dict create]
    foreach edge {rise fall} {
        foreach figure {delay slew energy} {
            dict set tables $edge $figure [lrepeat $slews [lrepeat $loads {}]]
        }
        dict set tables $edge state [lrepeat $slews [lrepeat $loads {}]]
    }
    for {set i 0} {$i < $slews} {incr i} {
        for {set j 0} {$j < $loads} {incr j} {
            foreach edge {rise fall} {
                set worst {}
                for {set s 0} {$s < $states} {incr s} {
                    set key [list $s $i $j]
                    if {![dict exists $results $key]} {
                        fail "arc [dict get $arc from] to [dict get $arc to]: no result for state $s at slew $i, load $j"
                    }
                    set figures [dict get $results $key $edge]
                    if {$worst eq "" || [dict get $figures delay] > [dict get $worst delay]} {
                        set worst [dict set figures state $s]
                    }
                }
                foreach figure {delay slew energy state} {
                    set row [dict get $tables $edge $figure]
                    lset row $i $j [dict get $worst $figure]
                    dict set tables $edge $figure $row
                }
            }
        }
    }
    return $tables
}

# Input capacitance of an arc's pin at the nominal point, the greatest over
# its side states
proc ::tundra::char::arc_capacitance {arc results} {
    variable nominal
    set rise {}
    set fall {}
    set states [llength [dict get $arc states]]
    for {set s 0} {$s < $states} {incr s} {
        set key [list $s [dict get $nominal slew] [dict get $nominal load]]
        if {![dict exists $results $key]} {
            fail "arc [dict get $arc from] to [dict get $arc to]: no result at the nominal point"
        }
        set point [dict get $results $key]
        if {$rise eq "" || [dict get $point capacitance_rise] > $rise} {
            set rise [dict get $point capacitance_rise]
        }
        if {$fall eq "" || [dict get $point capacitance_fall] > $fall} {
            set fall [dict get $point capacitance_fall]
        }
    }
    return [dict create rise $rise fall $fall]
}

# Leakage points: every input state
proc ::tundra::char::leakage_points {description} {
    set points {}
    foreach state [assignments [dict get $description inputs]] {
        set params {}
        dict for {pin value} $state {
            dict set params level_[string tolower $pin] $value
        }
        lappend points [dict create state $state params $params]
    }
    return $points
}

# Leakage power in pW from ngspice's print of the source currents after an
# op: the power that every source delivers, each at its own voltage
proc ::tundra::char::leakage_from {lines voltages} {
    set currents [dict create]
    foreach line $lines {
        if {[regexp {^\s*i\((v[a-z0-9_]+)\)\s*=\s*(\S+)\s*$} $line -> source value]} {
            if {[dict exists $currents $source]} {
                fail "two values of i($source) in one operating point"
            }
            if {![string is double -strict $value]} {
                fail "i($source) = $value is not a number"
            }
            dict set currents $source $value
        }
    }
    set power 0.0
    dict for {source voltage} $voltages {
        if {![dict exists $currents $source]} {
            fail "no value of i($source) in the operating point's output"
        }
        set power [expr {$power - $voltage * [dict get $currents $source]}]
    }
    set power [expr {$power * 1e12}]
    if {$power <= 0} {
        fail "the sources deliver [format %.4g $power] pW: not a leakage"
    }
    return $power
}

# Liberty `when` of one input state
proc ::tundra::char::state_when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Runs one job in a worker's folder with one ngspice session, and returns its
# results and the number of analyses
proc ::tundra::char::run_job {folder job} {
    variable max_step
    variable start
    set id [dict get $job id]
    set deck [file join $folder $id.sp]
    ::tundra::write_file $deck [dict get $job deck]
    set vdd [dict get $job vdd]
    set session [::tundra::session::open $folder $deck]
    set results [dict create]
    set runs 0
    set status [catch {
        switch -- [dict get $job type] {
            arc {
                set arc [dict get $job arc]
                set from [string tolower [dict get $arc from]]
                set to [string tolower [dict get $arc to]]
                set vectors [list v($from) v($to) i(vvdd) i(v$from)]
                set wave_path [file join $folder $id.wave]
                foreach point [dict get $job points] {
                    set params [dict get $point params]
                    set state [lindex [dict get $arc states] [dict get $point state]]
                    dict for {pin value} [dict get $state side] {
                        dict set params level_[string tolower $pin] $value
                    }
                    set commands {}
                    dict for {name value} $params {
                        lappend commands "alterparam $name=$value"
                    }
                    set stop [expr {$start + 2.0 * [dict get $params window] + 1e-11}]
                    file delete $wave_path
                    lappend commands reset "tran 1e-12 $stop 0 $max_step" \
                        "wrdata [file tail $wave_path] [join $vectors { }]"
                    ::tundra::session::run $session [join $commands \n]
                    incr runs
                    set where "state [dict get $point state], slew [dict get $point slew], load [dict get $point load]"
                    if {[catch {
                        set wave [::tundra::measure::read_wrdata $wave_path $vectors]
                        set measured [measure_arc $wave $arc $state [dict get $point params] $vdd]
                    } message]} {
                        fail "$id at $where: $message"
                    }
                    dict set results [list [dict get $point state] [dict get $point slew] [dict get $point load]] $measured
                }
            }
            leakage {
                foreach point [dict get $job points] {
                    set commands {}
                    set voltages [dict create vvdd $vdd]
                    dict for {name value} [dict get $point params] {
                        lappend commands "alterparam $name=$value"
                        dict set voltages v[string range $name 6 end] [expr {$value * $vdd}]
                    }
                    set currents {}
                    foreach source [dict keys $voltages] {
                        lappend currents i($source)
                    }
                    lappend commands reset op "print [join $currents { }]"
                    set lines [::tundra::session::run $session [join $commands \n]]
                    incr runs
                    if {[catch {leakage_from $lines $voltages} power]} {
                        fail "$id at [state_when [dict get $point state]]: $power"
                    }
                    lappend results [list [dict get $point state] $power]
                }
            }
            default {
                fail "$id: job type [dict get $job type] is not known"
            }
        }
    } message options]
    ::tundra::session::close $session
    if {$status} {
        return -options $options $message
    }
    return [dict create id $id results $results runs $runs]
}

proc ::tundra::char::job_id {cell corner what} {
    return "${cell}_${corner}_$what"
}

# The Liberty data of one cell at one corner from its jobs' results
proc ::tundra::char::library {plan corner results} {
    variable max_step
    variable options
    set description [dict get $plan description]
    set grid [dict get $plan grid]
    set name [dict get $description name]
    set corner_name [dict get $corner name]

    set outputs [dict create]
    foreach pin [dict get $description outputs] {
        dict set outputs $pin [dict create function [dict get $description functions $pin] arcs {}]
    }
    set inputs [dict create]
    set number 0
    foreach arc [dict get $description arcs] {
        set id [job_id $name $corner_name arc[incr number]]
        if {![dict exists $results $id]} {
            fail "$name at $corner_name: no result of $id"
        }
        set points [dict get $results $id results]
        set tables [arc_tables $arc $grid $points]
        set capacitance [arc_capacitance $arc $points]
        set pin [dict get $arc from]
        foreach edge {rise fall} {
            if {![dict exists $inputs $pin $edge] || [dict get $capacitance $edge] > [dict get $inputs $pin $edge]} {
                dict set inputs $pin $edge [dict get $capacitance $edge]
            }
        }
        set arcs [dict get $outputs [dict get $arc to] arcs]
        lappend arcs [dict create related $pin sense [dict get $arc sense] when [dict get $arc when] tables $tables]
        dict set outputs [dict get $arc to] arcs $arcs
    }
    foreach pin [dict get $description inputs] {
        if {![dict exists $inputs $pin]} {
            fail "$name: input $pin has no arc, so its capacitance is not measured"
        }
    }

    set id [job_id $name $corner_name leakage]
    if {![dict exists $results $id]} {
        fail "$name at $corner_name: no result of $id"
    }
    set leakage {}
    foreach state [dict get $results $id results] {
        lassign $state inputs_state power
        lappend leakage [list [state_when $inputs_state] $power]
    }

    set header [list \
        "Generated by tundra/characterise.tcl from the netlist that signoff extract writes for $name." \
        "ngspice 45 with the kit's models at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C, maximum step [format %g [expr {$max_step * 1e12}]] ps, $options." \
        "Cell wiring is Magic's nominal R and C at both corners: the kit's res and cap corners select only resistor and MIM models, which this cell does not use."]
    return [dict create name tundra_${name}_$corner_name corner $corner header $header \
        comment "tundra-pll $name, $corner_name, nominal cell wiring" \
        slews [dict get $grid slews] loads [dict get $grid loads] \
        cell [dict create name $name area [dict get $plan area] leakage $leakage inputs $inputs outputs $outputs]]
}

# Slew and load of the nominal point for a drive, in ns and pF
proc ::tundra::char::nominal_point {drive} {
    variable nominal
    set grid [grid $drive]
    return [list [lindex [dict get $grid slews] [dict get $nominal slew]] [lindex [dict get $grid loads] [dict get $nominal load]]]
}

# Bisection of a constraint such as setup or hold: `probe` is called with a
# time and returns 1 where the cell still works. It must pass at `safe` and
# fail at `unsafe`; after `count` halvings the passing side of the last
# bracket is returned, so the figure never lies on the failing side.
proc ::tundra::char::bisect {probe safe unsafe count} {
    if {![{*}$probe $safe]} {
        fail "the cell fails even at $safe"
    }
    if {[{*}$probe $unsafe]} {
        fail "the cell still works at $unsafe, so the search bracket holds no limit"
    }
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {0.5 * ($safe + $unsafe)}]
        if {[{*}$probe $middle]} {
            set safe $middle
        } else {
            set unsafe $middle
        }
    }
    return $safe
}

# The probe's verdict on one clock-to-output delay: it works while the delay
# is at most 10 % longer than with a generous margin, and an output that
# never switched (an empty delay) does not work
proc ::tundra::char::pushed_out {delay reference {share 0.1}} {
    if {$delay eq ""} {
        return 0
    }
    expr {$delay <= (1.0 + $share) * $reference}
}
