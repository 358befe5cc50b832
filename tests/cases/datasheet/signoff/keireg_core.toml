# ------------------------------------------------------------------------------
# keireg_core.toml  drawn core configuration for the datasheet test
# ------------------------------------------------------------------------------

include = "signoff/keireg_core.limits.toml"

[[cell]]
name      = "ptat"
schematic = "circuits/ptat.spice"
layout    = "build/gds/ptat.gds"

[[cell]]
name      = "vref"
schematic = "circuits/vref.spice"
layout    = "build/gds/vref.gds"

[[cell]]
name      = "erramp"
schematic = "circuits/erramp.spice"
layout    = "build/gds/erramp.gds"

[[bench]]
name = "ptat_block"
deck = "benches/blocks/ptat.sp"
