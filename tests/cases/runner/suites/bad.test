# ==============================================================================
# bad.test   Fake suite with one failing test
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test bad-1 {sum} -body { expr {2 + 3} } -result 5
test bad-2 {wrong sum} -body { expr {2 + 2} } -result 5

cleanupTests
