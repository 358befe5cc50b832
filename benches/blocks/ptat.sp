keireg ptat block bench

* ------------------------------------------------------------------------------
* ptat.sp  PTAT current, start-up, power-down and line slope
* ------------------------------------------------------------------------------

.include circuits/ptat.spice
.include circuits/vref.spice
.include circuits/bias.spice
.include circuits/erramp.spice

* GATE's drop below VIN, where the pass block's diode holds it at no load
.param gate_drop = 0.5

* --- Supply -------------------------------------------------------------------
* VIN sits at the corner's vdd until 2000 us, then steps to 1.5 V and 3.3 V.
Vsupply   vin_src    0      PWL(0 {vdd} 2000u {vdd} 2100u 1.5 2600u 1.5 2700u 3.3)
Rsupply   vin_src    VIN    10
Cvin      VIN        0      100p

* --- Power-down ---------------------------------------------------------------
* PD is asserted from 0 to 20 us and from 1000 us to 1100 us, with 1 us edges.
Vpd       pd_ctl     0      PWL(0 1 20u 1 21u 0 1000u 0 1001u 1 1100u 1 1101u 0)
Bpdi      pdi_src    0      V = v(vin_src)*v(pd_ctl)
Rpdi      pdi_src    PDI    1k
Bpdb      pdb_src    0      V = v(vin_src)*(1 - v(pd_ctl))
Rpdb      pdb_src    PDB    1k

* --- Block under test ---------------------------------------------------------
Vptat_in  VIN        vin_ptat  0
Xptat     vin_ptat   0      PDI    PDB    PG     PC     ptat

* --- Loads --------------------------------------------------------------------
* Every other user of PG and PC. FB follows VREF, as in regulation at no load, and
* GATE is held where the pass block's diode puts it.
Xvref     VIN        0      PDI    PDB    PG     PC     VREF   vref
Xbias     VIN        0      PDI    PDB    PG     PC     TAIL   NCAS   PL     bias
Xerr      VIN        0      PDI    PDB    PG     PC     VREF   FB     TAIL   NCAS   GATE   erramp
Efb       FB         0      VREF   0      1
Vgate     VIN        GATE   {gate_drop}

* --- Ammeter ------------------------------------------------------------------
* A cascoded unit copy into 0.6 V reads I_P.
Xcopy     copy_mid   PG     VIN    VIN    sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xcasc     copy_out   PC     copy_mid  VIN sg13_hv_pmos w=2u l=2u  ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vcopy     copy_out   0      0.6

.control
set num_threads=1
option reltol=1e-4 method=gear noinit
save i(Vcopy) i(Vptat_in) v(PG) v(PC) v(VIN)

* I_P at 1 ms and again at 2 ms, after the second wake-up, must agree within 0.5 %,
* or the first figure was taken before the bias lines settled.
tran 0.5u 3200u 0 1u uic

* --- Measures -----------------------------------------------------------------
let ip       = -1e30
let iblock   = -1e30
let ipd      = -1e30
let vpg      = -1e30
let vpc      = -1e30
let vin_set  = -1e30
let tstart   = -1e30
let ip_low   = -1e30
let ip_high  = -1e30
let ip_again = -1e30
meas tran ip       avg i(Vcopy)     from=980u  to=1000u > /dev/null
meas tran iblock   avg i(Vptat_in)  from=980u  to=1000u > /dev/null
meas tran vpg      avg v(PG)        from=980u  to=1000u > /dev/null
meas tran vpc      avg v(PC)        from=980u  to=1000u > /dev/null
meas tran vin_set  avg v(VIN)       from=980u  to=1000u > /dev/null
meas tran ipd      avg i(Vptat_in)  from=1080u to=1100u > /dev/null
meas tran ip_again avg i(Vcopy)     from=1980u to=2000u > /dev/null
meas tran ip_low   avg i(Vcopy)     from=2580u to=2600u > /dev/null
meas tran ip_high  avg i(Vcopy)     from=3180u to=3200u > /dev/null
let late   = (abs(i(Vcopy) - ip) gt 0.1*ip)*(time gt 20u)*(time lt 1000u)
let tstart = vecmax(late*time)

let ok = (ip gt 1e-9)*(iblock gt -1e29)*(ipd gt -1e29)*(vpg gt -1e29)*(vpc gt -1e29)
let ok = ok*(vin_set gt -1e29)*(tstart gt 20u)*(ip_low gt 1e-9)*(ip_high gt 1e-9)
let ok = ok*(abs(ip_again - ip) lt 0.005*ip)
if ok lt 0.5
  echo "ptat bench: a measure failed, the core stayed off or had not settled"
  quit 1
end

let ip_na              = ip*1e9
let ip_slope_pct_per_v = (ip_high - ip_low)/(1.8*ip)*100
let start_us           = (tstart - 20u)*1e6
let block_na           = iblock*1e9
let pd_na              = ipd*1e9
let pg_v               = vpg
let pc_v               = vpc
let pg_drop_v          = vin_set - vpg
let pc_drop_v          = vin_set - vpc
print ip_na
print ip_slope_pct_per_v
print start_us
print block_na
print pd_na
print pg_v
print pc_v
print pg_drop_v
print pc_drop_v
quit 0
.endc

.end
