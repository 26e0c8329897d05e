# Failure on the miss list
package require tcltest
namespace import ::tcltest::*

test listed-1 {sum} {expr {1 + 2}} 3
test listed-2 {known wrong sum} {expr {1 + 2}} 4

cleanupTests
