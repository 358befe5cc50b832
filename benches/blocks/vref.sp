keireg vref block bench

* ------------------------------------------------------------------------------
* vref.sp  reference voltage, slopes and wake-up
* ------------------------------------------------------------------------------

.include circuits/ptat.spice
.include circuits/vref.spice
.include circuits/bias.spice
.include circuits/erramp.spice

* GATE's drop below VIN, where the pass block's diode holds it at no load
.param gate_drop = 0.5

* --- Supply -------------------------------------------------------------------
* VIN sits at the corner's vdd until 2000 us, then steps to 1.5, 2.4 and 3.3 V.
Vsupply   vin_src    0      PWL(0 {vdd} 2000u {vdd} 2100u 1.5 2600u 1.5 2700u 2.4 3200u 2.4 3300u 3.3)
Rsupply   vin_src    VIN    10
Cvin      VIN        0      100p

* --- Power-down ---------------------------------------------------------------
* PD is asserted from 0 to 20 us and from 1000 us to 1100 us, with 1 us edges.
Vpd       pd_ctl     0      PWL(0 1 20u 1 21u 0 1000u 0 1001u 1 1100u 1 1101u 0)
Bpdi      pdi_src    0      V = v(vin_src)*v(pd_ctl)
Rpdi      pdi_src    PDI    1k
Bpdb      pdb_src    0      V = v(vin_src)*(1 - v(pd_ctl))
Rpdb      pdb_src    PDB    1k

* --- Blocks -------------------------------------------------------------------
Xptat     VIN        0      PDI    PDB    PG     PC     ptat
Vvref_in  VIN        vin_vref  0
Xvref     vin_vref   0      PDI    PDB    PG     PC     VREF   vref

* --- Loads --------------------------------------------------------------------
* bias and erramp as the regulator has them, so VREF carries the real input pair
* over the real tail. FB follows VREF, as in regulation at no load, and GATE is held
* where the pass block's diode puts it.
Xbias     VIN        0      PDI    PDB    PG     PC     TAIL   NCAS   PL     bias
Xerr      VIN        0      PDI    PDB    PG     PC     VREF   FB     TAIL   NCAS   GATE   erramp
Efb       FB         0      VREF   0      1
Vgate     VIN        GATE   {gate_drop}

.control
set num_threads=1
option reltol=1e-4 method=gear noinit
save v(VREF) v(VIN) v(xvref.ctat) i(Vvref_in)

* --- Corner temperature -------------------------------------------------------
tran 0.5u 3800u 0 1u uic
let m_vref   = -1e30
let m_vpd    = -1e30
let m_vfinal = -1e30
let m_iblock = -1e30
let m_vlow   = -1e30
let m_vmid   = -1e30
let m_vhigh  = -1e30
let m_lvmax  = -1e30
let m_ipd    = -1e30
meas tran m_vref   avg v(VREF)       from=980u  to=1000u > /dev/null
meas tran m_iblock avg i(Vvref_in)   from=980u  to=1000u  > /dev/null
meas tran m_vpd    avg v(VREF)       from=1080u to=1100u  > /dev/null
meas tran m_ipd    avg i(Vvref_in)   from=1080u to=1100u  > /dev/null
meas tran m_vfinal avg v(VREF)       from=1980u to=2000u  > /dev/null
meas tran m_vlow   avg v(VREF)       from=2580u to=2600u > /dev/null
meas tran m_vmid   avg v(VREF)       from=3180u to=3200u > /dev/null
meas tran m_vhigh  avg v(VREF)       from=3780u to=3800u > /dev/null
meas tran m_lvmax  max v(xvref.ctat) from=0     to=3800u > /dev/null
let late    = (abs(v(VREF) - m_vfinal) gt 0.01*m_vfinal)*(time gt 1100u)*(time lt 2000u)
let m_twake = vecmax(late*time)
set s_vref   = "$&m_vref"
set s_vpd    = "$&m_vpd"
set s_vfinal = "$&m_vfinal"
set s_iblock = "$&m_iblock"
set s_vlow   = "$&m_vlow"
set s_vmid   = "$&m_vmid"
set s_vhigh  = "$&m_vhigh"
set s_lvmax  = "$&m_lvmax"
set s_twake  = "$&m_twake"
set s_ipd    = "$&m_ipd"

* --- 0, 27 and 70 C -----------------------------------------------------------
* Each run starts from power-down, so the reference wakes at every temperature.
option temp=0
tran 0.5u 1000u 0 1u uic
let m_vt = -1e30
meas tran m_vt avg v(VREF) from=980u to=1000u > /dev/null
set s_v0 = "$&m_vt"

option temp=27
tran 0.5u 1000u 0 1u uic
let m_vt = -1e30
meas tran m_vt avg v(VREF) from=980u to=1000u > /dev/null
set s_v27 = "$&m_vt"

option temp=70
tran 0.5u 1000u 0 1u uic
let m_vt = -1e30
meas tran m_vt avg v(VREF) from=980u to=1000u > /dev/null
set s_v70 = "$&m_vt"

* --- Check and print ----------------------------------------------------------
* VREF at 1 ms and again at 2 ms, after the second wake-up, must agree within
* 1 mV, or the first figure was taken before VREF settled.
let ok = ($s_vref gt 0.2)*($s_vpd gt -1e29)*($s_vfinal gt 0.2)*($s_iblock gt 1e-9)
let ok = ok*($s_vlow gt 0.2)*($s_vmid gt 0.2)*($s_vhigh gt 0.2)*($s_lvmax gt -1e29)*($s_ipd gt -1e29)*($s_twake gt 1100u)
let ok = ok*($s_v0 gt 0.2)*($s_v27 gt 0.2)*($s_v70 gt 0.2)*(abs($s_vref - $s_vfinal) lt 1m)
if ok lt 0.5
  echo "vref bench: a measure failed, the reference stayed off or had not settled"
  quit 1
end

let vref_v                  = $s_vref
let vref_error_pct          = ($s_vref - 0.5)/0.5*100
let vref_tc_ppm             = ($s_v70 - $s_v0)/(70*$s_v27)*1e6
let vref_vin_slope_mv_per_v = ($s_vhigh - $s_vlow)/1.8*1000
let vref_1v5_v              = $s_vlow
let vref_2v4_v              = $s_vmid
let vref_3v3_v              = $s_vhigh
let vref_0c_v               = $s_v0
let vref_27c_v              = $s_v27
let vref_70c_v              = $s_v70
let wake_us                 = ($s_twake - 1100u)*1e6
let vref_pd_v               = $s_vpd
let lv_max_v                = $s_lvmax
let block_na                = $s_iblock*1e9
let pd_na                   = $s_ipd*1e9
print vref_v
print vref_error_pct
print vref_tc_ppm
print vref_vin_slope_mv_per_v
print vref_1v5_v
print vref_2v4_v
print vref_3v3_v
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
