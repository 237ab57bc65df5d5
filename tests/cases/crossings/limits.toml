# ==============================================================================
# limits.toml   Corners of the crossing tests
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

# Same values as the crossing of this name
[[corner]]
name    = "ss_passive_bcs"
process = "ss"
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
vdd     = 3.0
temp    = 85
