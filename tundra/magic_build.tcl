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
# only metal there, and a router never uses it, so those shapes are dropped
set lef [file join $env(TUNDRA_LEF) $cell.lef]
lef write $lef
set channel [open $lef]
set lines [split [read $channel] \n]
close $channel
set kept {}
set dropping 0
foreach line $lines {
    if {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
        set dropping [expr {$layer eq "GatPoly"}]
    } elseif {[regexp {^\s*(END|PORT|PIN|OBS)\M} $line]} {
        set dropping 0
    }
    if {!$dropping} {
        lappend kept $line
    }
}
set channel [open $lef w]
puts -nonewline $channel [join $kept \n]
close $channel
puts "magic_build: $cell written"
quit -noprompt
