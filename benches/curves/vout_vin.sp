keireg trimmed output against a falling supply at three loads
* ------------------------------------------------------------------------------
* vout_vin.sp  VIN ramped down from 3.3 to 1.5 V, code held
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param esr=@ESR@ wake=1 hold=0

* supply held high for wake-up, then ramped down
* A rising VIN pumps the output at no load, where only the divider discharges
* 100 nF, so the sweep runs from 3.3 V downward.
Vsup   supply 0 PWL(@SUPPLY@)
Rsup   supply VIN 1
Cin     VIN 0 1u
Vpd    pdsource 0 PWL(0 @VIN_HIGH@ 100u @VIN_HIGH@ 100.1u 0)
Rpd    pdsource PD 1k

* held code, tied to the rails
Rtrim2 @TIE2@ TRIM2 10k
Rtrim1 @TIE1@ TRIM1 10k
Rtrim0 @TIE0@ TRIM0 10k

* load in uA, wake-up level then sweep level, folding back below 0.15 V
Vlevel loadlevel 0 PWL(@LOAD@)
Bload  VOUT 0 I=1e-6*v(loadlevel)/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout   VOUT esrnode 100n
Resr   esrnode 0 {esr}

Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
save v(VIN) v(VOUT)
@RUNS@
.endc
.end
