# One interactive ngspice session: the deck and models are read once, then
# commands go in through a pipe and each batch ends at a marker line

namespace eval ::tundra::session {
    variable counter 0
    # any of these in ngspice's output voids the batch
    variable faults {
        {(?i)\merror\M}
        {(?i)timestep too small}
        {(?i)aborted}
        {(?i)\mfailed\M}
        {(?i)singular matrix}
        {(?i)no convergence}
        {(?i)non-increasing}
    }
}

proc ::tundra::session::fail {message} {
    return -code error -errorcode {TUNDRA SESSION} $message
}

# Starts ngspice on a deck in a folder that holds the kit's .spiceinit
proc ::tundra::session::open {folder deck} {
    # the kit's .spiceinit finds its OSDI models through PDK
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set command [list stdbuf -oL ngspice -p [file tail $deck]]
    set here [pwd]
    cd $folder
    set status [catch {::open |[list {*}$command 2>@1] r+} channel]
    cd $here
    if {$status} {
        fail "ngspice did not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel folder $folder deck $deck]
    # the deck is read when ngspice starts, so its errors show in the first batch
    run $session "set num_threads=1\nset wr_singlescale\nset wr_vecnames"
    return $session
}

# Sends commands and returns ngspice's output up to the marker
proc ::tundra::session::run {session commands} {
    variable counter
    set channel [dict get $session channel]
    set marker "@@tundra [incr counter]"
    foreach command [split $commands \n] {
        puts $channel $command
    }
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                catch {close $channel}
                fail "ngspice ended before '$marker': [join [lrange $lines end-5 end] { | }]"
            }
            continue
        }
        if {$line eq $marker} {
            break
        }
        lappend lines $line
    }
    check $lines
    return $lines
}

# ngspice's own echo of a command starts with its prompt and is no message
proc ::tundra::session::check {lines} {
    variable faults
    foreach line $lines {
        if {[regexp {^ngspice \d+ -> } $line]} {
            continue
        }
        foreach pattern $faults {
            if {[regexp $pattern $line]} {
                fail "ngspice: [string trim $line]"
            }
        }
    }
}

proc ::tundra::session::close {session} {
    set channel [dict get $session channel]
    catch {puts $channel quit}
    catch {flush $channel}
    catch {::close $channel}
}
