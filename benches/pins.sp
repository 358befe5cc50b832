keireg PD and TRIM pins swept between the rails
* ------------------------------------------------------------------------------
* pins.sp  slow PD and TRIM ramps with the regulator running
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"

.param vin=@VIN@ iload=@ILOAD@ esr=0.1

* supply, its current taken at the pin past the input capacitor
Vsup   supply 0 {vin}
Rsup   supply store 1
Cin    store 0 1u
Vvin   store VIN 0

* pin ramps, one pin at a time, the others held at VSS
Vpd    pdsource 0 PWL(@PD@)
Vtrim2 trim2source 0 PWL(@TRIM2@)
Vtrim1 trim1source 0 PWL(@TRIM1@)
Vtrim0 trim0source 0 PWL(@TRIM0@)
Rpd    pdsource PD 10k
Rtrim2 trim2source TRIM2 10k
Rtrim1 trim1source TRIM1 10k
Rtrim0 trim0source TRIM0 10k

* output current taken at the pin, so the ground current is the VIN current less it
Vout   VOUT board 0
Bload  board 0 I={iload}/(1+exp(-(v(board)-0.15)/0.02))
Cout   board esrnode 100n
Resr   esrnode 0 {esr}

Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

* PTAT monitor, a unit copy of the mirror with source and bulk on VIN
Xmon   monitor xdut.pg VIN VIN sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vmon   monitor 0 0

.control
save @VECTORS@
tran @STEP@ @STOP@ 0 @MAXSTEP@ uic
wrdata @WAVE@ @VECTORS@
.endc
.end
