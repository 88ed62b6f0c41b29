package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases abut_kit]
set work [file join $root build test abut_kit-[pid]]
file mkdir $work

# GDS of a shapes file, by default in NAME.gds with a cell NAME
proc gds {shapes {name ""} {cell ""}} {
    if {$name eq ""} {
        set name $shapes
    }
    if {$cell eq ""} {
        set cell $name
    }
    set out [file join $::work $name.gds]
    if {![file exists $out]} {
        exec $::env(PYTHON_EXE) [file join $::root tests cases invariants make_gds.py] \
            [file join $::cases $shapes.shapes] $out $cell
    }
    return $out
}

# Starts the script against sg13g2_inv_1 unless other options are given, once
# per argument list and kit. The four deck runs are started together below,
# so they share the minute or so each one takes.
proc launch {gds_files args} {
    set key [list $gds_files $args $::env(PDK_ROOT)]
    if {![dict exists $::runs $key]} {
        set command [list $::env(PYTHON_EXE) [file join $::root tundra abut_kit.py] \
            --out [file join $::work out[dict size $::runs]]]
        foreach path $gds_files {
            lappend command --gds $path
        }
        if {"--kit-cells" ni $args} {
            lappend command --kit-cells sg13g2_inv_1
        }
        dict set ::runs $key [open |[concat $command $args [list 2>@1]] r]
    }
    return $key
}
set runs {}

# Exit status and reported rules of a run; its output and the first pair of
# each rule are left in ::output and ::first
proc abut {gds_files args} {
    set key [launch $gds_files {*}$args]
    set run [dict get $::runs $key]
    if {[llength $run] == 1} {
        set output [read $run]
        set status 0
        if {[catch {close $run} message result]} {
            if {[lindex [dict get $result -errorcode] 0] ne "CHILDSTATUS"} {
                return -options $result $message
            }
            set status [lindex [dict get $result -errorcode] 2]
        }
        set run [list $status $output]
        dict set ::runs $key $run
    }
    lassign $run status ::output

    set rules {}
    set ::first {}
    set rule ""
    foreach line [split $::output \n] {
        if {[regexp {^abut_kit: (\S+): \d+ markers? in \d+ pairs?$} $line -> rule]} {
            lappend rules $rule
        } elseif {$rule ne "" && [regexp {^    (.*): (\S+) at } $line -> pair name] && $name eq $rule} {
            dict set ::first $rule $pair
        }
    }
    return [list $status $rules]
}

# Kit root with the real cell library or the GDS given, and no DRC deck
# unless a stand-in for run_drc.py is given
proc fake_kit {{library ""} {deck ""}} {
    set fake [file join $::work kit[incr ::kits]]
    set folder [file join $fake ihp-sg13g2 libs.ref sg13g2_stdcell gds]
    file mkdir $folder
    if {$library eq ""} {
        set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    }
    file copy $library [file join $folder sg13g2_stdcell.gds]
    if {$deck ne ""} {
        set drc [file join $fake ihp-sg13g2 libs.tech klayout tech drc]
        file mkdir $drc
        file copy $deck [file join $drc run_drc.py]
    }
    return $fake
}
set kits 0

proc with_kit {fake script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake
    catch {uplevel 1 $script} result options
    set ::env(PDK_ROOT) $saved
    return -options $options $result
}

# Kit deck runs
launch [gds clean]
launch [gds psd_short]
launch [list [gds nwell_in] [gds nwell_gap]]
launch [list [gds tie_missing] [gds tie_missing_far]]

test abut-clean {clean cell beside, below and above sg13g2_inv_1 and beside itself in every flip} {
    abut [gds clean]
} {0 {}}
test abut-clean-pairs {64 kit pairs and 16 self pairs} {
    abut [gds clean]
    list [regexp -line {^abut_kit: clean \| sg13g2_inv_1: 64 pairs$} $output] \
        [regexp -line {^abut_kit: clean \| clean: 16 pairs$} $output] \
        [regexp -line {^abut_kit: pass, no violation in 80 pairs$} $output]
} {1 1 1}
test abut-psd {PMOS pSD 0.30 um inside the left edge} {
    abut [gds psd_short]
} {1 pSD.b}
test abut-psd-joint {pSD.b is found at the joint with the kit cell} {
    abut [gds psd_short]
    dict get $first pSD.b
} {psd_short R0 | sg13g2_inv_1 R0 left}

# The kit NWell reaches 0.24 um past its cell, so it covers ours where the kit
# cell is on the pulled-in side; NW.e fires on the free edge. An NWell pulled
# in past that reach leaves a gap at the joint, which NW.b finds.
test abut-nwell {NWell pulled in to 0.00 and to 0.30 um at the left edge} {
    abut [list [gds nwell_in] [gds nwell_gap]]
} {1 {NW.b NW.d NW.e pSD.d}}
test abut-nwell-edge {NW.e on the free edge, the kit cell on the right} {
    abut [list [gds nwell_in] [gds nwell_gap]]
    dict get $first NW.e
} {nwell_in R0 | sg13g2_inv_1 R0 right}
test abut-nwell-joint {NW.b at the joint with the kit cell} {
    abut [list [gds nwell_in] [gds nwell_gap]]
    dict get $first NW.b
} {nwell_gap R0 | sg13g2_inv_1 R0 left}

# Kit rows below and above. Where our cell keeps its substrate tie strip and
# its pSD, the kit row only adds the same shapes again and cannot break a rule
# on its own. Without the tie, NMOS Activ 0.20 um above the strip's place is
# 0.20 um from the kit's tie Activ (Act.b 0.21) and 0.17 um from its pSD
# (pSD.d 0.18). With the NMOS 0.01 um higher the deck finds nothing, and a
# missing tie is left to the invariants check.
test abut-tie-missing {no bottom substrate tie, NMOS 0.20 um and 0.21 um above its place} {
    abut [list [gds tie_missing] [gds tie_missing_far]]
} {1 {Act.b pSD.d}}
test abut-tie-missing-rows {only the kit rows facing the missing tie, 16 pairs, break the rules} {
    abut [list [gds tie_missing] [gds tie_missing_far]]
    list [regexp -line {^abut_kit: Act.b: \d+ markers in 16 pairs$} $output] \
        [regexp -line {^abut_kit: pSD.d: \d+ markers in 16 pairs$} $output] \
        [dict get $first Act.b] [dict get $first pSD.d]
} {1 1 {tie_missing R0 | sg13g2_inv_1 MX below} {tie_missing R0 | sg13g2_inv_1 MX below}}
test abut-row-pairs {64 pairs per kit cell, 32 beside our cell and 32 in the rows below and above} {
    abut [list [gds tie_missing] [gds tie_missing_far]]
    list [regexp -line {^abut_kit: tie_missing \| sg13g2_inv_1: 64 pairs$} $output] \
        [regexp -line {^abut_kit: wrote 160 pairs to } $output]
} {1 1}

# Locations from a given result database
test abut-first-sixth {markers in the first and sixth pair} {
    list {*}[abut [gds clean] --rdb [file join $cases first_sixth.lyrdb]] [dict get $first M1.b] \
        [regexp -line {^abut_kit: M1.b: 2 markers in 2 pairs$} $output] \
        [regexp -line {: M1.b at \(2.150, 1.150\), \(0.150, 0.150\) from } $output]
} {1 M1.b {clean R0 | sg13g2_inv_1 R0 left} 1 1}
test abut-sixth-first {the same markers in the other order} {
    list {*}[abut [gds clean] --rdb [file join $cases sixth_first.lyrdb]] [dict get $first M1.b]
} {1 M1.b {clean R0 | sg13g2_inv_1 R0 left}}
test abut-subcell {marker inside our cell, placed through its reference} {
    list {*}[abut [gds clean] --rdb [file join $cases subcell.lyrdb]] [dict get $first M1.b]
} {1 M1.b {clean R0 | sg13g2_inv_1 R180 left}}

# Input the script refuses
test abut-no-gds {missing GDS} {
    list {*}[abut [file join $work missing.gds]] [string match "*missing.gds does not exist*" $output]
} {2 {} 1}
test abut-garbled-gds {GDS that is a text file} {
    set garbled [file join $work garbled.gds]
    file copy -force [file join $cases clean.shapes] $garbled
    list {*}[abut $garbled] [string match "*cannot read GDS*" $output]
} {2 {} 1}
test abut-gds-cell {GDS without the cell it is named after} {
    list {*}[abut [gds clean other clean]] [string match "*holds no cell other*" $output]
} {2 {} 1}
test abut-short {cell 7.50 um tall} {
    list {*}[abut [gds short]] [string match "*is 7.500 um tall, not 7.560 um*" $output]
} {2 {} 1}
test abut-kit-cell {kit cell that is not in the library} {
    list {*}[abut [gds clean] --kit-cells sg13g2_nocell_1] [string match "*holds no cell sg13g2_nocell_1*" $output]
} {2 {} 1}
test abut-kit-height {kit cell 7.56 um tall} {
    set fake [fake_kit [gds clean sg13g2_inv_1]]
    with_kit $fake {
        list {*}[abut [gds clean]] \
            [string match "*sg13g2_inv_1 is 7.560 um tall, not 3.780 um*" $output]
    }
} {2 {} 1}
test abut-no-deck {kit without the DRC deck} {
    set fake [fake_kit]
    with_kit $fake {
        list {*}[abut [gds clean]] [string match "*DRC deck*" $output]
    }
} {2 {} 1}
test abut-deck-unfinished {deck log with a table that started and never finished} {
    set fake [fake_kit "" [file join $cases deck_unfinished.py]]
    with_kit $fake {
        list {*}[abut [gds clean]] [string match "*started tables activ, metal1 but finished activ *" $output]
    }
} {2 {} 1}
test abut-deck-no-extra {deck log without the sg13g2_maximal run} {
    set fake [fake_kit "" [file join $cases deck_no_extra.py]]
    with_kit $fake {
        list {*}[abut [gds clean]] [string match "*did not run its extra rules*" $output]
    }
} {2 {} 1}
test abut-rdb-empty {empty result database} {
    set empty [file join $work empty.lyrdb]
    close [open $empty w]
    list {*}[abut [gds clean] --rdb $empty] [string match "*missing or empty*" $output]
} {2 {} 1}
test abut-rdb-garbled {result database cut off} {
    list {*}[abut [gds clean] --rdb [file join $cases garbled.lyrdb]] [string match "*cannot read result database*" $output]
} {2 {} 1}
test abut-rdb-no-rules {result database without a rule} {
    list {*}[abut [gds clean] --rdb [file join $cases no_rules.lyrdb]] [string match "*holds no rule*" $output]
} {2 {} 1}

file delete -force $work
cleanupTests
