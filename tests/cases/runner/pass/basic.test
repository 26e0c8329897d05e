# Passing case
package require tcltest
namespace import ::tcltest::*

test pass-1 {sum} {expr {1 + 2}} 3
test pass-2 {join} {join {a b} -} a-b

cleanupTests
