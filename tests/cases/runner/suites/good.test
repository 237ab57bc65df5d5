# ==============================================================================
# good.test   Fake suite whose tests all pass
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test good-1 {sum} -body { expr {2 + 3} } -result 5
test good-2 {join} -body { join {a b} - } -result a-b

cleanupTests
