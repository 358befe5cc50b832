keireg production trim search, eight codes at 27 C, 1.8 V, 1 uA
* ------------------------------------------------------------------------------
* trim_search.sp  code staircase for the production trim
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param vin=1.8 iload=1u esr=0.1

* supply and power-down release
Vsup   supply 0 {vin}
Rsup   supply VIN 1
Cin     VIN 0 1u
Vpd    pdsource 0 PWL(0 {vin} 100u {vin} 100.1u 0)
Rpd    pdsource PD 1k

* code staircase, one plateau a code
Vtrim2 trim2source 0 PWL(@TRIM2@)
Vtrim1 trim1source 0 PWL(@TRIM1@)
Vtrim0 trim0source 0 PWL(@TRIM0@)
Rtrim2 trim2source TRIM2 1k
Rtrim1 trim1source TRIM1 1k
Rtrim0 trim0source TRIM0 1k

* board load
Bload  VOUT 0 I={iload}*v(loadlevel)/(1+exp(-(v(VOUT)-0.15)/0.02))
Vlevel loadlevel 0 PWL(0 0 100u 0 101u 1)
Cout   VOUT esrnode 100n
Resr   esrnode 0 {esr}

Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
option temp=27
tran @STEP@ @STOP@ uic
@MEASURES@
.endc
.end
