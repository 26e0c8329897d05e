# Passing file beside a crash
package require tcltest
namespace import ::tcltest::*

test good-1 {sum} {expr {1 + 2}} 3

cleanupTests
