keireg output against input, trimmed code
* ------------------------------------------------------------------------------
* model_sweep.sp  VIN staircase from 3.3 V down to 1.5 V
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"
@MODEL@

* supply staircase; PD released at 100 us
Vsup   supply 0 PWL(@SUPPLY@)
Rsup   supply VIN 1
Cin     VIN 0 1u
Vpd    pdsource 0 PWL(0 3.3 100u 3.3 100.1u 0)
Rpd    pdsource PD 1k

* trimmed code, tied to VIN or VSS
Rtrim2 @TIE2@ TRIM2 10k
Rtrim1 @TIE1@ TRIM1 10k
Rtrim0 @TIE0@ TRIM0 10k

* load in uA, folding back below 0.15 V
Vlevel loadlevel 0 PWL(@LOAD@)
Bload  VOUT 0 I=1e-6*v(loadlevel)/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout   VOUT esrnode 100n
Resr   esrnode 0 0.1

@DUT@

.control
tran @STEP@ @STOP@ uic
@MEASURES@
.endc
.end
