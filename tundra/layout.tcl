# Layout writer: places each row's CMOS columns on the template and writes a
# Magic Tcl script that paints them

namespace eval ::tundra::layout {
    # SG13G2 design rules that place the devices, in um
    variable rule {
        cont              0.16
        cont_space        0.18
        activ_over_cont   0.07
        cont_to_gate      0.11
        poly_endcap       0.18
        poly_to_activ     0.07
        polycont_to_activ 0.14
        gate_to_tie       0.33
        metal1_over_cont  0.05
        activ_margin      0.31
        strap_width       0.23
        pad_height        0.33
        via1              0.20
        via1_over         0.045
        via1_side         0.005
    }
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

proc ::tundra::layout::fail {cell message} {
    ::tundra::refuse "[dict get $cell name]: layout: $message"
}

# Columns of a row, each oriented so that neighbours share diffusion. Returns
# a list of {gate nmos pmos} and the diffusion nets {n {net0 net1 ...} p {...}}
# beside and between the gates.
proc ::tundra::layout::chain {cell row devices} {
    set columns [dict get $row columns]
    set nets {}
    foreach side {n p} index {0 1} {
        set names {}
        foreach column $columns {
            set name [lindex $column $index]
            if {$name in {- ""}} {
                fail $cell "a column without a [string toupper $side]MOS device is not supported yet"
            }
            lappend names $name
        }

        # the first device faces the second with the net they share
        set first [dict get $devices [lindex $names 0]]
        set list [list [dict get $first s] [dict get $first d]]
        if {[llength $names] > 1} {
            set second [dict get $devices [lindex $names 1]]
            if {[lindex $list 0] in [list [dict get $second s] [dict get $second d]]} {
                set list [lreverse $list]
            }
        }
        foreach name [lrange $names 1 end] {
            set device [dict get $devices $name]
            set previous [lindex $list end]
            if {[dict get $device s] eq $previous} {
                lappend list [dict get $device d]
            } elseif {[dict get $device d] eq $previous} {
                lappend list [dict get $device s]
            } else {
                fail $cell "$name shares no diffusion net with the device before it (a diffusion break is not supported yet)"
            }
        }
        dict set nets $side $list
    }

    set result {}
    foreach column $columns {
        lassign $column nname pname
        set ngate [dict get $devices $nname g]
        set pgate [dict get $devices $pname g]
        if {$ngate ne $pgate} {
            fail $cell "column $nname/$pname: the gates are on $ngate and $pgate, not one net"
        }
        lappend result [list $ngate $nname $pname]
    }
    return [list $result $nets]
}

# Contact centres across a device of width w whose Activ starts at y0
proc ::tundra::layout::contact_rows {y0 w} {
    set cont [rule cont]
    set pitch [expr {$cont + [rule cont_space]}]
    set room [expr {$w - 2 * [rule activ_over_cont]}]
    set count [expr {max(1, int(floor(($room + [rule cont_space]) / $pitch + 1e-9)))}]
    set span [expr {($count - 1) * $pitch}]
    set first [expr {$y0 + $w / 2.0 - $span / 2.0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [snap [expr {$first + $i * $pitch}]]
    }
    return $centres
}

# One row in its own frame: x from the cell's left edge, y up from its VSS rail.
# Returns {rects terminals}: rects are {layer x1 y1 x2 y2}, terminals map each
# signal net to the Metal1 shapes that reach it.
proc ::tundra::layout::draw_row {cell columns nets devices} {
    set rects {}
    set terminals {}
    set cont [rule cont]
    set half [expr {$cont / 2.0}]
    set pitch [expr {$cont + 2 * [rule cont_to_gate] + [gate_length $devices $columns]}]
    set activ_end [expr {$half + [rule activ_over_cont]}]
    set x0 [expr {[rule activ_margin] + $activ_end}]

    set row_height [t row_height]
    set tie_top [lindex [t substrate_ties] 0 1]
    set well_tie_bottom [lindex [t well_tie] 0]
    set n_bottom [snap [expr {$tie_top + [rule gate_to_tie]}]]
    set p_top [snap [expr {$well_tie_bottom - [rule gate_to_tie]}]]

    # gate pads sit on the Metal1 track nearest the middle of the channel
    set n_top 0
    set p_bottom $row_height
    foreach column $columns {
        lassign $column gate nname pname
        set n_top [expr {max($n_top, $n_bottom + [dict get $devices $nname w])}]
        set p_bottom [expr {min($p_bottom, $p_top - [dict get $devices $pname w])}]
    }
    set pitch_y [t track_y]
    set track [expr {round(($n_top + $p_bottom) / 2.0 / $pitch_y) * $pitch_y}]
    set pad_half [expr {[rule pad_height] / 2.0}]
    if {$track - $pad_half < $n_top + [rule poly_to_activ] || $track + $pad_half > $p_bottom - [rule poly_to_activ]
            || $track - $half < $n_top + [rule polycont_to_activ] || $track + $half > $p_bottom - [rule polycont_to_activ]} {
        fail $cell "no room for a gate contact between NMOS ($n_top) and PMOS ($p_bottom)"
    }

    set k 0
    foreach column $columns {
        lassign $column gate nname pname
        set xl [expr {$x0 + $k * $pitch}]
        set xr [expr {$xl + $pitch}]
        set l [dict get $devices $nname l]
        set gl [snap [expr {$xl + $half + [rule cont_to_gate]}]]
        set gr [snap [expr {$gl + $l}]]
        set wn [dict get $devices $nname w]
        set wp [dict get $devices $pname w]
        set n_end [snap [expr {$n_bottom + $wn}]]
        set p_start [snap [expr {$p_top - $wp}]]

        # diffusion, gates and poly
        lappend rects [list ndiff [snap [expr {$xl - $activ_end}]] $n_bottom [snap [expr {$xr + $activ_end}]] $n_end]
        lappend rects [list pdiff [snap [expr {$xl - $activ_end}]] $p_start [snap [expr {$xr + $activ_end}]] $p_top]
        lappend rects [list nmos $gl $n_bottom $gr $n_end]
        lappend rects [list pmos $gl $p_start $gr $p_top]
        lappend rects [list poly $gl [snap [expr {$n_bottom - [rule poly_endcap]}]] $gr $n_bottom]
        lappend rects [list poly $gl $n_end $gr $p_start]
        lappend rects [list poly $gl $p_top $gr [snap [expr {$p_top + [rule poly_endcap]}]]]

        # gate pad on the left of the gate, over the source column
        set pad_left [snap [expr {$xl - $activ_end}]]
        set pad_y1 [snap [expr {$track - $pad_half}]]
        set pad_y2 [snap [expr {$track + $pad_half}]]
        lappend rects [list poly $pad_left $pad_y1 $gl $pad_y2]
        set pc_x [snap [expr {($pad_left + $gl) / 2.0}]]
        lappend rects [list pc [snap [expr {$pc_x - $half}]] [snap [expr {$track - $half}]] [snap [expr {$pc_x + $half}]] [snap [expr {$track + $half}]]]
        set pad_right [snap [expr {min($gl, $xr - [rule strap_width] / 2.0 - [t metal1_space])}]]
        set pad_m1 [list m1 $pad_left $pad_y1 $pad_right $pad_y2]
        lappend rects $pad_m1
        dict lappend terminals $gate [list pad {*}[lrange $pad_m1 1 end]]
        incr k
    }

    # contact columns with their straps
    set count [llength $columns]
    for {set k 0} {$k <= $count} {incr k} {
        set xc [snap [expr {$x0 + $k * $pitch}]]
        set x1 [snap [expr {$xc - $half}]]
        set x2 [snap [expr {$xc + $half}]]
        set neighbours [lrange $columns [expr {max(0, $k - 1)}] [expr {min($count - 1, $k)}]]
        set wn 1e9
        set wp 1e9
        foreach column $neighbours {
            set wn [expr {min($wn, [dict get $devices [lindex $column 1] w])}]
            set wp [expr {min($wp, [dict get $devices [lindex $column 2] w])}]
        }
        set ends {}
        foreach side {n p} y0 [list $n_bottom [expr {$p_top - $wp}]] w [list $wn $wp] type {ndc pdc} supply {VSS VDD} {
            set centres [contact_rows $y0 $w]
            foreach yc $centres {
                lappend rects [list $type $x1 [snap [expr {$yc - $half}]] $x2 [snap [expr {$yc + $half}]]]
            }
            set low [snap [expr {[lindex $centres 0] - $half - [rule metal1_over_cont]}]]
            set high [snap [expr {[lindex $centres end] + $half + [rule metal1_over_cont]}]]
            set net [lindex [dict get $nets $side] $k]
            if {$net eq $supply} {
                if {$side eq "n"} {
                    lappend rects [list m1 $x1 0 $x2 $high]
                } else {
                    lappend rects [list m1 $x1 $low $x2 $row_height]
                }
            } else {
                dict set ends $side [list $net $low $high]
            }
        }
        if {[dict exists $ends n] && [dict exists $ends p]} {
            lassign [dict get $ends n] nnet nlow
            lassign [dict get $ends p] pnet - phigh
            if {$nnet ne $pnet} {
                fail $cell "contact column $k joins $nnet below and $pnet above; only a shared output is supported yet"
            }
            if {$k < $count} {
                fail $cell "the gate pad of column $k would sit on the $nnet strap; pads beside an output are not supported yet"
            }
            set strap_half [expr {[rule strap_width] / 2.0}]
            set strap [list m1 [snap [expr {$xc - $strap_half}]] $nlow [snap [expr {$xc + $strap_half}]] $phigh]
            lappend rects $strap
            dict lappend terminals $nnet [list strap {*}[lrange $strap 1 end]]
        } elseif {[dict size $ends]} {
            fail $cell "contact column $k has a signal on one side only; not supported yet"
        }
    }

    set right [expr {$x0 + $count * $pitch + $activ_end + [rule activ_margin]}]
    return [list $rects $terminals $right $track]
}

proc ::tundra::layout::gate_length {devices columns} {
    set l 0
    foreach column $columns {
        set l [expr {max($l, [dict get $devices [lindex $column 1] l])}]
    }
    return $l
}

# A rectangle of a row's frame in cell coordinates: the top row is the mirror
# image of the bottom one about the middle rail, and either row can be flipped in x
proc ::tundra::layout::place {rect row width mirror} {
    lassign $rect layer x1 y1 x2 y2
    if {$mirror} {
        lassign [list [snap [expr {$width - $x2}]] [snap [expr {$width - $x1}]]] x1 x2
    }
    if {$row eq "top"} {
        set height [t cell_height]
        lassign [list [snap [expr {$height - $y2}]] [snap [expr {$height - $y1}]]] y1 y2
    }
    return [list $layer $x1 $y1 $x2 $y2]
}

# Full geometry of a cell: {width rects labels}
proc ::tundra::layout::build {cell topology} {
    set devices {}
    foreach device [dict get $topology devices] {
        dict set devices [dict get $device name] $device
    }

    set rows {}
    set width 0
    dict for {name row} [dict get $topology rows] {
        lassign [chain $cell $row $devices] columns nets
        lassign [draw_row $cell $columns $nets $devices] rects terminals right track
        dict set rows $name [list rects $rects terminals $terminals mirror [dict get $row mirror] track $track]
        set width [expr {max($width, $right)}]
    }
    set site [t site_width]
    set width [snap [expr {ceil($width / $site - 1e-6) * $site}]]

    # rows to cell coordinates
    set rects {}
    set terminals {}
    set tracks {}
    foreach name {bottom top} {
        set row [dict get $rows $name]
        set mirror [dict get $row mirror]
        set track [lindex [place [list m1 0 [dict get $row track] 0 [dict get $row track]] $name $width 0] 2]
        dict set tracks $name $track
        foreach rect [dict get $row rects] {
            lappend rects [place $rect $name $width $mirror]
        }
        dict for {net shapes} [dict get $row terminals] {
            foreach shape $shapes {
                set rect [place [list m1 {*}[lrange $shape 1 end]] $name $width $mirror]
                dict lappend terminals $net [list $name [lindex $shape 0] {*}[lrange $rect 1 end]]
            }
        }
    }

    lappend rects {*}[template_shapes $width]
    lappend rects {*}[crossings $cell $terminals $tracks]

    # labels on the port nets' Metal1
    set labels {}
    foreach port [dict get $topology ports] {
        lassign $port net direction
        if {$direction in {power ground}} {
            continue
        }
        if {![dict exists $terminals $net]} {
            fail $cell "port $net has no Metal1 to carry its pin"
        }
        lassign [lindex [dict get $terminals $net] 0] row kind x1 y1 x2 y2
        lappend labels [list $net $direction $x1 $y1 $x2 $y2]
    }
    return [list $width $rects $labels]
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

# A net on both rows crosses the VDD rail in Metal2, on a Metal2 track that
# both rows' Metal1 can take a via on
proc ::tundra::layout::crossings {cell terminals tracks} {
    set rects {}
    set via [rule via1]
    set over [rule via1_over]
    set side [rule via1_side]
    set pitch [t track_x]
    dict for {net shapes} $terminals {
        set rows {bottom {} top {}}
        foreach shape $shapes {
            dict lappend rows [lindex $shape 0] [lrange $shape 2 end]
        }
        foreach row {bottom top} {
            if {[llength [dict get $rows $row]] > 1} {
                fail $cell "net $net has several shapes in the $row row; joining them is not supported yet"
            }
        }
        if {![llength [dict get $rows bottom]] || ![llength [dict get $rows top]]} {
            continue
        }
        lassign [lindex [dict get $rows bottom] 0] bx1 by1 bx2 by2
        lassign [lindex [dict get $rows top] 0] tx1 ty1 tx2 ty2
        set by [dict get $tracks bottom]
        set ty [dict get $tracks top]

        # the Metal2 track nearest the bottom shape's centre that both shapes enclose
        set low [expr {max($bx1, $tx1) + $side + $via / 2.0}]
        set high [expr {min($bx2, $tx2) - $side - $via / 2.0}]
        set centre [expr {($bx1 + $bx2) / 2.0}]
        set x ""
        for {set i [expr {int(ceil($low / $pitch - 1e-9))}]} {$i * $pitch <= $high + 1e-9} {incr i} {
            set candidate [snap [expr {$i * $pitch}]]
            if {$x eq "" || abs($candidate - $centre) < abs($x - $centre)} {
                set x $candidate
            }
        }
        if {$x eq ""} {
            fail $cell "net $net: no Metal2 track between x = [format %g $low] and [format %g $high] where both rows' Metal1 can take a via"
        }
        foreach yc [list $by $ty] y1 [list $by1 $ty1] y2 [list $by2 $ty2] {
            if {$yc - $via / 2.0 - $over < $y1 - 1e-9 || $yc + $via / 2.0 + $over > $y2 + 1e-9} {
                fail $cell "net $net: its Metal1 ([format %g $y1] to [format %g $y2]) does not reach the via at y = [format %g $yc]"
            }
        }
        set vx1 [snap [expr {$x - $via / 2.0}]]
        set vx2 [snap [expr {$x + $via / 2.0}]]
        foreach yc [list $by $ty] {
            lappend rects [list via1 $vx1 [snap [expr {$yc - $via / 2.0}]] $vx2 [snap [expr {$yc + $via / 2.0}]]]
        }
        lappend rects [list m2 $vx1 [snap [expr {min($by, $ty) - $via / 2.0 - $over}]] $vx2 [snap [expr {max($by, $ty) + $via / 2.0 + $over}]]]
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

proc ::tundra::layout::um {value} {
    return [format %gum $value]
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
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer"
    }

    # ports numbered in the order of the schematic's subcircuit
    lappend lines "" "# pins"
    set order {}
    foreach port [dict get $topology ports] {
        dict set order [lindex $port 0] [expr {[dict size $order] + 1}]
    }
    set classes {input input output output}
    foreach label $labels {
        lassign $label net direction x1 y1 x2 y2
        lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]" \
            "label $net c m1" \
            "port make [dict get $order $net]" \
            "port class [dict get $classes $direction]" \
            "port use signal"
    }
    set rail_half [expr {[t rail_width] / 2.0}]
    foreach rail [t rails] {
        lassign $rail net y
        if {![dict exists $order $net]} {
            fail $cell "the template's rail $net is not a port"
        }
        lappend lines "box values 0um [um [snap [expr {$y - $rail_half}]]] [um $width] [um [snap [expr {$y + $rail_half}]]]" \
            "label $net c m1" \
            "port make [dict get $order $net]" \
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
