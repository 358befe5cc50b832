keireg amplifier and pass transfer bench

* ------------------------------------------------------------------------------
* transfer.sp  load current against FB error, and dropout
* ------------------------------------------------------------------------------

.include circuits/ptat.spice
.include circuits/vref.spice
.include circuits/bias.spice
.include circuits/erramp.spice
.include circuits/pass.spice
.include circuits/inputs.spice

.param vout_hold = 1.2

.option noopiter gminsteps=0 srcsteps=0

* --- Supply and power-down ----------------------------------------------------
* VIN is 1.5, 2.4 and 3.3 V for 12 ms each, then 1.5 V again for the dropout run.
* PD is asserted for the first 20 us, so the PTAT starts as it does at a release.
Vsupply   vin_src    0        PWL(0 1.5 12m 1.5 12.1m 2.4 24m 2.4 24.1m 3.3 36m 3.3 36.1m 1.5)
Rsupply   vin_src    VIN      1
Cvin      VIN        0        1u
Vpd       pd_ctl     0        PWL(0 1 20u 1 21u 0)
Bpd       pd_src     0        V = v(vin_src)*v(pd_ctl)
Rpd       pd_src     PD       1k

* --- Code 4 -------------------------------------------------------------------
Btrim     trim_hi    0        V = v(vin_src)
Rtrim2    trim_hi    TRIM2    1k
Rtrim1    0          TRIM1    1k
Rtrim0    0          TRIM0    1k

* --- Blocks -------------------------------------------------------------------
* The whole loop but the divider's path to the amplifier: FB is VREF plus a step,
* and VOUT is held, so its source takes the load current that the step gives.
Xptat     VIN        0        PDI   PDB   PG    PC    ptat
Xvref     VIN        0        PDI   PDB   PG    PC    VREF  vref
Xbias     VIN        0        PDI   PDB   PG    PC    TAIL  NCAS  PL    bias
Xerr      VIN        0        PDI   PDB   PG    PC    VREF  FB    TAIL  NCAS  GATE  erramp
Xin       VIN        0        PD    TRIM2 TRIM1 TRIM0 PDI   PDB   TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T  inputs
Xpass     VIN        VOUT     0     PDB   PL    GATE  TAIL  fb_tap  TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T  pass
Efb       fb_ref     0        VREF  0     1
Vdelta    FB         fb_ref   PWL(0 5m 3m 5m 11m -7m 12m -7m 12.1m 5m 15m 5m 23m -7m 24m -7m 24.1m 5m
+                             27m 5m 35m -7m 36m -7m 36.1m -50m)

* --- Output -------------------------------------------------------------------
* Held at 1.2 V, stepped to 1.3 V at the end of the 3.3 V run for the pass device's
* output conductance, then raised toward VIN for the dropout run.
Vout      VOUT       0        PWL(0 1.2 35.5m 1.2 35.6m 1.3 36m 1.3 36.1m 1.1 37m 1.1 39m 1.45)

* --- PTAT monitor -------------------------------------------------------------
Xmon      monitor    PG       VIN   VIN   sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vmon      monitor    0        0

.control
set num_threads=1
option reltol=1e-4 method=gear noinit
save v(FB) v(VREF) v(VIN) v(VOUT) i(Vout) i(Vmon) i(Vsupply)

* The step ramps down by 12 mV in 8 ms at each supply, slow against every internal
* pole, so the load at each step is the static one.
tran 1u 39m 0 10u uic
set ok = 1
let step   = v(FB) - v(VREF)
let load   = i(Vout)
let supply = -i(Vsupply) - i(Vmon)

* --- Step at each load and supply --------------------------------------------
let segment = 0
foreach vin 1v5 2v4 3v3
  let from = segment*12m + 3m
  let to   = segment*12m + 11m
  let s0 = -1
  let s1 = -1
  let s20 = -1
  let q0 = -1
  let q20 = -1
  let ip = -1
  meas tran s0  find step   when load=0   cross=1 from=$&from to=$&to
  meas tran s1  find step   when load=1u  cross=1 from=$&from to=$&to
  meas tran s20 find step   when load=20u cross=1 from=$&from to=$&to
  meas tran q0  find supply when load=0   cross=1 from=$&from to=$&to
  meas tran q20 find supply when load=20u cross=1 from=$&from to=$&to
  meas tran ip  avg  i(Vmon) from=$&from to=$&to
  if s0 lt -0.5 | s1 lt -0.5 | s20 lt -0.5 | q0 lt 0 | q20 lt 0 | ip lt 1n
    echo "error: the loads were not all crossed, or the PTAT is off, at VIN $vin"
    set ok = 0
  end
  let s0  = s0*1000
  let s1  = s1*1000
  let s20 = s20*1000
  let q0  = q0*1e9
  let q20 = q20*1e9
  let ip  = ip*1e9
  echo "step_mv_0_$vin = $&s0"
  echo "step_mv_1u_$vin = $&s1"
  echo "step_mv_20u_$vin = $&s20"
  echo "supply_na_0_$vin = $&q0"
  echo "supply_na_20u_$vin = $&q20"
  echo "ip_na_$vin = $&ip"
  let segment = segment + 1
end

* --- Output conductance ------------------------------------------------------
let ia = -1
let ib = -1
meas tran ia avg load from=35.4m to=35.5m
meas tran ib avg load from=35.9m to=36m
if ia le 0 | ib le 0 | ib ge ia
  echo "error: output conductance not measured"
  set ok = 0
end

* --- Dropout ------------------------------------------------------------------
* Full drive at VIN 1.5 V, the pass current against its drop.
let drop = v(VIN) - v(VOUT)
let i50  = -1
let i250 = -1
let i300 = -1
meas tran i50  find load when drop=0.05 cross=1 from=37m to=39m
meas tran i250 find load when drop=0.25 cross=1 from=37m to=39m
meas tran i300 find load when drop=0.3  cross=1 from=37m to=39m
if i50 le 0 | i250 le 0 | i300 le 0
  echo "error: dropout currents not measured"
  set ok = 0
end
if $ok = 0
  quit 1
end
let ron   = 0.05/i50/1000
let early = ia*0.1/(ia - ib)
let iearly = ia*1e6
let i300  = i300*1e6
echo "ron_kohm = $&ron"
echo "drop_300mv_ua = $&i300"
echo "early_v = $&early"
echo "early_load_ua = $&iearly"
quit
.endc

.end
