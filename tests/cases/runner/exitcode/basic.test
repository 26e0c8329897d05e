# Exit status after the summary
package require tcltest
namespace import ::tcltest::*

test exit-1 {sum} {expr {1 + 2}} 3

cleanupTests
exit 2
