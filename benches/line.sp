keireg line regulation, VIN 1.5 to 3.3 V at 1 uA
* ------------------------------------------------------------------------------
* line.sp  output at VIN 1.5, 2.4 and 3.3 V
* ------------------------------------------------------------------------------
.include circuits/keireg.spice

* supply steps after wake-up at the corner supply
Vsup    supply 0 PWL(0 {vdd} 8m {vdd} 9m 1.5 14m 1.5 15m 2.4 20m 2.4 21m 3.3)
Rsup    supply VIN 1
Cin     VIN 0 1u

* PD released at 100 us
Vpd     pdsource 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
Rpd     pdsource PD 1k

* nominal code 4
Rtrim2  VIN TRIM2 10k
Rtrim1  0   TRIM1 10k
Rtrim0  0   TRIM0 10k

* 1 uA load, folding back below 0.15 V
Vlevel  loadlevel 0 PWL(0 0 100u 0 101u 1)
Bload   VOUT 0 I=1u*v(loadlevel)/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout    VOUT esrnode 100n
Resr    esrnode 0 0.1

Xdut    VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
tran 5u 26m uic
meas tran vout_low avg v(VOUT) from=13m to=14m
meas tran vout_mid avg v(VOUT) from=19m to=20m
meas tran vout_high avg v(VOUT) from=25m to=26m
let lower = abs(vout_mid - vout_low) / 0.9 * 1000
let upper = abs(vout_high - vout_mid) / 0.9 * 1000
let worst = lower
if upper > worst
  let worst = upper
end
echo "vout_1v5_v = $&vout_low"
echo "vout_3v3_v = $&vout_high"
echo "regulation_mv_per_v = $&worst"
.endc
.end
