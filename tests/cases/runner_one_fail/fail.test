package require tcltest 2
namespace import ::tcltest::*

test fail-1 {one fails} {expr {1 + 1}} 3

cleanupTests
