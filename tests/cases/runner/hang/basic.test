# Hung file
package require tcltest
namespace import ::tcltest::*

test hang-1 {sum} {expr {1 + 2}} 3
after 120000

cleanupTests
