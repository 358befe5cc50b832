keireg trimmed output over supply and load
* ------------------------------------------------------------------------------
* trim_eval.sp  held code over supply, load and temperature
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param esr=0.1

* supply staircase and power-down release
Vsup   supply 0 PWL(@SUPPLY@)
Rsup   supply VIN 1
Cin     VIN 0 1u
Vpd    pdsource 0 PWL(0 1.8 100u 1.8 100.1u 0)
Rpd    pdsource PD 1k

* held code, tied to the rails
Rtrim2 @TIE2@ TRIM2 10k
Rtrim1 @TIE1@ TRIM1 10k
Rtrim0 @TIE0@ TRIM0 10k

* board load staircase
* level in uA, folding back below 0.15 V
Vlevel loadlevel 0 PWL(@LOAD@)
Bload  VOUT 0 I=1e-6*v(loadlevel)/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout   VOUT esrnode 100n
Resr   esrnode 0 {esr}

Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
* repeat of the search point at 27 C
option temp=27
tran @STEP@ @REPEAT_STOP@ uic
@REPEAT_MEASURES@

* held code at the corner temperature
reset
tran @STEP@ @STOP@ uic
@MEASURES@
.endc
.end
