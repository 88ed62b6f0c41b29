# tdcdly: non-inverting TDC delay element, two inverters

namespace eval ::tundra::tdcdly {
    # first stage (A to the internal node) and output stage, widths in um
    variable sizes {
        x1 {first {n 0.50 p 0.76} output {n 0.74 p 1.12}}
    }
}

proc ::tundra::tdcdly::topology {cell} {
    variable sizes
    set drive [dict get $cell drive]
    if {$drive ne "x1"} {
        ::tundra::refuse "[dict get $cell name]: tdcdly has a layout for drive x1 only so far"
    }
    set size [dict get $sizes $drive]
    set length 0.13

    set devices [list \
        [list name N1 type nmos w [dict get $size first n] l $length d mid g A s VSS] \
        [list name P1 type pmos w [dict get $size first p] l $length d mid g A s VDD] \
        [list name N2 type nmos w [dict get $size output n] l $length d Y g mid s VSS] \
        [list name P2 type pmos w [dict get $size output p] l $length d Y g mid s VDD]]

    # Input inverter in the bottom row, output inverter in the top row with
    # its drain on the left, so mid crosses the VDD rail on the Metal2 track
    # above its own strap and the gate pad of N2/P2
    set plan {
        sites 3
        rows {
            bottom {
                start 0.45
                columns {
                    {gate n N1 p P1 pad 4 shift -0.11}
                }
                wires {
                    {jog mid 1.5 n p}
                    {jog A 1 4 5}
                }
            }
            top {
                start 0.45
                columns {
                    {gate n N2 p P2 pad 4 shift 0.09 flip 1}
                }
                wires {
                    {jog Y 0.5 n p}
                    {m1 mid 4 1 1.5}
                }
            }
        }
        metal2 {
            {mid 2 {bottom 4 top 4}}
        }
        pins {
            A {bottom 1 4 xx}
            Y {top 1 6 yy}
        }
    }

    return [dict create \
        ports {{A input} {Y output} {VDD power} {VSS ground}} \
        devices $devices \
        plan $plan \
        timing {
            outputs {Y {function A}}
            arcs {{from A to Y}}
        } \
        verilog {assign Y = A;} \
        about {Non-inverting delay element, the tap of the TDC line: two inverters, with Y = A.} \
        kit {cells {sg13g2_buf_1} pins {A A Y X}}]
}
