keireg model on a harvester-charged storage capacitor with a PD supervisor
* ------------------------------------------------------------------------------
* harvester.sp  storage charge, sensor bursts and PD cycles
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/keireg.spice"
@MODEL@

* harvester current in uA, cut off by its charger at the storage limit
Vlight  light 0 PWL(@LIGHT@)
Bharv   0 harvest I=0.5u*v(light)*(1-tanh((v(VIN)-@CUTOFF@)/@CUTOFF_WIDTH@))
Vharv   harvest VIN 0
Cstore  VIN 0 @CSTORE@ ic=0

* supervisor latch, released above @RELEASE@ V and asserted below @ASSERT@ V
* The threshold moves with the latch state, so the output snaps at each trip
* instead of following the slow storage voltage.
Blatch  0 on I=@LATCH_GAIN@*(0.5*(1+tanh((v(VIN)-@RELEASE@+@HYSTERESIS@*v(on))/@LATCH_WIDTH@))-v(on))
Clatch  on 0 @LATCH_CAP@ ic=0
Bpd     pddrive 0 V=v(VIN)*(1-v(on))
Rpd     pddrive PD @PD_SOURCE@

* trimmed code, tied to the rails
Rtrim2  @TIE2@ TRIM2 10k
Rtrim1  @TIE1@ TRIM1 10k
Rtrim0  @TIE0@ TRIM0 10k

* sensor node load, folding back below 0.15 V as unpowered logic does
* The tanh term takes the fold-back to zero at 0 V, or the sink's residue
* would pull the idle output below ground through the divider.
Vburst  burst 0 PULSE(0 1 @BURST_DELAY@ 1u 1u @BURST_WIDTH@ @BURST_PERIOD@)
Vload   VOUT loadnode 0
Bload   loadnode 0 I=(@BASE_LOAD@+@BURST_LOAD@*v(burst))*tanh(v(loadnode)/0.01)/(1+exp(-(v(loadnode)-0.15)/0.02))
Cout    VOUT esrnode 100n ic=0
Resr    esrnode 0 @ESR@

* model, input current through Vin
Vin     VIN regin 0
Ndut    regin VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg_va

.control
tran @STEP@ @STOP@ 0 @MAX_STEP@ uic
wrdata @WAVE@ v(VIN) v(VOUT) v(PD) i(Vin) i(Vload) i(Vharv)
.endc
.end
