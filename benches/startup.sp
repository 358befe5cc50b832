keireg start-up on a slow supply ramp and after a PD pulse
* ------------------------------------------------------------------------------
* startup.sp  PTAT current after a 100 ms VIN ramp and a PD pulse
* ------------------------------------------------------------------------------
.include circuits/keireg.spice

* supply ramp from 0 in 100 ms
Vsup    supply 0 PWL(0 0 100m {vdd})
Rsup    supply VIN 1
Cin     VIN 0 1u

* PD pulse from 110 to 111 ms
Vpd     pdsource 0 PWL(0 0 110m 0 110.0001m {vdd} 111m {vdd} 111.0001m 0)
Rpd     pdsource PD 1k

* nominal code 4
Rtrim2  VIN TRIM2 10k
Rtrim1  0   TRIM1 10k
Rtrim0  0   TRIM0 10k

* 20 uA load, folding back below 0.15 V
Bload   VOUT 0 I=20u/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout    VOUT esrnode 100n
Resr    esrnode 0 0.1

Xdut    VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

* PTAT monitor, a unit copy of the mirror with source and bulk on VIN
Xmon    monitor xdut.pg VIN VIN sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vmon    monitor 0 0

.control
tran 20u 116m uic
meas tran ip_ramp avg i(Vmon) from=104m to=105m
meas tran ip_release avg i(Vmon) from=114m to=115m
meas tran vout_ramp avg v(VOUT) from=104m to=105m
meas tran vout_release avg v(VOUT) from=114m to=115m
let lowest = ip_ramp
if ip_release < lowest
  let lowest = ip_release
end
let ptat_na = lowest * 1e9
echo "vout_ramp_v = $&vout_ramp"
echo "vout_release_v = $&vout_release"
echo "ptat_na = $&ptat_na"
.endc
.end
