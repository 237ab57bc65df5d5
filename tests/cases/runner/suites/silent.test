# ==============================================================================
# silent.test   Fake suite that never prints a summary
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test silent-1 {sum} -body { expr {2 + 3} } -result 5
