include = "signoff/primitives.limits.toml"
name    = "tagcells-prims"

[vars]
name = "other"
