# dcostage: trimmable tri-state inverter stage of the DCO ring

namespace eval ::tundra::dcostage {
    # widths and lengths in um; every device of a finger has its finger's size
    # Widths and lengths in um. A finger's devices share its size, except
    # that the lsb finger has a long A device, which sets its current. The
    # three main fingers differ in width, so that no two stacks of the cell
    # are interchangeable and LVS matches every inner node by itself.
    variable sizes {
        x1 {
            main1  {n 0.56 p 0.94 l 0.13}
            main2  {n 0.42 p 0.44 l 0.13}
            main3  {n 0.40 p 0.82 l 0.13}
            enable {n 0.30 p 0.44 l 0.13}
            trim   {n 0.30 p 0.30 l 0.13}
            lsb    {E {n 0.30 p 0.44 l 0.13} A {n 0.30 p 0.44 l 0.55} T {n 0.30 p 0.44 l 0.13}}
            middle {n 0.30 p 0.44 l 0.13}
            msb    {n 0.56 p 0.82 l 0.13}
        }
    }
}

# Fingers of the stage: three of the main leg, then the trim legs. T0 is one
# finger with a long A device, T1 one finger and T2 one finger of about twice
# its width. A fourth bit is two fingers of the T2 size. The sizes were set
# in a schematic sizing run so that every code step adds about the same
# frequency (doc/runs/dcotrim_b3_x1_sizing.txt).
proc ::tundra::dcostage::legs {bits} {
    set legs {}
    for {set f 1} {$f <= 3} {incr f} {
        lappend legs [dict create name M$f bit "" size main$f complement ""]
    }
    set sizes {lsb middle msb msb}
    for {set k 0} {$k < $bits} {incr k} {
        if {$k < 3} {
            lappend legs [dict create name L$k bit T$k size [lindex $sizes $k] complement T${k}B]
        } else {
            # each finger has its own inverter, so its own complement
            lappend legs [dict create name L${k}a bit T$k size msb complement T${k}Ba] \
                [dict create name L${k}b bit T$k size msb complement T${k}Bb]
        }
    }
    return $legs
}

proc ::tundra::dcostage::topology {cell} {
    variable sizes
    set drive [dict get $cell drive]
    set name [dict get $cell name]
    if {$drive ne "x1"} {
        ::tundra::refuse "$name: dcostage has a layout for drive x1 only so far"
    }
    set bits [dict get $cell trim_bits]
    set size [dict get $sizes $drive]
    set legs [legs $bits]

    # local inverters for the complements
    set devices [list \
        [device NIE nmos [dict get $size enable] VSS EN ENB] \
        [device PIE pmos [dict get $size enable] VDD EN ENB]]
    foreach leg $legs {
        set bit [dict get $leg bit]
        if {$bit ne ""} {
            set complement [dict get $leg complement]
            lappend devices [device NI[dict get $leg name] nmos [dict get $size trim] VSS $bit $complement] \
                [device PI[dict get $leg name] pmos [dict get $size trim] VDD $bit $complement]
        }
    }

    # Each finger is a stack from Y: the enable, then A, then the trim bit
    # at the rail. The enables of two fingers meet across their shared Y
    # node and A's gates across a shared rail node, so each is joined in
    # poly there.
    foreach leg $legs {
        set finger [dict get $leg name]
        set bit [dict get $leg bit]
        set shape [dict get $size [dict get $leg size]]
        foreach role {E A T} {
            set $role [expr {[dict exists $shape $role] ? [dict get $shape $role] : $shape}]
        }
        if {$bit eq ""} {
            lappend devices \
                [device NE$finger nmos $E n$finger EN Y] \
                [device NA$finger nmos $A VSS A n$finger] \
                [device PE$finger pmos $E p$finger ENB Y] \
                [device PA$finger pmos $A VDD A p$finger]
        } else {
            set complement [dict get $leg complement]
            lappend devices \
                [device NE$finger nmos $E n$finger EN Y] \
                [device NA$finger nmos $A a$finger A n$finger] \
                [device NT$finger nmos $T VSS $bit a$finger] \
                [device PE$finger pmos $E p$finger ENB Y] \
                [device PA$finger pmos $A b$finger A p$finger] \
                [device PT$finger pmos $T VDD $complement b$finger]
        }
    }

    set ports {{A input} {EN input}}
    for {set k 0} {$k < $bits} {incr k} {
        lappend ports [list T$k input]
    }
    lappend ports {Y output} {VDD power} {VSS ground}

    # A to Y at every trim code, so a block can be timed at its code
    set arcs {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set terms EN
        for {set k 0} {$k < $bits} {incr k} {
            lappend terms [expr {($code >> $k) & 1 ? "T$k" : "!T$k"}]
        }
        lappend arcs [list from A to Y when [join $terms &]]
    }
    lappend arcs {from EN to Y}

    set trims {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend trims T$k
    }
    return [dict create \
        ports $ports \
        devices $devices \
        plan [plan $bits $legs $devices] \
        timing [list outputs {Y {function !A three_state !EN}} arcs $arcs] \
        verilog "assign Y = EN ? ~A : 1'bz;" \
        about "Trimmable tri-state inverting stage of the DCO ring: Y = !A while EN is high, and Y floats while EN is low. [join $trims {, }] add binary-weighted legs to the main leg, with T0 the least significant bit." \
        kit [kit $bits]]
}

proc ::tundra::dcostage::device {name type size source gate drain} {
    set side [expr {$type eq "nmos" ? "n" : "p"}]
    return [list name $name type $type w [dict get $size $side] l [dict get $size l] d $drain g $gate s $source]
}

# Stick plans. Each row is a chain of fingers that share their Y and rail
# nodes. A trim finger sits at a row end with its T gate beside its own
# inverter, and the EN inverter takes a free end. The enables of the two
# fingers at a Y node have their contacts over that node. A runs in poly on
# track 4, between the halves of the split columns, with contacts over the
# first rail node between two main fingers and on the A column that
# `acontact` names. In a row's own wires y1 and y2 are its Y nodes, ie and
# ieout the EN inverter's gate and output.
namespace eval ::tundra::dcostage {
    # the bottom row, Metal2 and pins of two and three bits
    set bottom {
        items {{inv L1} {trim L1 right} {main M1 left} {main M2 right} {main M3 left} {ie}}
        wires {
            {jog EN y1 3 4} {jog EN y2 3 4} {m1 EN 4 y1 ie}
            {m1 ENB 5 t3 ieout}
            {m1 Y 6 y1 y2} {jog Y y1 6 p} {jog Y y2 6 p} {m1 Y 2 y2 t9}
        }
    }
    set metal2 {
        {ENB 3 {bottom 5 top 5}}
        {Y 4 {bottom n bottom p top n top p}}
        {EN 5 {bottom 4 top 4}}
        {A 6 {bottom 3 top 4}}
        {Y 8 {bottom n bottom p}}
    }
    set pins {A {bottom 7 3} EN {bottom 10 4} Y {bottom 9 2}}
    set top_wires {{jog EN y1 3 4} {m1 EN 4 y1 t5} {m1 ENB 5 t3 y1}}

    variable plans [dict create \
        1 {
            sites 13
            rows {
                bottom {
                    items {{inv L0} {trim L0 right} {main M1 left} {main M2 right} {main M3 left} {ie}}
                    wires {
                        {jog EN y1 3 4} {jog EN y2 3 4} {m1 EN 4 y1 ie}
                        {m1 ENB 5 y1 ieout}
                        {m1 Y 6 y1 y2} {jog Y y1 6 p} {jog Y y2 6 p} {m1 Y 2 y2 t10}
                    }
                }
            }
            metal2 {
                {Y 5 {bottom n bottom p}}
                {Y 9 {bottom n bottom p}}
            }
            pins {A {bottom 7 3} EN {bottom 11 4} Y {bottom 10 2}}
        } \
        2 [dict create sites 12 metal2 $metal2 pins $pins rows [dict create bottom $bottom \
            top [dict create start 1.92 items {{trim L0 left} {inv L0}} acontact L0 wires $top_wires]]] \
        3 [dict create sites 12 metal2 $metal2 pins $pins rows [dict create bottom $bottom \
            top [dict create items {{inv L2} {trim L2 right} {trim L0 left} {inv L0}} acontact L0 wires $top_wires]]]]
    unset bottom metal2 pins top_wires

    # room from a gate's edge to the node beside it, contacted or series, the
    # widths of the end columns and of the main fingers' columns, in um
    variable room {contact 0.19 series 0.09}
    variable widths {inv 0.52 ie 0.52 main 0.48}
    variable start 0.27
}

proc ::tundra::dcostage::plan {bits legs devices} {
    variable plans
    variable start
    if {![dict exists $plans $bits]} {
        ::tundra::refuse "dcostage has no stick plan for trim_bits $bits yet"
    }
    set spec [dict get $plans $bits]
    set by_name {}
    foreach leg $legs {
        dict set by_name [dict get $leg name] $leg
    }
    set lengths {}
    foreach device $devices {
        dict set lengths [dict get $device name] [dict get $device l]
    }
    set rows {}
    set pins [dict get $spec pins]
    dict for {row row_spec} [dict get $spec rows] {
        lassign [expand_row $row $row_spec $by_name $lengths] columns wires row_pins
        set row_start [expr {[dict exists $row_spec start] ? [dict get $row_spec start] : $start}]
        dict set rows $row [dict create start $row_start columns $columns wires $wires]
        set pins [dict merge $pins $row_pins]
    }
    return [dict create sites [dict get $spec sites] rows $rows metal2 [dict get $spec metal2] pins $pins]
}

# The Metal2 track within `reach` of x
proc ::tundra::dcostage::track_near {row x reach} {
    set pitch $::tundra::template::track_x
    set k [expr {round($x / $pitch)}]
    if {abs($k * $pitch - $x) > $reach + 1e-9} {
        ::tundra::refuse "dcostage: row $row: no Metal2 track within $reach um of x = [format %g $x]"
    }
    return $k
}

proc ::tundra::dcostage::snap {value} {
    return [expr {round($value * 1000.0) / 1000.0}]
}

# A finger's columns from left to right, each {kind devices role finger side}
proc ::tundra::dcostage::finger_columns {type name side} {
    if {$type eq "trim"} {
        set parts {{split T rail} {gate A a} {split E e}}
    } else {
        set parts {{gate A a} {split E e}}
    }
    if {$side eq "left"} {
        set parts [lreverse $parts]
    }
    set result {}
    foreach part $parts {
        lassign $part kind letter role
        lappend result [list $kind [dict create n N$letter$name p P$letter$name] $role $name $side $type]
    }
    return $result
}

# Columns, wires and pins of one row from its items
proc ::tundra::dcostage::expand_row {row spec by_name lengths} {
    variable room
    variable widths
    variable start
    set items [dict get $spec items]
    if {[dict exists $spec start]} {
        set start [dict get $spec start]
    }

    # every column as {kind devices role finger side type}
    set cols {}
    set index 0
    foreach item $items {
        incr index
        lassign $item type name side
        switch -- $type {
            inv {
                set end [expr {$index == 1 ? "left" : "right"}]
                lappend cols [list gate [dict create n NI$name p PI$name] inverter $name $end inv]
            }
            ie {
                lappend cols [list gate [dict create n NIE p PIE] ie "" right ie]
            }
            trim - main {
                lappend cols {*}[finger_columns $type $name $side]
            }
            default {
                ::tundra::refuse "dcostage: row $row: item type '$type' is not inv, ie, trim or main"
            }
        }
    }

    # Node and gate positions. A trim finger's columns are as narrow as its
    # nodes allow; a main finger's are 0.48 um, so that the Y and rail nodes
    # fall on Metal2 tracks.
    set x $start
    set nodes [list $x]
    set gates {}
    set count [llength $cols]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $cols $i] kind options role finger side type
        set length [dict get $lengths [dict get $options n]]
        # contacted nodes: the Y, rail and end nodes; series nodes lie inside a finger
        set left_contact [expr {$i == 0 || $role in {inverter ie} || [lindex $cols [expr {$i - 1}] 2] in {inverter ie} || [lindex $cols [expr {$i - 1}] 3] ne $finger}]
        set right_contact [expr {$i == $count - 1 || $role in {inverter ie} || [lindex $cols [expr {$i + 1}] 2] in {inverter ie} || [lindex $cols [expr {$i + 1}] 3] ne $finger}]
        set left_room [dict get $room [expr {$left_contact ? "contact" : "series"}]]
        set right_room [dict get $room [expr {$right_contact ? "contact" : "series"}]]
        if {$role in {inverter ie}} {
            set width [dict get $widths [expr {$role eq "ie" ? "ie" : "inv"}]]
            set left [expr {$role eq "ie" ? $left_room + $length / 2.0 : $width / 2.0}]
        } elseif {$type eq "main"} {
            set width [dict get $widths main]
            set left [expr {$left_contact ? $left_room + $length / 2.0 : $width - $right_room - $length / 2.0}]
        } else {
            set width [expr {$left_room + $length + $right_room}]
            set left [expr {$left_room + $length / 2.0}]
            if {$role eq "a" && $side eq "right"} {
                # the Y node after the E column lands on a track
                set next [lindex $cols [expr {$i + 1}]]
                set e_length [dict get $lengths [dict get [lindex $next 1] n]]
                set y_node [expr {$x + $width + 2 * [dict get $room series] + $e_length + [dict get $room contact] - [dict get $room series]}]
                set pitch $::tundra::template::track_x
                set wanted [expr {ceil($y_node / $pitch - 1e-6) * $pitch}]
                set width [expr {$width + $wanted - $y_node}]
            }
            if {$role eq "a" && $side eq "left"} {
                # the T gate after this column sits 0.085 um before a track,
                # so that its contacts land on that track
                set next [lindex $cols [expr {$i + 1}]]
                set t_length [dict get $lengths [dict get [lindex $next 1] n]]
                set t_gate [expr {$x + $width + [dict get $room series] + $t_length / 2.0}]
                set pitch $::tundra::template::track_x
                set wanted [expr {ceil(($t_gate + 0.085) / $pitch - 1e-9) * $pitch - 0.085}]
                set width [expr {$width + $wanted - $t_gate}]
            }
        }
        lappend gates [snap [expr {$x + $left}]]
        set x [snap [expr {$x + $width}]]
        lappend nodes $x
    }

    set columns {}
    set wires {}
    set pins {}
    set names {}
    set a_columns {}
    set pitch $::tundra::template::track_x
    for {set i 0} {$i < $count} {incr i} {
        set number [expr {$i + 1}]
        lassign [lindex $cols $i] kind options role finger side type
        set gate [lindex $gates $i]
        dict set options width [snap [expr {[lindex $nodes $number] - [lindex $nodes $i]}]]
        dict set options left [snap [expr {$gate - [lindex $nodes $i]}]]
        switch -- $role {
            inverter {
                set leg [dict get $by_name $finger]
                set bit [dict get $leg bit]
                set complement [dict get $leg complement]
                if {$side eq "left"} {
                    lappend wires [list jog $complement [expr {$number - 0.5}] n p] \
                        [list poly $bit 3 $number [expr {$number + 1}]] \
                        [list m1 $complement 5 [expr {$number - 0.5}] [expr {$number + 1}]]
                } else {
                    lappend wires [list jog $complement [expr {$number + 0.5}] n p] \
                        [list poly $bit 3 [expr {$number - 1}] $number] \
                        [list m1 $complement 5 [expr {$number - 1}] [expr {$number + 0.5}]]
                }
            }
            ie {
                # the gate contact keeps clear of the output's strap
                dict set options pad 4
                dict set options shift -0.08
                dict set names ie $number
                dict set names ieout [expr {$number + 0.5}]
                lappend wires [list jog ENB [expr {$number + 0.5}] n p]
            }
            rail {
                # the trim bit's contacts and pin sit on the track between the
                # gate and the rail node
                set k [expr {$side eq "right" ? int(floor($gate / $pitch + 1e-9)) : int(ceil($gate / $pitch - 1e-9))}]
                set shift [snap [expr {$k * $pitch - $gate}]]
                if {abs($shift) > 0.1 + 1e-9} {
                    ::tundra::refuse "dcostage: row $row: the T gate of $finger is [format %g [expr {abs($shift)}]] um from its track"
                }
                dict set options pad {3 5}
                dict set options shift [list $shift $shift]
                set bit [dict get $by_name $finger bit]
                lappend wires [list jog $bit $number 3 4]
                dict set pins $bit [list $row $k 3]
            }
            a {
                lappend a_columns $number
                if {[dict exists $spec acontact] && [dict get $spec acontact] eq $finger} {
                    # a contact on the nearest track, for A's Metal2
                    set k [track_near $row $gate 0.2]
                    dict set options pad 4
                    dict set options shift [snap [expr {$k * $pitch - $gate}]]
                    lappend wires [list jog A $number 4 3]
                }
            }
        }
        lappend columns [list $kind {*}$options]
    }

    # The enables of two fingers meet over their Y node, and A's gates over
    # the first rail node between two main fingers. A row may also start or
    # end at a Y node, where one finger's enables have their contacts.
    set y 0
    if {[lindex $cols 0 2] eq "e"} {
        dict set names y[incr y] 0.5
        set shift [snap [expr {[lindex $nodes 0] - [lindex $gates 0]}]]
        lset columns 0 [concat [lindex $columns 0] [list pad {3 5} shift [list $shift $shift]]]
    }
    for {set i 1} {$i < $count} {incr i} {
        set left_role [lindex $cols [expr {$i - 1}] 2]
        set right_role [lindex $cols $i 2]
        set shift [snap [expr {[lindex $nodes $i] - [lindex $gates [expr {$i - 1}]]}]]
        # both columns put a contact over the node, so their poly is one
        # piece there and leaves no notch
        set right_shift [snap [expr {[lindex $nodes $i] - [lindex $gates $i]}]]
        if {$left_role eq "e" && $right_role eq "e"} {
            dict set names y[incr y] [expr {$i + 0.5}]
            lset columns [expr {$i - 1}] [concat [lindex $columns [expr {$i - 1}]] [list pad {3 5} shift [list $shift $shift]]]
            lset columns $i [concat [lindex $columns $i] [list pad {3 5} shift [list $right_shift $right_shift]]]
        }
        if {$left_role eq "a" && $right_role eq "a" && ![dict exists $names acontact]} {
            dict set names acontact [expr {$i + 0.5}]
            lset columns [expr {$i - 1}] [concat [lindex $columns [expr {$i - 1}]] [list pad 3 shift $shift]]
            lset columns $i [concat [lindex $columns $i] [list pad 3 shift $right_shift]]
            lappend wires [list m1 A 3 [expr {$i - 0.5}] [expr {$i + 1.5}]]
        }
    }
    if {[lindex $cols end 2] eq "e"} {
        dict set names y[incr y] [expr {$count + 0.5}]
        set shift [snap [expr {[lindex $nodes end] - [lindex $gates end]}]]
        lset columns end [concat [lindex $columns end] [list pad {3 5} shift [list $shift $shift]]]
    }
    if {[llength $a_columns]} {
        lappend wires [list poly A 4 [lindex $a_columns 0] [lindex $a_columns end]]
    }

    # the row's own wires, with their names filled in
    foreach wire [dict get $spec wires] {
        set filled {}
        foreach word $wire {
            if {[dict exists $names $word]} {
                set word [dict get $names $word]
            }
            lappend filled $word
        }
        lappend wires $filled
    }
    return [list $columns $wires $pins]
}

# The kit cells a user would assemble instead: tri-state inverters whose
# drives follow the code weights, NAND2s that make the trim legs' TE_B from
# EN and their bit, and an inverter for the main leg's TE_B
proc ::tundra::dcostage::kit {bits} {
    set assembly [list {main leg} {sg13g2_einvn_8 sg13g2_einvn_8 sg13g2_einvn_2}]
    set drives {sg13g2_einvn_2 sg13g2_einvn_4 sg13g2_einvn_8 {sg13g2_einvn_8 sg13g2_einvn_8}}
    set nands {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend assembly "trim leg T$k" [lindex $drives $k]
        lappend nands sg13g2_nand2_1
    }
    lappend assembly {TE_B of the trim legs, EN nand Tk} $nands {TE_B of the main leg, EN inverted} {sg13g2_inv_1}
    set low EN
    set high EN
    for {set k 0} {$k < $bits} {incr k} {
        append low &!T$k
        append high &T$k
    }
    return [dict create cells {sg13g2_einvn_2} pins {A A Y Z} about {the kit's smallest tri-state inverter} \
        when [list {code 0} $low "code [expr {(1 << $bits) - 1}]" $high] assembly $assembly]
}
