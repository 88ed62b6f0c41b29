# Template-invariant check of a generated cell, run through tundra/invariants.py

namespace eval ::tundra::invariants {
    variable home [file dirname [file normalize [info script]]]
}

# Returns the check's report when every check passes. Any other outcome raises
# an error whose errorcode starts with TUNDRA INVARIANT: the FAIL lines alone
# for a failed check, UNREADABLE for input the script refused and SETUP when
# the script can't be started.
proc ::tundra::invariants::check {lef gds cell} {
    variable home
    set script [file join $home invariants.py]
    set template [file join $home template.tcl]

    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        return -code error -errorcode {TUNDRA INVARIANT SETUP} \
            "invariants: PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    set python $::env(PYTHON_EXE)
    if {![file executable $python]} {
        return -code error -errorcode {TUNDRA INVARIANT SETUP} \
            "invariants: PYTHON_EXE $python is not an executable file"
    }
    foreach path [list $script $template] {
        if {![file isfile $path]} {
            return -code error -errorcode {TUNDRA INVARIANT SETUP} "invariants: $path is missing"
        }
    }

    set status 0
    if {[catch {exec -- $python $script --template $template --lef $lef --gds $gds --cell $cell 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error -errorcode {TUNDRA INVARIANT SETUP} "invariants: cannot run $script: $output"
        }
        set status [lindex $code 2]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }

    set failures [lsearch -all -inline -regexp [split $output \n] {^FAIL }]
    set passes [lsearch -all -inline -regexp [split $output \n] {^pass }]
    if {$status == 0 && ![llength $failures] && [llength $passes]} {
        return $output
    }
    if {$status == 1 && [llength $failures]} {
        return -code error -errorcode {TUNDRA INVARIANT} [join $failures \n]
    }
    if {$status == 2} {
        return -code error -errorcode {TUNDRA INVARIANT UNREADABLE} $output
    }

    # A crash or an exit status that disagrees with the report
    return -code error -errorcode {TUNDRA INVARIANT} "invariants: exit status $status from $script:\n$output"
}
