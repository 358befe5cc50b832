# ------------------------------------------------------------------------------
# keireg_core.limits.toml  drawn core rows, for the datasheet test
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The same corners as keireg.limits.toml. vdd is the input rail VIN.

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.5
temp    = 0
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.3
temp    = 70
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

# ------------------------------------------------------------------------------
# Start-up of the drawn PTAT core
# ------------------------------------------------------------------------------

[[spec]]
name   = "core_startup"
figure = "ptat_block.ip_na"
min    = 5
unit   = "nA"
about  = "extracted PTAT core, unit current after power-down release"
