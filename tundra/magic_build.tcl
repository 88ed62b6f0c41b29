# Run by Magic with the kit's magicrc: draws a cell from its layout script and
# writes the .mag, GDS and LEF. The environment gives the names:
#   TUNDRA_CELL  cell name
#   TUNDRA_SCRIPT  layout script (views/magic/NAME.tcl)
#   TUNDRA_MAG, TUNDRA_GDS, TUNDRA_LEF  output folders

proc fail {message} {
    puts stderr "magic_build: $message"
    quit -noprompt
    exit 1
}

foreach key {TUNDRA_CELL TUNDRA_SCRIPT TUNDRA_MAG TUNDRA_GDS TUNDRA_LEF} {
    if {![info exists env($key)]} {
        fail "$key is not set"
    }
}
set cell $env(TUNDRA_CELL)
foreach folder [list $env(TUNDRA_MAG) $env(TUNDRA_GDS) $env(TUNDRA_LEF)] {
    file mkdir $folder
}

if {[catch {source $env(TUNDRA_SCRIPT)} message]} {
    fail "$env(TUNDRA_SCRIPT): $message"
}
if {[cellname list self] ne $cell} {
    fail "the script drew [cellname list self], not $cell"
}

# Magic's own DRC first: a layout it refuses is not written
select top cell
drc on
drc check
drc catchup
set count [drc list count total]
if {$count != 0} {
    foreach {why boxes} [drc listall why] {
        puts stderr "magic_build: $cell: $why at $boxes"
    }
    fail "$cell has $count Magic DRC errors"
}

# The GDS must come from this session: a saved .mag loses MASKHINTS_PSD
set here [pwd]
cd $env(TUNDRA_MAG)
save $cell
cd $here
gds write [file join $env(TUNDRA_GDS) $cell.gds]

# Magic puts the poly under a gate's pin into the LEF; the kit's cells carry
# only metal there, and a router never uses it, so those shapes are dropped.
# A pin's net may also cross the middle rail in Metal2: that metal goes to
# OBS, because a router must reach the pin on Metal1 and keep off the Metal2.
set lef [file join $env(TUNDRA_LEF) $cell.lef]
lef write $lef
set channel [open $lef]
set lines [split [read $channel] \n]
close $channel
set kept {}
set moved {}
set state ""
set layer ""
foreach line $lines {
    if {[regexp {^\s*PIN\s} $line]} {
        set state pin
    } elseif {[regexp {^\s*OBS\M} $line]} {
        set state obs
    } elseif {[regexp {^\s*END\s+\S+} $line] && $state eq "pin" && ![regexp {^\s*END\s*$} $line]} {
        set state ""
    }
    if {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
        if {$state eq "pin" && $layer ne "Metal1"} {
            continue
        }
    } elseif {[regexp {^\s*(END|PORT|PIN|OBS)\M} $line]} {
        set layer ""
    }
    if {$state eq "pin" && $layer eq "GatPoly"} {
        continue
    }
    if {$state eq "pin" && $layer ne "" && $layer ne "Metal1"} {
        dict lappend moved $layer $line
        continue
    }
    lappend kept $line
}
if {[dict size $moved]} {
    set extra {}
    dict for {name rects} $moved {
        lappend extra "      LAYER $name ;" {*}$rects
    }
    set at [lsearch -regexp $kept {^\s*OBS\M}]
    if {$at < 0} {
        set at [lsearch -regexp $kept "^END $cell"]
        set kept [linsert $kept $at "  OBS" {*}$extra "  END"]
    } else {
        set kept [linsert $kept [expr {$at + 1}] {*}$extra]
    }
}
set channel [open $lef w]
puts -nonewline $channel [join $kept \n]
close $channel
puts "magic_build: $cell written"
quit -noprompt
