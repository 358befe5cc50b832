keireg vref block bench

* ------------------------------------------------------------------------------
* vref.sp  reference voltage, slopes and wake-up
* ------------------------------------------------------------------------------

.include circuits/ptat.spice
.include circuits/vref.spice

* --- Supply -------------------------------------------------------------------
* VIN sits at the corner's vdd until 600 us, then steps to 1.5 V and 3.3 V.
Vsupply   vin_src    0      PWL(0 {vdd} 600u {vdd} 700u 1.5 900u 1.5 1000u 3.3)
Rsupply   vin_src    VIN    10
Cvin      VIN        0      100p

* --- Power-down ---------------------------------------------------------------
* PD is asserted from 0 to 20 us and from 320 us to 420 us, with 1 us edges.
Vpd       pd_ctl     0      PWL(0 1 20u 1 21u 0 320u 0 321u 1 420u 1 421u 0)
Bpdi      pdi_src    0      V = v(vin_src)*v(pd_ctl)
Rpdi      pdi_src    PDI    1k
Bpdb      pdb_src    0      V = v(vin_src)*(1 - v(pd_ctl))
Rpdb      pdb_src    PDB    1k

* --- Blocks -------------------------------------------------------------------
Xptat     VIN        0      PDI    PDB    PG     PC     ptat
Cpg       PG         VIN    2p
Cpc       PC         VIN    0.2p
Vvref_in  VIN        vin_vref  0
Xvref     vin_vref   0      PDI    PDB    PG     PC     VREF   vref

* --- Load ---------------------------------------------------------------------
* The reference side of the OTA input pair, held at its operating point.
Cload     VREF       0      50f
Xin_a     in_drain   VREF   TAIL   TAIL   sg13_hv_pmos w=9u l=1u ad=3.06p as=3.06p pd=18.68u ps=18.68u
Xin_b     in_drain   VREF   TAIL   TAIL   sg13_hv_pmos w=9u l=1u ad=3.06p as=3.06p pd=18.68u ps=18.68u
Vtail     TAIL       0      1.14
Vdrain    in_drain   0      0.35

.control
set num_threads=1
option reltol=1e-4 method=gear noinit
save v(VREF) v(VIN) v(xvref.ctat) i(Vvref_in)

* --- Corner temperature -------------------------------------------------------
tran 0.5u 1200u 0 1u
let m_vref   = -1e30
let m_vpd    = -1e30
let m_vfinal = -1e30
let m_iblock = -1e30
let m_vlow   = -1e30
let m_vhigh  = -1e30
let m_lvmax  = -1e30
let m_ipd    = -1e30
meas tran m_vref   avg v(VREF)       from=280u  to=300u  > /dev/null
meas tran m_iblock avg i(Vvref_in)   from=280u  to=300u  > /dev/null
meas tran m_vpd    avg v(VREF)       from=400u  to=420u  > /dev/null
meas tran m_ipd    avg i(Vvref_in)   from=400u  to=420u  > /dev/null
meas tran m_vfinal avg v(VREF)       from=580u  to=600u  > /dev/null
meas tran m_vlow   avg v(VREF)       from=880u  to=900u  > /dev/null
meas tran m_vhigh  avg v(VREF)       from=1180u to=1200u > /dev/null
meas tran m_lvmax  max v(xvref.ctat) from=0     to=1200u > /dev/null
let late    = (abs(v(VREF) - m_vfinal) gt 0.01*m_vfinal)*(time gt 420u)*(time lt 600u)
let m_twake = vecmax(late*time)
set s_vref   = "$&m_vref"
set s_vpd    = "$&m_vpd"
set s_vfinal = "$&m_vfinal"
set s_iblock = "$&m_iblock"
set s_vlow   = "$&m_vlow"
set s_vhigh  = "$&m_vhigh"
set s_lvmax  = "$&m_lvmax"
set s_twake  = "$&m_twake"
set s_ipd    = "$&m_ipd"

* --- 0, 27 and 70 C -----------------------------------------------------------
* Each run starts from power-down, so the reference wakes at every temperature.
option temp=0
tran 0.5u 300u 0 1u
let m_vt = -1e30
meas tran m_vt avg v(VREF) from=280u to=300u > /dev/null
set s_v0 = "$&m_vt"

option temp=27
tran 0.5u 300u 0 1u
let m_vt = -1e30
meas tran m_vt avg v(VREF) from=280u to=300u > /dev/null
set s_v27 = "$&m_vt"

option temp=70
tran 0.5u 300u 0 1u
let m_vt = -1e30
meas tran m_vt avg v(VREF) from=280u to=300u > /dev/null
set s_v70 = "$&m_vt"

* --- Check and print ----------------------------------------------------------
let ok = ($s_vref gt 0.2)*($s_vpd gt -1e29)*($s_vfinal gt 0.2)*($s_iblock gt 1e-9)
let ok = ok*($s_vlow gt 0.2)*($s_vhigh gt 0.2)*($s_lvmax gt -1e29)*($s_ipd gt -1e29)*($s_twake gt 420u)
let ok = ok*($s_v0 gt 0.2)*($s_v27 gt 0.2)*($s_v70 gt 0.2)
if ok lt 0.5
  echo "vref bench: a measure failed or the reference stayed off"
  quit 1
end

let vref_v                  = $s_vref
let vref_error_pct          = ($s_vref - 0.5)/0.5*100
let vref_tc_ppm             = ($s_v70 - $s_v0)/(70*$s_v27)*1e6
let vref_vin_slope_mv_per_v = ($s_vhigh - $s_vlow)/1.8*1000
let vref_0c_v               = $s_v0
let vref_27c_v              = $s_v27
let vref_70c_v              = $s_v70
let wake_us                 = ($s_twake - 420u)*1e6
let vref_pd_v               = $s_vpd
let lv_max_v                = $s_lvmax
let block_na                = $s_iblock*1e9
let pd_na                   = $s_ipd*1e9
print vref_v
print vref_error_pct
print vref_tc_ppm
print vref_vin_slope_mv_per_v
print vref_0c_v
print vref_27c_v
print vref_70c_v
print wake_us
print vref_pd_v
print lv_max_v
print block_na
print pd_na
quit 0
.endc

.end
