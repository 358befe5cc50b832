keireg whole regulator, charge, load, power-down and supply-step cycle
* ------------------------------------------------------------------------------
* function.sp  cold start, load steps, PD cycle and VIN steps
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param esr=0.1

* storage capacitor, charged from empty, then stepped between 1.5 and 3.3 V
Vsource source 0 PWL(@SUPPLY@)
Rsource source VIN 1
Cstore  VIN 0 1u

* power-down pulse
Vpd     pdsource 0 PWL(@PD@)
Rpd     pdsource PD 1k

* trimmed code, tied to the rails
Rtrim2  @TIE2@ TRIM2 10k
Rtrim1  @TIE1@ TRIM1 10k
Rtrim0  @TIE0@ TRIM0 10k

* load level in uA with 1 us edges, folding back below 0.15 V
Vlevel  loadlevel 0 PWL(@LOAD@)
Bload   VOUT 0 I=v(loadlevel)*1e-6/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout    VOUT esrnode 100n
Resr    esrnode 0 {esr}

Xdut    VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
save v(VOUT) v(VIN)
tran 2u @STOP@ uic
@MEASURES@
.endc
.end
