# ------------------------------------------------------------------------------
# keireg.toml  trimmed keireg configuration for the datasheet test
# ------------------------------------------------------------------------------

include = "signoff/keireg.limits.toml"

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

[[cell]]
name      = "ptat"
schematic = "circuits/ptat.spice"
layout    = "build/gds/ptat.gds"

[[cell]]
name      = "vref"
schematic = "circuits/vref.spice"
layout    = "build/gds/vref.gds"

[[cell]]
name      = "bias"
schematic = "circuits/bias.spice"

[[cell]]
name      = "erramp"
schematic = "circuits/erramp.spice"
layout    = "build/gds/erramp.gds"

[[cell]]
name      = "pass"
schematic = "circuits/pass.spice"

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

[[bench]]
name    = "function"
command = "python3 tools/function.py"
cell    = ["ptat", "vref", "bias", "erramp", "pass"]

[[bench]]
name    = "trim"
command = "python3 tools/trim.py --evaluate"
cell    = ["ptat", "vref", "bias", "erramp", "pass"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name    = "model"
command = "python3 tools/model.py"
cell    = ["ptat", "vref", "bias", "erramp", "pass"]
