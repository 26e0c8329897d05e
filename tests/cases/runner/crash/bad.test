# Crash after one test
package require tcltest
namespace import ::tcltest::*

test bad-1 {sum} {expr {1 + 2}} 3
error "broken fixture"

cleanupTests
