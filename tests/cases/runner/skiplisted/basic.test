# Listed skip
package require tcltest
namespace import ::tcltest::*

test skip-1 {sum} {expr {1 + 2}} 3
test skip-2 {not run} -constraints notThere -body {expr {1 + 2}} -result 3

cleanupTests
