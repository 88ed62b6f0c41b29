package require tcltest; namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tundra]
package require tundra

set cases [file join $root tests cases reader]

# Returns the errorcode and any of the file and the words the message lacks
proc refused {path args} {
    if {![catch {::tundra::reader::read_cell $path} message options]} {
        return "read without refusal"
    }
    set lacking {}
    foreach word [list $path {*}$args] {
        if {[string first $word $message] < 0} {
            lappend lacking $word
        }
    }
    return [list [dict get $options -errorcode] $lacking]
}

proc name_of {path} {
    return [dict get [::tundra::reader::read_cell $path] name]
}

# good cells
test reader-good-tdcdly {the committed tdcdly cell} -body {
    set cell [::tundra::reader::read_cell [file join $root cells tdcdly_x1.tcl]]
    list [dict get $cell name] [dict get $cell kind] [dict get $cell drive]
} -result {tdcdly_x1 tdcdly x1}
test reader-good-pfd {pfd with reset_stages 2, the low limit} -body {
    name_of [file join $cases good pfd_rd2_x1.tcl]
} -result pfd_rd2_x1
test reader-good-dcostage {dcostage with trim_bits 3} -body {
    name_of [file join $cases good dcotrim_b3_x1.tcl]
} -result dcotrim_b3_x1

# limits
test reader-limit-rd6 {reset_stages 6 is taken} -body {
    name_of [file join $cases limits pfd_rd6_x1.tcl]
} -result pfd_rd6_x1
test reader-limit-rd0 {reset_stages 0 is refused} -body {
    refused [file join $cases limits pfd_rd0_x1.tcl] reset_stages outside
} -result {{TUNDRA REFUSED} {}}
test reader-limit-rd8 {reset_stages 8 is refused} -body {
    refused [file join $cases limits pfd_rd8_x1.tcl] reset_stages outside
} -result {{TUNDRA REFUSED} {}}
test reader-limit-rd3 {odd reset_stages is refused} -body {
    refused [file join $cases limits pfd_rd3_x1.tcl] reset_stages odd
} -result {{TUNDRA REFUSED} {}}
test reader-limit-b1 {trim_bits 1 is taken} -body {
    name_of [file join $cases limits dcotrim_b1_x1.tcl]
} -result dcotrim_b1_x1
test reader-limit-b4 {trim_bits 4 is taken} -body {
    name_of [file join $cases limits dcotrim_b4_x1.tcl]
} -result dcotrim_b4_x1
test reader-limit-b0 {trim_bits 0 is refused} -body {
    refused [file join $cases limits dcotrim_b0_x1.tcl] trim_bits outside
} -result {{TUNDRA REFUSED} {}}
test reader-limit-b5 {trim_bits 5 is refused} -body {
    refused [file join $cases limits dcotrim_b5_x1.tcl] trim_bits outside
} -result {{TUNDRA REFUSED} {}}
test reader-drive-word {drive x4 is not a listed word} -body {
    refused [file join $cases drive_word tdcdly_x4.tcl] drive x4
} -result {{TUNDRA REFUSED} {}}

# file and dict form
test reader-absent {a missing file} -body {
    refused [file join $cases absent tdcdly_x1.tcl] "no such file"
} -result {{TUNDRA REFUSED} {}}
test reader-unreadable {a folder in place of the file} -setup {
    set scratch [makeDirectory unreadable]
    file mkdir [file join $scratch tdcdly_x1.tcl]
} -body {
    refused [file join $scratch tdcdly_x1.tcl] "cannot be read"
} -cleanup {
    removeDirectory unreadable
} -result {{TUNDRA REFUSED} {}}
test reader-not-list {an unbalanced brace} -body {
    refused [file join $cases not_list tdcdly_x1.tcl] "not a Tcl list"
} -result {{TUNDRA REFUSED} {}}
test reader-odd-length {a key without a value} -body {
    refused [file join $cases odd_length tdcdly_x1.tcl] "odd number"
} -result {{TUNDRA REFUSED} {}}
test reader-comment {a comment line is not allowed} -body {
    refused [file join $cases comment tdcdly_x1.tcl]
} -result {{TUNDRA REFUSED} {}}
test reader-repeated-key {a key given twice} -body {
    refused [file join $cases repeated_key pfd_rd2_x1.tcl] "key reset_stages is given twice"
} -result {{TUNDRA REFUSED} {}}

# keys
test reader-missing-key {dcostage without trim_bits} -body {
    refused [file join $cases missing_key dcotrim_b3_x1.tcl] "missing key trim_bits"
} -result {{TUNDRA REFUSED} {}}
test reader-missing-kind {a dict without kind} -body {
    refused [file join $cases missing_kind tdcdly_x1.tcl] "missing key kind"
} -result {{TUNDRA REFUSED} {}}
test reader-unknown-key {a key of no kind} -body {
    refused [file join $cases unknown_key tdcdly_x1.tcl] "unknown key delay"
} -result {{TUNDRA REFUSED} {}}
test reader-foreign-key {trim_bits on a pfd} -body {
    refused [file join $cases foreign_key pfd_rd2_x1.tcl] "key trim_bits is not taken by kind pfd"
} -result {{TUNDRA REFUSED} {}}
test reader-unknown-kind {the message lists the known kinds} -body {
    refused [file join $cases unknown_kind vco_x1.tcl] "key kind is vco" \
        pfd xorpd bbpd dcostage tdcdly tdcsmp
} -result {{TUNDRA REFUSED} {}}

# number form
foreach {label value} {space " 4" zero 04 hex 0x4 point 4.0 plus +4} {
    test reader-number-$label "trim_bits \"$value\" is not plain decimal" -body {
        refused [file join $cases number_$label dcotrim_b4_x1.tcl] \
            "key trim_bits is \"$value\", not a plain decimal"
    } -result {{TUNDRA REFUSED} {}}
}
test reader-number-exponent {reset_stages 4e0 is not plain decimal} -body {
    refused [file join $cases number_exponent pfd_rd4_x1.tcl] \
        "key reset_stages is \"4e0\", not a plain decimal"
} -result {{TUNDRA REFUSED} {}}

# name rule
test reader-name-mismatch {reset_stages 4 in pfd_rd2_x1.tcl} -body {
    refused [file join $cases name_mismatch pfd_rd2_x1.tcl] pfd_rd4_x1 "named pfd_rd2_x1"
} -result {{TUNDRA REFUSED} {}}

# command line
proc check_cell {folder args} {
    lassign [chan pipe] from_child to_child
    set here [pwd]
    cd $folder
    set status [catch {
        exec [info nameofexecutable] [file join $::root tundra check_cell.tcl] {*}$args 2>@ $to_child
    } output options]
    cd $here
    close $to_child
    set messages [read $from_child]
    close $from_child
    set code 0
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        set output [string map {"child process exited abnormally" ""} $output]
    }
    return [list $code [string trim $output] [string trim $messages]]
}
test reader-check-cell-refuses {check_cell stops on a bad file and writes nothing} -setup {
    set scratch [makeDirectory check_cell_refuses]
    set bad [file join $cases repeated_key pfd_rd2_x1.tcl]
} -body {
    list [check_cell $scratch [file join $root cells tdcdly_x1.tcl] $bad] \
        [glob -nocomplain -directory $scratch *]
} -cleanup {
    removeDirectory check_cell_refuses
} -result [list [list 1 "tdcdly_x1 ok" "check_cell: [file join $cases repeated_key pfd_rd2_x1.tcl]: key reset_stages is given twice"] {}]
test reader-check-cell-good {check_cell passes good cells} -setup {
    set scratch [makeDirectory check_cell_good]
} -body {
    check_cell $scratch [file join $cases good pfd_rd2_x1.tcl] [file join $cases good dcotrim_b3_x1.tcl]
} -cleanup {
    removeDirectory check_cell_good
} -result [list 0 "pfd_rd2_x1 ok\ndcotrim_b3_x1 ok" ""]

cleanupTests
