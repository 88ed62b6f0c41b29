package require tcltest; namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases invariants]
set work [makeDirectory invariants]
source [file join $root tundra invariants.tcl]

set checks {size class symmetry site rails ties nwell psd pins}

# GDS of a shapes file, all of them built by one run of make_gds.py before the cases
proc gds {shapes {cell tundra_case}} {
    set out [file join $::work $shapes-$cell.gds]
    if {![file exists $out]} {
        exec $::env(PYTHON_EXE) [file join $::cases make_gds.py] [file join $::cases $shapes.shapes] $out $cell
    }
    return $out
}

set triples {}
foreach path [lsort [glob -directory $cases *.shapes]] {
    set shapes [file rootname [file tail $path]]
    lappend triples $path [file join $work $shapes-tundra_case.gds] tundra_case
}
lappend triples [file join $cases good.shapes] [file join $work good-other_case.gds] other_case
exec $env(PYTHON_EXE) [file join $cases make_gds.py] {*}$triples

# One Python runs the script for every case, so that klayout.db is loaded
# once. The wrapper cases at the end run it as its own process.
set checker [open |[list $env(PYTHON_EXE) [file join $cases run_checks.py] [file join $root tundra invariants.py] 2>@1] r+]
fconfigure $checker -buffering line

proc run_checks {arguments} {
    puts $::checker [join $arguments \t]
    set lines {}
    while {[gets $::checker line] >= 0} {
        if {[regexp {^== exit (\d+)$} $line -> status]} {
            return [list $status [join $lines \n]]
        }
        lappend lines $line
    }
    error "run_checks.py stopped: [join $lines \n]"
}

# Runs the script on one case and returns its exit status and failed checks,
# once for each set of arguments. Options override the template, GDS path or
# cell name.
proc invariants {lef shapes args} {
    set options [dict merge [list \
        -template [file join $::root tundra template.tcl] \
        -gds [gds $shapes] \
        -cell tundra_case] $args]
    set arguments [list --template [dict get $options -template] --lef [file join $::cases $lef.lef] \
        --gds [dict get $options -gds] --cell [dict get $options -cell]]
    if {![info exists ::runs($arguments)]} {
        set ::runs($arguments) [run_checks $arguments]
    }
    lassign $::runs($arguments) status ::output

    set reported {}
    set failed {}
    foreach line [split $::output \n] {
        if {[regexp {^(pass|FAIL) (\w+):} $line -> verdict name]} {
            lappend reported $name
            if {$verdict eq "FAIL"} {
                lappend failed $name
            }
        }
    }
    if {$status < 2 && $reported ne $::checks} {
        error "checks reported: $reported"
    }
    return [list $status $failed]
}

# Copy of the template with one line changed, for the refused-template cases
proc template_with {pattern replacement} {
    set channel [open [file join $::root tundra template.tcl]]
    set text [read $channel]
    close $channel
    set out [file join $::work template-[incr ::templates].tcl]
    set channel [open $out w]
    puts -nonewline $channel [regsub -line $pattern $text $replacement]
    close $channel
    return $out
}

# Good cell and the limits around it
test invariants-good {the good cell passes every check} {
    invariants good good
} {0 {}}
test invariants-good-report {the good cell names its landings} {
    invariants good good
    regexp -line {^pass pins: A at .* Via1_XX; Y at .* Via1_YY$} $::output
} 1
test invariants-tall {a cell 7.50 um tall} {
    invariants tall tall
} {1 size}
test invariants-boundary {prBoundary disagrees with the LEF SIZE} {
    invariants good tall
} {1 size}
test invariants-wide {a cell 2.41 um wide} {
    invariants wide wide
} {1 size}
test invariants-origin {ORIGIN 0.01 um off} {
    invariants origin good
} {1 size}
test invariants-class {CLASS BLOCK} {
    invariants class_block good
} {1 class}
test invariants-symmetry {SYMMETRY X only} {
    invariants symmetry_x good
} {1 symmetry}
test invariants-site {SITE missing} {
    invariants site_missing good
} {1 site}
test invariants-vdd {VDD pin and rail missing} {
    invariants no_vdd no_vdd
} {1 rails}
test invariants-tie-short {substrate tie strip 0.01 um short} {
    invariants good tie_short
} {1 ties}
test invariants-contact-off {tie contact 0.01 um off the grid} {
    invariants good contact_off
} {1 ties}
test invariants-nwell-short {NWell 0.01 um short at the right edge} {
    invariants good nwell_short
} {1 nwell}
test invariants-psd-low {pSD 0.01 um too low at the left edge} {
    invariants good psd_low
} {1 psd}

# Pins
test invariants-pin-first-off {A 0.01 um off its access point, Y good} {
    list {*}[invariants a_off good] [regexp {pin A } $::output] [regexp {pin Y } $::output]
} {1 pins 1 0}
test invariants-pin-second-off {A good, Y 0.01 um off its access points} {
    list {*}[invariants y_off good] [regexp {pin A } $::output] [regexp {pin Y } $::output]
} {1 pins 0 1}
test invariants-pin-rect-second {only the second rectangle of A has a landing} {
    invariants a_two_second good
} {0 {}}
test invariants-pin-rect-first {only the first rectangle of A has a landing} {
    invariants a_two_first good
} {0 {}}
test invariants-pin-rail-track {the only landing of Y is on the VDD rail track} {
    invariants rail_track good
} {1 pins}
test invariants-pin-metal2 {Y on Metal2} {
    invariants metal2 good
} {1 pins}
test invariants-obs-at-space {OBS exactly metal1_space from the landing of A} {
    invariants obs_clear good
} {0 {}}
test invariants-obs-too-close {OBS 0.01 um inside metal1_space} {
    invariants obs_close good
} {1 pins}

# Metal2 pad of the landing via
test invariants-metal2-at-space {Metal2 OBS exactly metal2_space right of the only landing of A} {
    invariants metal2_clear good
} {0 {}}
test invariants-metal2-too-close {Metal2 OBS 0.01 um inside metal2_space right of the only landing of A} {
    list {*}[invariants metal2_close good] [regexp {pin A } $::output] [regexp {pin Y } $::output]
} {1 pins 1 0}
test invariants-metal2-above-at-space {Metal2 OBS metal2_space above the 0.20 um tall Metal2 pad of A} {
    invariants metal2_above_clear good
} {0 {}}
test invariants-metal2-above-too-close {Metal2 OBS 0.01 um inside metal2_space above the Metal2 pad of A} {
    invariants metal2_above_close good
} {1 pins}
test invariants-metal2-other-pin {Metal2 of VDD 0.01 um inside metal2_space of the landing of A} {
    invariants vdd_metal2 good
} {1 pins}
test invariants-metal2-first-blocked {Metal2 OBS beside the first landing of Y only} {
    list {*}[invariants metal2_y_first good] [regexp -line {^pass pins: .*; Y at \(1.920, 2.940\) Via1_YY$} $::output]
} {0 {} 1}
test invariants-metal2-both-blocked {Metal2 OBS beside both landings of Y} {
    list {*}[invariants metal2_y_both good] [regexp {pin A } $::output] [regexp {pin Y } $::output]
} {1 pins 0 1}

# Input the script refuses
test invariants-no-lef {missing LEF} {
    list {*}[invariants missing good] [string match "invariants: *does not exist*" $::output]
} {2 {} 1}
test invariants-no-gds {missing GDS} {
    invariants good good -gds [file join $::work missing.gds]
} {2 {}}
test invariants-unterminated {MACRO without its END} {
    list {*}[invariants unterminated good] [string match "*not terminated*" $::output]
} {2 {} 1}
test invariants-rect-three {RECT with three numbers} {
    list {*}[invariants rect_three good] [string match "*RECT needs four numbers*" $::output]
} {2 {} 1}
test invariants-no-macro {no MACRO of that name} {
    invariants good good -cell other_case
} {2 {}}
test invariants-gds-cell {GDS without the cell} {
    invariants good good -gds [gds good other_case]
} {2 {}}
test invariants-template-key {template without rail_width} {
    invariants good good -template [template_with {^\s*variable rail_width .*$} ""]
} {2 {}}
test invariants-template-metal2-space {template without metal2_space} {
    invariants good good -template [template_with {^\s*variable metal2_space .*$} ""]
} {2 {}}
test invariants-template-metal2-pad {template with no Metal2 pad for Via1_YY} {
    set template [template_with {^(\s*variable via1_metal2_pads) .*$} {\1 {{Via1_XX 0.29 0.2}}}]
    list {*}[invariants good good -template $template] [string match "*no pad for Via1_YY*" $::output]
} {2 {} 1}
test invariants-template-metal2-extra {template with a Metal2 pad for a via that has no landing} {
    set pads {{Via1_XX 0.29 0.2} {Via1_YY 0.2 0.29} {Via1_XY 0.2 0.29}}
    set template [template_with {^(\s*variable via1_metal2_pads) .*$} "\\1 {$pads}"]
    list {*}[invariants good good -template $template] [string match "*Via1_XY is not in via1_landings*" $::output]
} {2 {} 1}
test invariants-template-line {template with an unparsed line} {
    invariants good good -template [template_with {^(\s*variable rail_width .*)$} "\\1\n    set rail_width 0"]
} {2 {}}

# Tcl wrapper
test invariants-wrapper-pass {check returns the report} {
    set report [::tundra::invariants::check [file join $cases good.lef] [gds good] tundra_case]
    llength [lsearch -all -regexp [split $report \n] {^pass }]
} [llength $checks]
test invariants-wrapper-fail {check raises the FAIL lines} {
    list [catch {::tundra::invariants::check [file join $cases site_missing.lef] [gds good] tundra_case} message options] \
        [dict get $options -errorcode] [regexp {^FAIL site: [^\n]*$} $message]
} {1 {TUNDRA INVARIANT} 1}
test invariants-wrapper-unreadable {check raises on a garbled LEF} {
    catch {::tundra::invariants::check [file join $cases rect_three.lef] [gds good] tundra_case} message options
    dict get $options -errorcode
} {TUNDRA INVARIANT UNREADABLE}
test invariants-wrapper-no-python {check needs PYTHON_EXE} {
    set good [gds good]
    set saved $env(PYTHON_EXE)
    unset env(PYTHON_EXE)
    set status [catch {::tundra::invariants::check [file join $cases good.lef] $good tundra_case} message options]
    set env(PYTHON_EXE) $saved
    list $status [dict get $options -errorcode] [string match "*PYTHON_EXE is not set*" $message]
} {1 {TUNDRA INVARIANT SETUP} 1}

close $checker
cleanupTests
