keireg slow PD ramps and PD pulse train
* ------------------------------------------------------------------------------
* pdslow.sp  PD releases by fast edge, slow ramp and pulse train
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param vin=@VIN@ iload=@ILOAD@ esr=0.1

* supply
Vsup   supply 0 {vin}
Rsup   supply VIN 1
Cin    VIN 0 1u

* PD from a driver with 10 kOhm of output resistance, high from power-on
Vpd    pdsource 0 PWL(@PD@)
Rpd    pdsource PD 10k

* held code, tied to the rails
Rtrim2 @TIE2@ TRIM2 10k
Rtrim1 @TIE1@ TRIM1 10k
Rtrim0 @TIE0@ TRIM0 10k

* board load; the sink folds back below 0.15 V, as logic does unpowered
Bload  VOUT 0 I={iload}/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout   VOUT esrnode 100n
Resr   esrnode 0 {esr}

Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

* PTAT monitor, a unit copy of the mirror with source and bulk on VIN
Xmon   monitor xdut.pg VIN VIN sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vmon   monitor 0 0

.control
save v(VOUT) i(Vmon) v(PD) v(xdut.pdi) v(xdut.pdb)
tran @STEP@ @STOP@ 0 @MAXSTEP@ uic
wrdata @WAVE@ v(VOUT) i(Vmon) v(PD) v(xdut.pdi) v(xdut.pdb)
.endc
.end
