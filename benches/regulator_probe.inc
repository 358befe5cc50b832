* ------------------------------------------------------------------------------
* regulator_probe.inc  regulator with a loop probe at FB, for AC benches
* ------------------------------------------------------------------------------
* The regulator is assembled from its blocks here so that the probe can open
* the loop between the divider tap and the amplifier input. With probev and
* probei at zero the probe is a short.
.include circuits/ptat.spice
.include circuits/vref.spice
.include circuits/bias.spice
.include circuits/erramp.spice
.include circuits/pass.spice
.include circuits/inputs.spice

.param bit2=1 bit1=0 bit0=0 probev=0 probei=0

* supply through its source resistance
Vsup    supply 0 {vdd} AC {acsupply}
Rsup    supply VIN 1
Cin     VIN 0 1u

* PD held low
Vpd     pdsource 0 0
Rpd     pdsource PD 1k

* code from parameters
Vtrim2  trim2source 0 {bit2 * vdd}
Vtrim1  trim1source 0 {bit1 * vdd}
Vtrim0  trim0source 0 {bit0 * vdd}
Rtrim2  trim2source TRIM2 1k
Rtrim1  trim1source TRIM1 1k
Rtrim0  trim0source TRIM0 1k

* board load, folding back below 0.15 V so that a cold start is possible
Bload   VOUT 0 I={iload}/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout    VOUT esrnode 100n
Resr    esrnode 0 {esr}

* regulator
Xin     VIN 0 PD TRIM2 TRIM1 TRIM0 PDI PDB TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T inputs
Xptat   VIN 0 PDI PDB PG PC                                   ptat
Xvref   VIN 0 PDI PDB PG PC VREF                              vref
Xbias   VIN 0 PDI PDB PG PC TAIL NCAS PL                      bias
Xerr    VIN 0 PDI PDB PG PC VREF FBAMP TAIL NCAS GATE         erramp
Xpass   VIN VOUT 0 PDB PL GATE TAIL FBTAP TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T pass
Vprobe  FBTAP FBAMP 0 AC {probev}
Iprobe  0 FBTAP 0 AC {probei}

* PTAT monitor, a unit copy of the mirror
* Its source and bulk are on VIN. From a separate supply its gate capacitance would
* tie PG to AC ground and falsify the supply rejection.
Xmon    monitor PG VIN VIN sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vmon    monitor 0 0
