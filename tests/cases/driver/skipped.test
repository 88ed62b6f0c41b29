package require tcltest
namespace import ::tcltest::*
test skipped-1 {passes} -body {expr {1 + 1}} -result 2
test skipped-2 {is skipped} -constraints unavailable -body {expr {1 + 1}} -result 2
cleanupTests
