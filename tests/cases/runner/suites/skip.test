# ==============================================================================
# skip.test   Fake suite with a skipped test
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

testConstraint nokit 0

test skip-1 {sum} -body { expr {2 + 3} } -result 5
test skip-2 {needs a kit} -constraints nokit -body { expr {2 + 3} } -result 5

cleanupTests
