package require tcltest
namespace import ::tcltest::*
test sample-1 {passes} -body {expr {1 + 1}} -result 2
test sample-2 {fails} -body {expr {1 + 1}} -result 3
cleanupTests
