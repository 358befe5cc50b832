keireg erramp block bench

* ------------------------------------------------------------------------------
* erramp.sp  OTA gain, internal poles and wake-up drive
* ------------------------------------------------------------------------------

.include circuits/ptat.spice
.include circuits/vref.spice
.include circuits/bias.spice
.include circuits/erramp.spice
.include circuits/pass.spice
.include circuits/inputs.spice

* Output voltage, held in regulation and during wake-up
.param vout_hold = 1.2
.param vout_wake = 0.6

* Bench states, set by the control section
.param wake       = 0
.param live       = 1
.param servo      = 0
.param target     = 0
.param sense_hold = 0
.param tail_hold  = 1
.param vout       = {wake > 0.5 ? vout_wake : vout_hold}

.option noopiter gminsteps=0 srcsteps=0

* --- Supply and power-down ----------------------------------------------------
* VIN comes through 1 Ohm onto 1 uF, as from the storage capacitor. PD is high until
* 81 us in the wake-up transient and low otherwise. The inputs block makes PDI
* and PDB.
Vsupply   vin_src    0        {vdd}
Rsupply   vin_src    VIN      1
Cvin      VIN        0        1u
Vpd       pd_src     0        PULSE({wake*vdd} 0 81u 1u 1u 1 2)
Rpd       pd_src     PD       1k

* --- Code 4 -------------------------------------------------------------------
Vtrim     trim_hi    0        {vdd}
Rtrim2    trim_hi    TRIM2    1k
Rtrim1    0          TRIM1    1k
Rtrim0    0          TRIM0    1k

* --- Blocks -------------------------------------------------------------------
Xptat     VIN        0        PDI   PDB   PG    PC    ptat
Xvref     VIN        0        PDI   PDB   PG    PC    VREF  vref
Vbias_in  VIN        vin_bias 0
Xbias     vin_bias   0        PDI   PDB   PG    PC    tail_in  NCAS  PL    bias
Verr_in   VIN        vin_err  0
Vtail     tail_in    TAIL     0
Xerr      vin_err    0        PDI   PDB   PG    PC    VREF  FB    TAIL  NCAS  gate_err  erramp
Vgate     GATE       gate_err 0
Vsense    sense_pin  sense    0
Xin       VIN        0        PD    TRIM2 TRIM1 TRIM0 PDI   PDB   TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T  inputs
Xpass     VIN        VOUT     0     PDB   PL    GATE  sense_pin  fb_tap  TRIM2C TRIM2T TRIM1C TRIM1T TRIM0C TRIM0T  pass

* --- Output -------------------------------------------------------------------
* VOUT is held, so the source takes the load current. The divider's own tap
* carries the MIM divider and the mux but does not reach the amplifier.
Vout      VOUT       0        {vout}

* --- Sense current ------------------------------------------------------------
* With live = 1 the sense copy feeds the tail, as in the regulator. With live = 0
* it runs into a source at the tail's voltage and an ideal source feeds the tail
* the same current, so the operating point is the same but the sense path is
* open for AC.
Rlive     sense      tail_in  {live > 0.5 ? 1e-3 : 1e12}
Rhold     sense      held     {live > 0.5 ? 1e12 : 1e-3}
Vheld     held       0        {tail_hold}
Isense    VIN        tail_in  {(1 - live)*sense_hold}

* --- FB drive -----------------------------------------------------------------
* FB is VREF plus a step. With servo = 1 an integrator moves the step until VOUT's
* source takes the load current, about 200 Hz of loop bandwidth at no load, and the
* step found is then set on Vdelta. With wake = 1 FB sits at ground.
Efb       fb_ref     0        VREF  0     {1 - wake}
Bservo    0          servo    I = {servo}*5e6*(i(Vout) - {target})
Cservo    servo      0        1
Rservo    servo      0        1e12
Eservo    fb_servo   fb_ref   servo 0     1
Vdelta    fb_dc      fb_servo DC 0
Vfb       FB         fb_dc    DC 0 AC 1

* --- PTAT monitor -------------------------------------------------------------
Xmon      monitor    PG       VIN   VIN   sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vmon      monitor    0        0

.control
set num_threads=1
option reltol=1e-4 method=gear noinit

set ok = 1

* Newton's method finds the PTAT's dead state, so each AC run's operating point is
* the end of a 3 ms transient (optran). Without the output capacitor that settles
* the bias lines and the gate. An AC run whose transient stops makes no new plot,
* which fails the bench. A 1 us step stopped at tt with erramp extracted.
optran 0 0 0 0.5u 3m 0

* --- Loads: divider only, 1 uA and 20 uA --------------------------------------
foreach point 0 1u 20u
  if $point = 0
    set target_s = 0
  end
  if $point = 1u
    set target_s = 1e-6
  end
  if $point = 20u
    set target_s = 2e-5
  end
  alterparam target = $target_s

  * FB step from the servo
  alterparam live = 1
  alterparam servo = 1
  reset
  save i(Vout) i(Vtail) i(Vsense) i(Vmon) i(Vgate) i(Vbias_in) i(Verr_in) v(FB) v(VREF) v(TAIL) v(NCAS) v(xerr.drive)
  tran 1u 6m 0 10u uic
  let delta  = -1
  let iout   = -1
  let itail  = -1
  let isense = -1
  let ip     = -1
  let iblock = -1
  let vtail  = -1
  let ncas_m = -1
  let drive  = -1
  let igate  = -1
  let ierr   = -1
  let step   = v(FB) - v(VREF)
  let supply = i(Vbias_in) + i(Verr_in)
  meas tran delta  avg step                          from=5.5m to=6m > /dev/null
  meas tran iout   avg i(Vout)                       from=5.5m to=6m > /dev/null
  meas tran itail  avg i(Vtail)                      from=5.5m to=6m > /dev/null
  meas tran isense avg i(Vsense)                     from=5.5m to=6m > /dev/null
  meas tran ip     avg i(Vmon)                       from=5.5m to=6m > /dev/null
  meas tran iblock avg supply                        from=5.5m to=6m > /dev/null
  meas tran vtail  avg v(TAIL)                       from=5.5m to=6m > /dev/null
  meas tran ncas_m avg v(NCAS)                       from=5.5m to=6m > /dev/null
  meas tran drive  avg v(xerr.drive)                 from=5.5m to=6m > /dev/null
  meas tran igate  avg i(Vgate)                      from=5.5m to=6m > /dev/null
  meas tran ierr   avg i(Verr_in)                    from=5.5m to=6m > /dev/null
  if ip lt 1e-9 | itail lt 0 | vtail lt 0
    echo "error: no live operating point at load $point"
    set ok = 0
  end
  set delta_s  = "$&delta"
  set iout_s   = "$&iout"
  set isense_s = "$&isense"
  set vtail_s  = "$&vtail"
  let itail    = itail*1e9
  let offset   = delta*1000
  set itail_s  = "$&itail"
  set offset_s = "$&offset"
  set drive_s  = "$&drive"

  * The pedestal and the bleed are matched copies and all that erramp draws from
  * VIN, so each carries half of it, and the driver sinks the bleed beside what
  * the amplifier takes from GATE. Drawn cells have no device names to read.
  let ibleed = ierr/2*1e9
  let idrv   = igate*1e9 + ibleed
  set idrv_s = "$&idrv"
  if $point = 0
    let ip     = ip*1e9
    let iblock = iblock*1e9
    set ip_s     = "$&ip"
    set iblock_s = "$&iblock"
    set ncas_s   = "$&ncas_m"
    set ibleed_s = "$&ibleed"
  end

  * gate gain with the sense current live
  * The operating point must give the load current within 1 % of the pass current.
  alterparam servo = 0
  reset
  alter Vdelta dc = $delta_s
  set before = $curplot
  ac dec 40 1 1g
  strcmp unchanged $curplot $before
  if $unchanged = 0
    echo "error: the AC analysis found no operating point at load $point"
    set ok = 0
  end
  let ipass   = @n.xpass.xpass.nsg13_hv_pmos[ids]
  let idiv    = @n.xpass.xdiv_top.nr1[ibody]
  if abs(ipass - idiv - $target_s) gt 0.01*ipass | abs($iout_s - $target_s) gt 0.01*ipass
    echo "error: the operating point moved at load $point"
    set ok = 0
  end
  let glive = vm(GATE)[0]
  set glive_s  = "$&glive"
  set ipass_s  = "$&ipass"

  * The same operating point with the sense current held for AC.
  alterparam live = 0
  alterparam sense_hold = $isense_s
  alterparam tail_hold = $vtail_s
  reset
  alter Vdelta dc = $delta_s
  set before = $curplot
  ac dec 40 1 1g
  strcmp unchanged $curplot $before
  if $unchanged = 0
    echo "error: the AC analysis found no operating point at load $point"
    set ok = 0
  end
  let iheld = @n.xpass.xpass.nsg13_hv_pmos[ids]
  if abs(iheld/$ipass_s - 1) gt 0.01
    echo "error: the held sense current moved the operating point at load $point"
    set ok = 0
  end
  let vdrive = vm(xerr.drive)
  let vgate  = vm(GATE)
  let ndrive = vdrive/vdrive[0]
  let ngate  = (vgate/vdrive)/(vgate[0]/vdrive[0])
  let gain   = vdrive[0]
  let ggain  = vgate[0]
  let cfb    = imag(-i(Vfb))/(2*pi*frequency)*1e15
  let pa  = -1
  let pg  = -1
  let cin = -1
  meas ac pa when ndrive=0.70711 fall=1
  meas ac pg when ngate=0.70711 fall=1
  meas ac cin find cfb at=1e3
  if pa < 0 | pg < 0 | cin < 0
    echo "error: pole or capacitance not measured at load $point"
    set ok = 0
  end
  if $ok = 1
    echo "gain_$point = $&gain"
    echo "gate_gain_$point = $&ggain"
    echo "gate_gain_live_$point = $glive_s"
    echo "pa_hz_$point = $&pa"
    echo "pg_hz_$point = $&pg"
    echo "cfb_ff_$point = $&cin"
    echo "itail_na_$point = $itail_s"
    echo "idriver_na_$point = $idrv_s"
    echo "offset_mv_$point = $offset_s"
    echo "drive_v_$point = $drive_s"
  end
end
if $ok = 1
  echo "ip_na = $ip_s"
  echo "ncas_v = $ncas_s"
  echo "iblock_na = $iblock_s"
  echo "ibleed_na = $ibleed_s"
end

* --- Wake-up from PD with FB at ground ----------------------------------------
* The transient starts in PD, whose operating point has no dead state to find.
* It runs last, so a stall leaves the load figures printed.
* The driver's current is what the amplifier draws from GATE, and the tail is
* measured, so the ratio of the two shows whether the whole tail reaches the driver.
* At reltol 1e-4 this transient stalled about 100 us after PD release at slow_cold
* and fast_hot with the core extracted, and at the cold crossings, while the gate
* diode's inner nodes swung toward VIN. Its figures are currents read to a few
* percent, so it runs at reltol 1e-3, set after the reset, which restores the header's.
alterparam wake = 1
alterparam live = 1
alterparam servo = 0
reset
option reltol=1e-3
save i(Vgate) i(Vmon) i(Vtail) i(Vbias_in) i(Verr_in) v(TAIL) v(NCAS) v(GATE) v(xerr.drive) v(xerr.driver_top) v(xerr.driver_mid) v(xerr.diode_mid) v(xerr.mirror) v(xerr.mirror_mid) v(xerr.output_mid) v(xbias.ncas_low) v(xbias.ncas_lmid)
tran 0.2u 1000u 0 0.2u
let lv = max(max(max(v(xerr.drive), v(xerr.driver_top)), max(v(xerr.driver_mid), v(xerr.diode_mid))), max(max(v(xerr.mirror), v(xerr.mirror_mid)), max(v(xerr.output_mid), max(v(xbias.ncas_low), v(xbias.ncas_lmid)))))
let iblk  = i(Vbias_in) + i(Verr_in)
let iwake = -1
let iprev = -1
let ipw   = -1
let itw   = -1
let twake = -1
let ncpd  = -1
let lvmax = -1
let tailw = -1
let ioff  = -1
meas tran iwake avg i(Vgate) from=900u to=1000u
meas tran iprev avg i(Vgate) from=800u to=900u
meas tran ipw avg i(Vmon) from=900u to=1000u
meas tran itw avg i(Vtail) from=900u to=1000u
meas tran ncpd find v(NCAS) at=80u
meas tran ioff avg iblk from=60u to=80u
meas tran lvmax max lv from=0 to=1000u
meas tran tailw avg v(TAIL) from=900u to=1000u
meas tran twake when i(Vgate)='0.9*iwake' rise=1 from=82u
if iwake < 0 | ipw < 1e-9 | itw < 0 | twake < 0 | lvmax < 0 | tailw < 0
  echo "error: wake-up not measured"
  set ok = 0
end
if abs(iprev/iwake - 1) gt 0.02
  echo "error: the driver current had not settled 0.9 ms after PD release"
  set ok = 0
end
if $ok = 1
  let ratio  = iwake/itw
  let tailip = itw/ipw
  let iwake  = iwake*1e9
  let twake  = (twake - 82u)*1e6
  let ioff   = ioff*1e9
  echo "iwake_na = $&iwake"
  echo "iwake_ratio = $&ratio"
  echo "tail_wake_ip = $&tailip"
  echo "twake_us = $&twake"
  echo "tail_wake_v = $&tailw"
  echo "ncas_pd_v = $&ncpd"
  echo "ipd_block_na = $&ioff"
  echo "lv_max_v = $&lvmax"
end

if $ok = 0
  quit 1
end
quit
.endc

.end
