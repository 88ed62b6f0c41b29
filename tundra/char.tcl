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
    # Before an enable edge the floating output is pulled to the other rail
    # through this conductance (S) and let go 40 ps before the edge. Nodes
    # that off devices isolate relax for nanoseconds after the output moves,
    # so the enable delay depends on how long ago it moved: for the schematic
    # of dcotrim_b3_x1 at 40 ps and 8 fF it grew from 128 ps (moved just
    # before the edge) to 137 ps (held at the operating point). signoff's arcs
    # check pulls for about 1.5 ns or more. We pull until enable_start (s)
    # only, because every nanosecond of pull costs about a third of a typical
    # transient, and it gave 132.5 ps against signoff's 133.1 ps.
    variable hold 1e-2
    variable enable_start 5e-10
    # a three-state driver has let go once its current into a mid-rail output
    # has fallen to this share of its enabled current
    variable release_share 0.1
    # an enabled driver gives at least this current (A) into a mid-rail output
    variable least_drive 1e-6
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
# and after a rising edge on `from`. States in which a three-state output is
# disabled are left out.
proc ::tundra::char::states {inputs function from {when {}} {disabled {}}} {
    set sides [lsearch -all -inline -not -exact $inputs $from]
    set states {}
    foreach side [assignments $sides] {
        if {$when ne "" && ![evaluate $when $side]} {
            continue
        }
        if {$disabled ne "" && ([evaluate $disabled [dict replace $side $from 0]] || [evaluate $disabled [dict replace $side $from 1]])} {
            continue
        }
        set low [evaluate $function [dict replace $side $from 0]]
        set high [evaluate $function [dict replace $side $from 1]]
        if {$low != $high} {
            lappend states [dict create side $side low $low high $high]
        }
    }
    if {![llength $states]} {
        fail "$from never moves the output of '$function'[expr {$when eq {} ? {} : " when $when"}][expr {$disabled eq {} ? {} : " while it is enabled"}]"
    }
    return $states
}

# Whether `from` turns a three-state output on and off in some side state
proc ::tundra::char::enables {inputs three_state from} {
    set sides [lsearch -all -inline -not -exact $inputs $from]
    foreach side [assignments $sides] {
        if {[evaluate $three_state [dict replace $side $from 0]] != [evaluate $three_state [dict replace $side $from 1]]} {
            return 1
        }
    }
    return 0
}

# The side states under which `from` enables and disables a three-state
# output, each with the level of `from` that enables it and the output's
# value once it is enabled
proc ::tundra::char::three_state_states {inputs function three_state from {when {}}} {
    set sides [lsearch -all -inline -not -exact $inputs $from]
    set states {}
    foreach side [assignments $sides] {
        if {$when ne "" && ![evaluate $when $side]} {
            continue
        }
        set low [evaluate $three_state [dict replace $side $from 0]]
        set high [evaluate $three_state [dict replace $side $from 1]]
        if {$low == $high} {
            continue
        }
        set enable [expr {$low ? 1 : 0}]
        lappend states [dict create side $side enable $enable value [evaluate $function [dict replace $side $from $enable]]]
    }
    if {![llength $states]} {
        fail "$from never enables the output of '$function'[expr {$when eq {} ? {} : " when $when"}]"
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

# Senses of the enable and the disable arc: an enable on the rising edge of
# its pin is positive unate, and the disable on the falling edge is negative
proc ::tundra::char::three_state_senses {states} {
    set levels [lsort -unique [lmap state $states {dict get $state enable}]]
    if {[llength $levels] > 1} {
        return {non_unate non_unate}
    }
    if {$levels} {
        return {positive_unate negative_unate}
    }
    return {negative_unate positive_unate}
}

# Timing description of a cell from its kind: inputs, outputs with their
# functions and three-state conditions, and the arcs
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
    set three_states [dict create]
    dict for {pin output} [dict get $timing outputs] {
        if {$pin ni $outputs} {
            fail "$name: $pin has a function but is not an output port"
        }
        foreach key [dict keys $output] {
            if {$key ni {function three_state}} {
                fail "$name: output $pin: the characteriser does not handle '$key' yet"
            }
        }
        if {[dict exists $output three_state]} {
            set three_state [dict get $output three_state]
            set levels {}
            foreach state [assignments $inputs] {
                if {[catch {evaluate $three_state $state} level]} {
                    fail "$name: output $pin: three_state: $level"
                }
                lappend levels $level
            }
            if {[llength [lsort -unique $levels]] < 2} {
                fail "$name: output $pin: three_state '$three_state' is [lindex $levels 0] in every input state"
            }
            dict set three_states $pin $three_state
        }
    }
    foreach pin $outputs {
        if {![dict exists $timing outputs $pin function]} {
            fail "$name: output $pin has no function"
        }
    }

    # an arc from a pin that turns its output on and off is a three-state arc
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
        set function [dict get $timing outputs $to function]
        set three_state [expr {[dict exists $three_states $to] ? [dict get $three_states $to] : ""}]
        if {$three_state ne "" && [enables $inputs $three_state $from]} {
            if {![catch {states $inputs $function $from $when $three_state}]} {
                fail "$name: $from both enables $to and moves it while it is enabled, which the characteriser does not handle"
            }
            set states [three_state_states $inputs $function $three_state $from $when]
            lassign [three_state_senses $states] enable disable
            lappend arcs [dict create from $from to $to when $when type three_state states $states \
                sense $enable disable_sense $disable]
        } else {
            set states [states $inputs $function $from $when $three_state]
            lappend arcs [dict create from $from to $to when $when type combinational states $states sense [sense $states]]
        }
    }
    if {![llength $arcs]} {
        fail "$name: no arcs"
    }
    return [dict create name $name drive [dict get $cell drive] inputs $inputs outputs $outputs \
        functions [dict map {pin output} [dict get $timing outputs] {dict get $output function}] \
        three_states $three_states arcs $arcs]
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

# Time at which the moving pin's first edge starts, by deck mode or job type
proc ::tundra::char::start_of {mode} {
    variable start
    variable enable_start
    return [expr {$mode eq "enable" ? $enable_start : $start}]
}

# Deck of one job. Every number that changes from point to point is a
# parameter, so the session steps through its grid with alterparam. The
# moving pin rises first and then falls, except in the three-state modes:
#   enable   the moving input starts at level `rest`, and `output` floats at
#            the operating point and is then held at rail `rail` until
#            shortly before the first edge
#   disable  the moving input starts at level `rest`, and `output` is clamped
#            at half vdd by a source whose current is the driver's
#   output   the moving pin is an output, driven by the source
proc ::tundra::char::deck {description corner header netlist {moving {}} {mode plain} {output {}}} {
    variable options
    variable hold
    if {$mode ni {plain enable disable output}} {
        fail "deck mode $mode is not known"
    }
    if {$mode in {enable disable} && $output ni [dict get $description outputs]} {
        fail "a $mode deck needs an output, not '$output'"
    }
    if {$mode eq "output" && $moving ni [dict get $description outputs]} {
        fail "an output deck moves an output, not '$moving'"
    }
    set name [dict get $description name]
    set ports [subckt_ports $netlist $name]
    set lines [list "* tundra characterisation of $name at [dict get $corner name]" $header]
    lappend lines ".param load=1e-15 ramp=1e-10 window=1e-9 start=[start_of $mode]"
    if {$mode in {enable disable}} {
        lappend lines ".param rest=0 rail=0"
    }
    foreach pin [dict get $description inputs] {
        lappend lines ".param level_[string tolower $pin]=0"
    }
    lappend lines ".include \"$netlist\""

    set nodes {}
    foreach port $ports {
        lappend nodes [string tolower $port]
    }
    lappend lines "xdut $nodes $name" "vvdd vdd 0 {vdd}" "vvss vss 0 0"
    set swing "pwl(0 0 {start} 0 {start+ramp} {vdd} {start+window} {vdd} {start+window+ramp} 0)"
    foreach pin [dict get $description inputs] {
        set node [string tolower $pin]
        if {$pin ne $moving} {
            lappend lines "v$node $node 0 {level_$node*vdd}"
        } elseif {$mode in {enable disable}} {
            lappend lines "v$node $node 0 pwl(0 {rest*vdd} {start} {rest*vdd} {start+ramp} {(1-rest)*vdd} {start+window} {(1-rest)*vdd} {start+window+ramp} {rest*vdd})"
        } else {
            lappend lines "v$node $node 0 $swing"
        }
    }
    foreach pin [dict get $description outputs] {
        set node [string tolower $pin]
        if {$pin eq $output && $mode eq "disable"} {
            lappend lines "vclamp_$node $node 0 {0.5*vdd}"
            continue
        }
        if {$pin eq $moving && $mode eq "output"} {
            lappend lines "v$node $node 0 $swing"
            continue
        }
        if {$pin eq $output && $mode eq "enable"} {
            # The hold is a conductance that is zero at the operating point,
            # where the disabled output floats, and again 40 ps before the
            # edge, so it neither loads the edge nor leaves a source on the node.
            lappend lines "vhold_$node hold_$node 0 pwl(0 0 1e-11 0 2e-11 $hold {start-6e-11} $hold {start-4e-11} 0)" \
                "vrail_$node rail_$node 0 {rail*vdd}" \
                "bhold_$node $node 0 i=v(hold_$node)*(v($node)-v(rail_$node))"
        }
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

# Points of a three-state arc's enable job: those of arc_points, each with
# the levels of its side pins, the level of the enable pin before its first
# edge, and the rail that the output is held at before it is enabled. Only
# the points at the nominal load simulate the disable edge too, because its
# energy is taken there alone.
proc ::tundra::char::enable_points {arc grid} {
    variable nominal
    set points {}
    foreach point [arc_points $arc $grid] {
        set state [lindex [dict get $arc states] [dict get $point state]]
        set params [dict get $point params]
        dict for {pin value} [dict get $state side] {
            dict set params level_[string tolower $pin] $value
        }
        dict set params rest [expr {1 - [dict get $state enable]}]
        dict set params rail [expr {1 - [dict get $state value]}]
        dict set point params $params
        dict set point edges [expr {[dict get $point load] == [dict get $nominal load] ? 2 : 1}]
        lappend points $point
    }
    return $points
}

# Points of a three-state arc's disable job: every state at every slew. The
# output is clamped, so the load plays no part.
proc ::tundra::char::disable_points {arc grid} {
    variable thresholds
    lassign $thresholds middle low high
    set points {}
    set state_index 0
    foreach state [dict get $arc states] {
        set slew_index 0
        foreach slew [dict get $grid slews] {
            set ramp [expr {$slew * 1e-9 / ($high - $low)}]
            set params [dict create ramp $ramp window [window $ramp 0.0] rest [dict get $state enable]]
            dict for {pin value} [dict get $state side] {
                dict set params level_[string tolower $pin] $value
            }
            lappend points [dict create state $state_index slew $slew_index params $params]
            incr slew_index
        }
        incr state_index
    }
    return $points
}

# Points of a capacitance job at the nominal slew and load: the pin moves in
# every state of the other inputs, and an output only in those that disable it
proc ::tundra::char::capacitance_points {description pin grid} {
    variable nominal
    variable thresholds
    lassign $thresholds middle low high
    set inputs [dict get $description inputs]
    set output [expr {$pin in [dict get $description outputs]}]
    if {$output && ![dict exists $description three_states $pin]} {
        fail "$pin is an output that is never disabled, so its capacitance cannot be measured"
    }
    if {!$output && $pin ni $inputs} {
        fail "$pin is not a pin of [dict get $description name]"
    }
    set ramp [expr {[lindex [dict get $grid slews] [dict get $nominal slew]] * 1e-9 / ($high - $low)}]
    set load [expr {[lindex [dict get $grid loads] [dict get $nominal load]] * 1e-12}]
    set points {}
    foreach side [assignments [lsearch -all -inline -not -exact $inputs $pin]] {
        if {$output && ![evaluate [dict get $description three_states $pin] $side]} {
            continue
        }
        set params [dict create ramp $ramp load $load window [window $ramp $load]]
        dict for {other value} $side {
            dict set params level_[string tolower $other] $value
        }
        lappend points [dict create state $side params $params]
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
        if {[dict get $measured input_at] > $finish} {
            fail "$from crosses half vdd after its window ends"
        }
        if {[dict get $measured output_at] > $finish} {
            fail "$to crosses half vdd after its window ends"
        }
        ::tundra::measure::settled $wave $output [expr {$after ? $vdd : 0.0}] $vdd $finish $settle_share

        set energy [drawn $times $supply $begin $finish $vdd]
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

# What vdd gives from t0 to t1 less the leakage, taken as the mean of the
# supply currents at both ends, in J
proc ::tundra::char::drawn {times supply t0 t1 vdd} {
    set drawn [expr {-$vdd * [::tundra::measure::integral $times $supply $t0 $t1]}]
    set leak_before [expr {-$vdd * [::tundra::measure::value_at $times $supply $t0]}]
    set leak_after [expr {-$vdd * [::tundra::measure::value_at $times $supply $t1]}]
    return [expr {$drawn - 0.5 * ($leak_before + $leak_after) * ($t1 - $t0)}]
}

# Measurements of one point of an enable job. The first edge enables the
# output, which leaves the other rail for its value. The second, if `edges`
# is 2, disables it and gives only its energy and the input's charge, because
# the output floats at its value.
proc ::tundra::char::measure_enable {wave arc state params vdd {edges 2}} {
    variable thresholds
    variable settle_share
    set start [start_of enable]
    set from [string tolower [dict get $arc from]]
    set to [string tolower [dict get $arc to]]
    set window [dict get $params window]
    set load [dict get $params load]
    set times [dict get $wave time]
    set supply [dict get $wave i(vvdd)]
    set source [dict get $wave i(v$from)]
    set value [dict get $state value]
    set output_direction [expr {$value ? "rise" : "fall"}]
    set enable_direction [expr {[dict get $state enable] ? "rise" : "fall"}]
    set disable_direction [expr {[dict get $state enable] ? "fall" : "rise"}]

    # an enabled output starts at the other rail
    ::tundra::measure::settled $wave v($to) [expr {$value ? 0.0 : $vdd}] $vdd $start $settle_share

    set result [dict create]
    set windows [list enable $start $enable_direction disable [expr {$start + $window}] $disable_direction]
    foreach {edge begin input_direction} [lrange $windows 0 [expr {3 * $edges - 1}]] {
        set finish [expr {$begin + $window}]
        set energy [drawn $times $supply $begin $finish $vdd]
        if {$edge eq "enable"} {
            set measured [::tundra::measure::edge $wave v($from) v($to) $input_direction $output_direction $vdd $begin $thresholds]
            if {[dict get $measured input_at] > $finish} {
                fail "$from crosses half vdd after its window ends"
            }
            if {[dict get $measured output_at] > $finish} {
                fail "$to crosses half vdd after its window ends"
            }
            ::tundra::measure::settled $wave v($to) [expr {$value ? $vdd : 0.0}] $vdd $finish $settle_share
            if {$output_direction eq "rise"} {
                set energy [expr {$energy - $load * $vdd * $vdd}]
            }
            dict set result $output_direction [dict create \
                delay [expr {[dict get $measured delay] * 1e9}] \
                slew [expr {[dict get $measured slew] * 1e9}] \
                energy [expr {$energy * 1e12}]]
        } else {
            # The disabled output keeps its value, moved only by the enable
            # pin's coupling, so it must stay on its side of half vdd.
            lassign [::tundra::measure::extremes $times [dict get $wave v($to)] $begin $finish] lowest highest
            if {$value ? $lowest < 0.5 * $vdd : $highest > 0.5 * $vdd} {
                fail "$to crosses half vdd while it is disabled"
            }
            dict set result disable_energy [expr {$energy * 1e12}]
        }
        set charge [::tundra::measure::integral $times $source $begin $finish]
        dict set result capacitance_$input_direction [expr {($input_direction eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
    }
    return $result
}

# Measurements of one point of a disable job: the delay from half vdd at the
# enable pin to the driver's current into the clamped output falling to
# release_share of its enabled value. A 0 to Z edge is the rise, 1 to Z the fall.
proc ::tundra::char::measure_disable {wave arc state params vdd} {
    variable thresholds
    variable release_share
    variable least_drive
    variable start
    set from [string tolower [dict get $arc from]]
    set to [string tolower [dict get $arc to]]
    set finish [expr {$start + [dict get $params window]}]
    set times [dict get $wave time]
    set current [dict get $wave i(vclamp_$to)]
    set value [dict get $state value]
    set input_direction [expr {[dict get $state enable] ? "fall" : "rise"}]

    set input_at [::tundra::measure::cross $times [dict get $wave v($from)] [expr {[lindex $thresholds 0] * $vdd}] $input_direction $start]
    if {$input_at > $finish} {
        fail "$from crosses half vdd after its window ends"
    }

    # a driver that drives high pushes current into the clamp, one that drives low draws it
    set enabled [::tundra::measure::value_at $times $current $start]
    if {($value ? $enabled : -$enabled) < $least_drive} {
        fail "$to, driven [expr {$value ? "high" : "low"}], gives [format %.4g $enabled] A into half vdd, which is no driver"
    }
    set level [expr {$release_share * $enabled}]
    set left [::tundra::measure::value_at $times $current $finish]
    if {abs($left) > abs($level)} {
        fail "$to is still driven with [format %.4g $left] A when its window ends"
    }
    set released [::tundra::measure::cross $times $current $level [expr {$value ? "fall" : "rise"}] $start]
    return [dict create [expr {$value ? "fall" : "rise"}] [dict create delay [expr {($released - $input_at) * 1e9}]]]
}

# Charge over swing of a pin's own source in both windows, in pF
proc ::tundra::char::measure_capacitance {wave pin params vdd} {
    variable start
    set node [string tolower $pin]
    set window [dict get $params window]
    set times [dict get $wave time]
    set source [dict get $wave i(v$node)]
    set result [dict create]
    foreach {begin direction} [list $start rise [expr {$start + $window}] fall] {
        set charge [::tundra::measure::integral $times $source $begin [expr {$begin + $window}]]
        dict set result capacitance_$direction [expr {($direction eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
    }
    return $result
}

# Tables of an arc from its points: at each slew and load, the side state
# with the longest delay of that output edge gives the delay, the slew and
# the energy of the edge. `edges` lists for each state the output edges it
# gives; by default every state gives both.
proc ::tundra::char::arc_tables {arc grid results {figures {delay slew energy}} {edges {}}} {
    set slews [llength [dict get $grid slews]]
    set loads [llength [dict get $grid loads]]
    set states [llength [dict get $arc states]]
    if {$edges eq ""} {
        set edges [lrepeat $states {rise fall}]
    }
    set tables [dict create]
    foreach edge {rise fall} {
        set givers {}
        for {set s 0} {$s < $states} {incr s} {
            if {$edge in [lindex $edges $s]} {
                lappend givers $s
            }
        }
        if {![llength $givers]} {
            fail "arc [dict get $arc from] to [dict get $arc to]: no state gives a $edge edge"
        }
        foreach figure [list {*}$figures state] {
            dict set tables $edge $figure [lrepeat $slews [lrepeat $loads {}]]
        }
        for {set i 0} {$i < $slews} {incr i} {
            for {set j 0} {$j < $loads} {incr j} {
                set worst {}
                foreach s $givers {
                    set key [list $s $i $j]
                    if {![dict exists $results $key]} {
                        fail "arc [dict get $arc from] to [dict get $arc to]: no result for state $s at slew $i, load $j"
                    }
                    if {![dict exists $results $key $edge]} {
                        fail "arc [dict get $arc from] to [dict get $arc to]: state $s gives no $edge edge at slew $i, load $j"
                    }
                    set point [dict get $results $key $edge]
                    if {$worst eq "" || [dict get $point delay] > [dict get $worst delay]} {
                        set worst [dict set point state $s]
                    }
                }
                foreach figure [list {*}$figures state] {
                    set row [dict get $tables $edge $figure]
                    lset row $i $j [dict get $worst $figure]
                    dict set tables $edge $figure $row
                }
            }
        }
    }
    return $tables
}

# Output edges that each state of a three-state arc gives on enable and on
# disable: Z to 1 is an enable rise, 0 to Z a disable rise
proc ::tundra::char::three_state_edges {arc} {
    set enable {}
    set disable {}
    foreach state [dict get $arc states] {
        lappend enable [expr {[dict get $state value] ? "rise" : "fall"}]
        lappend disable [expr {[dict get $state value] ? "fall" : "rise"}]
    }
    return [list $enable $disable]
}

# Disable tables from points keyed by state and slew. The delay does not
# depend on the load, so each row repeats its value at every load.
proc ::tundra::char::disable_tables {arc grid results} {
    set single [dict create]
    dict for {key point} $results {
        dict set single [list {*}$key 0] $point
    }
    lassign [three_state_edges $arc] enable_edges disable_edges
    set tables [arc_tables $arc [dict create slews [dict get $grid slews] loads {0}] $single delay $disable_edges]
    set loads [llength [dict get $grid loads]]
    dict for {edge figures} $tables {
        dict for {figure rows} $figures {
            dict set tables $edge $figure [lmap row $rows {lrepeat $loads [lindex $row 0]}]
        }
    }
    return $tables
}

# Energy of the disable edges at the nominal load, the greatest over the
# states at each slew, by the direction of the enable pin's edge
proc ::tundra::char::disable_energy {arc grid results} {
    variable nominal
    set slews [llength [dict get $grid slews]]
    set energies [dict create]
    set s 0
    foreach state [dict get $arc states] {
        set direction [expr {[dict get $state enable] ? "fall" : "rise"}]
        if {![dict exists $energies $direction]} {
            dict set energies $direction [lrepeat $slews {}]
        }
        set row [dict get $energies $direction]
        for {set i 0} {$i < $slews} {incr i} {
            set key [list $s $i [dict get $nominal load]]
            if {![dict exists $results $key disable_energy]} {
                fail "arc [dict get $arc from] to [dict get $arc to]: no disable energy for state $s at slew $i"
            }
            set energy [dict get $results $key disable_energy]
            if {[lindex $row $i] eq "" || $energy > [lindex $row $i]} {
                lset row $i $energy
            }
        }
        dict set energies $direction $row
        incr s
    }
    return $energies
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
    set id [dict get $job id]
    set type [dict get $job type]
    if {$type ni {arc enable disable capacitance leakage}} {
        fail "$id: job type $type is not known"
    }
    set deck [file join $folder $id.sp]
    ::tundra::write_file $deck [dict get $job deck]
    set vdd [dict get $job vdd]
    set session [::tundra::session::open $folder $deck]
    set results [dict create]
    set runs 0
    set status [catch {
        if {$type eq "leakage"} {
            set results [run_leakage $session $job]
            set runs [llength [dict get $job points]]
        } else {
            if {$type eq "capacitance"} {
                set pin [string tolower [dict get $job pin]]
                set vectors [list v($pin) i(v$pin)]
            } else {
                set arc [dict get $job arc]
                set from [string tolower [dict get $arc from]]
                set to [string tolower [dict get $arc to]]
                set vectors [expr {$type eq "disable" ? [list v($from) i(vclamp_$to)] : [list v($from) v($to) i(vvdd) i(v$from)]}]
            }
            set wave_path [file join $folder $id.wave]
            foreach point [dict get $job points] {
                set params [dict get $point params]
                if {$type eq "arc"} {
                    set state [lindex [dict get $arc states] [dict get $point state]]
                    dict for {pin value} [dict get $state side] {
                        dict set params level_[string tolower $pin] $value
                    }
                }
                set commands {}
                dict for {name value} $params {
                    lappend commands "alterparam $name=$value"
                }
                if {[dict exists $point edges]} {
                    set edges [dict get $point edges]
                } else {
                    set edges [expr {$type eq "disable" ? 1 : 2}]
                }
                set stop [expr {[start_of $type] + $edges * [dict get $params window] + 1e-11}]
                file delete $wave_path
                lappend commands reset "tran 1e-12 $stop 0 $max_step" \
                    "wrdata [file tail $wave_path] [join $vectors { }]"
                ::tundra::session::run $session [join $commands \n]
                incr runs
                if {$type eq "capacitance"} {
                    set key [state_when [dict get $point state]]
                    set where "state $key"
                } elseif {$type eq "disable"} {
                    set key [list [dict get $point state] [dict get $point slew]]
                    set where "state [dict get $point state], slew [dict get $point slew]"
                } else {
                    set key [list [dict get $point state] [dict get $point slew] [dict get $point load]]
                    set where "state [dict get $point state], slew [dict get $point slew], load [dict get $point load]"
                }
                if {[catch {
                    set wave [::tundra::measure::read_wrdata $wave_path $vectors]
                    switch -- $type {
                        arc {set measured [measure_arc $wave $arc $state [dict get $point params] $vdd]}
                        enable {set measured [measure_enable $wave $arc [lindex [dict get $arc states] [dict get $point state]] $params $vdd $edges]}
                        disable {set measured [measure_disable $wave $arc [lindex [dict get $arc states] [dict get $point state]] $params $vdd]}
                        capacitance {set measured [measure_capacitance $wave [dict get $job pin] $params $vdd]}
                    }
                } message]} {
                    fail "$id at $where: $message"
                }
                dict set results $key $measured
            }
        }
    } message options]
    ::tundra::session::close $session
    if {$status} {
        return -options $options $message
    }
    return [dict create id $id results $results runs $runs]
}

# Leakage of every input state, one operating point each
proc ::tundra::char::run_leakage {session job} {
    set id [dict get $job id]
    set vdd [dict get $job vdd]
    set results {}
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
        if {[catch {leakage_from $lines $voltages} power]} {
            fail "$id at [state_when [dict get $point state]]: $power"
        }
        lappend results [list [dict get $point state] $power]
    }
    return $results
}

proc ::tundra::char::job_id {cell corner what} {
    return "${cell}_${corner}_$what"
}

# Pins whose capacitance no arc measures: inputs that start no arc, and
# three-state outputs
proc ::tundra::char::capacitance_pins {description} {
    set moved [lsort -unique [lmap arc [dict get $description arcs] {dict get $arc from}]]
    set pins {}
    foreach pin [dict get $description inputs] {
        if {$pin ni $moved} {
            lappend pins $pin
        }
    }
    return [concat $pins [dict keys [dict get $description three_states]]]
}

# Jobs of one cell at one corner: one for each arc, or an enable and a
# disable job for a three-state arc, one for each pin of capacitance_pins,
# and the leakage
proc ::tundra::char::jobs {description corner header netlist grid} {
    set name [dict get $description name]
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set jobs {}
    set number 0
    foreach arc [dict get $description arcs] {
        set id [job_id $name $corner_name arc[incr number]]
        set from [dict get $arc from]
        set to [dict get $arc to]
        if {[dict get $arc type] eq "combinational"} {
            lappend jobs [dict create id $id type arc vdd $vdd arc $arc \
                deck [deck $description $corner $header $netlist $from] \
                points [arc_points $arc $grid]]
        } else {
            lappend jobs [dict create id $id type enable vdd $vdd arc $arc \
                deck [deck $description $corner $header $netlist $from enable $to] \
                points [enable_points $arc $grid]]
            lappend jobs [dict create id ${id}_disable type disable vdd $vdd arc $arc \
                deck [deck $description $corner $header $netlist $from disable $to] \
                points [disable_points $arc $grid]]
        }
    }
    foreach pin [capacitance_pins $description] {
        set mode [expr {$pin in [dict get $description outputs] ? "output" : "plain"}]
        lappend jobs [dict create id [job_id $name $corner_name cap_$pin] type capacitance vdd $vdd pin $pin \
            deck [deck $description $corner $header $netlist $pin $mode] \
            points [capacitance_points $description $pin $grid]]
    }
    lappend jobs [dict create id [job_id $name $corner_name leakage] type leakage vdd $vdd \
        deck [deck $description $corner $header $netlist] \
        points [leakage_points $description]]
    return $jobs
}

proc ::tundra::char::job_results {results id where} {
    if {![dict exists $results $id]} {
        fail "$where: no result of $id"
    }
    return [dict get $results $id results]
}

# Greatest rise and fall of two capacitances, either of which may be empty
proc ::tundra::char::greater {first second} {
    if {$first eq ""} {
        return $second
    }
    foreach edge {rise fall} {
        if {[dict get $second $edge] > [dict get $first $edge]} {
            dict set first $edge [dict get $second $edge]
        }
    }
    return $first
}

# The Liberty data of one cell at one corner from its jobs' results
proc ::tundra::char::library {plan corner results} {
    variable max_step
    variable options
    variable hold
    variable enable_start
    variable release_share
    set description [dict get $plan description]
    set grid [dict get $plan grid]
    set name [dict get $description name]
    set corner_name [dict get $corner name]
    set where "$name at $corner_name"

    set outputs [dict create]
    foreach pin [dict get $description outputs] {
        dict set outputs $pin [dict create function [dict get $description functions $pin] arcs {}]
        if {[dict exists $description three_states $pin]} {
            dict set outputs $pin three_state [dict get $description three_states $pin]
        }
    }
    set capacitances [dict create]
    set powers [dict create]
    set number 0
    foreach arc [dict get $description arcs] {
        set id [job_id $name $corner_name arc[incr number]]
        set points [job_results $results $id $where]
        set pin [dict get $arc from]
        set to [dict get $arc to]
        set when [dict get $arc when]
        set arcs [dict get $outputs $to arcs]
        if {[dict get $arc type] eq "combinational"} {
            lappend arcs [dict create type combinational related $pin sense [dict get $arc sense] when $when \
                tables [arc_tables $arc $grid $points]]
        } else {
            lassign [three_state_edges $arc] enable_edges
            lappend arcs \
                [dict create type three_state_enable related $pin sense [dict get $arc sense] when $when \
                    tables [arc_tables $arc $grid $points {delay slew energy} $enable_edges]] \
                [dict create type three_state_disable related $pin sense [dict get $arc disable_sense] when $when \
                    tables [disable_tables $arc $grid [job_results $results ${id}_disable $where]]]
            dict for {direction energies} [disable_energy $arc $grid $points] {
                if {[dict exists $powers $pin $direction]} {
                    set energies [lmap old [dict get $powers $pin $direction] new $energies {expr {max($old, $new)}}]
                }
                dict set powers $pin $direction $energies
            }
        }
        dict set outputs $to arcs $arcs
        dict set capacitances $pin [greater [expr {[dict exists $capacitances $pin] ? [dict get $capacitances $pin] : ""}] \
            [arc_capacitance $arc $points]]
    }
    foreach pin [capacitance_pins $description] {
        set capacitance ""
        dict for {state point} [job_results $results [job_id $name $corner_name cap_$pin] $where] {
            set capacitance [greater $capacitance [dict create rise [dict get $point capacitance_rise] fall [dict get $point capacitance_fall]]]
        }
        if {$capacitance eq ""} {
            fail "$where: no state of $pin gives a capacitance"
        }
        if {$pin in [dict get $description outputs]} {
            dict set outputs $pin capacitance $capacitance
        } else {
            dict set capacitances $pin $capacitance
        }
    }
    set inputs [dict create]
    foreach pin [dict get $description inputs] {
        if {![dict exists $capacitances $pin]} {
            fail "$name: input $pin has no arc and no capacitance job, so its capacitance is not measured"
        }
        dict set inputs $pin [dict get $capacitances $pin]
        if {[dict exists $powers $pin]} {
            dict set inputs $pin power [dict get $powers $pin]
        }
    }

    set leakage {}
    foreach state [job_results $results [job_id $name $corner_name leakage] $where] {
        lassign $state inputs_state power
        lappend leakage [list [state_when $inputs_state] $power]
    }

    set header [list \
        "Generated by tundra/characterise.tcl from the netlist that signoff extract writes for $name." \
        "ngspice 45 with the kit's models at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C, maximum step [format %g [expr {$max_step * 1e12}]] ps, $options." \
        "Cell wiring is Magic's nominal R and C at both corners: the kit's res and cap corners select only resistor and MIM models, which this cell does not use."]
    if {[dict size [dict get $description three_states]]} {
        lappend header \
            "Three-state outputs: an enable edge starts with the output pulled from its floating level to the other rail through [format %g [expr {$hold * 1e3}]] mS from 20 ps and let go 40 ps before the enable pin moves at [format %g [expr {$enable_start * 1e12}]] ps. A disable delay runs from 50 % of the enable pin until the driver's current into the output, clamped at half vdd, has fallen to [format %g [expr {$release_share * 100}]] % of its enabled value, so it does not depend on the load. The energy of a disable edge is the enable pin's internal power, the greatest over the side states at the nominal load. An output's capacitance is charge over swing with the output disabled."
    }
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
