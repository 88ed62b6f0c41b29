# tdcsmp: TDC sampling flip-flop, static master-slave, Q takes D at the rising edge of CLK

namespace eval ::tundra::tdcsmp {
    # widths in um, NMOS then PMOS
    variable sizes {
        x1 {
            input      {0.56 0.69}
            clock      {0.80 0.98}
            clock2     {0.42 0.96}
            gate       {0.56 0.64}
            master     {0.74 1.12}
            slave_gate {0.42 0.64}
            slave      {0.56 0.56}
            keep       {0.30 0.42}
            output     {0.64 0.74}
        }
    }
}

proc ::tundra::tdcsmp::topology {cell} {
    variable sizes
    set drive [dict get $cell drive]
    if {$drive ne "x1"} {
        ::tundra::refuse "[dict get $cell name]: tdcsmp has a layout for drive x1 only so far"
    }
    set size [dict get $sizes $drive]
    set length 0.13

    # name {gate source drain} group; NMOS sources are VSS or the node given
    set list {
        ND  nmos {D VSS dn}     input   PD  pmos {D VDD dn}     input
        NC  nmos {CLK VSS ckn}  clock   PC  pmos {CLK VDD ckn}  clock
        NC2 nmos {ckn VSS ckp}  clock2  PC2 pmos {ckn VDD ckp}  clock2
        NTM nmos {ckn dn m}     gate    PTM pmos {ckp dn m}     gate
        NM  nmos {m VSS mb}     master  PM  pmos {m VDD mb}     master
        NF1 nmos {mb VSS fmn}   keep    PF1 pmos {mb VDD fmp}   keep
        NF2 nmos {ckp fmn m}    keep    PF2 pmos {ckn fmp m}    keep
        NTS nmos {ckp mb s}     slave_gate PTS pmos {ckn mb s}  slave_gate
        NS  nmos {s VSS sb}     slave   PS  pmos {s VDD sb}     slave
        NB1 nmos {sb VSS fsn}   keep    PB1 pmos {sb VDD fsp}   keep
        NB2 nmos {ckn fsn s}    keep    PB2 pmos {ckp fsp s}    keep
        NQ  nmos {sb VSS Q}     output  PQ  pmos {sb VDD Q}     output
    }
    set devices {}
    foreach {name type nets group} $list {
        lassign $nets g s d
        set w [lindex [dict get $size $group] [expr {$type eq "nmos" ? 0 : 1}]]
        lappend devices [list name $name type $type w $w l $length d $d g $g s $s]
    }

    # Master in the bottom row, slave in the top row, both with mb at the
    # left end. In each latch the transmission gate and the clocked
    # feedback share the storage node, so their clocks swap sides there:
    # ckn crosses in poly and ckp jogs in Metal1. Other nets pass over m,
    # dn, s, sb and the ckp output on Metal1, so those nodes join their
    # NMOS and PMOS contacts in Metal2. CLK reaches only the clock inverter
    # at the bottom row's right end, and its pin sits beside it.
    set plan {
        sites 10
        rows {
            bottom {
                start 0.295
                columns {
                    {gate n NM p PM pad 4 shift 0.085 left 0.255 width 0.555}
                    {gate n NF1 p PF1 pad 3 shift -0.035 left 0.255 width 0.485}
                    {split n NF2 p PF2 pad {3 -} left 0.225 width 0.62}
                    {split n NTM p PTM left 0.445 width 0.825}
                    {gate n ND p PD pad 4 shift -0.05 left 0.42 width 0.675}
                    {gate n NC p PC pad 5 left 0.255 width 0.795}
                }
                wires {
                    {jog mb 0.5 n p}
                    {m1 mb 3 0.5 2}
                    {jog m 3.5 p 6}
                    {m1 m 6 1 3.5}
                    {jog m 1 4 6}
                    {jog ckp 3 3 5}
                    {m1 ckp 5 3 4}
                    {m1 ckn 3 4 6.5}
                    {jog ckn 6.5 n p}
                    {poly ckn 3 4 3.5}
                    {polyjog ckn 3.5 3 5}
                    {poly ckn 5 3 3.5}
                    {m1 D 4 4.5 t7}
                    {m1 CLK 5 5.5 t8}
                }
            }
            top {
                start 0.32
                columns {
                    {split n NTS p PTS pad {3 -} left 0.34 width 0.735}
                    {split n NB2 p PB2 left 0.395 width 0.615}
                    {gate n NB1 p PB1 pad 4 left 0.215 width 0.47}
                    {gate n NS p PS pad 6 left 0.255 width 0.61}
                    {break width 0.51}
                    {gate n NC2 p PC2 pad 3 shift -0.05 left 0.255}
                    {gate n NQ p PQ pad 4 shift -0.1}
                }
                wires {
                    {jog mb 0.5 n p}
                    {jog ckp 1 3 5}
                    {m1 ckp 5 1 t7}
                    {m1 ckn 3 2 6}
                    {poly ckn 3 2 1.5}
                    {polyjog ckn 1.5 3 5}
                    {poly ckn 5 1.5 1}
                    {jog s 1.5 p 6}
                    {m1 s 6 1.5 4}
                    {m1 sb 4 3 7}
                    {jog Q 7.5 n p}
                }
            }
        }
        metal2 {
            {mb 1 {bottom 2 top 7}}
            {s 2 {top n top p}}
            {m 4 {bottom n bottom p}}
            {ckp 3 {bottom 3 top 5}}
            {dn 6 {bottom n bottom p}}
            {sb 6 {top n top 4 top p}}
            {ckp 7 {top n top 5 top p}}
            {ckn 5 {bottom 3 top 3}}
        }
        pins {
            D   {bottom 7 4}
            CLK {bottom 8 5}
            Q   {top 9 6}
        }
    }

    return [dict create \
        ports {{D input} {CLK input} {Q output} {VDD power} {VSS ground}} \
        devices $devices \
        plan $plan \
        timing {
            ff {states {IQ IQN} clocked_on CLK next_state D}
            outputs {Q {function IQ}}
            arcs {{from CLK to Q}}
        } \
        verilog "reg Q;\n    always @(posedge CLK) Q <= D;" \
        about {TDC sampling flip-flop: static master-slave, Q takes D at the rising edge of CLK. D enters through an inverter.} \
        kit {cells {sg13g2_dfrbpq_1} pins {D D CLK CLK Q Q} about {the kit's smallest flip-flop with a single Q output, which a TDC line of kit cells would use, with RESET_B held high}}]
}
