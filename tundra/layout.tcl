# Layout writer: turns a kind's stick plan into shapes on the template and
# writes a Magic Tcl script that paints them

namespace eval ::tundra::layout {
    # SG13G2 rule values that place the shapes, in um
    variable rule {
        cont              0.16
        activ_over_cont   0.07
        activ_over_gate   0.23
        cont_to_gate      0.11
        gate_space        0.18
        activ_space       0.21
        poly_endcap       0.18
        poly_to_activ     0.07
        polycont_to_activ 0.14
        poly_over_cont    0.07
        gate_to_tie       0.33
        metal1_width      0.16
        metal1_endcap     0.05
        activ_margin      0.12
        via1              0.20
        via1_over         0.045
        via1_side         0.005
        poly_wire         0.13
        metal1_area       0.09
    }

    # channel tracks of the gate contacts, and the widths that a split column allows
    variable split_tracks {n 3 p 5}
    variable split_widths {n 0.56 p 0.98}
    variable metal1_tracks {2 7}
}

proc ::tundra::layout::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc ::tundra::layout::t {name} {
    return [set ::tundra::template::$name]
}

proc ::tundra::layout::snap {value} {
    # 5 nm is the kit's grid
    return [expr {round($value * 200.0) / 200.0}]
}

proc ::tundra::layout::um {value} {
    return [format %gum $value]
}

proc ::tundra::layout::fail {cell message} {
    ::tundra::refuse "[dict get $cell name]: layout: $message"
}

# A refusal that points into the plan
proc ::tundra::layout::refuse_at {cell row column net message} {
    set where "row $row"
    if {$column ne ""} {
        append where ", column $column"
    }
    if {$net ne ""} {
        append where ", net $net"
    }
    fail $cell "$where: $message"
}

proc ::tundra::layout::number {value} {
    return [string is double -strict $value]
}

# ---------------------------------------------------------------------------
# Plan reading

# A column of the plan as a dict: type, n, p, width, pad, shift
proc ::tundra::layout::read_column {cell row index spec devices} {
    variable split_tracks
    set type [lindex $spec 0]
    set options [lrange $spec 1 end]
    if {[llength $options] % 2} {
        refuse_at $cell $row $index "" "column '$spec' is not a type followed by key value pairs"
    }
    set known {
        gate  {n p width left pad shift flip}
        split {n p width left pad shift flip}
        break {width}
    }
    if {![dict exists $known $type]} {
        refuse_at $cell $row $index "" "column type '$type' is not gate, split or break"
    }
    foreach key [dict keys $options] {
        if {$key ni [dict get $known $type]} {
            refuse_at $cell $row $index "" "a $type column takes no key '$key'"
        }
    }
    set column [dict create type $type n "" p "" width "" left "" pad "" shift "" flip 0]
    set column [dict merge $column $options]

    foreach side {n p} {
        set name [dict get $column $side]
        if {$name in {- ""}} {
            dict set column $side ""
            continue
        }
        if {![dict exists $devices $name]} {
            refuse_at $cell $row $index "" "device $name is not in the schematic"
        }
        set expected [expr {$side eq "n" ? "nmos" : "pmos"}]
        if {[dict get $devices $name type] ne $expected} {
            refuse_at $cell $row $index [dict get $devices $name g] "$name is not an [string toupper $expected]"
        }
    }

    foreach key {width left} {
        set value [dict get $column $key]
        if {$value ne "" && (![number $value] || $value <= 0)} {
            refuse_at $cell $row $index "" "$key '$value' is not a positive number"
        }
    }

    switch -- $type {
        gate {
            lassign [list [dict get $column n] [dict get $column p]] nname pname
            if {$nname eq "" && $pname eq ""} {
                refuse_at $cell $row $index "" "a gate column needs an NMOS, a PMOS or both"
            }
            if {$nname ne "" && $pname ne ""} {
                set ngate [dict get $devices $nname g]
                set pgate [dict get $devices $pname g]
                if {$ngate ne $pgate} {
                    refuse_at $cell $row $index $ngate "the gates of $nname and $pname are on $ngate and $pgate; a split column is needed"
                }
            }
            set pad [dict get $column pad]
            if {$pad eq ""} {
                set pad -
            }
            if {$pad ne "-" && ![string is integer -strict $pad]} {
                refuse_at $cell $row $index [gate_net $column $devices] "gate contact track '$pad' is not a whole number"
            }
            dict set column pad $pad
            set shift [dict get $column shift]
            if {$shift eq ""} {
                set shift 0
            }
            if {![number $shift]} {
                refuse_at $cell $row $index [gate_net $column $devices] "shift '$shift' is not a number"
            }
            dict set column shift $shift
        }
        split {
            foreach side {n p} {
                if {[dict get $column $side] eq ""} {
                    refuse_at $cell $row $index "" "a split column needs both an NMOS and a PMOS"
                }
            }
            set pad [dict get $column pad]
            if {$pad eq ""} {
                set pad [list [dict get $split_tracks n] [dict get $split_tracks p]]
            }
            if {[llength $pad] != 2} {
                refuse_at $cell $row $index "" "a split column's pad is two tracks, NMOS first"
            }
            foreach side {n p} track $pad {
                set net [dict get $devices [dict get $column $side] g]
                if {$track eq "-"} {
                    continue
                }
                if {$track != [dict get $split_tracks $side]} {
                    refuse_at $cell $row $index $net "a split column's [string toupper $side]MOS contact must be on track [dict get $split_tracks $side] ([format %g [expr {[dict get $split_tracks $side] * [t track_y]}]] um), not $track"
                }
            }
            dict set column pad $pad
            set shift [dict get $column shift]
            if {$shift eq ""} {
                set shift {0 0}
            }
            if {[llength $shift] != 2 || ![number [lindex $shift 0]] || ![number [lindex $shift 1]]} {
                refuse_at $cell $row $index "" "a split column's shift is two numbers, NMOS first"
            }
            dict set column shift $shift
        }
    }
    return $column
}

proc ::tundra::layout::gate_net {column devices} {
    foreach side {n p} {
        if {[dict get $column $side] ne ""} {
            return [dict get $devices [dict get $column $side] g]
        }
    }
    return ""
}

# Each device's terminal nets as {left right}, oriented so that neighbours
# in one diffusion strip share the net between them
proc ::tundra::layout::orient {cell row columns devices side} {
    set count [llength $columns]
    set result [lrepeat $count {}]
    set i 0
    while {$i < $count} {
        if {[dict get [lindex $columns $i] $side] eq ""} {
            incr i
            continue
        }
        set j $i
        while {$j + 1 < $count && [dict get [lindex $columns [expr {$j + 1}]] $side] ne ""} {
            incr j
        }

        # the first device faces the second with the net they share
        set first [dict get $devices [dict get [lindex $columns $i] $side]]
        set pair [list [dict get $first s] [dict get $first d]]
        if {[dict get [lindex $columns $i] flip] ni {0 1}} {
            refuse_at $cell $row [expr {$i + 1}] "" "flip is 0 or 1, not '[dict get [lindex $columns $i] flip]'"
        }
        if {[dict get [lindex $columns $i] flip]} {
            # a device alone in its strip: drain on the left
            if {$j > $i} {
                refuse_at $cell $row [expr {$i + 1}] "" "flip turns a device that is alone in its diffusion; [dict get $first name] shares its diffusion"
            }
            set pair [lreverse $pair]
        }
        if {$j > $i} {
            set second [dict get $devices [dict get [lindex $columns [expr {$i + 1}]] $side]]
            if {[lindex $pair 0] in [list [dict get $second s] [dict get $second d]]} {
                set pair [lreverse $pair]
            }
        }
        lset result $i $pair
        for {set k [expr {$i + 1}]} {$k <= $j} {incr k} {
            set name [dict get [lindex $columns $k] $side]
            set device [dict get $devices $name]
            set previous [lindex $result [expr {$k - 1}] 1]
            if {[dict get $device s] eq $previous} {
                lset result $k [list $previous [dict get $device d]]
            } elseif {[dict get $device d] eq $previous} {
                lset result $k [list $previous [dict get $device s]]
            } else {
                refuse_at $cell $row [expr {$k + 1}] $previous "$name does not share $previous with the device on its left; a break is needed"
            }
        }
        set i [expr {$j + 1}]
    }
    return $result
}

# How often each net is a terminal anywhere in the cell
proc ::tundra::layout::uses {devices} {
    set count {}
    dict for {name device} $devices {
        foreach pin {d g s} {
            dict incr count [dict get $device $pin]
        }
    }
    return $count
}

# ---------------------------------------------------------------------------
# Row geometry

# Nodes between columns: for each side, {net kind} with kind contact, series or none
proc ::tundra::layout::nodes {columns terminals uses ports} {
    set count [llength $columns]
    set nodes {}
    for {set i 0} {$i <= $count} {incr i} {
        set node {}
        foreach side {n p} {
            set left [expr {$i > 0 ? [lindex [dict get $terminals $side] [expr {$i - 1}]] : {}}]
            set right [expr {$i < $count ? [lindex [dict get $terminals $side] $i] : {}}]
            if {![llength $left] && ![llength $right]} {
                dict set node $side [list "" none]
                continue
            }
            set net [expr {[llength $left] ? [lindex $left 1] : [lindex $right 0]}]
            set kind contact
            if {[llength $left] && [llength $right] && $net ni $ports && [dict get $uses $net] == 2} {
                set kind series
            }
            dict set node $side [list $net $kind]
        }
        lappend nodes $node
    }
    return $nodes
}

# Room from a node's centre to the edge of a gate beside it
proc ::tundra::layout::reach {kind has_device} {
    set half [expr {[rule cont] / 2.0}]
    if {$kind eq "none"} {
        return 0
    }
    if {!$has_device} {
        # the diffusion ends before a gate that has no device on this side
        return [expr {$half + [rule activ_over_cont] + [rule poly_to_activ]}]
    }
    if {$kind eq "series"} {
        return [expr {[rule gate_space] / 2.0}]
    }
    return [expr {$half + [rule cont_to_gate]}]
}

# Least width of a column, node centre to node centre, and the room each side
proc ::tundra::layout::least_width {column left right devices} {
    if {[dict get $column type] eq "break"} {
        set half [expr {[rule cont] / 2.0}]
        set width [expr {2 * ($half + [rule activ_over_cont]) + [rule activ_space]}]
        return [list $width 0 0 0]
    }
    set length [column_length $column $devices]
    set room_left 0
    set room_right 0
    foreach side {n p} {
        set has [expr {[dict get $column $side] ne ""}]
        set room_left [expr {max($room_left, [reach [lindex [dict get $left $side] 1] $has])}]
        set room_right [expr {max($room_right, [reach [lindex [dict get $right $side] 1] $has])}]
    }
    return [list [expr {$room_left + $length + $room_right}] $room_left $room_right $length]
}

proc ::tundra::layout::column_length {column devices} {
    set length 0
    foreach side {n p} {
        if {[dict get $column $side] ne ""} {
            set length [expr {max($length, [dict get $devices [dict get $column $side] l])}]
        }
    }
    return $length
}

# Contact centres across a device of width w whose diffusion starts at y0
proc ::tundra::layout::contact_rows {y0 w} {
    set cont [rule cont]
    set pitch [expr {$cont + [rule gate_space]}]
    set room [expr {$w - 2 * [rule activ_over_cont]}]
    set count [expr {max(1, int(floor(($room + [rule gate_space]) / $pitch + 1e-9)))}]
    set span [expr {($count - 1) * $pitch}]
    set first [expr {$y0 + $w / 2.0 - $span / 2.0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [snap [expr {$first + $i * $pitch}]]
    }
    return $centres
}

# One row of the plan in its own frame (x from the cell's left edge, y up
# from the row's VSS rail). Returns a dict with the shapes, each
# {layer net x1 y1 x2 y2 column}, the joins between layers and the terminals.
proc ::tundra::layout::draw_row {cell row plan devices uses ports} {
    variable split_tracks
    variable split_widths

    if {![dict exists $plan columns] || ![llength [dict get $plan columns]]} {
        refuse_at $cell $row "" "" "the plan has no columns"
    }
    foreach key [dict keys $plan] {
        if {$key ni {columns wires start}} {
            refuse_at $cell $row "" "" "a row takes columns, wires and start, not '$key'"
        }
    }
    set columns {}
    set index 0
    foreach spec [dict get $plan columns] {
        lappend columns [read_column $cell $row [incr index] $spec $devices]
    }
    set count [llength $columns]
    set terminals {}
    foreach side {n p} {
        dict set terminals $side [orient $cell $row $columns $devices $side]
    }
    set nodes [nodes $columns $terminals $uses $ports]

    # node and gate positions
    set half [expr {[rule cont] / 2.0}]
    set activ_end [expr {$half + [rule activ_over_cont]}]
    set start [expr {[rule activ_margin] + $activ_end}]
    if {[dict exists $plan start]} {
        set start [dict get $plan start]
        if {![number $start] || $start < [rule activ_margin] + $activ_end - 1e-9} {
            refuse_at $cell $row "" "" "start '$start' leaves less than [rule activ_margin] um of the cell edge free"
        }
    }
    set xs [list [snap $start]]
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        lassign [least_width $column [lindex $nodes $i] [lindex $nodes [expr {$i + 1}]] $devices] least room_left room_right length
        # a column is at least as wide as its nodes need; left places the
        # gate's centre that far from the left node
        set net [gate_net $column $devices]
        set offset [dict get $column left]
        if {$offset ne "" && $offset < $room_left + $length / 2.0 - 1e-9} {
            refuse_at $cell $row [expr {$i + 1}] $net "left $offset is below the least [format %g [snap [expr {$room_left + $length / 2.0}]]] from its left node"
        }
        if {$offset ne ""} {
            set least [expr {max($least, $offset + $length / 2.0 + $room_right)}]
        }
        set width [dict get $column width]
        if {$width eq ""} {
            set width $least
        } elseif {$width < $least - 1e-9} {
            refuse_at $cell $row [expr {$i + 1}] $net "width $width is below the least width [format %g [snap $least]] of its nodes"
        }
        set left [lindex $xs end]
        set right [snap [expr {$left + $width}]]
        lappend xs $right
        if {[dict get $column type] eq "break"} {
            lappend gates ""
        } elseif {$offset ne ""} {
            lappend gates [snap [expr {$left + $offset}]]
        } else {
            set low [expr {$left + $room_left + $length / 2.0}]
            set high [expr {$right - $room_right - $length / 2.0}]
            lappend gates [snap [expr {($low + $high) / 2.0}]]
        }
    }

    set row_height [t row_height]
    set n_bottom [snap [expr {[lindex [t substrate_ties] 0 1] + [rule gate_to_tie]}]]
    set p_top [snap [expr {[lindex [t well_tie] 0] - [rule gate_to_tie]}]]
    set track_y [t track_y]
    set shapes {}
    set joins {}
    set terminal_list {}
    set activs {}

    # diffusion and devices
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[dict get $column type] eq "break"} {
            continue
        }
        set g [lindex $gates $i]
        set length [column_length $column $devices]
        set gl [snap [expr {$g - $length / 2.0}]]
        set gr [snap [expr {$g + $length / 2.0}]]
        foreach side {n p} layer {ndiff pdiff} device_layer {nmos pmos} {
            set name [dict get $column $side]
            if {$name eq ""} {
                continue
            }
            set w [dict get $devices $name w]
            if {$side eq "n"} {
                lassign [list $n_bottom [snap [expr {$n_bottom + $w}]]] y1 y2
            } else {
                lassign [list [snap [expr {$p_top - $w}]] $p_top] y1 y2
            }
            set x1 [lindex $xs $i]
            set x2 [lindex $xs [expr {$i + 1}]]
            if {$i == 0 || [dict get [lindex $columns [expr {$i - 1}]] $side] eq ""} {
                set x1 [expr {$x1 - $activ_end}]
            }
            if {$i == $count - 1 || [dict get [lindex $columns [expr {$i + 1}]] $side] eq ""} {
                set x2 [expr {$x2 + $activ_end}]
            }
            # a device wider than its neighbour keeps its full overhang past the gate
            foreach k [list [expr {$i - 1}] [expr {$i + 1}]] end {left right} {
                if {$k < 0 || $k >= $count || [dict get [lindex $columns $k] $side] eq ""} {
                    continue
                }
                set neighbour [dict get $devices [dict get [lindex $columns $k] $side] w]
                set node [lindex [dict get [lindex $nodes [expr {$end eq "left" ? $i : $i + 1}]] $side] 1]
                if {$neighbour < $w - 1e-9 && $node eq "contact"} {
                    if {$end eq "left"} {
                        set x1 [expr {min($x1, $gl - [rule activ_over_gate])}]
                    } else {
                        set x2 [expr {max($x2, $gr + [rule activ_over_gate])}]
                    }
                }
            }
            lappend activs [list $layer [snap $x1] $y1 [snap $x2] $y2 [expr {$i + 1}] $side]
            lappend shapes [list $layer "" [snap $x1] $y1 [snap $x2] $y2 [expr {$i + 1}]]
            lappend shapes [list $device_layer "" $gl $y1 $gr $y2 [expr {$i + 1}]]
        }
    }

    # gate poly, pads and their contacts
    set pads {}
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        set type [dict get $column type]
        if {$type eq "break"} {
            continue
        }
        set g [lindex $gates $i]
        set length [column_length $column $devices]
        set gl [snap [expr {$g - $length / 2.0}]]
        set gr [snap [expr {$g + $length / 2.0}]]
        set n_name [dict get $column n]
        set p_name [dict get $column p]
        set n_top [expr {$n_name eq "" ? "" : [snap [expr {$n_bottom + [dict get $devices $n_name w]}]]}]
        set p_bottom [expr {$p_name eq "" ? "" : [snap [expr {$p_top - [dict get $devices $p_name w]}]]}]
        set column_number [expr {$i + 1}]

        if {$type eq "split"} {
            foreach side {n p} track [dict get $column pad] shift [dict get $column shift] {
                set name [dict get $column $side]
                set net [dict get $devices $name g]
                set w [dict get $devices $name w]
                if {$w > [dict get $split_widths $side] + 1e-9} {
                    refuse_at $cell $row $column_number $net "the split column's [string toupper $side]MOS $name is [format %g $w] um wide, more than [dict get $split_widths $side] um"
                }
                set y [expr {[dict get $split_tracks $side] * $track_y}]
                set has_pad [expr {$track ne "-"}]
                set reach [expr {$has_pad ? [rule cont] / 2.0 + [rule poly_over_cont] : [rule poly_wire] / 2.0}]
                if {$side eq "n"} {
                    set piece [list poly $net $gl [snap [expr {$n_bottom - [rule poly_endcap]}]] $gr [snap [expr {$y + $reach}]] $column_number]
                } else {
                    set piece [list poly $net $gl [snap [expr {$y - $reach}]] $gr [snap [expr {$p_top + [rule poly_endcap]}]] $column_number]
                }
                lappend shapes $piece
                lappend terminal_list [list $net [expr {[llength $shapes] - 1}] "the gate of $name"]
                if {$has_pad} {
                    lappend pads [list $i $y [expr {$g + $shift}] $net $side]
                }
            }
            continue
        }

        # gate column: one poly from device to device, through its pad
        set net [gate_net $column $devices]
        set track [dict get $column pad]
        set low ""
        set high ""
        if {$n_name ne ""} {
            set low [snap [expr {$n_bottom - [rule poly_endcap]}]]
        }
        if {$p_name ne ""} {
            set high [snap [expr {$p_top + [rule poly_endcap]}]]
        }
        if {$track ne "-"} {
            set y [expr {$track * $track_y}]
            set cont_half [expr {[rule cont] / 2.0}]
            set room [rule polycont_to_activ]
            if {($n_top ne "" && $y - $cont_half < $n_top + $room - 1e-9) || ($p_bottom ne "" && $y + $cont_half > $p_bottom - $room + 1e-9)} {
                refuse_at $cell $row $column_number $net "gate contact on track $track ([format %g $y] um) is not in the channel between the NMOS and the PMOS"
            }
            set pad_half [expr {$cont_half + [rule poly_over_cont]}]
            if {$low eq ""} {
                set low [snap [expr {$y - $pad_half}]]
            }
            if {$high eq ""} {
                set high [snap [expr {$y + $pad_half}]]
            }
            lappend pads [list $i $y [expr {$g + [dict get $column shift]}] $net gate]
        }
        foreach wire [row_wires $plan] {
            # a poly wire that ends on a gate column stretches the gate to it
            lassign $wire kind wire_net a b c
            if {$kind eq "poly" && $wire_net eq $net && ($b == $column_number || $c == $column_number)} {
                set y [expr {$a * $track_y}]
                set half_wire [expr {[rule poly_wire] / 2.0}]
                set low [expr {$low eq "" ? [snap [expr {$y - $half_wire}]] : min($low, [snap [expr {$y - $half_wire}]])}]
                set high [expr {$high eq "" ? [snap [expr {$y + $half_wire}]] : max($high, [snap [expr {$y + $half_wire}]])}]
            }
        }
        if {$low eq "" || $high eq ""} {
            refuse_at $cell $row $column_number $net "a gate with one device needs a contact or a poly wire to end its poly on"
        }
        lappend shapes [list poly $net $gl $low $gr $high $column_number]
        set names [lsearch -all -inline -not [list $n_name $p_name] ""]
        lappend terminal_list [list $net [expr {[llength $shapes] - 1}] "the gate of [join $names /]"]
    }

    foreach pad $pads {
        lassign $pad i y x net side
        set column_number [expr {$i + 1}]
        set g [lindex $gates $i]
        set length [column_length [lindex $columns $i] $devices]
        set cont_half [expr {[rule cont] / 2.0}]
        set pad_half [expr {$cont_half + [rule poly_over_cont]}]
        set x1 [snap [expr {min($g - $length / 2.0, $x - $pad_half)}]]
        set x2 [snap [expr {max($g + $length / 2.0, $x + $pad_half)}]]
        lappend shapes [list poly $net $x1 [snap [expr {$y - $pad_half}]] $x2 [snap [expr {$y + $pad_half}]] $column_number]
        set poly_index [expr {[llength $shapes] - 1}]
        lappend shapes [list pc $net [snap [expr {$x - $cont_half}]] [snap [expr {$y - $cont_half}]] [snap [expr {$x + $cont_half}]] [snap [expr {$y + $cont_half}]] $column_number]
        set metal_half [expr {[rule metal1_width] / 2.0}]
        set metal_tall [expr {$cont_half + [rule metal1_endcap]}]
        lappend shapes [list m1 $net [snap [expr {$x - $metal_half}]] [snap [expr {$y - $metal_tall}]] [snap [expr {$x + $metal_half}]] [snap [expr {$y + $metal_tall}]] $column_number]
        lappend joins [list $poly_index [expr {[llength $shapes] - 1}]]
    }

    # contacts on the diffusion nodes, supplies taken to their rails
    set node_metal {}
    for {set i 0} {$i <= $count} {incr i} {
        set node [lindex $nodes $i]
        set x [lindex $xs $i]
        set column_number [expr {$i == $count ? $i : $i + 1}]
        foreach side {n p} type {ndc pdc} supply {VSS VDD} {
            lassign [dict get $node $side] net kind
            if {$kind ne "contact"} {
                continue
            }
            set w 1e9
            foreach k [list [expr {$i - 1}] $i] {
                if {$k >= 0 && $k < $count && [dict get [lindex $columns $k] $side] ne ""} {
                    set w [expr {min($w, [dict get $devices [dict get [lindex $columns $k] $side] w])}]
                }
            }
            set y0 [expr {$side eq "n" ? $n_bottom : $p_top - $w}]
            set centres [contact_rows $y0 $w]
            set cont_half [expr {[rule cont] / 2.0}]
            foreach yc $centres {
                lappend shapes [list $type $net [snap [expr {$x - $cont_half}]] [snap [expr {$yc - $cont_half}]] [snap [expr {$x + $cont_half}]] [snap [expr {$yc + $cont_half}]] $column_number]
            }
            set low [snap [expr {[lindex $centres 0] - $cont_half - [rule metal1_endcap]}]]
            set high [snap [expr {[lindex $centres end] + $cont_half + [rule metal1_endcap]}]]
            if {$net eq $supply} {
                if {$side eq "n"} {
                    set low 0
                } else {
                    set high $row_height
                }
            }
            set metal_half [expr {[rule metal1_width] / 2.0}]
            lappend shapes [list m1 $net [snap [expr {$x - $metal_half}]] $low [snap [expr {$x + $metal_half}]] $high $column_number]
            dict set node_metal $i $side [list $low $high]
            if {$net ni {VDD VSS}} {
                set what [expr {$side eq "n" ? "NMOS" : "PMOS"}]
                lappend terminal_list [list $net [expr {[llength $shapes] - 1}] "the $what contact at [expr {$i + 0.5}]"]
            }
        }
    }

    set geometry [dict create columns $columns gates $gates xs $xs nodes $nodes node_metal $node_metal \
        count $count n_bottom $n_bottom p_top $p_top]

    # wires of the plan
    foreach wire [row_wires $plan] {
        lappend shapes {*}[draw_wire $cell $row $wire $geometry $devices]
    }

    return [dict create shapes $shapes joins $joins terminals $terminal_list activs $activs geometry $geometry]
}

proc ::tundra::layout::row_wires {plan} {
    if {[dict exists $plan wires]} {
        return [dict get $plan wires]
    }
    return {}
}

# x of a plan position: a whole number is a column's gate contact (for a
# split column, the contact on the given track) or its gate where it has
# none; a half is the node between two columns; tK is Metal2 track K
proc ::tundra::layout::position_x {cell row position geometry {track ""} {shifted 1}} {
    set count [dict get $geometry count]
    if {[regexp {^t([0-9]+)$} $position -> k]} {
        # a Metal2 track, where a wire ends on a Via1 landing
        return [expr {$k * [t track_x]}]
    }
    if {![number $position]} {
        refuse_at $cell $row "" "" "position '$position' is not a number"
    }
    set doubled [expr {$position * 2}]
    if {abs($doubled - round($doubled)) > 1e-9 || $position < 0.5 || $position > $count + 0.5} {
        refuse_at $cell $row "" "" "position $position is neither a column (1 to $count) nor a node between two (0.5 to [expr {$count + 0.5}])"
    }
    if {abs($position - round($position)) < 1e-9} {
        set i [expr {int(round($position)) - 1}]
        set g [lindex [dict get $geometry gates] $i]
        if {$g eq ""} {
            return [lindex [dict get $geometry xs] $i]
        }
        set column [lindex [dict get $geometry columns] $i]
        if {$shifted} {
            variable split_tracks
            if {[dict get $column type] eq "gate" && [dict get $column pad] ne "-"} {
                # a gate column's wires meet at its contact, on any track
                set g [expr {$g + [dict get $column shift]}]
            } elseif {[dict get $column type] eq "split"} {
                foreach side {n p} shift [dict get $column shift] {
                    if {$track eq [dict get $split_tracks $side]} {
                        set g [expr {$g + $shift}]
                    }
                }
            }
        }
        return $g
    }
    return [lindex [dict get $geometry xs] [expr {int(floor($position))}]]
}

# Column named in a refusal for a position
proc ::tundra::layout::position_column {position} {
    if {![number $position]} {
        return $position
    }
    return [expr {max(1, int(round($position - 0.25)))}]
}

# y of a track, or of a node's contact metal (n or p) at a half position
proc ::tundra::layout::level_y {cell row level position geometry net} {
    variable metal1_tracks
    lassign $metal1_tracks lowest highest
    if {$level in {n p}} {
        set i [expr {int(floor($position))}]
        if {abs($position - $i - 0.5) > 1e-9 || ![dict exists [dict get $geometry node_metal] $i $level]} {
            refuse_at $cell $row [position_column $position] $net "there is no [string toupper $level]MOS contact at $position"
        }
        lassign [dict get [dict get $geometry node_metal] $i $level] low high
        set half [expr {[rule metal1_width] / 2.0}]
        return [expr {$level eq "n" ? $high - $half : $low + $half}]
    }
    if {![string is integer -strict $level] || $level < $lowest || $level > $highest} {
        refuse_at $cell $row [position_column $position] $net "Metal1 track '$level' is outside tracks $lowest to $highest"
    }
    return [expr {$level * [t track_y]}]
}

proc ::tundra::layout::draw_wire {cell row wire geometry devices} {
    variable metal1_tracks
    set kind [lindex $wire 0]
    set shapes {}
    switch -- $kind {
        m1 - poly {
            if {[llength $wire] != 5} {
                refuse_at $cell $row "" "" "wire '$wire' is not '$kind NET TRACK FROM TO'"
            }
            lassign $wire - net track from to
            set column [position_column [expr {[number $from] ? $from : $to}]]
            if {$track in {n p}} {
                refuse_at $cell $row $column $net "a $kind wire runs on a track, not on a contact"
            }
            set y [level_y $cell $row $track $from $geometry $net]
            set xa [position_x $cell $row $from $geometry $track [expr {$kind eq "m1"}]]
            set xb [position_x $cell $row $to $geometry $track [expr {$kind eq "m1"}]]
            set half [expr {($kind eq "m1" ? [rule metal1_width] : [rule poly_wire]) / 2.0}]
            set layer [expr {$kind eq "m1" ? "m1" : "poly"}]
            lappend shapes [list $layer $net [snap [expr {min($xa, $xb) - $half}]] [snap [expr {$y - $half}]] \
                [snap [expr {max($xa, $xb) + $half}]] [snap [expr {$y + $half}]] $column]
        }
        jog - polyjog {
            if {[llength $wire] != 5} {
                refuse_at $cell $row "" "" "wire '$wire' is not '$kind NET POSITION FROM TO'"
            }
            lassign $wire - net position from to
            set column [position_column $position]
            if {$kind eq "polyjog" && ($from in {n p} || $to in {n p})} {
                refuse_at $cell $row $column $net "a poly jog joins tracks, not contacts"
            }
            set ya [level_y $cell $row $from $position $geometry $net]
            set yb [level_y $cell $row $to $position $geometry $net]
            set track [expr {$from in {n p} ? $to : $from}]
            set x [position_x $cell $row $position $geometry $track [expr {$kind eq "jog"}]]
            set half [expr {($kind eq "jog" ? [rule metal1_width] : [rule poly_wire]) / 2.0}]
            set layer [expr {$kind eq "jog" ? "m1" : "poly"}]
            lappend shapes [list $layer $net [snap [expr {$x - $half}]] [snap [expr {min($ya, $yb) - $half}]] \
                [snap [expr {$x + $half}]] [snap [expr {max($ya, $yb) + $half}]] $column]
        }
        default {
            refuse_at $cell $row "" "" "wire kind '$kind' is not m1, poly, jog or polyjog"
        }
    }
    return $shapes
}

# A topology whose devices and plan are replaced by those of a file
proc ::tundra::layout::variant {topology path} {
    set text [::tundra::read_text $path "no such topology file"]
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {![string is list $text] || [llength $text] % 2} {
        ::tundra::refuse "$path: not a dict of devices and plan"
    }
    foreach {key value} $text {
        if {$key ni {devices plan}} {
            ::tundra::refuse "$path: key $key is not devices or plan"
        }
        dict set topology $key $value
    }
    return $topology
}

# ---------------------------------------------------------------------------
# Whole cell

# A rectangle of a row's frame in cell coordinates: the top row is the mirror
# image of the bottom one about the middle rail
proc ::tundra::layout::place {shape row} {
    if {$row ne "top"} {
        return $shape
    }
    lassign $shape layer net x1 y1 x2 y2 column
    set height [t cell_height]
    return [list $layer $net $x1 [snap [expr {$height - $y2}]] $x2 [snap [expr {$height - $y1}]] $column]
}

proc ::tundra::layout::touch {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 + 1e-9 && $bx1 <= $ax2 + 1e-9 && $ay1 <= $by2 + 1e-9 && $by1 <= $ay2 + 1e-9}
}

proc ::tundra::layout::intersection {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    return [list - - [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
}

proc ::tundra::layout::within {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    expr {$ax1 >= $bx1 - 1e-9 && $ay1 >= $by1 - 1e-9 && $ax2 <= $bx2 + 1e-9 && $ay2 <= $by2 + 1e-9}
}

# Pieces of rectangle a outside rectangle b
proc ::tundra::layout::subtract {a b} {
    if {![overlap $a $b]} {
        return [list $a]
    }
    lassign $a layer net ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    set pieces {}
    if {$ay1 < $by1} {lappend pieces [list $layer $net $ax1 $ay1 $ax2 $by1]}
    if {$ay2 > $by2} {lappend pieces [list $layer $net $ax1 $by2 $ax2 $ay2]}
    set y1 [expr {max($ay1, $by1)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$ax1 < $bx1} {lappend pieces [list $layer $net $ax1 $y1 $bx1 $y2]}
    if {$ax2 > $bx2} {lappend pieces [list $layer $net $bx2 $y1 $ax2 $y2]}
    return $pieces
}

proc ::tundra::layout::overlap {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    expr {$ax1 < $bx2 - 1e-9 && $bx1 < $ax2 - 1e-9 && $ay1 < $by2 - 1e-9 && $by1 < $ay2 - 1e-9}
}

# Union-find over shape indices
proc ::tundra::layout::find {parents i} {
    upvar $parents parent
    while {[lindex $parent $i] != $i} {
        lset parent $i [lindex $parent [lindex $parent $i]]
        set i [lindex $parent $i]
    }
    return $i
}

proc ::tundra::layout::join_sets {parents a b} {
    upvar $parents parent
    set ra [find parent $a]
    set rb [find parent $b]
    if {$ra != $rb} {
        lset parent $ra $rb
    }
}

# Full geometry of a cell: {width shapes labels}; shapes are {layer x1 y1 x2 y2}
proc ::tundra::layout::build {cell topology} {
    set devices {}
    foreach device [dict get $topology devices] {
        dict set devices [dict get $device name] $device
    }
    if {![dict exists $topology plan]} {
        fail $cell "the kind gives no stick plan"
    }
    set plan [dict get $topology plan]
    foreach key [dict keys $plan] {
        if {$key ni {rows metal2 pins sites}} {
            fail $cell "a plan takes rows, metal2, pins and sites, not '$key'"
        }
    }
    set ports {}
    foreach port [dict get $topology ports] {
        lappend ports [lindex $port 0]
    }
    set uses [uses $devices]

    # every device in exactly one column
    set placed {}
    dict for {name row_plan} [dict get $plan rows] {
        if {$name ni {bottom top}} {
            fail $cell "rows are bottom and top, not '$name'"
        }
        set index 0
        foreach spec [dict get $row_plan columns] {
            incr index
            foreach {key value} [lrange $spec 1 end] {
                if {$key in {n p} && $value ni {- ""}} {
                    if {[dict exists $placed $value]} {
                        refuse_at $cell $name $index "" "device $value is already placed in row [dict get $placed $value]"
                    }
                    dict set placed $value "[lindex $name 0], column $index"
                }
            }
        }
    }
    dict for {name device} $devices {
        if {![dict exists $placed $name]} {
            fail $cell "device $name is in no column of the plan"
        }
    }

    # rows in their own frames
    set rows {}
    set content 0
    dict for {name row_plan} [dict get $plan rows] {
        set drawn [draw_row $cell $name $row_plan $devices $uses $ports]
        dict set rows $name $drawn
        set xs [dict get $drawn geometry xs]
        set half [expr {[rule cont] / 2.0}]
        set content [expr {max($content, [lindex $xs end] + $half + [rule activ_over_cont] + [rule activ_margin])}]
    }
    set site [t site_width]
    set needed [expr {int(ceil($content / $site - 1e-6))}]
    set sites $needed
    if {[dict exists $plan sites]} {
        set sites [dict get $plan sites]
        if {![string is integer -strict $sites] || $sites < $needed} {
            fail $cell "the plan gives $sites sites, and its rows need $needed"
        }
    }
    set width [snap [expr {$sites * $site}]]

    # shapes in cell coordinates
    set shapes {}
    set joins {}
    set terminals {}
    set activs {}
    foreach name {bottom top} {
        if {![dict exists $rows $name]} {
            continue
        }
        set drawn [dict get $rows $name]
        set base [llength $shapes]
        foreach shape [dict get $drawn shapes] {
            lappend shapes [linsert [place $shape $name] end $name]
        }
        foreach join [dict get $drawn joins] {
            lappend joins [list [expr {[lindex $join 0] + $base}] [expr {[lindex $join 1] + $base}]]
        }
        foreach terminal [dict get $drawn terminals] {
            lassign $terminal net index what
            lappend terminals [list $net [expr {$index + $base}] $what]
        }
        foreach activ [dict get $drawn activs] {
            lassign $activ layer x1 y1 x2 y2 column side
            lappend activs [linsert [place [list $layer "" $x1 $y1 $x2 $y2 $column] $name] end $name]
        }
    }

    # Metal2 tracks with their Via1 landings
    set geometry_of {}
    dict for {name drawn} $rows {
        dict set geometry_of $name [dict get $drawn geometry]
    }
    set metal2 {}
    if {[dict exists $plan metal2]} {
        set metal2 [dict get $plan metal2]
    }
    foreach wire $metal2 {
        lassign [draw_metal2 $cell $wire $sites $geometry_of] new_shapes new_joins
        set base [llength $shapes]
        lappend shapes {*}$new_shapes
        foreach join $new_joins {
            lappend joins [list [expr {[lindex $join 0] + $base}] [expr {[lindex $join 1] + $base}]]
        }
    }

    # pins: a Via1 landing on an access point of each signal port
    set labels {}
    set pins {}
    if {[dict exists $plan pins]} {
        set pins [dict get $plan pins]
    }
    foreach port [dict get $topology ports] {
        lassign $port net direction
        if {$direction in {power ground}} {
            continue
        }
        if {![dict exists $pins $net]} {
            fail $cell "port $net has no pin in the plan"
        }
        set shape [pin_shape $cell $net [dict get $pins $net] $sites]
        lappend shapes $shape
        lappend terminals [list $net [expr {[llength $shapes] - 1}] "the pin"]
        lappend labels [list $net $direction {*}[lrange $shape 2 5]]
    }

    # rails take part in the check as their own nets
    set checked $shapes
    set rail_half [expr {[t rail_width] / 2.0}]
    foreach rail [t rails] {
        lassign $rail net y
        set row [expr {$y < [t row_height] ? "bottom" : $y > [t row_height] ? "top" : "bottom"}]
        lappend checked [list m1 $net 0 [snap [expr {$y - $rail_half}]] $width [snap [expr {$y + $rail_half}]] "" $row]
    }
    check_plan $cell $checked $joins $terminals $activs

    # poly is painted around the devices, which Magic draws as their own layers
    set devices_drawn [concat [lsearch -all -inline -index 0 $shapes nmos] [lsearch -all -inline -index 0 $shapes pmos]]
    set rects {}
    foreach shape $shapes {
        set pieces [list $shape]
        if {[lindex $shape 0] eq "poly"} {
            foreach device $devices_drawn {
                set next {}
                foreach piece $pieces {
                    lappend next {*}[subtract $piece $device]
                }
                set pieces $next
            }
        }
        foreach piece $pieces {
            lappend rects [list [lindex $piece 0] {*}[lrange $piece 2 5]]
        }
    }
    lappend rects {*}[template_shapes $width]
    return [list $width $rects $labels]
}

# Row and column of a cell-level x and y, for refusals
proc ::tundra::layout::locate {x y geometry_of} {
    set row [expr {$y < [t row_height] ? "bottom" : "top"}]
    if {![dict exists $geometry_of $row]} {
        return [list $row ""]
    }
    set geometry [dict get $geometry_of $row]
    set best ""
    set column 0
    foreach g [dict get $geometry gates] xs [lrange [dict get $geometry xs] 0 end-1] {
        incr column
        set at [expr {$g eq "" ? $xs : $g}]
        if {$best eq "" || abs($at - $x) < $best_distance} {
            set best $column
            set best_distance [expr {abs($at - $x)}]
        }
    }
    return [list $row $best]
}

# {metal2 NET K {ROW TRACK ...}}: a vertical Metal2 at 0.48 K um with a Via1
# on each listed row's Metal1 track
proc ::tundra::layout::draw_metal2 {cell wire sites geometry_of} {
    variable metal1_tracks
    if {[llength $wire] != 3 || [llength [lindex $wire 2]] % 2 || ![llength [lindex $wire 2]]} {
        fail $cell "Metal2 '$wire' is not 'NET TRACK {ROW TRACK ...}'"
    }
    lassign $wire net k landings
    set x [expr {[string is integer -strict $k] ? $k * [t track_x] : 0}]
    lassign [lindex $landings 0] first_row first_track
    set first_y [expr {[string is integer -strict $first_track] ? $first_track * [t track_y] : 0}]
    if {$first_row eq "top"} {
        set first_y [expr {[t cell_height] - $first_y}]
    }
    lassign [locate $x $first_y $geometry_of] row column
    if {![string is integer -strict $k] || $k < 1 || $k > $sites - 1} {
        refuse_at $cell $first_row $column $net "Metal2 track '$k' is not between 1 and [expr {$sites - 1}]; tracks 0 and $sites lie on the cell edge"
    }
    lassign $metal1_tracks lowest highest
    set shapes {}
    set joins {}
    set ys {}
    set via [rule via1]
    set over [rule via1_over]
    set side [rule via1_side]
    foreach {row track} $landings {
        if {$row ni {bottom top}} {
            fail $cell "net $net: Metal2 lands on row '$row', not bottom or top"
        }
        if {$track in {n p}} {
            # on the contact metal of the nearest node, at its middle
            set y [contact_middle $cell $row $track $x $geometry_of $net]
        } elseif {![string is integer -strict $track] || $track < $lowest || $track > $highest} {
            lassign [locate $x [expr {$row eq "top" ? [t cell_height] - 1 : 1}] $geometry_of] - column
            refuse_at $cell $row $column $net "Via1 on Metal1 track '$track' is outside tracks $lowest to $highest"
        } else {
            set y [expr {$track * [t track_y]}]
        }
        if {$row eq "top"} {
            set y [expr {[t cell_height] - $y}]
        }
        lassign [locate $x $y $geometry_of] - column
        lappend ys $y
        set x1 [expr {$x - $via / 2.0 - $side}]
        set x2 [expr {$x + $via / 2.0 + $side}]
        set half [expr {$via / 2.0 + $over}]
        if {$track in {n p}} {
            # one piece of Metal1 over the contact and the via, tall enough
            # for the least Metal1 area, since nothing else joins it
            set metal_half [expr {[rule metal1_width] / 2.0}]
            set node_x [nearest_node $row $track $x $geometry_of]
            set x1 [expr {min($x1, $node_x - $metal_half)}]
            set x2 [expr {max($x2, $node_x + $metal_half)}]
            set half [expr {max($half, ceil(([rule metal1_area] + 0.005) / ($x2 - $x1) / 2.0 * 200.0) / 200.0)}]
        }
        lappend shapes [list m1 $net [snap $x1] [snap [expr {$y - $half}]] [snap $x2] [snap [expr {$y + $half}]] $column $row]
        set landing [expr {[llength $shapes] - 1}]
        lappend shapes [list via1 $net [snap [expr {$x - $via / 2.0}]] [snap [expr {$y - $via / 2.0}]] \
            [snap [expr {$x + $via / 2.0}]] [snap [expr {$y + $via / 2.0}]] $column $row]
        lappend joins [list $landing -1]
    }
    set ys [lsort -real $ys]
    set low [expr {[lindex $ys 0] - $via / 2.0 - $over}]
    set high [expr {[lindex $ys end] + $via / 2.0 + $over}]
    lappend shapes [list m2 $net [snap [expr {$x - $via / 2.0}]] [snap $low] [snap [expr {$x + $via / 2.0}]] [snap $high] $column $row]
    set metal [expr {[llength $shapes] - 1}]
    set result {}
    foreach join $joins {
        lappend result [list [lindex $join 0] $metal]
    }
    return [list $shapes $result]
}

proc ::tundra::layout::nearest_node {row side x geometry_of} {
    set geometry [dict get $geometry_of $row]
    set best ""
    set i 0
    foreach node_x [dict get $geometry xs] {
        if {[dict exists [dict get $geometry node_metal] $i $side] && ($best eq "" || abs($node_x - $x) < abs($best - $x))} {
            set best $node_x
        }
        incr i
    }
    return $best
}

# y of the middle of the contact metal on one side of the node nearest to x
proc ::tundra::layout::contact_middle {cell row side x geometry_of net} {
    set geometry [dict get $geometry_of $row]
    set best ""
    set i 0
    foreach node_x [dict get $geometry xs] {
        if {[dict exists [dict get $geometry node_metal] $i $side] && ($best eq "" || abs($node_x - $x) < abs([lindex [dict get $geometry xs] $best] - $x))} {
            set best $i
        }
        incr i
    }
    set reach [expr {[rule via1] / 2.0 + [rule via1_side] + [rule metal1_width] / 2.0}]
    if {$best eq "" || abs([lindex [dict get $geometry xs] $best] - $x) > $reach + 1e-9} {
        lassign [locate $x 1 $geometry_of] - column
        refuse_at $cell $row $column $net "no [string toupper $side]MOS contact lies under the Via1 at x = [format %g $x]"
    }
    lassign [dict get [dict get $geometry node_metal] $best $side] low high
    return [expr {($low + $high) / 2.0}]
}

# {ROW K TRACK ?xx|yy?}: a Via1 landing of Metal1 centred on the access point
# (0.48 K, TRACK) of the row
proc ::tundra::layout::pin_shape {cell net spec sites} {
    variable metal1_tracks
    lassign $spec row k track orientation
    if {$orientation eq ""} {
        set orientation xx
    }
    if {$row ni {bottom top} || ![string is integer -strict $k] || $k < 1 || $k > $sites - 1 || $orientation ni {xx yy}} {
        fail $cell "pin $net '$spec' is not 'ROW SITE TRACK ?xx|yy?' with a site between 1 and [expr {$sites - 1}]"
    }
    lassign $metal1_tracks lowest highest
    if {![string is integer -strict $track] || $track < $lowest || $track > $highest} {
        refuse_at $cell $row "" $net "pin on Metal1 track '$track' is outside tracks $lowest to $highest"
    }
    set x [expr {$k * [t track_x]}]
    set y [expr {$track * [t track_y]}]
    if {$row eq "top"} {
        set y [expr {[t cell_height] - $y}]
    }
    set long [expr {[rule via1] / 2.0 + [rule via1_over]}]
    set short [expr {[rule via1] / 2.0 + [rule via1_side]}]
    lassign [expr {$orientation eq "xx" ? [list $long $short] : [list $short $long]}] dx dy
    return [list m1 $net [snap [expr {$x - $dx}]] [snap [expr {$y - $dy}]] [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]] "" $row]
}

# The plan's own checks before anything is drawn: no two nets touch on one
# layer, no poly wire crosses diffusion, and every terminal is reached
proc ::tundra::layout::check_plan {cell shapes joins terminals activs} {
    set count [llength $shapes]

    # shapes of one layer that touch: a short between two nets, else one piece
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $shapes $i]
        lassign $a layer net
        if {$net eq "" || $layer ni {poly m1 m2}} {
            continue
        }
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $shapes $j]
            if {[lindex $b 0] ne $layer || [lindex $b 1] eq "" || ![touch $a $b]} {
                continue
            }
            if {[lindex $b 1] ne $net} {
                lassign [lrange $b 6 7] column row
                refuse_at $cell $row $column [lindex $b 1] "its [layer_name $layer] touches net $net"
            }
            join_sets parent $i $j
        }
    }

    # poly over diffusion outside the planned gates makes a device that the
    # schematic lacks
    set gates [concat [lsearch -all -inline -index 0 $shapes nmos] [lsearch -all -inline -index 0 $shapes pmos]]
    foreach shape $shapes {
        if {[lindex $shape 0] ne "poly"} {
            continue
        }
        foreach activ $activs {
            if {![overlap $shape $activ]} {
                continue
            }
            set common [intersection $shape $activ]
            set inside 0
            foreach gate $gates {
                if {[within $common $gate]} {
                    set inside 1
                }
            }
            if {!$inside} {
                lassign [lrange $shape 6 7] column row
                refuse_at $cell $row $column [lindex $shape 1] "its poly crosses the diffusion of column [lindex $activ 6]"
            }
        }
    }

    # every terminal of a net in one piece
    foreach join $joins {
        join_sets parent {*}$join
    }
    set seen {}
    foreach terminal $terminals {
        lassign $terminal net index what
        set root [find parent $index]
        if {![dict exists $seen $net]} {
            dict set seen $net [list $root $index $what]
            continue
        }
        if {$root != [lindex [dict get $seen $net] 0]} {
            lassign [lrange [lindex $shapes $index] 6 7] column row
            lassign [lrange [lindex $shapes [lindex [dict get $seen $net] 1]] 6 7] first_column first_row
            set first "[lindex [dict get $seen $net] 2] (row $first_row, column $first_column)"
            refuse_at $cell $row $column $net "$what is not reached from $first"
        }
    }
}

proc ::tundra::layout::layer_name {layer} {
    return [dict get {poly poly m1 Metal1 m2 Metal2} $layer]
}

# Rails, ties and wells from the template
proc ::tundra::layout::template_shapes {width} {
    set rects {}
    set rail_half [expr {[t rail_width] / 2.0}]
    foreach rail [t rails] {
        lassign $rail net y
        lappend rects [list m1 0 [snap [expr {$y - $rail_half}]] $width [snap [expr {$y + $rail_half}]]]
    }
    foreach strip [t substrate_ties] {
        lassign $strip y1 y2
        lappend rects [list psd 0 $y1 $width $y2]
        lappend rects {*}[tie_contacts psc $width $y1 $y2]
    }
    lassign [t well_tie] y1 y2
    lappend rects [list nsd 0 $y1 $width $y2]
    lappend rects {*}[tie_contacts nsc $width $y1 $y2]
    lassign [t nwell_y] y1 y2
    set over [t nwell_overhang]
    lappend rects [list nwell [expr {-$over}] $y1 [snap [expr {$width + $over}]] $y2]
    return $rects
}

proc ::tundra::layout::tie_contacts {type width y1 y2} {
    set size [t tie_contact_size]
    set rects {}
    set yc [expr {($y1 + $y2) / 2.0}]
    for {set x [t tie_contact_offset]} {$x + $size <= $width - [t tie_contact_offset] + 1e-6} {set x [expr {$x + [t site_width]}]} {
        lappend rects [list $type [snap $x] [snap [expr {$yc - $size / 2.0}]] [snap [expr {$x + $size}]] [snap [expr {$yc + $size / 2.0}]]]
    }
    return $rects
}

proc ::tundra::layout::hints {width} {
    set over [t psd_overhang]
    set values {}
    foreach strip [concat [t tie_psd] [t pmos_psd]] {
        lassign $strip y1 y2
        lappend values [format %g [expr {-$over}]] [format %g $y1] [format %g [snap [expr {$width + $over}]]] [format %g $y2]
    }
    return $values
}

# The Magic script: paints the cell, labels its ports and sets the LEF properties
proc ::tundra::layout::write {cell topology} {
    lassign [build $cell $topology] width rects labels
    set name [dict get $cell name]
    set lines [list \
        "# Generated by tundra from cells/$name.tcl: the layout of $name for Magic 8.3 with the kit's magicrc." \
        "drc off" \
        "snap internal" \
        "load $name -silent" \
        "box values 0 0 0 0" \
        "" \
        "# devices, wiring, rails, ties and wells"]

    # diffusion first, so the devices painted over it stay devices
    set order {ndiff pdiff nmos pmos poly pc ndc pdc m1 via1 m2 psd psc nsd nsc nwell}
    foreach layer $order {
        foreach rect [lsearch -all -inline -index 0 $rects $layer] {
            lassign $rect - x1 y1 x2 y2
            lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer"
        }
    }

    # ports numbered in the order of the schematic's subcircuit
    lappend lines "" "# pins"
    set numbers {}
    foreach port [dict get $topology ports] {
        dict set numbers [lindex $port 0] [expr {[dict size $numbers] + 1}]
    }
    set classes {input input output output}
    foreach label $labels {
        lassign $label net direction x1 y1 x2 y2
        lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]" \
            "label $net c m1" \
            "port make [dict get $numbers $net]" \
            "port class [dict get $classes $direction]" \
            "port use signal"
    }
    set rail_half [expr {[t rail_width] / 2.0}]
    foreach rail [t rails] {
        lassign $rail net y
        if {![dict exists $numbers $net]} {
            fail $cell "the template's rail $net is not a port"
        }
        lappend lines "box values 0um [um [snap [expr {$y - $rail_half}]]] [um $width] [um [snap [expr {$y + $rail_half}]]]" \
            "label $net c m1" \
            "port make [dict get $numbers $net]" \
            "port class inout" \
            "port use [expr {$net eq "VDD" ? "power" : "ground"}]"
    }

    lappend lines "" "# boundary, LEF and pSD properties" \
        "property FIXED_BBOX \"0 0 [format %g $width] [format %g [t cell_height]]\"" \
        "property LEFsite [t site_name]" \
        "property LEFclass [t site_class]" \
        "property LEFsymmetry \"[t site_symmetry]\"" \
        "property MASKHINTS_PSD \"[hints $width]\""
    return "[join $lines \n]\n"
}
