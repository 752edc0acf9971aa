package require tcltest 2
namespace import ::tcltest::*

cleanupTests
