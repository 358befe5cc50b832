keireg supply rejection at 20 uA
* ------------------------------------------------------------------------------
* psrr.sp  small-signal VIN to VOUT transfer at code 4
* ------------------------------------------------------------------------------
.param iload=20u esr=0.1 acsupply=1
.option noopiter gminsteps=0 srcsteps=0
.include benches/regulator_probe.inc

.control
* operating point from a settled transient, as in loop.sp
optran 0 0 0 10u 15m 0
ac dec 20 1 1meg

let ip_na    = @n.xmon.nsg13_hv_pmos[ids] * 1e9
let ipass    = @n.xpass.xpass.nsg13_hv_pmos[ids]
let idivider = @n.xpass.xdiv_top.nr1[ibody]
let icap_na  = (ipass - @bload[i] - idivider) * 1e9
let vout_v   = @vsup[dc] - @n.xpass.xpass.nsg13_hv_pmos[vds]
echo "ip_na = $&ip_na"
echo "vout_v = $&vout_v"
echo "icap_na = $&icap_na"
set ok = 1
if ip_na lt 1
  echo "the PTAT core is dead"
  set ok = 0
end
if abs(icap_na) gt 0.05 * ipass * 1e9
  echo "the output has not settled"
  set ok = 0
end

let rejection = -db(v(VOUT) / v(VIN))
let rejection_1k = -1000
meas ac rejection_1k find rejection at=1k
if rejection_1k lt -999
  set ok = 0
end
if $ok = 1
  echo "psrr_1k_db = $&rejection_1k"
else
  quit 1
end
.endc
.end
