keireg undershoot on a 0 to 20 uA load step
* ------------------------------------------------------------------------------
* load.sp  load step with 1 us edges after a no-load settle
* ------------------------------------------------------------------------------
.include circuits/keireg.spice

Vsup    supply 0 {vdd}
Rsup    supply VIN 1
Cin     VIN 0 1u

* PD released at 100 us
Vpd     pdsource 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
Rpd     pdsource PD 1k

* nominal code 4
Rtrim2  VIN TRIM2 10k
Rtrim1  0   TRIM1 10k
Rtrim0  0   TRIM0 10k

* step 0 to 20 uA at 25 ms
Iload   VOUT 0 PWL(0 0 25m 0 25.001m 20u)
Cout    VOUT esrnode 100n
Resr    esrnode 0 0.1

Xdut    VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
* The default maximum step is the 1 us print step; the PWL corners are breakpoints,
* so 10 us gives the same figures (tt: 8.624 against 8.623 mV) in a sixth of the time.
tran 1u 30m 0 10u uic
meas tran before avg v(VOUT) from=24m to=25m
meas tran lowest min v(VOUT) from=25m to=30m
meas tran after avg v(VOUT) from=29m to=30m
let undershoot_mv = (before - lowest) * 1000
let load_step_mv = (before - after) * 1000
echo "load_step_mv = $&load_step_mv"
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
