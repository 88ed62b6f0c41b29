# signoff/pending: every row well formed, and no own row stands over something already built

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests pending_rows.tcl]

test pending-1.1 {the list parses and every row has a reason} -body {
    llength [pending::rows [file join $root signoff pending]]
} -match regexp -result {^[1-9][0-9]*$}

test pending-1.2 {a row without a reason is refused} -body {
    pending::parse "tundra:liberty\n"
} -returnCodes error -match glob -result {*line 1*no reason*}

test pending-1.3 {a repeated key is refused} -body {
    pending::parse "plan:cell:bbpd_x1  not built\nplan:cell:bbpd_x1  not built\n"
} -returnCodes error -match glob -result {*plan:cell:bbpd_x1*twice*}

test pending-1.4 {an unknown own prefix is refused} -body {
    pending::parse "later:cell:bbpd_x1  not built\n"
} -returnCodes error -match glob -result {*unknown key*later:cell:bbpd_x1*}

test pending-1.5 {a phase 2 row parses} -body {
    pending::parse "plan:phase2:cml_pd  not built: drawn after the first release\n"
} -result {{plan:phase2:cml_pd {not built: drawn after the first release}}}

test pending-1.6 {a phase 2 row without the name of its part is refused} -body {
    pending::parse "plan:phase2:cml_pd  not built\nplan:phase2:  not built\n"
} -returnCodes error -match glob -result {*line 2*unknown key plan:phase2:}

test pending-1.7 {the list holds the three parts of phase 2} -body {
    set keys [lmap row [pending::rows [file join $root signoff pending]] {lindex $row 0}]
    lmap key {plan:phase2:vernier_tdc plan:phase2:hv_variants plan:phase2:cml_pd} {expr {$key in $keys}}
} -result {1 1 1}

test pending-2.1 {no own row is stale in the project} -body {
    pending::stale $root [pending::rows [file join $root signoff pending]]
} -result {}

test pending-2.2 {a cell row goes stale once its dict exists} -body {
    pending::stale $root {{plan:cell:tdcdly_x1 {not built}} {plan:cell:bbpd_x1 {not built}}}
} -match glob -result {*plan:cell:tdcdly_x1*cells/tdcdly_x1.tcl exists*}

test pending-2.3 {a spec row must name a row of the locked limits} -body {
    pending::stale $root {{tundra:spec:pfd_rd2_x1_slope {not built}} {tundra:spec:pfd_rd9_x1_slope {not built}}}
} -match glob -result {*pfd_rd9_x1_slope*no such row*}

test pending-2.4 {a fault row goes stale once the configuration lists it} -setup {
    set folder [makeDirectory pending_fault]
    file mkdir [file join $folder signoff]
    makeFile "\[\[fault\]\]\nname = \"reset_cut\"\npatch = \"x.patch\"\nfails = \"logic\"\n" tundra.toml [file join $folder signoff]
} -body {
    pending::stale $folder {{plan:fault:reset_cut {not built}}}
} -cleanup {
    removeDirectory pending_fault
} -match glob -result {*plan:fault:reset_cut*listed*}

test pending-2.5 {a Liberty row goes stale once make characterises the cell} -body {
    set listed [pending::uncharacterised $root]
    pending::stale $root [list [list tundra:liberty:tdcdly_x1/* {no Liberty}] [list tundra:arcs:[lindex $listed 0]/* {no Liberty}]]
} -match glob -result {tundra:liberty:tdcdly_x1/\*: make characterises tdcdly_x1}

test pending-2.6 {every cell that make leaves uncharacterised has its liberty and arcs rows} -body {
    set keys [lmap row [pending::rows [file join $root signoff pending]] {lindex $row 0}]
    set missing {}
    foreach cell [pending::uncharacterised $root] {
        foreach check {liberty arcs} {
            if {"tundra:$check:$cell/*" ni $keys} {
                lappend missing tundra:$check:$cell/*
            }
        }
    }
    set missing
} -result {}

cleanupTests
