# ==============================================================================
# config.toml   Configuration of the datasheet generator's test run
# ==============================================================================

[library]
cells = ["pair_a", "stack_b", "strap_c", "strap_d", "strap_e"]
layout    = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[bench]]
name    = "offset_a"
command = "tclsh cells/benches/offset.tcl pair_a"
cell    = "pair_a"

[[bench]]
name    = "ron_b"
command = "tclsh cells/benches/ron.tcl stack_b"
cell    = "stack_b"

[[spec]]
name      = "offset_a"
figure    = "offset_a.vos_mv"
samples   = 40
statistic = "sigma"
max       = 4.94
unit      = "mV"
cell      = "pair_a"

[[spec]]
name   = "ron_b"
figure = "ron_b.ron_ohm"
max    = 3020
unit   = "Ohm"
cell   = "stack_b"
