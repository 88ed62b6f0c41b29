# Waveform measurements for the characteriser: ngspice wrdata files in,
# crossings, slews, charges and energies out

namespace eval ::tundra::measure {}

proc ::tundra::measure::fail {message} {
    return -code error -errorcode {TUNDRA MEASURE} $message
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Returns a
# dict of name -> list of values; the scale is named time.
proc ::tundra::measure::read_wrdata {path names} {
    set lines [split [string trim [::tundra::read_text $path "no waveform file"]] \n]
    if {[llength $lines] < 3} {
        fail "$path: [llength $lines] lines, a transient needs a header and at least two points"
    }

    set header [string tolower [lindex $lines 0]]
    set expected [string tolower [list time {*}$names]]
    if {[llength $header] != [llength $expected]} {
        fail "$path: header '[string trim [lindex $lines 0]]' does not name time [join $names { }]"
    }
    foreach got $header want $expected {
        if {$got ne $want} {
            fail "$path: header column '$got' where '$want' was asked for"
        }
    }

    set columns [lrepeat [llength $expected] {}]
    set number 1
    set previous -inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $expected]} {
            fail "$path line $number: [expr {[catch {llength $line}] ? {unreadable} : $count}] fields, [llength $expected] expected"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                fail "$path line $number: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            fail "$path line $number: time $time runs backwards"
        }
        set previous $time
    }

    set result [dict create]
    foreach name [list time {*}$names] column $columns {
        dict set result $name $column
    }
    return $result
}

# Value of a waveform at time t, interpolated between points
proc ::tundra::measure::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail "time $t lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Where the segment from (t0, v0) to (t1, v1) crosses level in the given
# direction, interpolated, or nothing
proc ::tundra::measure::segment_cross {t0 v0 t1 v1 level direction} {
    if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
        return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    }
    return ""
}

# First time at or after `after` where the waveform crosses level in the
# given direction (rise or fall)
proc ::tundra::measure::cross {times values level direction {after -inf}} {
    if {$direction ni {rise fall}} {
        fail "crossing direction must be rise or fall, not '$direction'"
    }
    foreach t0 [lrange $times 0 end-1] v0 [lrange $values 0 end-1] t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 < $after} {
            continue
        }
        set at [segment_cross $t0 $v0 $t1 $v1 $level $direction]
        if {$at ne "" && $at >= $after} {
            return $at
        }
    }
    fail "no $direction through $level after $after"
}

# Last crossing at or before `before`
proc ::tundra::measure::cross_before {times values level direction before} {
    if {$direction ni {rise fall}} {
        fail "crossing direction must be rise or fall, not '$direction'"
    }
    set found {}
    foreach t0 [lrange $times 0 end-1] v0 [lrange $values 0 end-1] t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t0 > $before} {
            break
        }
        set at [segment_cross $t0 $v0 $t1 $v1 $level $direction]
        if {$at ne "" && $at <= $before} {
            set found $at
        }
    }
    if {$found eq ""} {
        fail "no $direction through $level before $before"
    }
    return $found
}

# Integral of a waveform from t0 to t1, trapezoidal, with the end points
# interpolated
proc ::tundra::measure::integral {times values t0 t1} {
    if {$t1 < $t0} {
        fail "integral from $t0 to $t1 runs backwards"
    }
    set start [value_at $times $values $t0]
    set stop [value_at $times $values $t1]
    set sum 0.0
    set last_t $t0
    set last_v $start
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $last_v) * ($t - $last_t)}]
        set last_t $t
        set last_v $v
    }
    return [expr {$sum + 0.5 * ($stop + $last_v) * ($t1 - $last_t)}]
}

# One output edge caused by one input edge: delay at 50 % of vdd from input to
# output, and the output's 20 to 80 % slew. `thresholds` holds the fractions
# {delay low high}.
proc ::tundra::measure::edge {wave input output input_direction output_direction vdd start {thresholds {0.5 0.2 0.8}}} {
    lassign $thresholds middle low high
    set times [dict get $wave time]
    set in [dict get $wave $input]
    set out [dict get $wave $output]

    set input_at [cross $times $in [expr {$middle * $vdd}] $input_direction $start]
    set output_at [cross $times $out [expr {$middle * $vdd}] $output_direction $start]
    if {$output_direction eq "rise"} {
        set first [cross_before $times $out [expr {$low * $vdd}] rise $output_at]
        set second [cross $times $out [expr {$high * $vdd}] rise $output_at]
    } else {
        set first [cross_before $times $out [expr {$high * $vdd}] fall $output_at]
        set second [cross $times $out [expr {$low * $vdd}] fall $output_at]
    }
    return [dict create delay [expr {$output_at - $input_at}] slew [expr {$second - $first}] \
        input_at $input_at output_at $output_at]
}

# The output must sit within `share` of vdd of its rail at time t
proc ::tundra::measure::settled {wave output rail vdd t {share 0.01}} {
    set value [value_at [dict get $wave time] [dict get $wave $output] $t]
    if {abs($value - $rail) > $share * $vdd} {
        fail "$output is at [format %.4g $value] V at [format %.4g $t] s, not within [format %g [expr {$share * 100}]] % of vdd of $rail V"
    }
    return $value
}

# Lowest and highest value of a waveform from t0 to t1, with the end points
# interpolated
proc ::tundra::measure::extremes {times values t0 t1} {
    if {$t1 < $t0} {
        fail "extremes from $t0 to $t1 run backwards"
    }
    set lowest [value_at $times $values $t0]
    set highest $lowest
    set last [value_at $times $values $t1]
    foreach t $times value [list {*}$values] {
        if {$t > $t0 && $t < $t1} {
            set lowest [expr {min($lowest, $value)}]
            set highest [expr {max($highest, $value)}]
        }
    }
    return [list [expr {min($lowest, $last)}] [expr {max($highest, $last)}]]
}
