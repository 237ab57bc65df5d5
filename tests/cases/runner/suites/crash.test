# ==============================================================================
# crash.test   Fake suite that stops before its summary
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test crash-1 {sum} -body { expr {2 + 3} } -result 5

error "fake suite stops here"
