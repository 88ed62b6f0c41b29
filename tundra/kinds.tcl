# Keys, ranges and names of each kind of cell

namespace eval ::tundra::kinds {
    # kind -> key -> {type domain}, besides the key kind itself
    variable keys {
        pfd      {drive {word {x1 x2}} reset_stages {even {2 6}}}
        xorpd    {drive {word {x1 x2}}}
        bbpd     {drive {word {x1 x2}}}
        dcostage {drive {word {x1 x2}} trim_bits {integer {1 4}}}
        tdcdly   {drive {word {x1 x2}}}
        tdcsmp   {drive {word {x1 x2}}}
    }
}

proc ::tundra::kinds::names {} {
    variable keys
    return [dict keys $keys]
}

proc ::tundra::kinds::keys {kind} {
    variable keys
    return [dict get $keys $kind]
}

# The cell name follows from the dict alone
proc ::tundra::kinds::cell_name {cell} {
    set drive [dict get $cell drive]
    switch -- [dict get $cell kind] {
        pfd      {return "pfd_rd[dict get $cell reset_stages]_$drive"}
        dcostage {return "dcotrim_b[dict get $cell trim_bits]_$drive"}
        xorpd - bbpd - tdcdly - tdcsmp {return "[dict get $cell kind]_$drive"}
        default  {error "kind [dict get $cell kind] has no naming rule"}
    }
}
