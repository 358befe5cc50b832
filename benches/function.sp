keireg whole regulator, charge, load and power-down cycle
* ------------------------------------------------------------------------------
* function.sp  cold start from a storage capacitor, load steps, PD cycle
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param esr=0.1

* harvester charging the storage capacitor from empty
Vsource source 0 PWL(0 0 10u {vdd})
Rsource source VIN 100
Cstore  VIN 0 1u

* power-down pulse from 18 to 20 ms
Vpd     pdsource 0 PWL(0 0 18m 0 18.0001m {vdd} 20m {vdd} 20.0001m 0)
Rpd     pdsource PD 1k

* trimmed code, tied to the rails
Rtrim2  @TIE2@ TRIM2 10k
Rtrim1  @TIE1@ TRIM1 10k
Rtrim0  @TIE0@ TRIM0 10k

* load 1 uA, 20 uA from 8 to 13 ms, with 1 us edges
Bload   VOUT 0 I=v(loadlevel)*1e-6/(1+exp(-(v(VOUT)-0.15)/0.02))
Vlevel  loadlevel 0 PWL(0 1 8m 1 8.001m 20 13m 20 13.001m 1)
Cout    VOUT esrnode 100n
Resr    esrnode 0 {esr}

Xdut    VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
tran 2u 28m uic
@MEASURES@
.endc
.end
