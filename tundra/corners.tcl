# Corners from the specification's locked limits, and the ngspice header of each

namespace eval ::tundra::corners {
    variable keys {name process vdd temp res cap hbt}
}

proc ::tundra::corners::fail {message} {
    return -code error -errorcode {TUNDRA CORNERS} $message
}

# Reads every [[corner]] table of a TOML file. Other tables are skipped, but
# every line inside a corner must be a key we know with a plain value.
proc ::tundra::corners::read {path} {
    variable keys
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s#.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [finish $path $current]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create line $number]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path line $number: '$line' is not a key and a value"
        }
        if {$key ni $keys} {
            fail "$path line $number: the characteriser does not know the corner key $key"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {![string is double -strict $value]} {
            fail "$path line $number: $key = $value is neither a quoted string nor a number"
        }
        if {[dict exists $current $key]} {
            fail "$path line $number: $key is given twice in one corner"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [finish $path $current]
    }
    if {![llength $corners]} {
        fail "$path: no \[\[corner\]\] table"
    }
    return $corners
}

proc ::tundra::corners::finish {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            fail "$path: the corner at line [dict get $corner line] has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            fail "$path: corner [dict get $corner name]: $key is not a number"
        }
    }
    if {[dict get $corner vdd] <= 0} {
        fail "$path: corner [dict get $corner name]: vdd must be positive"
    }
    foreach key {res cap hbt} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
    }
    dict unset corner line
    return $corner
}

proc ::tundra::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "no corner named $name"
}

# The same library sections, seed, temperature and vdd as signoff's own decks
proc ::tundra::corners::header {corner models} {
    set process [dict get $corner process]
    if {$process ni {tt ss ff}} {
        fail "corner [dict get $corner name]: process $process has no diode section in the kit"
    }
    foreach key {res cap hbt} {
        if {[dict get $corner $key] ni {typ wcs bcs}} {
            fail "corner [dict get $corner name]: $key [dict get $corner $key] is not typ, wcs or bcs"
        }
    }
    set lines [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_[dict get $corner res]" \
        ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]" \
        ".lib $models/cornerDIO.lib dio_$process" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=1" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    return [join $lines \n]
}
