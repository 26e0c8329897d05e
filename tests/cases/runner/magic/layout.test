# run: magic
package require tcltest
namespace import ::tcltest::*

test magic-1 {runs inside Magic} {expr {[info commands ::magic::box] ne ""}} 1

cleanupTests
