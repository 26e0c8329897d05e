# Failing case
package require tcltest
namespace import ::tcltest::*

test fail-1 {sum} {expr {1 + 2}} 3
test fail-2 {wrong sum} {expr {1 + 2}} 4

cleanupTests
