keireg supply rejection at 20 uA
* ------------------------------------------------------------------------------
* psrr.sp  small-signal VIN to VOUT transfer at code 4
* ------------------------------------------------------------------------------
.param iload=20u esr=0.1 acsupply=1
.include benches/regulator_probe.inc

.control
* operating point from a settled transient, as in loop.sp
optran 0 0 0 10u 15m 0
op
let ip_na = i(Vmon) * 1e9
let vout_v = v(VOUT)
echo "vout_v = $&vout_v"
echo "ip_na = $&ip_na"
set alive = 0
if ip_na gt 1
  set alive = 1
end
ac dec 20 1 1meg
let rejection = -db(v(VOUT) / v(VIN))
meas ac rejection_1k find rejection at=1k
if $alive eq 1
  echo "psrr_1k_db = $&rejection_1k"
else
  echo "the operating point is dead"
end
.endc
.end
