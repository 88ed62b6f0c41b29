# Reader of the cell dicts in cells/NAME.tcl

namespace eval ::tundra::reader {}

proc ::tundra::reader::read_cell {path} {
    set text [read_text $path]

    # a bare dict, every key once
    if {![string is list $text]} {
        ::tundra::refuse "$path: not a Tcl list, so not a cell dict"
    }
    if {[llength $text] % 2} {
        ::tundra::refuse "$path: odd number of words ([llength $text]), so not a cell dict"
    }
    set seen {}
    foreach {key value} $text {
        if {[dict exists $seen $key]} {
            ::tundra::refuse "$path: key $key is given twice"
        }
        dict set seen $key 1
    }
    set cell $text

    # keys against the kinds table
    set known_kinds [::tundra::kinds::names]
    set all_keys {kind}
    foreach kind $known_kinds {
        lappend all_keys {*}[dict keys [::tundra::kinds::keys $kind]]
    }
    foreach key [dict keys $cell] {
        if {$key ni $all_keys} {
            ::tundra::refuse "$path: unknown key $key"
        }
    }
    if {![dict exists $cell kind]} {
        ::tundra::refuse "$path: missing key kind"
    }
    set kind [dict get $cell kind]
    if {$kind ni $known_kinds} {
        ::tundra::refuse "$path: key kind is $kind, not one of the known kinds ([join $known_kinds {, }])"
    }
    set domains [::tundra::kinds::keys $kind]
    foreach key [dict keys $cell] {
        if {$key ne "kind" && ![dict exists $domains $key]} {
            ::tundra::refuse "$path: key $key is not taken by kind $kind"
        }
    }
    dict for {key domain} $domains {
        if {![dict exists $cell $key]} {
            ::tundra::refuse "$path: missing key $key (kind $kind)"
        }
    }

    # values
    dict for {key domain} $domains {
        check_value $path $key [dict get $cell $key] $domain
    }

    # name
    set name [::tundra::kinds::cell_name $cell]
    set file_name [file rootname [file tail $path]]
    if {$name ne $file_name} {
        ::tundra::refuse "$path: the dict makes the cell $name but the file is named $file_name"
    }
    dict set cell name $name
    return $cell
}

proc ::tundra::reader::read_text {path} {
    if {![file exists $path]} {
        ::tundra::refuse "$path: no such file"
    }

    # A directory opens without complaint on Linux and only fails at the read, so
    # both steps are caught.
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
    } reason]} {
        if {[info exists channel]} {
            catch {close $channel}
        }
        ::tundra::refuse "$path: cannot be read ($reason)"
    }
    close $channel
    return $text
}

proc ::tundra::reader::check_value {path key value domain} {
    lassign $domain type limits
    switch -- $type {
        word {
            if {$value ni $limits} {
                ::tundra::refuse "$path: key $key is \"$value\", not one of [join $limits {, }]"
            }
        }
        integer - even {
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                ::tundra::refuse "$path: key $key is \"$value\", not a plain decimal number"
            }
            lassign $limits low high
            if {$value < $low || $value > $high} {
                ::tundra::refuse "$path: key $key is $value, outside $low to $high"
            }
            if {$type eq "even" && $value % 2} {
                ::tundra::refuse "$path: key $key is $value, which is odd (even values from $low to $high only)"
            }
        }
        default {
            # a fault in the kinds table, not in the cell
            error "kinds table: key $key has unknown type $type"
        }
    }
}
