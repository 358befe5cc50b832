# ------------------------------------------------------------------------------
# keireg.limits.toml  six rows of the keireg limits, for the datasheet test
# ------------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "keireg is an analog regulator with no Liberty view; its rows judge transistor benches"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# vdd is the input rail VIN. The regulator has a single supply.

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
# Rows
# ------------------------------------------------------------------------------

[[spec]]
name    = "function_typical"
figure  = "function.vout_error_pct"
max     = 5
unit    = "%"
about   = "whole regulator after trim, charge and PD cycle, worst output error"
corners = ["tt"]
reason  = "the main function is also held at the typical corner alone"

[[spec]]
name    = "function"
figure  = "function.vout_error_pct"
max     = 5
unit    = "%"
about   = "whole regulator after trim, charge and PD cycle, worst output error"

[[spec]]
name    = "vout_trimmed_min"
figure  = "trim.vout_min_v"
min     = 1.14
unit    = "V"
about   = "after trim at 27 C and 1.8 V, over VIN 1.5 to 3.3 V and load 0 to 20 uA"
samples = 2
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name    = "untrimmed_spread"
figure  = "trim.untrimmed_error_pct"
max     = 12
stretch = true
unit    = "%"
about   = "output error at the nominal code before trim, printed against the trim span"
samples = 2
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name    = "phase_margin"
figure  = "loop.phase_margin_deg"
min     = 45
unit    = "deg"
about   = "100 nF output capacitor over its ESR range"
at      = {iload = ["0", "1u", "20u"], esr = ["10m", "100m"]}

[[spec]]
name    = "model_agreement"
figure  = "model.vout_error_mv"
max     = 5
unit    = "mV"
about   = "model against transistors, output versus input sweep at 1 uA"
