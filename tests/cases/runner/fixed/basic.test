# Listed test that passes
package require tcltest
namespace import ::tcltest::*

test fixed-1 {sum} {expr {1 + 2}} 3

cleanupTests
