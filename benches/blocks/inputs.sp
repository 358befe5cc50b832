keireg inputs block bench

* ------------------------------------------------------------------------------
* inputs.sp  PD Schmitt levels, edge delay and mid-level current
* ------------------------------------------------------------------------------

.include circuits/inputs.spice

* --- Supplies -----------------------------------------------------------------
* The block and its loads have separate sources, so i(Vblock) is the block's own
* current. The control section runs the cycle at 1.5 V, at 3.3 V and at the
* corner's vdd where that differs from both, which it reads from Vcorner.
.param supply = 1.5
Vblock    VINB       0        PWL(0 0 20u {supply})
Vmain     VIN        0        PWL(0 0 20u {supply})
Vcorner   corner_vdd 0        {vdd}

* --- PD -----------------------------------------------------------------------
* As a share of VIN: a pulse with 100 ns edges at 100 us, then a 5 ms ramp up from
* 200 us, a hold, and a 5 ms ramp down to 10.4 ms.
Vpd       pd_ctl     0        PWL(0 0 100u 0 100.1u 1 130u 1 130.1u 0 200u 0 5.2m 1 5.4m 1 10.4m 0 10.6m 0)
Bpd       pd_src     0        V = v(VINB)*v(pd_ctl)
Rpd       pd_src     PD       10k

* --- Trim ---------------------------------------------------------------------
* code 4, tied through 10 kOhm
Rtrim2    VIN        TRIM2    10k
Rtrim1    0          TRIM1    10k
Rtrim0    0          TRIM0    10k

* --- Block under test ---------------------------------------------------------
Xin       VINB       0        PD    TRIM2 TRIM1 TRIM0 PDI   PDB   trim2_c trim2_t trim1_c trim1_t trim0_c trim0_t  inputs

* --- Loads --------------------------------------------------------------------
* Every device of the other blocks whose gate is on PDI, PDB or a trim line, with
* its size, and its source and drain on the rail it switches from. The mux devices
* sit near 0.5 V in pass; VSS is close enough for their gate charge.
* ptat
Xptat_arm_pd     0    PDI      0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xptat_kick_en    VIN  PDI      VIN  VIN  sg13_hv_pmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xptat_pg_off     VIN  PDB      VIN  VIN  sg13_hv_pmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xptat_pc_off     VIN  PDB      VIN  VIN  sg13_hv_pmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xptat_ng_off     0    PDI      0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xptat_nc_off     0    PDI      0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* vref
Xvref_vref_off   0    PDI      0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* bias
Xbias_ncas_off   0    PDI      0    0    sg13_hv_nmos w=0.3u l=1u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xbias_pl_off     VIN  PDB      VIN  VIN  sg13_hv_pmos w=0.5u l=0.5u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xbias_pln_off    0    PDI      0    0    sg13_hv_nmos w=0.3u l=1u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* erramp
Xerramp_off      0    PDI      0    0    sg13_hv_nmos w=0.3u l=1u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* pass
Xpass_gate_off   VIN  PDB      VIN  VIN  sg13_hv_pmos w=1u   l=1u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_sense_off  VIN  PDB      VIN  VIN  sg13_hv_pmos w=0.5u l=1u   ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xpass_mux0       0    trim0_c  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux1       0    trim0_t  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux2       0    trim0_c  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux3       0    trim0_t  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux4       0    trim0_c  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux5       0    trim0_t  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux6       0    trim0_c  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux7       0    trim0_t  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux01      0    trim1_c  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux23      0    trim1_t  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux45      0    trim1_c  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux67      0    trim1_t  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux03      0    trim2_c  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xpass_mux47      0    trim2_t  0    0    sg13_hv_nmos w=1u   l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

.control
set num_threads=1
save v(pd_src) v(PD) v(PDI) v(PDB) i(Vblock)

* Each tran makes a new plot, so the worst figures are kept in variables.
set hysteresis_min = 1e30
set delay_max = -1e30
set mid_3v3 = -1e30
set ok_all = 1
let vdd_value = @vcorner[dc]
set vdd_corner = "$&vdd_value"

* --- One cycle a supply -------------------------------------------------------
* The levels are read on the source side of Rpd where PDI crosses VIN/2, because
* the flip of the Schmitt stage kicks the pin itself by a few millivolts. Each
* delay runs from the pin's crossing of that level to the later of PDI and PDB
* reaching 10 or 90 % of VIN, so on a ramp it is the time from PDI's half-way
* point. The mid-level current is the highest block current along both ramps,
* leaving out 2 us before and 10 us after each switching, where the restoring
* inverter and the drivers pass their crossover current for well under 1 us.
foreach supply 1.5 3.3 0
  let supply_v = $supply
  if supply_v = 0
    let supply_v = $vdd_corner
  end
  let repeat = (abs(supply_v - 1.5) lt 1m) + (abs(supply_v - 3.3) lt 1m)
  if ($supply = 0) and (repeat gt 0.5)
    echo "the corner's vdd of $vdd_corner V was run above"
  else
    if supply_v lt 2
      set suffix = "1v5"
    else
      set suffix = "3v3"
    end
    if $supply = 0
      set suffix = "vdd"
    end
    alterparam supply = $&supply_v
    reset
    tran 1u 10.6m 0 10u

    let isup = -i(Vblock)
    let half = supply_v/2
    let low  = 0.1*supply_v
    let high = 0.9*supply_v

    * levels
    let t_rise = -1e30
    let t_fall = -1e30
    let v_rise = -1e30
    let v_fall = -1e30
    meas tran t_rise when v(PDI)=half rise=1 from=200u to=5.3m > /dev/null
    meas tran t_fall when v(PDI)=half fall=1 from=5.3m to=10.5m > /dev/null
    meas tran v_rise find v(pd_src) at=$&t_rise > /dev/null
    meas tran v_fall find v(pd_src) at=$&t_fall > /dev/null

    * delays: PDI and PDB done on the ramps, then pin crossing and both lines on the edges
    let i1 = -1e30
    let b1 = -1e30
    let i2 = -1e30
    let b2 = -1e30
    let p3 = -1e30
    let i3 = -1e30
    let b3 = -1e30
    let p4 = -1e30
    let i4 = -1e30
    let b4 = -1e30
    meas tran i1 when v(PDI)=high rise=1 from=200u to=5.3m > /dev/null
    meas tran b1 when v(PDB)=low fall=1 from=200u to=5.3m > /dev/null
    meas tran i2 when v(PDI)=low fall=1 from=5.3m to=10.5m > /dev/null
    meas tran b2 when v(PDB)=high rise=1 from=5.3m to=10.5m > /dev/null
    meas tran p3 when v(PD)=v_rise rise=1 from=90u to=125u > /dev/null
    meas tran i3 when v(PDI)=high rise=1 from=90u to=125u > /dev/null
    meas tran b3 when v(PDB)=low fall=1 from=90u to=125u > /dev/null
    meas tran p4 when v(PD)=v_fall fall=1 from=125u to=190u > /dev/null
    meas tran i4 when v(PDI)=low fall=1 from=125u to=190u > /dev/null
    meas tran b4 when v(PDB)=high rise=1 from=125u to=190u > /dev/null
    let ramp_rise = (i1 + b1 + abs(i1 - b1))/2 - t_rise
    let ramp_fall = (i2 + b2 + abs(i2 - b2))/2 - t_fall
    let edge_rise = (i3 + b3 + abs(i3 - b3))/2 - p3
    let edge_fall = (i4 + b4 + abs(i4 - b4))/2 - p4
    let delay     = (ramp_rise + ramp_fall + abs(ramp_rise - ramp_fall))/2
    let delay     = (delay + edge_rise + abs(delay - edge_rise))/2
    let delay     = (delay + edge_fall + abs(delay - edge_fall))/2

    * current held along the ramps, switching left out
    let ramps   = (time gt 200u)*(time lt 10.4m)
    let quiet   = ramps*(1 - (time gt t_rise - 2u)*(time lt t_rise + 10u))
    let quiet   = quiet*(1 - (time gt t_fall - 2u)*(time lt t_fall + 10u))
    let mid     = vecmax(isup*quiet)
    let peak    = vecmax(isup*ramps)
    let pd_low  = -1e30
    let pd_high = -1e30
    meas tran pd_low  avg isup from=190u to=200u > /dev/null
    meas tran pd_high avg isup from=5.3m to=5.4m > /dev/null

    * lines at the rails while held, and one transition each a change of PD
    let pdi_rail  = vecmax(quiet*(supply_v - abs(2*v(PDI) - supply_v))/2)/supply_v
    let pdb_rail  = vecmax(quiet*(supply_v - abs(2*v(PDB) - supply_v))/2)/supply_v
    let n         = length(time)
    let pdi_high  = v(PDI) gt half
    let pdb_high  = v(PDB) gt half
    let settled   = time[1,n-1] gt 50u
    let pdi_count = mean(abs(pdi_high[1,n-1] - pdi_high[0,n-2])*settled)*(n - 1)
    let pdb_count = mean(abs(pdb_high[1,n-1] - pdb_high[0,n-2])*settled)*(n - 1)
    let extra     = floor((pdi_count + pdb_count + abs(pdi_count - pdb_count))/2 + 0.5) - 4

    let ok = (t_rise gt 0)*(t_fall gt 0)*(v_rise gt 0)*(v_fall gt 0)
    let ok = ok*(i1 gt 0)*(b1 gt 0)*(i2 gt 0)*(b2 gt 0)
    let ok = ok*(p3 gt 0)*(i3 gt 0)*(b3 gt 0)*(p4 gt 0)*(i4 gt 0)*(b4 gt 0)
    let ok = ok*(pd_low gt -1e29)*(pd_high gt -1e29)*(pdi_count gt 3.5)*(pdb_count gt 3.5)
    if ok lt 0.5
      set ok_all = 0
    end

    let rise_share       = v_rise/supply_v
    let fall_share       = v_fall/supply_v
    let hysteresis_share = rise_share - fall_share
    let ramp_rise        = ramp_rise*1e6
    let ramp_fall        = ramp_fall*1e6
    let edge_rise        = edge_rise*1e6
    let edge_fall        = edge_fall*1e6
    let mid_ua           = mid*1e6
    let peak             = peak*1e6
    let pd_low           = pd_low*1e9
    let pd_high          = pd_high*1e9
    echo "pd_rise_share_$suffix = $&rise_share"
    echo "pd_fall_share_$suffix = $&fall_share"
    echo "pd_hysteresis_share_$suffix = $&hysteresis_share"
    echo "pd_ramp_rise_us_$suffix = $&ramp_rise"
    echo "pd_ramp_fall_us_$suffix = $&ramp_fall"
    echo "pd_edge_rise_us_$suffix = $&edge_rise"
    echo "pd_edge_fall_us_$suffix = $&edge_fall"
    echo "pd_mid_current_ua_$suffix = $&mid_ua"
    echo "pd_switch_peak_ua_$suffix = $&peak"
    echo "block_low_na_$suffix = $&pd_low"
    echo "block_high_na_$suffix = $&pd_high"
    echo "pdi_rail_share_$suffix = $&pdi_rail"
    echo "pdb_rail_share_$suffix = $&pdb_rail"
    echo "pd_extra_transitions_$suffix = $&extra"

    let delay = delay*1e6
    if hysteresis_share lt $hysteresis_min
      set hysteresis_min = "$&hysteresis_share"
    end
    if delay gt $delay_max
      set delay_max = "$&delay"
    end
    if $supply = 3.3
      set mid_3v3 = "$&mid_ua"
    end
  end
end

if $ok_all = 0
  echo "inputs bench: a measure failed, so PD did not switch cleanly on every ramp and edge"
  quit 1
end

* --- Rows ---------------------------------------------------------------------
* worst over every supply run; the mid-level current at 3.3 V
echo "pd_hysteresis_share = $hysteresis_min"
echo "pd_mid_current_ua = $mid_3v3"
echo "pd_delay_us = $delay_max"
quit 0
.endc

.end
