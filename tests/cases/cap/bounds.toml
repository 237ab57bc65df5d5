# ==============================================================================
# bounds.toml   DRC and LVS of the cap_cmim arrays at the side bound
# ==============================================================================
#
# Run from the project's root, outside CI:
#   mkdir -p build/cap_bounds && cd build/cap_bounds && \
#     TAGCELLS_CELLS=$PWD/../../tests/cases/cap/bounds.tcl magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../cells/build.tcl
#   signoff run tests/cases/cap/bounds.toml --only drc,lvs,pex

include = "signoff/primitives.limits.toml"

[library]
cells = [
    "cap_w2p68_one",
    "cap_l2p68_one",
    "cap_side_r2",
    "cap_w4p12_cc",
    "cap_l2p68_cc",
    "cap_side_4x4",
    "cap_side_2x6",
]
layout    = "build/cap_bounds/build/gds/{cell}.gds"
schematic = "build/cap_bounds/build/spice/{cell}.spice"
