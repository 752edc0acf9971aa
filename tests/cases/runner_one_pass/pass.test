package require tcltest 2
namespace import ::tcltest::*

test pass-1 {one passes} {expr {1 + 1}} 2

cleanupTests
