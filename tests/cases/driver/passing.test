package require tcltest
namespace import ::tcltest::*
# finishes after sample.test, which is given after it
after 300
test passing-1 {passes} -body {expr {1 + 1}} -result 2
cleanupTests
