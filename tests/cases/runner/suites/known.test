# ==============================================================================
# known.test   Fake suite with a listed failing test
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test known-1 {sum} -body { expr {2 + 3} } -result 5
test known-2 {listed miss} -body { expr {2 + 2} } -result 5

cleanupTests
