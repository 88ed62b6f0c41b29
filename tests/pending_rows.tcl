# Reading signoff/pending and finding own rows that nothing stands under any more

namespace eval pending {}

proc pending::parse {text} {
    set rows {}
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "signoff/pending line $number: '$line' has no reason"
        }
        if {![regexp {^(tundra:[a-z]+(:\S+)?|plan:(cell|fault|block|view|own|case|goal|phase2):\S+|own:[a-z_]+:\S+|tests:\S+)$} $key]} {
            error "signoff/pending line $number: unknown key $key"
        }
        if {[dict exists $seen $key]} {
            error "signoff/pending line $number: $key is listed twice"
        }
        dict set seen $key 1
        lappend rows [list $key $reason]
    }
    return $rows
}

proc pending::rows {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text]
}

proc pending::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Cells that the Makefile leaves without Liberty
proc pending::uncharacterised {root} {
    if {![regexp -line {^UNCHARACTERISED\s*:=(.*)$} [slurp [file join $root Makefile]] -> cells]} {
        error "Makefile: no UNCHARACTERISED line"
    }
    return [string trim $cells]
}

# Each own row is stale once the thing it waits for exists
proc pending::stale {root rows} {
    set found {}
    foreach row $rows {
        lassign $row key reason
        set parts [split $key :]
        lassign $parts prefix group name
        switch -glob -- $key {
            plan:cell:* {
                if {[file exists [file join $root cells $name.tcl]]} {
                    lappend found "$key: cells/$name.tcl exists"
                }
            }
            plan:fault:* {
                set config [file join $root signoff tundra.toml]
                if {[file exists $config] && [regexp "name\\s*=\\s*\"$name\"" [slurp $config]]} {
                    lappend found "$key: the fault is listed in signoff/tundra.toml"
                }
            }
            tundra:spec:* {
                set limits [slurp [file join $root signoff tundra.limits.toml]]
                if {![regexp "\\\[\\\[spec\\\]\\\]\\s*\nname\\s*=\\s*\"$name\"" $limits]} {
                    lappend found "$key: no such row in signoff/tundra.limits.toml"
                }
            }
            tundra:liberty:* - tundra:arcs:* {
                # a cell's own Liberty rows stand only while make leaves it uncharacterised
                if {[regexp {^(\w+)/\*$} $name -> cell] && $cell ni [uncharacterised $root]} {
                    lappend found "$key: make characterises $cell"
                }
            }
            plan:case:dco_off_reader {
                if {[file exists [file join $root cells dcotrim_b3_x1.tcl]]} {
                    lappend found "$key: the DCO stage exists"
                }
            }
            plan:case:xorpd_four_edges {
                if {[file exists [file join $root cells xorpd_x1.tcl]]} {
                    lappend found "$key: the XOR detector exists"
                }
            }
            plan:block:* - plan:case:ci_budget_two_cores {
                if {[llength [glob -nocomplain -directory [file join $root block] *.tcl]]} {
                    lappend found "$key: block/ holds a flow"
                }
            }
        }
    }
    return [join $found \n]
}
