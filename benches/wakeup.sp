keireg wake-up from power-down into 100 nF
* ------------------------------------------------------------------------------
* wakeup.sp  PD release with the trimmed code held
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param vin={vdd} iload=@ILOAD@ esr=0.1

* supply and power-down release at 1 ms
Vsup   supply 0 {vin}
Rsup   supply VIN 1
Cin     VIN 0 1u
Vpd    pdsource 0 PWL(0 {vin} 1m {vin} 1.0001m 0)
Rpd    pdsource PD 1k

* trimmed code, tied to the rails
Rtrim2 @TIE2@ TRIM2 10k
Rtrim1 @TIE1@ TRIM1 10k
Rtrim0 @TIE0@ TRIM0 10k

* board load; the sink folds back below 0.15 V, as logic does unpowered
Bload  VOUT 0 I={iload}/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout   VOUT esrnode 100n
Resr   esrnode 0 {esr}

Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
tran 2u @STOP@ uic
wrdata @WAVE@ v(VOUT) i(Vsup)
.endc
.end
