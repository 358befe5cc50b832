# two crossing corners and tt, which the record leaves out

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold_1v5"
process = "ss"
vdd     = 1.5
temp    = 0
res     = "wcs"

[[corner]]
name    = "sf_hot"
process = "sf"
vdd     = 1.5
temp    = 70
