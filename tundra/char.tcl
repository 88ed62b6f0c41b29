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
    # Window of an edge: base (s) + ramps * the input's ramp + per_farad (s/F)
    # * the load. An output that has not settled when its window ends fails.
    variable window_base 5e-10
    variable window_ramps 1.5
    variable window_per_farad 2.5e4
    variable start 1e-10
    variable options "klu method=gear reltol=1e-4 trtol=1 abstol=1e-12 vntol=1e-7 chgtol=1e-16"
    variable max_step 5e-11
    # estimated worker seconds of one part of a job
    variable part_cost 6.0
    # Each measured source has an integrator of its current: a capacitor (F)
    # charged by a B source, with a resistor (ohm) that carries the operating
    # point's current, so that the simulator integrates the charge with its
    # own steps and not from samples 50 ps apart.
    variable integrator {1e-9 1e5}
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

    # Flip-flops. Setup and hold are taken on three of the grid's slews, by
    # index, for the data pin and the clock alike, at the nominal load.
    variable constraint_slews {0 2 4}
    # a constraint's bisection stops once its bracket is this narrow (s)
    variable resolution 5e-13
    # a capture works while its clock-to-output delay is at most this share
    # longer than with the data settled long before the edge
    variable push_out 0.1
    # and while the output ends within this share of vdd of the new level
    variable captured_share 0.1
    # Constraint runs last 1.5 periods of two windows each: the clock loads
    # the old level at the start and rises again one period later. The data
    # settles this share of a period before that edge, and the searches start
    # from these shares of a period on either side of it.
    variable settled_share 0.375
    variable brackets {setup {0.25 -0.25} hold {0.25 -0.125}}
    # slots of a sequence deck, in each of which every input may move once
    variable slots 7
    # A flip-flop's state cannot be set at an operating point, so its leakage
    # is read at the end of a transient, this long after the last edge, with
    # a maximum step of a hundredth of it. Nodes between off devices relax
    # slowly: in a run of the extracted tdcsmp_x1 at tt with D, CLK and Q
    # high, the supply current was 1.8 nA 10 ns after the last edge, 0.31 nA
    # after 1 us and 0.293 nA after 10 us.
    variable leakage_settle 1e-5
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
        if {$key ni {outputs arcs ff}} {
            fail "$name: the characteriser does not handle '$key' yet"
        }
    }
    set ff {}
    if {[dict exists $timing ff]} {
        set ff [flip_flop $name [dict get $timing ff] $inputs]
        dict for {pin output} [dict get $timing outputs] {
            if {[dict exists $output three_state]} {
                fail "$name: output $pin: a three-state flip-flop output is not handled yet"
            }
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
        if {[llength $ff]} {
            lappend arcs [clocked_arc $name $ff $from $to $function $when]
            continue
        }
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
    set constraints {}
    if {[llength $ff]} {
        foreach pin [dict get $ff data] {
            lappend constraints [dict create pin $pin related [dict get $ff clocked_on] \
                states [states [dict get $ff inputs] [dict get $ff next_state] $pin]]
        }
    }
    return [dict create name $name drive [dict get $cell drive] inputs $inputs outputs $outputs \
        functions [dict map {pin output} [dict get $timing outputs] {dict get $output function}] \
        three_states $three_states arcs $arcs ff $ff constraints $constraints]
}

# A flip-flop that takes next_state, a function of the other inputs, at the
# rising edge of the pin it is clocked on. `data` lists the pins that
# next_state depends on, each of which gets setup and hold constraints.
proc ::tundra::char::flip_flop {name ff inputs} {
    foreach key [dict keys $ff] {
        if {$key ni {states clocked_on next_state}} {
            fail "$name: ff: the characteriser does not handle '$key' yet"
        }
    }
    foreach key {states clocked_on next_state} {
        if {![dict exists $ff $key]} {
            fail "$name: ff has no $key"
        }
    }
    set names [dict get $ff states]
    if {[llength $names] != 2 || [lindex $names 0] eq [lindex $names 1]} {
        fail "$name: ff states must be two names, the state and its inverse, not '$names'"
    }
    foreach state $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $state] || $state in $inputs} {
            fail "$name: ff state '$state' must be a name that is no input pin"
        }
    }
    set clock [dict get $ff clocked_on]
    if {$clock ni $inputs} {
        fail "$name: ff is clocked on '$clock', but only the rising edge of one input pin is handled"
    }
    set others [lsearch -all -inline -not -exact $inputs $clock]
    set next [dict get $ff next_state]
    foreach state [assignments $others] {
        if {[catch {evaluate $next $state} message]} {
            fail "$name: ff next_state: $message"
        }
    }
    set data {}
    foreach pin $others {
        if {![catch {states $others $next $pin}]} {
            lappend data $pin
        }
    }
    if {![llength $data]} {
        fail "$name: ff next_state '$next' depends on no input"
    }
    return [dict create states $names clocked_on $clock next_state $next inputs $others data $data]
}

# Value of an output of a flip-flop whose state is `state`
proc ::tundra::char::stored {ff function state} {
    lassign [dict get $ff states] name inverse
    evaluate $function [dict create $name $state $inverse [expr {!$state}]]
}

# The clock-to-output arc of a flip-flop. Each state sets the side pins and
# gives the output after the first data pin is captured low and high; the
# clock job captures low, high and low again.
proc ::tundra::char::clocked_arc {name ff from to function when} {
    if {$from ne [dict get $ff clocked_on]} {
        fail "$name: arc from $from to $to: a flip-flop's output moves only on its clock, [dict get $ff clocked_on]"
    }
    if {$when ne ""} {
        fail "$name: arc from $from to $to: a clocked arc with a when is not handled yet"
    }
    lassign [dict get $ff states] state inverse
    if {[catch {stored $ff $function 0} low] || [catch {stored $ff $function 1} high]} {
        fail "$name: output $to: its function '$function' must name only $state and $inverse"
    }
    if {$low == $high} {
        fail "$name: output $to: its function '$function' does not follow $state"
    }
    set data [lindex [dict get $ff data] 0]
    set states {}
    foreach state [states [dict get $ff inputs] [dict get $ff next_state] $data] {
        lappend states [dict create side [dict get $state side] data $data \
            low [stored $ff $function [dict get $state low]] high [stored $ff $function [dict get $state high]]]
    }
    return [dict create from $from to $to when {} type rising_edge states $states sense non_unate]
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
# parameter, so the session steps through its grid by setting the sources
# from it (point_commands). The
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
    set measured [list vdd]
    if {$moving ne ""} {
        lappend measured [string tolower $moving]
    }
    lappend lines {*}[integrators $measured]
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

# Integrator lines of the sources v<NAME> for each NAME
proc ::tundra::char::integrators {names} {
    variable integrator
    lassign $integrator farads ohms
    set lines {}
    foreach name $names {
        lappend lines "bcharge_$name charge_$name 0 i=i(v$name)" "ccharge_$name charge_$name 0 $farads" \
            "rcharge_$name charge_$name 0 $ohms"
    }
    return $lines
}

# Charge into the positive terminal of source v<NAME> from t0 to t1, in C,
# read from its integrator. The resistor carries the operating point's
# current, which is added back.
proc ::tundra::char::charge {wave name t0 t1} {
    variable integrator
    set farads [lindex $integrator 0]
    set times [dict get $wave time]
    foreach vector [list v(charge_$name) i(v$name)] {
        if {![dict exists $wave $vector]} {
            fail "the waveform has no $vector"
        }
    }
    set integral [dict get $wave v(charge_$name)]
    set change [expr {[::tundra::measure::value_at $times $integral $t1] - [::tundra::measure::value_at $times $integral $t0]}]
    expr {-$farads * $change + [lindex [dict get $wave i(v$name)] 0] * ($t1 - $t0)}
}

# Window of one edge: the input's ramp, then the output's delay and its
# settling, which grow with the ramp and the load
proc ::tundra::char::window {ramp load} {
    variable window_base
    variable window_ramps
    variable window_per_farad
    expr {$window_base + $window_ramps * $ramp + $window_per_farad * $load}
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
        # an output driven by its own source carries no load, but the others do
        set params [dict create ramp $ramp window [window $ramp $load]]
        if {!$output || [llength [dict get $description outputs]] > 1} {
            dict set params load $load
        }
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

        set energy [drawn $wave $begin $finish $vdd]
        if {$output_direction eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        set charge [charge $wave $from $begin $finish]
        set capacitance [expr {($input_direction eq "rise" ? -$charge : $charge) / $vdd}]

        dict set result $output_direction [dict create \
            delay [expr {[dict get $measured delay] * 1e9}] \
            slew [expr {[dict get $measured slew] * 1e9}] \
            energy [expr {$energy * 1e12}]]
        dict set result capacitance_$input_direction [expr {$capacitance * 1e12}]
    }
    return $result
}

# What vdd gives from t0 to t1, in J
proc ::tundra::char::drawn {wave t0 t1 vdd} {
    expr {-$vdd * [charge $wave vdd $t0 $t1]}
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
        set energy [drawn $wave $begin $finish $vdd]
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
        set charge [charge $wave $from $begin $finish]
        dict set result capacitance_$input_direction [expr {($input_direction eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
    }
    return $result
}

# Measurements of one point of a disable job: the delay from half vdd at the
# enable pin to the driver's current into the clamped output falling to
# release_share of its enabled value and staying below it until the window
# ends: the last such fall of the signed current. A 0 to Z edge is the rise,
# 1 to Z the fall.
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
    # A fast enable edge can couple a dip below the level before the driver
    # lets go, so the first crossing is not the release. The current is at
    # its enabled value at the start and past the level at the end, so a
    # last crossing exists and lies between them.
    set released [::tundra::measure::cross_before $times $current $level [expr {$value ? "fall" : "rise"}] $finish]
    return [dict create [expr {$value ? "fall" : "rise"}] [dict create delay [expr {($released - $input_at) * 1e9}]]]
}

# Charge over swing of a pin's own source in both windows, in pF
proc ::tundra::char::measure_capacitance {wave pin params vdd} {
    variable start
    set node [string tolower $pin]
    set window [dict get $params window]
    set times [dict get $wave time]
    set result [dict create]
    foreach {begin direction} [list $start rise [expr {$start + $window}] fall] {
        set charge [charge $wave $node $begin [expr {$begin + $window}]]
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

# What a session needs to step a deck from point to point without a reset:
# the defaults of its parameters, and each source or capacitor whose value is
# an expression of them, as the deck writes it
proc ::tundra::char::stepping {deck} {
    set defaults [dict create]
    set sources {}
    foreach line [split $deck \n] {
        if {[string match .param* $line]} {
            foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set defaults $name $value
            }
        } elseif {[regexp {^([vc]\w*)\s+\S+\s+\S+\s+pwl\((.*)\)$} $line -> name body]} {
            lappend sources [list $name pwl [regexp -all -inline {\S+} $body]]
        } elseif {[regexp {^([vc]\w*)\s+\S+\s+\S+\s+(\{[^\}]*\})$} $line -> name value]} {
            lappend sources [list $name value [list $value]]
        } elseif {[string first \{ $line] >= 0 && ![regexp {^[*.]} $line]} {
            fail "deck line '$line' holds a parameter that cannot be stepped"
        }
    }
    dict create defaults $defaults sources $sources
}

# Value of one of the deck's expressions, such as {start+window+ramp}
proc ::tundra::char::expression_value {text values} {
    set expression [string trim $text "{}"]
    foreach name [regexp -all -inline {\m[A-Za-z_]\w*} $expression] {
        if {![dict exists $values $name]} {
            fail "'$text' names $name, which has no value"
        }
    }
    array set value $values
    regsub -all {\m([A-Za-z_]\w*)} $expression {$value(\1)} expression
    if {[catch {expr $expression} result]} {
        fail "'$text' cannot be evaluated: $result"
    }
    return $result
}

# ngspice commands that set every stepped source to a point's parameters.
# alter needs no reset, which would read the whole deck again for every
# point, and each analysis starts from its own operating point.
proc ::tundra::char::point_commands {stepping params} {
    set defaults [dict get $stepping defaults]
    set read {}
    foreach source [dict get $stepping sources] {
        foreach expression [lindex $source 2] {
            lappend read {*}[regexp -all -inline {\m[A-Za-z_]\w*} $expression]
        }
    }
    dict for {name value} $params {
        if {![dict exists $defaults $name]} {
            fail "parameter $name is not in the deck"
        }
        if {$name ni $read} {
            fail "parameter $name is read by no source of the deck"
        }
    }
    set values [dict merge $defaults $params]
    set commands {}
    foreach source [dict get $stepping sources] {
        lassign $source name kind expressions
        set numbers [lmap expression $expressions {format %.15g [expression_value $expression $values]}]
        if {$kind eq "pwl"} {
            foreach {time -} [lrange $numbers 2 end] {previous -} $numbers {
                if {$time ne "" && $time <= $previous} {
                    fail "$name: its time points do not increase at $time s"
                }
            }
            lappend commands "alter @$name\[pwl\] = \[ [join $numbers] \]"
        } else {
            lappend commands "alter $name = [lindex $numbers 0]"
        }
    }
    return $commands
}

# Runs one job in a worker's folder with one ngspice session, and returns its
# results and the number of analyses
proc ::tundra::char::run_job {folder job} {
    variable max_step
    set id [dict get $job id]
    set type [dict get $job type]
    if {$type ni {arc enable disable capacitance leakage clock pin held constraint}} {
        fail "$id: job type $type is not known"
    }
    set deck [file join $folder $id.sp]
    ::tundra::write_file $deck [dict get $job deck]
    set vdd [dict get $job vdd]
    set stepping [stepping [dict get $job deck]]
    set session [::tundra::session::open $folder $deck]
    dict set session stepping $stepping
    set results [dict create]
    set runs 0
    set status [catch {
        if {$type in {clock pin held constraint}} {
            lassign [run_flip_flop_job $session $folder $job] results runs
        } elseif {$type eq "leakage"} {
            set results [run_leakage $session $job]
            set runs [llength [dict get $job points]]
        } else {
            if {$type eq "capacitance"} {
                set pin [string tolower [dict get $job pin]]
                set vectors [list v($pin) i(v$pin) v(charge_$pin)]
            } else {
                set arc [dict get $job arc]
                set from [string tolower [dict get $arc from]]
                set to [string tolower [dict get $arc to]]
                set vectors [expr {$type eq "disable" ? [list v($from) i(vclamp_$to)] \
                    : [list v($from) v($to) i(vvdd) i(v$from) v(charge_vdd) v(charge_$from)]}]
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
                set commands [point_commands $stepping $params]
                if {[dict exists $point edges]} {
                    set edges [dict get $point edges]
                } else {
                    set edges [expr {$type eq "disable" ? 1 : 2}]
                }
                set stop [expr {[start_of $type] + $edges * [dict get $params window] + 1e-11}]
                file delete $wave_path
                lappend commands "tran 1e-12 $stop 0 $max_step" \
                    "wrdata [file tail $wave_path] [join $vectors { }]" "destroy all"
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
        set commands [point_commands [dict get $session stepping] [dict get $point params]]
        set voltages [dict create vvdd $vdd]
        dict for {name value} [dict get $point params] {
            dict set voltages v[string range $name 6 end] [expr {$value * $vdd}]
        }
        set currents {}
        foreach source [dict keys $voltages] {
            lappend currents i($source)
        }
        lappend commands op "print [join $currents { }]" "destroy all"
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
    if {[dict exists $description ff] && [llength [dict get $description ff]]} {
        return [flip_flop_jobs $description $corner $header $netlist $grid]
    }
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

# Estimated cost of a job in seconds of one worker, from the transients it
# runs and the time that each simulates. It only orders and cuts the jobs.
proc ::tundra::char::job_cost {job} {
    variable brackets
    set type [dict get $job type]
    set cost 0.0
    foreach point [dict get $job points] {
        if {$type eq "leakage"} {
            set cost [expr {$cost + 0.05}]
            continue
        }
        set params [dict get $point params]
        if {$type eq "constraint"} {
            set period [dict get $params period]
            lassign [dict get $brackets setup] safe unsafe
            set runs [expr {3 + [halvings [expr {$safe * $period}] [expr {$unsafe * $period}]]}]
            set cost [expr {$cost + $runs * (0.5 + 0.03e9 * 1.5 * $period)}]
            continue
        }
        set edges [expr {[dict exists $point edges] ? [dict get $point edges] : ($type eq "disable" ? 1 : 2)}]
        set simulated [expr {[start_of $type] + $edges * [dict get $params window]}]
        # an enable run first pulls its output to the other rail and lets go
        if {$type eq "enable"} {
            incr edges 2
        }
        set cost [expr {$cost + 0.2 + 0.08 * $edges + 0.03e9 * $simulated}]
    }
    return $cost
}

# A job cut into parts of consecutive points, each of at most part_cost
# where its points allow, so that no worker is left with a long job at the
# end. The parts do not depend on the number of workers, so a run gives the
# same figures on any machine. Leakage runs stay whole.
proc ::tundra::char::parts {job} {
    variable part_cost
    if {[dict get $job type] in {leakage held}} {
        return [list $job]
    }
    set parts {}
    set points {}
    set cost 0.0
    foreach point [dict get $job points] {
        set one [job_cost [dict replace $job points [list $point]]]
        if {[llength $points] && $cost + $one > $part_cost} {
            lappend parts [dict replace $job points $points]
            set points {}
            set cost 0.0
        }
        lappend points $point
        set cost [expr {$cost + $one}]
    }
    if {[llength $points]} {
        lappend parts [dict replace $job points $points]
    }
    return $parts
}

# One job's result from its parts' results, keyed by part number and merged
# in that order, whatever order they finished in
proc ::tundra::char::merged_parts {numbered} {
    set merged ""
    foreach number [lsort -integer [dict keys $numbered]] {
        set result [dict get $numbered $number]
        if {$merged eq ""} {
            set merged $result
            continue
        }
        dict set merged results [dict merge [dict get $merged results] [dict get $result results]]
        dict set merged runs [expr {[dict get $merged runs] + [dict get $result runs]}]
    }
    return $merged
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
    if {[dict exists $description ff] && [llength [dict get $description ff]]} {
        return [flip_flop_library $plan $corner $results]
    }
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

    set header [header_lines $name $corner]
    if {[dict size [dict get $description three_states]]} {
        lappend header \
            "Three-state outputs: an enable edge starts with the output pulled from its floating level to the other rail through [format %g [expr {$hold * 1e3}]] mS from 20 ps and let go 40 ps before the enable pin moves at [format %g [expr {$enable_start * 1e12}]] ps. A disable delay runs from 50 % of the enable pin until the driver's current into the output, clamped at half vdd, has fallen to [format %g [expr {$release_share * 100}]] % of its enabled value and stays below it, so it does not depend on the load. The energy of a disable edge is the enable pin's internal power, the greatest over the side states at the nominal load. An output's capacitance is charge over swing with the output disabled."
    }
    return [dict create name tundra_${name}_$corner_name corner $corner header $header \
        comment "tundra-pll $name, $corner_name, nominal cell wiring" \
        slews [dict get $grid slews] loads [dict get $grid loads] \
        cell [dict create name $name area [dict get $plan area] leakage $leakage inputs $inputs outputs $outputs]]
}

proc ::tundra::char::header_lines {name corner} {
    variable max_step
    variable options
    list "Generated by tundra/characterise.tcl from the netlist that signoff extract writes for $name." \
        "ngspice 45 with the kit's models at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C, maximum step [format %g [expr {$max_step * 1e12}]] ps, $options." \
        "Cell wiring is Magic's nominal R and C at both corners: the kit's res and cap corners select only resistor and MIM models, which this cell does not use."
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

# Flip-flops

# Deck of a flip-flop job whose inputs move in slots. Slot K starts K windows
# after `start`, and in it each input ramps from level_PIN_K to
# level_PIN_K+1 over its own ramp, so an input that keeps its level makes no
# edge there.
proc ::tundra::char::sequence_deck {description corner header netlist} {
    variable options
    variable slots
    set name [dict get $description name]
    set ports [subckt_ports $netlist $name]
    set lines [list "* tundra characterisation of $name at [dict get $corner name]" $header \
        ".param load=1e-15 window=1e-9 start=[start_of plain]"]
    foreach pin [dict get $description inputs] {
        set node [string tolower $pin]
        set levels {}
        for {set k 0} {$k <= $slots} {incr k} {
            lappend levels level_${node}_$k=0
        }
        lappend lines ".param ramp_$node=1e-10 [join $levels]"
    }
    lappend lines ".include \"$netlist\"" "xdut [string tolower $ports] $name" "vvdd vdd 0 {vdd}" "vvss vss 0 0" \
        {*}[integrators [concat vdd [string tolower [dict get $description inputs]]]]
    foreach pin [dict get $description inputs] {
        set node [string tolower $pin]
        set points [list 0 "{level_${node}_0*vdd}"]
        for {set k 0} {$k < $slots} {incr k} {
            lappend points "{start+$k*window}" "{level_${node}_$k*vdd}" \
                "{start+$k*window+ramp_$node}" "{level_${node}_[expr {$k + 1}]*vdd}"
        }
        lappend lines "v$node $node 0 pwl([join $points])"
    }
    foreach pin [dict get $description outputs] {
        set node [string tolower $pin]
        lappend lines "cload_$node $node 0 {load}"
    }
    lappend lines ".option $options" ".end"
    return "[join $lines \n]\n"
}

# Deck of a constraint job. The clock rises at `start` to load the output
# with the data's old level, falls half a period later and rises again with
# its 50 % crossing at `capture`. The data pin moves from its old to its new
# level at `first` and to its last level at `second`, both 50 % crossings.
proc ::tundra::char::constraint_deck {description corner header netlist pin} {
    variable options
    set name [dict get $description name]
    set clock [dict get $description ff clocked_on]
    if {$pin ni [dict get $description ff data]} {
        fail "$name: a constraint deck moves a data pin of the flip-flop, not '$pin'"
    }
    set ports [subckt_ports $netlist $name]
    set clock_node [string tolower $clock]
    set node [string tolower $pin]
    set lines [list "* tundra characterisation of $name at [dict get $corner name]" $header \
        ".param load=1e-15 start=[start_of plain] period=2e-9 capture=2.1e-9 first=1e-9 second=3e-9" \
        ".param ramp_$clock_node=1e-10 ramp_$node=1e-10 level_old=0 level_new=1 level_last=1"]
    set sides [lsearch -all -inline -not -exact [dict get $description inputs] $clock]
    set sides [lsearch -all -inline -not -exact $sides $pin]
    foreach side $sides {
        lappend lines ".param level_[string tolower $side]=0"
    }
    lappend lines ".include \"$netlist\"" "xdut [string tolower $ports] $name" "vvdd vdd 0 {vdd}" "vvss vss 0 0"
    set ramp ramp_$clock_node
    lappend lines "v$clock_node $clock_node 0 pwl(0 0 {start} 0 {start+$ramp} {vdd} {start+period/2} {vdd} {start+period/2+$ramp} 0 {capture-$ramp/2} 0 {capture+$ramp/2} {vdd})"
    set ramp ramp_$node
    lappend lines "v$node $node 0 pwl(0 {level_old*vdd} {first-$ramp/2} {level_old*vdd} {first+$ramp/2} {level_new*vdd} {second-$ramp/2} {level_new*vdd} {second+$ramp/2} {level_last*vdd})"
    foreach side $sides {
        set side_node [string tolower $side]
        lappend lines "v$side_node $side_node 0 {level_$side_node*vdd}"
    }
    foreach output [dict get $description outputs] {
        set output_node [string tolower $output]
        lappend lines "cload_$output_node $output_node 0 {load}"
    }
    lappend lines ".option $options" ".end"
    return "[join $lines \n]\n"
}

# Parameters of a sequence deck: each pin's levels, padded with its last one
proc ::tundra::char::sequence_params {levels ramps} {
    variable slots
    set params [dict create]
    dict for {pin list} $levels {
        set node [string tolower $pin]
        if {[llength $list] > $slots + 1} {
            fail "$pin: [llength $list] levels for [expr {$slots + 1}] slot boundaries"
        }
        for {set k 0} {$k <= $slots} {incr k} {
            dict set params level_${node}_$k [lindex $list [expr {min($k, [llength $list] - 1)}]]
        }
        dict set params ramp_$node [dict get $ramps $pin]
    }
    return $params
}

proc ::tundra::char::ramp_of {slew} {
    variable thresholds
    lassign $thresholds middle low high
    expr {$slew * 1e-9 / ($high - $low)}
}

proc ::tundra::char::nominal_ramp {grid} {
    variable nominal
    ramp_of [lindex [dict get $grid slews] [dict get $nominal slew]]
}

# Outputs of a flip-flop with its state at `state`, as a dict
proc ::tundra::char::held_outputs {description state} {
    set values [dict create]
    foreach pin [dict get $description outputs] {
        dict set values $pin [stored [dict get $description ff] [dict get $description functions $pin] $state]
    }
    return $values
}

# Points of a clock job: every state at every slew and load. The clock loads
# the data's low level in slot 0, captures its high level in slot 3 and its
# low level again in slot 6. Side pins keep the state's levels.
proc ::tundra::char::clock_points {description arc grid} {
    set clock [dict get $arc from]
    set data_ramp [nominal_ramp $grid]
    set points {}
    set state_index 0
    foreach state [dict get $arc states] {
        set data [dict get $state data]
        set slew_index 0
        foreach slew [dict get $grid slews] {
            set ramp [ramp_of $slew]
            set load_index 0
            foreach load [dict get $grid loads] {
                set farads [expr {$load * 1e-12}]
                set levels [dict create $clock {0 1 0 0 1 0 0 1} $data {0 0 0 1 1 1 0}]
                set ramps [dict create $clock $ramp $data $data_ramp]
                dict for {pin value} [dict get $state side] {
                    dict set levels $pin $value
                    dict set ramps $pin $data_ramp
                }
                set params [sequence_params $levels $ramps]
                dict set params load $farads
                dict set params window [window [expr {max($ramp, $data_ramp)}] $farads]
                lappend points [dict create state $state_index slew $slew_index load $load_index params $params edges 7]
                incr load_index
            }
            incr slew_index
        }
        incr state_index
    }
    return $points
}

# Points of a flip-flop input's own job at the nominal load, in which the
# output keeps its level: every state at every slew. The clock is measured
# falling in slot 1 and rising in slot 2 with the data equal to the stored
# level, and falling in slot 2 with the data at the other level. A data pin
# is measured in slots 2 and 3, with the clock low or high and either level
# stored.
proc ::tundra::char::pin_points {description pin grid} {
    variable nominal
    set ff [dict get $description ff]
    set clock [dict get $ff clocked_on]
    set others [dict get $ff inputs]
    if {$pin ni [dict get $description inputs]} {
        fail "$pin is not an input of [dict get $description name]"
    }
    set load [expr {[lindex [dict get $grid loads] [dict get $nominal load]] * 1e-12}]
    set other_ramp [nominal_ramp $grid]
    set points {}
    set slew_index 0
    foreach slew [dict get $grid slews] {
        set ramp [ramp_of $slew]
        set ramps [dict create]
        foreach input [dict get $description inputs] {
            dict set ramps $input [expr {$input eq $pin ? $ramp : $other_ramp}]
        }
        set cases {}
        if {$pin eq $clock} {
            foreach side [assignments $others] {
                set held [evaluate [dict get $ff next_state] $side]
                lappend cases [dict replace $side $clock {0 1 0 1}] $side {1 fall 2 rise} {} $held 3
            }

            # The data move while the clock is high, so its falling edge opens
            # the master on the other level. The rising edge that follows moves
            # the output, and the output's arc carries that edge's energy.
            foreach side [assignments $others] {
                set held [evaluate [dict get $ff next_state] $side]
                foreach other [assignments $others] {
                    if {[evaluate [dict get $ff next_state] $other] != $held} {
                        set levels [dict create $clock {0 1 1 0}]
                        dict for {input level} $side {
                            dict set levels $input [list $level $level [dict get $other $input]]
                        }
                        lappend cases $levels $other {2 fall} rise $held 3
                        break
                    }
                }
            }
        } else {
            set sides [lsearch -all -inline -not -exact $others $pin]
            foreach side [assignments $sides] {
                foreach first {0 1} {
                    set held [evaluate [dict get $ff next_state] [dict replace $side $pin $first]]
                    foreach level {0 1} {
                        set levels [dict replace $side $clock [list 0 1 $level] $pin [list $first $first $first [expr {!$first}] $first]]
                        set measured [expr {$first ? {2 fall 3 rise} : {2 rise 3 fall}}]
                        lappend cases $levels [dict merge $side [dict create $clock $level $pin $first]] $measured {} $held 4
                    }
                }
            }
        }
        foreach {levels side measured carried held edges} $cases {
            set outputs [held_outputs $description $held]
            set state [dict merge $side $outputs]
            set params [sequence_params $levels $ramps]
            dict set params load $load
            dict set params window [window [expr {max($ramp, $other_ramp)}] $load]
            lappend points [dict create state $state slew $slew_index params $params edges $edges \
                measured $measured carried $carried outputs $outputs]
        }
        incr slew_index
    }
    return $points
}

# Points of a flip-flop's leakage job: every level of the inputs with either
# state stored. The clock loads the state in slot 0 from data levels that
# give it, moves to its level in slot 1, and the data move to theirs in slot 2.
proc ::tundra::char::held_points {description grid} {
    variable nominal
    variable leakage_settle
    set ff [dict get $description ff]
    set clock [dict get $ff clocked_on]
    set others [dict get $ff inputs]
    set ramp [nominal_ramp $grid]
    set load [expr {[lindex [dict get $grid loads] [dict get $nominal load]] * 1e-12}]
    set ramps [dict create]
    foreach input [dict get $description inputs] {
        dict set ramps $input $ramp
    }
    set points {}
    foreach inputs [assignments [dict get $description inputs]] {
        foreach held {0 1} {
            set loading ""
            set wanted [dict remove $inputs $clock]
            foreach candidate [list $wanted {*}[assignments $others]] {
                if {[evaluate [dict get $ff next_state] $candidate] == $held} {
                    set loading $candidate
                    break
                }
            }
            if {$loading eq ""} {
                continue
            }
            set levels [dict create $clock [list 0 1 [dict get $inputs $clock]]]
            foreach pin $others {
                dict set levels $pin [list [dict get $loading $pin] [dict get $loading $pin] [dict get $loading $pin] [dict get $inputs $pin]]
            }
            set params [sequence_params $levels $ramps]
            dict set params load $load
            dict set params window [window $ramp $load]
            set outputs [held_outputs $description $held]
            lappend points [dict create state [dict merge $inputs $outputs] params $params edges 3 \
                settle $leakage_settle outputs $outputs]
        }
    }
    return $points
}

# Points of one constraint job, the constrained pin's edge at one clock
# slew: every state of the side pins at each constraint slew of the pin
proc ::tundra::char::constraint_points {constraint grid clock_slew} {
    variable constraint_slews
    variable nominal
    set load [expr {[lindex [dict get $grid loads] [dict get $nominal load]] * 1e-12}]
    set slews [dict get $grid slews]
    set clock_ramp [ramp_of [lindex $slews $clock_slew]]
    set clock_node [string tolower [dict get $constraint related]]
    set node [string tolower [dict get $constraint pin]]
    set points {}
    set state_index 0
    foreach state [dict get $constraint states] {
        foreach slew_index $constraint_slews {
            set ramp [ramp_of [lindex $slews $slew_index]]
            set params [dict create load $load ramp_$clock_node $clock_ramp ramp_$node $ramp \
                period [expr {2.0 * [window [expr {max($ramp, $clock_ramp)}] $load]}]]
            dict for {pin value} [dict get $state side] {
                dict set params level_[string tolower $pin] $value
            }
            lappend points [dict create state $state_index slew $slew_index params $params]
        }
        incr state_index
    }
    return $points
}

# Data levels of a constraint: a setup moves the data once, to the level
# captured; a hold's data settles at the level captured and then leaves it
# by the named edge. Returns the old and new data levels.
proc ::tundra::char::constraint_levels {kind edge} {
    set rising [expr {$edge eq "rise"}]
    if {$kind eq "setup"} {
        return [list [expr {!$rising}] $rising]
    }
    return [list $rising [expr {!$rising}]]
}

# Jobs of a flip-flop at one corner: the clock-to-output arc, each input's
# own job, the leakage, and for each constrained pin a job for each of
# setup and hold, each edge and each clock slew
proc ::tundra::char::flip_flop_jobs {description corner header netlist grid} {
    variable constraint_slews
    set name [dict get $description name]
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set sequence [sequence_deck $description $corner $header $netlist]
    set jobs {}
    set number 0
    foreach arc [dict get $description arcs] {
        lappend jobs [dict create id [job_id $name $corner_name arc[incr number]] type clock vdd $vdd arc $arc \
            deck $sequence points [clock_points $description $arc $grid]]
    }
    foreach constraint [dict get $description constraints] {
        set pin [dict get $constraint pin]
        set deck [constraint_deck $description $corner $header $netlist $pin]
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                foreach clock_slew $constraint_slews {
                    lappend jobs [dict create id [job_id $name $corner_name ${kind}_${pin}_${edge}_$clock_slew] type constraint \
                        vdd $vdd kind $kind edge $edge pin $pin clock [dict get $constraint related] clock_slew $clock_slew \
                        states [dict get $constraint states] output [lindex [dict get $description outputs] 0] \
                        function [dict get $description functions [lindex [dict get $description outputs] 0]] \
                        ff [dict get $description ff] deck $deck points [constraint_points $constraint $grid $clock_slew]]
                }
            }
        }
    }
    foreach pin [dict get $description inputs] {
        lappend jobs [dict create id [job_id $name $corner_name pin_$pin] type pin vdd $vdd pin $pin \
            deck $sequence points [pin_points $description $pin $grid]]
    }
    lappend jobs [dict create id [job_id $name $corner_name leakage] type held vdd $vdd \
        inputs [dict get $description inputs] outputs [dict get $description outputs] \
        deck $sequence points [held_points $description $grid]]
    return $jobs
}

# One transient of a flip-flop job, and its waveform
proc ::tundra::char::transient {session folder id params stop vectors {step {}}} {
    variable max_step
    variable transients
    if {$step eq ""} {
        set step $max_step
    }
    set wave_path [file join $folder $id.wave]
    set commands [point_commands [dict get $session stepping] $params]
    file delete $wave_path
    lappend commands "tran 1e-12 $stop 0 $step" "wrdata [file tail $wave_path] [join $vectors { }]" "destroy all"
    ::tundra::session::run $session [join $commands \n]
    incr transients
    ::tundra::measure::read_wrdata $wave_path $vectors
}

# Runs a flip-flop job in an open session, and returns its results keyed by
# point and the number of analyses
proc ::tundra::char::run_flip_flop_job {session folder job} {
    variable transients 0
    variable start
    set id [dict get $job id]
    set type [dict get $job type]
    set vdd [dict get $job vdd]
    if {$type eq "constraint"} {
        return [list [run_constraint $session $folder $job] $transients]
    }
    set results [dict create]
    foreach point [dict get $job points] {
        set params [dict get $point params]
        set stop [expr {$start + [dict get $point edges] * [dict get $params window] + 1e-11}]
        set step ""
        switch -- $type {
            clock {
                set arc [dict get $job arc]
                set clock [string tolower [dict get $arc from]]
                set vectors [list v($clock) v([string tolower [dict get $arc to]]) i(vvdd) i(v$clock) v(charge_vdd) v(charge_$clock)]
                set key [list [dict get $point state] [dict get $point slew] [dict get $point load]]
                set where "state [dict get $point state], slew [dict get $point slew], load [dict get $point load]"
            }
            pin {
                set node [string tolower [dict get $job pin]]
                set vectors [list v($node) i(v$node) i(vvdd) v(charge_vdd) v(charge_$node)]
                set key [list [dict get $point state] [dict get $point slew]]
                set where "state [state_when [dict get $point state]], slew [dict get $point slew]"
            }
            held {
                set step [expr {[dict get $point settle] / 100.0}]
                set at [expr {$stop + [dict get $point settle]}]
                set stop [expr {$at + $step}]
                set vectors [list i(vvdd)]
                foreach pin [dict get $job inputs] {
                    lappend vectors i(v[string tolower $pin])
                }
                set key [dict get $point state]
                set where "state [state_when $key]"
            }
            default {
                fail "$id: job type $type is not known"
            }
        }
        foreach pin [dict keys [expr {[dict exists $point outputs] ? [dict get $point outputs] : {}}]] {
            lappend vectors v([string tolower $pin])
        }
        set wave [transient $session $folder $id $params $stop $vectors $step]
        if {[catch {
            switch -- $type {
                clock {set measured [measure_clock $wave $arc [lindex [dict get $arc states] [dict get $point state]] $params $vdd]}
                pin {set measured [measure_pin $wave [dict get $job pin] $point $vdd]}
                held {set measured [measure_held $wave [dict get $job inputs] $point $at $vdd]}
            }
        } message]} {
            fail "$id at $where: $message"
        }
        dict set results $key $measured
    }
    return [list $results $transients]
}

# Measurements of one clock job point: delay, slew and energy of both
# captures, and the clock's charge over swing, the greater of the two rising
# edges that capture and of the falling edges in slots 1 and 4
proc ::tundra::char::measure_clock {wave arc state params vdd} {
    variable thresholds
    variable settle_share
    variable start
    set clock [string tolower [dict get $arc from]]
    set to [string tolower [dict get $arc to]]
    set window [dict get $params window]
    set load [dict get $params load]
    set times [dict get $wave time]
    set low [dict get $state low]

    # the first edge loaded the level that the low data gives
    ::tundra::measure::settled $wave v($to) [expr {$low ? $vdd : 0.0}] $vdd [expr {$start + 3 * $window}] $settle_share

    set result [dict create]
    set rises {}
    foreach {slot level} [list 3 [dict get $state high] 6 $low] {
        set begin [expr {$start + $slot * $window}]
        set finish [expr {$begin + $window}]
        set direction [expr {$level ? "rise" : "fall"}]
        set measured [::tundra::measure::edge $wave v($clock) v($to) rise $direction $vdd $begin $thresholds]
        if {[dict get $measured input_at] > $finish} {
            fail "$clock crosses half vdd after its window ends"
        }
        if {[dict get $measured output_at] > $finish} {
            fail "$to crosses half vdd after its window ends"
        }
        ::tundra::measure::settled $wave v($to) [expr {$level ? $vdd : 0.0}] $vdd $finish $settle_share
        set energy [drawn $wave $begin $finish $vdd]
        if {$direction eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        dict set result $direction [dict create \
            delay [expr {[dict get $measured delay] * 1e9}] \
            slew [expr {[dict get $measured slew] * 1e9}] \
            energy [expr {$energy * 1e12}]]
        lappend rises [expr {-[charge $wave $clock $begin $finish] / $vdd * 1e12}]
    }
    set falls {}
    foreach slot {1 4} {
        set begin [expr {$start + $slot * $window}]
        lappend falls [expr {[charge $wave $clock $begin [expr {$begin + $window}]] / $vdd * 1e12}]
    }
    dict set result capacitance_rise [tcl::mathfunc::max {*}$rises]
    dict set result capacitance_fall [tcl::mathfunc::max {*}$falls]
    return $result
}

# Measurements of one point of an input's own job: the energy and charge
# over swing of each measured edge, with every output kept at its level
proc ::tundra::char::measure_pin {wave pin point vdd} {
    variable settle_share
    variable start
    set node [string tolower $pin]
    set params [dict get $point params]
    set window [dict get $params window]
    set times [dict get $wave time]
    set result [dict create]
    foreach {slot direction} [dict get $point measured] {
        set begin [expr {$start + $slot * $window}]
        set finish [expr {$begin + $window}]
        dict for {output level} [dict get $point outputs] {
            set name v([string tolower $output])
            ::tundra::measure::settled $wave $name [expr {$level ? $vdd : 0.0}] $vdd $begin $settle_share
            lassign [::tundra::measure::extremes $times [dict get $wave $name] $begin $finish] lowest highest
            if {$level ? $lowest < 0.5 * $vdd : $highest > 0.5 * $vdd} {
                fail "$output crosses half vdd while $pin moves"
            }
            ::tundra::measure::settled $wave $name [expr {$level ? $vdd : 0.0}] $vdd $finish $settle_share
        }
        set charge [charge $wave $node $begin $finish]
        dict set result energy_$direction [expr {[drawn $wave $begin $finish $vdd] * 1e12}]
        dict set result capacitance_$direction [expr {($direction eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
    }
    foreach direction [dict get $point carried] {
        dict set result energy_$direction 0.0
    }
    dict set result carried [dict get $point carried]
    return $result
}

# Leakage in pW of one state: the power that every source delivers at the
# end of the run, each at its last level
proc ::tundra::char::measure_held {wave inputs point stop vdd} {
    variable settle_share
    variable slots
    dict for {output level} [dict get $point outputs] {
        ::tundra::measure::settled $wave v([string tolower $output]) [expr {$level ? $vdd : 0.0}] $vdd $stop $settle_share
    }
    set times [dict get $wave time]
    set power [expr {-$vdd * [::tundra::measure::value_at $times [dict get $wave i(vvdd)] $stop]}]
    foreach pin $inputs {
        set node [string tolower $pin]
        set level [dict get $point params level_${node}_$slots]
        set power [expr {$power - $level * $vdd * [::tundra::measure::value_at $times [dict get $wave i(v$node)] $stop]}]
    }
    set power [expr {$power * 1e12}]
    if {$power <= 0} {
        fail "the sources deliver [format %.4g $power] pW: not a leakage"
    }
    return $power
}

# Delay of a capture: from the clock's 50 % crossing at `capture` to the
# output's last crossing of half vdd towards its new level, or empty, and
# the level that the output ends at, or empty between the rails
proc ::tundra::char::observe_capture {wave params clock to old new vdd stop} {
    variable settle_share
    variable captured_share
    set times [dict get $wave time]
    set capture [dict get $params capture]
    set ramp [dict get $params ramp_[string tolower $clock]]
    set middle [expr {0.5 * $vdd}]
    set clock_at [::tundra::measure::cross $times [dict get $wave v([string tolower $clock])] $middle rise [expr {$capture - $ramp}]]
    if {abs($clock_at - $capture) > 1e-13} {
        fail "$clock crosses half vdd at [format %.2f [expr {$clock_at * 1e12}]] ps, not at [format %.2f [expr {$capture * 1e12}]] ps"
    }
    set output [dict get $wave v([string tolower $to])]
    set begin [expr {$capture - 0.5 * $ramp}]
    ::tundra::measure::settled $wave v([string tolower $to]) [expr {$old ? $vdd : 0.0}] $vdd $begin $settle_share
    set value [::tundra::measure::value_at $times $output $stop]
    set final [expr {$value <= $captured_share * $vdd ? 0 : ($value >= (1.0 - $captured_share) * $vdd ? 1 : "")}]
    set towards [expr {$new ? "rise" : "fall"}]
    set delay ""
    foreach t0 [lrange $times 0 end-1] v0 [lrange $output 0 end-1] t1 [lrange $times 1 end] v1 [lrange $output 1 end] {
        if {$t1 < $begin} {
            continue
        }
        if {$t0 > $stop} {
            break
        }
        set at [::tundra::measure::segment_cross $t0 $v0 $t1 $v1 $middle $towards]
        if {$at ne "" && $at >= $begin && $at <= $stop} {
            set delay [expr {$at - $clock_at}]
        }
    }
    return [dict create delay $delay final $final]
}

# Whether the flip-flop captures with its data pin's edge `value` before
# the clock (setup) or after it (hold), within the push-out of `reference`
proc ::tundra::char::constraint_works {session folder job params levels reference value} {
    variable push_out
    variable settled_share
    lassign $levels old new output_old output_new
    set period [dict get $params period]
    set capture [dict get $params capture]
    set stop [dict get $params stop]
    if {[dict get $job kind] eq "setup"} {
        dict set params first [expr {$capture - $value}]
        dict set params second [expr {$stop + $period}]
        dict set params level_last $new
    } else {
        dict set params first [expr {$capture - $settled_share * $period}]
        dict set params second [expr {$capture + $value}]
        dict set params level_last $old
    }
    dict set params level_old $old
    dict set params level_new $new
    set seen [capture_run $session $folder $job $params $output_old $output_new]
    if {[dict get $seen final] ne $output_new} {
        return 0
    }
    pushed_out [dict get $seen delay] $reference $push_out
}

proc ::tundra::char::capture_run {session folder job params output_old output_new} {
    set clock [dict get $job clock]
    set to [dict get $job output]
    set stop [dict get $params stop]
    set vectors [list v([string tolower $clock]) v([string tolower $to])]
    set run_params [dict remove $params stop]
    set wave [transient $session $folder [dict get $job id] $run_params [expr {$stop + 1e-11}] $vectors]
    observe_capture $wave $params $clock $to $output_old $output_new [dict get $job vdd] $stop
}

# Halvings that bring a bracket down to the resolution
proc ::tundra::char::halvings {safe unsafe} {
    variable resolution
    expr {max(1, int(ceil(log(abs($unsafe - $safe) / $resolution) / log(2.0))))}
}

# Setup or hold of every point of a constraint job, in ns: the reference
# delay with the data settled, then a bisection on the push-out of it
proc ::tundra::char::run_constraint {session folder job} {
    variable start
    variable settled_share
    variable brackets
    variable settle_share
    set ff [dict get $job ff]
    set pin [dict get $job pin]
    set kind [dict get $job kind]
    set vdd [dict get $job vdd]
    lassign [constraint_levels $kind [dict get $job edge]] old new
    set results [dict create]
    foreach point [dict get $job points] {
        set state [lindex [dict get $job states] [dict get $point state]]
        set where "[dict get $job id] at state [dict get $point state], slew [dict get $point slew]"
        set levels [list $old $new]
        foreach level [list $old $new] {
            lappend levels [stored $ff [dict get $job function] [evaluate [dict get $ff next_state] [dict replace [dict get $state side] $pin $level]]]
        }
        set params [dict get $point params]
        set period [dict get $params period]
        set ramp [dict get $params ramp_[string tolower [dict get $job clock]]]
        dict set params capture [expr {$start + $period + 0.5 * $ramp}]
        dict set params stop [expr {$start + 1.5 * $period}]

        # with the data settled long before
        set settled [dict replace $params first [expr {[dict get $params capture] - $settled_share * $period}] \
            second [expr {[dict get $params stop] + $period}] level_old $old level_new $new level_last $new]
        if {[catch {capture_run $session $folder $job $settled {*}[lrange $levels 2 3]} seen]} {
            fail "$where: $seen"
        }
        if {[dict get $seen delay] eq "" || [dict get $seen final] ne [lindex $levels 3]} {
            fail "$where: [dict get $job output] does not take its new level with the data settled before the clock"
        }
        set reference [dict get $seen delay]

        lassign [dict get $brackets $kind] safe unsafe
        set safe [expr {$safe * $period}]
        set unsafe [expr {$unsafe * $period}]
        set probe [list ::tundra::char::constraint_works $session $folder $job $params $levels $reference]
        if {[catch {bisect $probe $safe $unsafe [halvings $safe $unsafe]} value]} {
            fail "$where: $value"
        }
        dict set results [list [dict get $point state] [dict get $point slew]] \
            [dict create constraint [expr {$value * 1e9}] reference [expr {$reference * 1e9}]]
    }
    return $results
}

# Capacitance at the nominal slew, the greatest over the states, and energy
# rows of an input's own job for each level of the pins in `when`, each the
# greatest over the other states. An edge that a point carries in an arc has
# no capacitance there and an energy of 0.
proc ::tundra::char::pin_figures {pin results grid {when {}}} {
    variable nominal
    set slews [llength [dict get $grid slews]]
    set capacitance [dict create]
    set groups [dict create]
    dict for {key point} $results {
        lassign $key state slew
        set group [dict create]
        foreach name $when {
            if {![dict exists $state $name]} {
                fail "$pin: state [state_when $state] does not give $name"
            }
            dict set group $name [dict get $state $name]
        }
        set group [state_when $group]
        if {![dict exists $groups $group]} {
            dict set groups $group [dict create rise [lrepeat $slews {}] fall [lrepeat $slews {}]]
        }
        set carried [expr {[dict exists $point carried] ? [dict get $point carried] : {}}]
        foreach edge {rise fall} {
            set names [list energy_$edge]
            if {$edge ni $carried} {
                lappend names capacitance_$edge
            }
            foreach name $names {
                if {![dict exists $point $name]} {
                    fail "$pin: no $name in state [state_when $state] at slew $slew"
                }
            }
            set energy [dict get $point energy_$edge]
            set row [dict get $groups $group $edge]
            if {[lindex $row $slew] eq "" || $energy > [lindex $row $slew]} {
                lset row $slew $energy
            }
            dict set groups $group $edge $row
            if {$slew == [dict get $nominal slew] && $edge ni $carried} {
                set value [dict get $point capacitance_$edge]
                if {![dict exists $capacitance $edge] || $value > [dict get $capacitance $edge]} {
                    dict set capacitance $edge $value
                }
            }
        }
    }
    dict for {group power} $groups {
        foreach edge {rise fall} {
            if {"" in [dict get $power $edge]} {
                fail "$pin: a slew has no $edge energy[expr {$group eq {} ? {} : " when $group"}]"
            }
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $capacitance $edge]} {
            fail "$pin: no $edge capacitance at the nominal slew"
        }
    }
    return [list $capacitance $groups]
}

# Constraint tables of one pin and kind from values keyed by state, edge,
# the pin's slew and the clock's slew: rows over the pin's constraint slews
# (index_1), each over the clock's (index_2), the greatest over the states
proc ::tundra::char::constraint_tables {states values} {
    variable constraint_slews
    set tables [dict create]
    foreach edge {rise fall} {
        set rows {}
        set givers {}
        foreach slew $constraint_slews {
            set row {}
            set given {}
            foreach clock_slew $constraint_slews {
                set worst ""
                set giver ""
                for {set s 0} {$s < $states} {incr s} {
                    set key [list $s $edge $slew $clock_slew]
                    if {![dict exists $values $key]} {
                        fail "no $edge constraint for state $s at slew $slew, clock slew $clock_slew"
                    }
                    if {$worst eq "" || [dict get $values $key] > $worst} {
                        set worst [dict get $values $key]
                        set giver $s
                    }
                }
                lappend row $worst
                lappend given $giver
            }
            lappend rows $row
            lappend givers $given
        }
        dict set tables $edge $rows
        dict set tables ${edge}_state $givers
    }
    return $tables
}

# The Liberty data of a flip-flop at one corner from its jobs' results
proc ::tundra::char::flip_flop_library {plan corner results} {
    variable constraint_slews
    variable resolution
    variable push_out
    variable captured_share
    variable settled_share
    variable leakage_settle
    variable slots
    set description [dict get $plan description]
    set grid [dict get $plan grid]
    set name [dict get $description name]
    set corner_name [dict get $corner name]
    set where "$name at $corner_name"
    set ff [dict get $description ff]
    set clock [dict get $ff clocked_on]

    # clock to output
    set outputs [dict create]
    foreach pin [dict get $description outputs] {
        dict set outputs $pin [dict create function [dict get $description functions $pin] arcs {}]
    }
    set clock_capacitance ""
    set number 0
    foreach arc [dict get $description arcs] {
        set points [job_results $results [job_id $name $corner_name arc[incr number]] $where]
        set to [dict get $arc to]
        set arcs [dict get $outputs $to arcs]
        lappend arcs [dict create type rising_edge related $clock sense [dict get $arc sense] when {} \
            tables [arc_tables $arc $grid $points]]
        dict set outputs $to arcs $arcs
        set clock_capacitance [greater $clock_capacitance [arc_capacitance $arc $points]]
    }

    # inputs, with the constraints of the data pins
    set inputs [dict create]
    foreach pin [dict get $description inputs] {
        if {$pin eq $clock} {
            set when [concat [dict get $ff inputs] [dict get $description outputs]]
        } else {
            set when [list $clock]
        }
        if {[catch {pin_figures $pin [job_results $results [job_id $name $corner_name pin_$pin] $where] $grid $when} figures]} {
            fail "$where: $figures"
        }
        lassign $figures capacitance powers
        if {$pin eq $clock} {
            set capacitance [greater $capacitance $clock_capacitance]
            dict set capacitance clock 1
        }
        dict set capacitance powers $powers
        dict set inputs $pin $capacitance
    }
    foreach constraint [dict get $description constraints] {
        set pin [dict get $constraint pin]
        set groups {}
        foreach kind {setup hold} {
            set values [dict create]
            foreach edge {rise fall} {
                foreach clock_slew $constraint_slews {
                    dict for {key point} [job_results $results [job_id $name $corner_name ${kind}_${pin}_${edge}_$clock_slew] $where] {
                        lassign $key state slew
                        dict set values [list $state $edge $slew $clock_slew] [dict get $point constraint]
                    }
                }
            }
            if {[catch {constraint_tables [llength [dict get $constraint states]] $values} tables]} {
                fail "$where: $kind of $pin: $tables"
            }
            lappend groups [dict create type ${kind}_rising related [dict get $constraint related] tables $tables]
        }
        dict set inputs $pin constraints $groups
    }

    set leakage {}
    dict for {state power} [job_results $results [job_id $name $corner_name leakage] $where] {
        lappend leakage [list [state_when $state] $power]
    }

    set slews [dict get $grid slews]
    set constraint_index [lmap slew $constraint_slews {lindex $slews $slew}]
    set header [header_lines $name $corner]
    lappend header \
        "Flip-flop: every run first loads the state with one clock pulse. Clock to output is taken with the data settled before the edge, and the output must start at the other level. The clock's internal power is given for each level of the data and the output. With the data at the output's level both edges leave the output as it is. With the data at the other level the falling edge opens the master on it, and the rising edge is 0, because the output's arc carries the whole energy of the edge that moves it. The data pin's internal power is given with the clock low and high, the greatest over the stored levels." \
        "Setup and hold: the data pin's 50 % crossing before (setup) or after (hold) the clock's, at the nominal load. A capture works while the output ends within [format %g [expr {$captured_share * 100}]] % of vdd of its new level and its clock to output is at most [format %g [expr {$push_out * 100}]] % longer than with the data settled [format %g $settled_share] of a run period before the edge. Each value is bisected to [format %g [expr {$resolution * 1e12}]] ps or finer and is the passing end of the last bracket. rise_constraint is the data pin rising: for setup the level captured is high, for hold the level held is low." \
        "Leakage: the power that every source delivers [format %g [expr {$leakage_settle * 1e6}]] us after the last edge of a run that set the state, for each level of the inputs and the output."
    return [dict create name tundra_${name}_$corner_name corner $corner header $header \
        comment "tundra-pll $name, $corner_name, nominal cell wiring" \
        slews $slews loads [dict get $grid loads] constraint_slews $constraint_index \
        cell [dict create name $name area [dict get $plan area] leakage $leakage inputs $inputs outputs $outputs \
            ff [dict create states [dict get $ff states] clocked_on $clock next_state [dict get $ff next_state]]]]
}
