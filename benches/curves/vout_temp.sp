keireg trimmed output over temperature at 1.8 V and 1 uA
* ------------------------------------------------------------------------------
* vout_temp.sp  code from the 27 C search, one settled run a temperature
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param esr=@ESR@

* supply and power-down release
Vsup   supply 0 1.8
Rsup   supply VIN 1
Cin     VIN 0 1u
Vpd    pdsource 0 PWL(0 1.8 100u 1.8 100.1u 0)
Rpd    pdsource PD 1k

* held code, tied to the rails
Rtrim2 @TIE2@ TRIM2 10k
Rtrim1 @TIE1@ TRIM1 10k
Rtrim0 @TIE0@ TRIM0 10k

* 1 uA load, folding back below 0.15 V
Bload  VOUT 0 I=1u/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout   VOUT esrnode 100n
Resr   esrnode 0 {esr}

Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
save v(VOUT)
* reset restores the header's .temp, so each temperature is set after it
@RUNS@
.endc
.end
