keireg erramp block bench

* ------------------------------------------------------------------------------
* erramp.sp  OTA gain, internal poles and wake-up drive
* ------------------------------------------------------------------------------

.include circuits/bias.spice
.include circuits/erramp.spice

.param ipass = 50n
.param wake  = 0
.param live  = 0

* --- Supply and power-down ----------------------------------------------------
Vsupply   vin_src    0        {vdd}
Rsupply   vin_src    VIN      10
Vpd       pd_src     0        PULSE(0 {vdd} 20u 1u 1u 60u 1)
Rpdi      pd_src     PDI      1k
Vpdb      pdb_src    0        PULSE({vdd} 0 20u 1u 1u 60u 1)
Rpdb      pdb_src    PDB      1k

* --- PTAT stand-in ------------------------------------------------------------
* U_T ln 8 across 2.7 MOhm of rhigh gives I_P with the corner and TC of R_P.
Bptat     ptat_v     0        V = 8.617333e-5*(temper+273.15)*ln(8)
Vptat     ptat_v     ptat_r   0
Xrp       ptat_r     0        0     rhigh w=0.5e-6 l=831e-6 b=0
Bpg       PG         0        I = i(Vptat)*max(v(PDB),0)/{vdd}
Xpg       PG         PG       VIN   VIN   sg13_hv_pmos w=2u   l=10u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
Bpc       PC         0        I = i(Vptat)*max(v(PDB),0)/{vdd}
Xpc       PC         PC       VIN   VIN   sg13_hv_pmos w=0.5u l=10u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xpg_off   PG         PDB      VIN   VIN   sg13_hv_pmos w=0.5u l=0.5u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xpc_off   PC         PDB      VIN   VIN   sg13_hv_pmos w=0.5u l=0.5u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* --- VREF stand-in ------------------------------------------------------------
Vref      vref_src   0        0.5
Rref      vref_src   VREF     1Meg

* --- Pass stand-in ------------------------------------------------------------
* Gate diode at 1/500 of the pass device, 300 fF of gate load, the PD pull-up and
* the sense current I_pass/30 limited to 20 I_P. With live = 0 the sense current
* follows the load setting only, so it is held for AC.
Vpass     VIN        pass_s   0
Xpass     GATE       GATE     pass_s  VIN  sg13_hv_pmos w=0.6u l=5u   ad=0.204p as=0.204p pd=1.88u  ps=1.88u
Cgate     GATE       VIN      300f
Xgate_off GATE       PDB      VIN   VIN   sg13_hv_pmos w=0.5u l=0.5u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Bsense    VIN        tail_in  I = min(max({live}*500*i(Vpass) + (1-{live})*{ipass}, 0)/30, 20*i(Vptat))

* --- FB drive -----------------------------------------------------------------
* FB is VREF plus a step that a DC sweep finds so that the gate diode carries
* I_pass/500. With wake = 1 FB sits at ground.
Efb       fb_ref     0        VREF  0     {1-wake}
Vdelta    fb_dc      fb_ref   DC 0
Vfb       FB         fb_dc    DC 0 AC 1

* --- Blocks -------------------------------------------------------------------
Vbias_in  VIN        vin_bias 0
Verr_in   VIN        vin_err  0
Vtail     tail_in    TAIL     0
Xbias     vin_bias   0        PDI   PDB   PG    PC    tail_in  NCAS  PL    bias
Xerr      vin_err    0        PDI   PDB   PG    PC    VREF  FB    TAIL  NCAS  GATE  erramp

.control
set num_threads=1
option reltol=1e-4 method=gear noinit
set ok = 1

* --- Loads: divider only, 1 uA and 20 uA --------------------------------------
foreach point 0 1u 20u
  if $point = 0
    alterparam ipass = 50n
    set target_s = 1e-10
  end
  if $point = 1u
    alterparam ipass = 1.05u
    set target_s = 2.1e-9
  end
  if $point = 20u
    alterparam ipass = 20.05u
    set target_s = 4.01e-8
  end
  reset
  destroy all
  let target = $target_s
  let ipd = -1
  let delta = -1
  dc Vdelta -30m 10m 0.1m
  meas dc delta when i(Vpass)=target
  let lo = delta - 0.2m
  let hi = delta + 0.2m
  dc Vdelta $&lo $&hi 2u
  meas dc delta when i(Vpass)=target
  alter Vdelta dc = $&delta
  op
  let ipd    = i(Vpass)
  let itail  = i(Vtail)*1e9
  let ip     = i(Vptat)*1e9
  let idrv   = @n.xerr.xdriver2.nsg13_lv_nmos[ids]*1e9
  let iblock = (i(Vbias_in) + i(Verr_in))*1e9
  let offset = (v(FB) - v(VREF))*1000
  let ncas   = v(NCAS)
  let drive  = v(xerr.drive)
  if abs(ipd/target - 1) > 0.01
    echo "error: no operating point at load $point"
    set ok = 0
  end
  set itail_s  = "$&itail"
  set idrv_s   = "$&idrv"
  set offset_s = "$&offset"
  set drive_s  = "$&drive"
  if $point = 0
    let ibleed = @n.xerr.xbleed_cas.nsg13_hv_pmos[ids]*1e9
    set ip_s     = "$&ip"
    set iblock_s = "$&iblock"
    set ncas_s   = "$&ncas"
    set ibleed_s = "$&ibleed"
  end

  ac dec 40 1 1g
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
  set gain_s  = "$&gain"
  set ggain_s = "$&ggain"
  set pa_s    = "$&pa"
  set pg_s    = "$&pg"
  set cin_s   = "$&cin"
  if pa < 0 | pg < 0 | cin < 0
    echo "error: pole or capacitance not measured at load $point"
    set ok = 0
  end

* The sense current now follows the gate diode. Its positive feedback through the
* tail raises the gain by I_T/(2 I_P) while the 20 I_P limit is not reached.
  alterparam live = 1
  reset
  alter Vdelta dc = $&delta
  let ipd = -1
  op
  let ipd = i(Vpass)
  if abs(ipd/target - 1) > 0.01
    echo "error: no operating point with the sense current live at load $point"
    set ok = 0
  end
  ac dec 40 1 1g
  let glive = vm(GATE)[0]
  alterparam live = 0
  if $ok = 1
    echo "gain_$point = $gain_s"
    echo "gate_gain_$point = $ggain_s"
    echo "gate_gain_live_$point = $&glive"
    echo "pa_hz_$point = $pa_s"
    echo "pg_hz_$point = $pg_s"
    echo "cfb_ff_$point = $cin_s"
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
alterparam wake = 1
alterparam live = 1
reset
destroy all
let iwake = -1
save i(Vpass) i(Vptat) i(Vbias_in) i(Verr_in) v(TAIL) v(NCAS) v(GATE) v(xerr.drive) v(xerr.driver_top) v(xerr.driver_mid) v(xerr.diode_mid) v(xerr.mirror) v(xerr.mirror_mid) v(xerr.output_mid) v(xbias.ncas_low) v(xbias.ncas_lmid)
tran 0.1u 300u 0 0.1u
let lv = max(max(max(v(xerr.drive), v(xerr.driver_top)), max(v(xerr.driver_mid), v(xerr.diode_mid))), max(max(v(xerr.mirror), v(xerr.mirror_mid)), max(v(xerr.output_mid), max(v(xbias.ncas_low), v(xbias.ncas_lmid)))))
let iblk  = i(Vbias_in) + i(Verr_in)
let ipw   = -1
let twake = -1
let ncpd  = -1
let lvmax = -1
let tailw = -1
let ioff  = -1
meas tran iwake avg i(Vpass) from=280u to=300u
meas tran ipw avg i(Vptat) from=280u to=300u
meas tran ncpd find v(NCAS) at=80u
meas tran ioff avg iblk from=60u to=80u
meas tran lvmax max lv from=0 to=300u
meas tran tailw avg v(TAIL) from=280u to=300u
meas tran twake when i(Vpass)='0.9*iwake' rise=1 from=82u
if iwake < 0 | ipw < 0 | twake < 0 | lvmax < 0 | tailw < 0
  echo "error: wake-up not measured"
  set ok = 0
end
if $ok = 1
  let ratio  = iwake/(22*ipw)
  let iwake  = iwake*1e9
  let twake  = (twake - 82u)*1e6
  let ioff   = ioff*1e9
  echo "iwake_na = $&iwake"
  echo "iwake_ratio = $&ratio"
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
