keireg input current in power-down
* ------------------------------------------------------------------------------
* pd.sp  settled input current with PD asserted
* ------------------------------------------------------------------------------
.include circuits/keireg.spice

Vsup    supply 0 {vdd}
Rsup    supply VIN 1
Cin     VIN 0 1u

* PD asserted from power-on, rising with the supply
Vpd     pdsource 0 PWL(0 0 10u {vdd})
Rpd     pdsource PD 1k

* nominal code 4
Rtrim2  VIN TRIM2 10k
Rtrim1  0   TRIM1 10k
Rtrim0  0   TRIM0 10k

* no load, board capacitor only
Cout    VOUT esrnode 100n
Resr    esrnode 0 0.1

Xdut    VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
tran 10u 10m uic
meas tran supply avg i(Vsup) from=8m to=10m
let input_na = -supply * 1e9
echo "input_na = $&input_na"
.endc
.end
