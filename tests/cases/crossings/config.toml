# ==============================================================================
# config.toml   Benches and rows of the crossing tests
# ==============================================================================

include = "tests/cases/crossings/limits.toml"

[library]
cells = [
    "pair_a",
    "mirror_m",
    "npn_b",
    "ring_r",
]
layout    = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[bench]]
name    = "offset_a"
command = "tclsh cells/benches/offset.tcl pair_a"
cell    = "pair_a"

[[bench]]
name       = "symmetry_a"
command    = "tclsh cells/benches/symmetry.tcl pair_a"
cell       = "pair_a"
no_corners = "reads the extracted wiring capacitors, which no corner changes"

[[bench]]
name    = "ratio_m"
command = "tclsh cells/benches/mirror.tcl mirror_m"
cell    = "mirror_m"

[[bench]]
name    = "dvbe_b"
command = "tclsh cells/benches/dvbe.tcl npn_b"
cell    = "npn_b"

[[spec]]
name      = "offset_a"
figure    = "offset_a.vos_mv"
samples   = 40
statistic = "sigma"
max       = 5.0
unit      = "mV"
about     = "input offset sigma of pair_a # not a comment"
cell      = "pair_a"

[[spec]]
name   = "cdrain_a"
figure = "symmetry_a.cdrain_ratio"
max    = 1.05
cell   = "pair_a"

[[spec]]
name      = "ratio_m"
figure    = "ratio_m.ratio_error_pct"
samples   = 40
statistic = "sigma"
max       = 2.0
unit      = "%"
cell      = "mirror_m"

[[spec]]
name      = "ratio_mean_m"
figure    = "ratio_m.ratio_error_pct"
samples   = 40
statistic = "mean"
min       = -1.0
max       = 1.0
unit      = "%"
cell      = "mirror_m"

[[spec]]
name   = "dvbe_85_b"
figure = "dvbe_b.dvbe_err_85_pct"
max    = 3
unit   = "%"
out_of_reach = [
    "doc/out_of_reach/one.md",
    "doc/out_of_reach/two.md",
]
cell   = "npn_b"

[[spec]]
name    = "dvbe_nf_85_b"
figure  = "dvbe_b.dvbe_nf_err_85_pct"
max     = 1
unit    = "%"
corners = ["tt", "ss_passive_bcs"]
cell    = "npn_b"
