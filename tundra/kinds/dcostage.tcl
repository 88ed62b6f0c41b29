# dcostage: trimmable tri-state inverter stage of the DCO ring

namespace eval ::tundra::dcostage {
    # widths in um, NMOS then PMOS; every device of a leg has its leg's width
    variable sizes {
        x1 {
            main     {0.56 0.98}
            enable   {0.30 0.44}
            trim     {0.15 0.22}
            lsb      {0.15 0.22}
            unit     {0.40 0.58}
        }
    }
}

# Legs of the stage: the main leg in two fingers, then one leg for each trim
# bit. Bit 0 is one finger of the lsb size; bit k > 0 is 2^(k-1) fingers of
# the unit size, so every step of the code adds about the same current.
proc ::tundra::dcostage::legs {bits} {
    set legs [list [dict create name M bit "" fingers 2 size main]]
    for {set k 0} {$k < $bits} {incr k} {
        if {$k == 0} {
            lappend legs [dict create name L0 bit T0 fingers 1 size lsb]
        } else {
            lappend legs [dict create name L$k bit T$k fingers [expr {1 << ($k - 1)}] size unit]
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
    set length 0.13

    # local inverters for the complements
    set devices {}
    lassign [dict get $size enable] wn wp
    lappend devices [list name NIE type nmos w $wn l $length d ENB g EN s VSS] \
        [list name PIE type pmos w $wp l $length d ENB g EN s VDD]
    lassign [dict get $size trim] wn wp
    for {set k 0} {$k < $bits} {incr k} {
        lappend devices [list name NI$k type nmos w $wn l $length d T${k}B g T$k s VSS] \
            [list name PI$k type pmos w $wp l $length d T${k}B g T$k s VDD]
    }

    # each finger is a stack from Y: A, then the trim bit, then the enable at the rail
    foreach leg [legs $bits] {
        lassign [dict get $size [dict get $leg size]] wn wp
        set bit [dict get $leg bit]
        for {set f 1} {$f <= [dict get $leg fingers]} {incr f} {
            set finger [dict get $leg name]$f
            if {$bit eq ""} {
                lappend devices \
                    [list name NA$finger type nmos w $wn l $length d Y g A s n$finger] \
                    [list name NE$finger type nmos w $wn l $length d n$finger g EN s VSS] \
                    [list name PA$finger type pmos w $wp l $length d Y g A s p$finger] \
                    [list name PE$finger type pmos w $wp l $length d p$finger g ENB s VDD]
            } else {
                lappend devices \
                    [list name NA$finger type nmos w $wn l $length d Y g A s a$finger] \
                    [list name NT$finger type nmos w $wn l $length d a$finger g $bit s n$finger] \
                    [list name NE$finger type nmos w $wn l $length d n$finger g EN s VSS] \
                    [list name PA$finger type pmos w $wp l $length d Y g A s b$finger] \
                    [list name PT$finger type pmos w $wp l $length d b$finger g ${bit}B s p$finger] \
                    [list name PE$finger type pmos w $wp l $length d p$finger g ENB s VDD]
            }
        }
    }

    set ports {{A input} {EN input}}
    for {set k 0} {$k < $bits} {incr k} {
        lappend ports [list T$k input]
    }
    lappend ports {Y output} {VDD power} {VSS ground}

    # A to Y at every trim code, so a block can be timed at its code
    set arcs {}
    set codes [expr {1 << $bits}]
    for {set code 0} {$code < $codes} {incr code} {
        set terms EN
        for {set k 0} {$k < $bits} {incr k} {
            lappend terms [expr {($code >> $k) & 1 ? "T$k" : "!T$k"}]
        }
        lappend arcs [list from A to Y when [join $terms &]]
    }
    lappend arcs {from EN to Y}

    set trims [join [lmap k [lseq0 $bits] {set k T$k}] {, }]
    return [dict create \
        ports $ports \
        devices $devices \
        plan [plan $cell $bits] \
        timing [list outputs {Y {function !A three_state !EN}} arcs $arcs] \
        verilog "assign Y = EN ? ~A : 1'bz;" \
        about "Trimmable tri-state inverting stage of the DCO ring: Y = !A while EN is high, and Y floats while EN is low. $trims add binary-weighted legs to the main leg, with T0 the least significant bit." \
        kit {}]
}

proc ::tundra::dcostage::lseq0 {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result $k
    }
    return $result
}

proc ::tundra::dcostage::plan {cell bits} {
    return {}
}
