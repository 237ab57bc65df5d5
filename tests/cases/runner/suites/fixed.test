# ==============================================================================
# fixed.test   Fake suite whose listed test passes
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test fixed-1 {listed miss that passes} -body { expr {2 + 3} } -result 5

cleanupTests
