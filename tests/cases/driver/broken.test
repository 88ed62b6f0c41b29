package require tcltest
namespace import ::tcltest::*
test broken-1 {passes} -body {expr {1 + 1}} -result 2
error "a setup step failed"
