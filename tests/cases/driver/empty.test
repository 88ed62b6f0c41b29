package require tcltest
namespace import ::tcltest::*
cleanupTests
