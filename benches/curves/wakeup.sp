keireg wake-up from power-down at two loads
* ------------------------------------------------------------------------------
* wakeup.sp  PD release into 100 nF, code held
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param iload=0 esr=@ESR@

* supply and power-down release
Vsup   supply 0 {vdd}
Rsup   supply VIN 1
Cin     VIN 0 1u
Vpd    pdsource 0 PWL(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
Rpd    pdsource PD 1k

* held code, tied to the rails
Rtrim2 @TIE2@ TRIM2 10k
Rtrim1 @TIE1@ TRIM1 10k
Rtrim0 @TIE0@ TRIM0 10k

* board load, folding back below 0.15 V
Bload  VOUT 0 I={iload}/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout   VOUT esrnode 100n
Resr   esrnode 0 {esr}

Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
save v(VOUT) i(Vsup)
@RUNS@
.endc
.end
