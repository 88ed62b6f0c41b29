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

    # inverter into the middle node in the bottom row, output inverter in the
    # top row, so the middle node crosses the VDD rail once in Metal2
    set devices [list \
        [list name N1 type nmos w [dict get $size first n] l $length d mid g A s VSS] \
        [list name P1 type pmos w [dict get $size first p] l $length d mid g A s VDD] \
        [list name N2 type nmos w [dict get $size output n] l $length d Y g mid s VSS] \
        [list name P2 type pmos w [dict get $size output p] l $length d Y g mid s VDD]]

    return [dict create \
        ports {{A input} {Y output} {VDD power} {VSS ground}} \
        devices $devices \
        rows {
            bottom {mirror 0 columns {{N1 P1}}}
            top    {mirror 1 columns {{N2 P2}}}
        } \
        timing {
            outputs {Y {function A}}
            arcs {{from A to Y}}
        } \
        verilog {assign Y = A;} \
        about {Non-inverting delay element, the tap of the TDC line: two inverters, with Y = A.} \
        kit {cells {sg13g2_buf_1} pins {A A Y X}}]
}
