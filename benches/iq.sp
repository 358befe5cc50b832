keireg ground current at no load
* ------------------------------------------------------------------------------
* iq.sp  settled input current with no load
* ------------------------------------------------------------------------------
.include circuits/keireg.spice

Vsup    supply 0 {vdd}
Rsup    supply VIN 1
Cin     VIN 0 1u

* PD released at 100 us
Vpd     pdsource 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
Rpd     pdsource PD 1k

* nominal code 4
Rtrim2  VIN TRIM2 10k
Rtrim1  0   TRIM1 10k
Rtrim0  0   TRIM0 10k

* no load, board capacitor only
Cout    VOUT esrnode 100n
Resr    esrnode 0 0.1

Xdut    VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

* PTAT monitor, a unit copy of the mirror
* Source and bulk on VIN, so its gate adds no AC path from PG to ground. Its
* current is taken off the supply current.
Xmon    monitor xdut.pg VIN VIN sg13_hv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vmon    monitor 0 0

.control
tran 10u 40m uic
meas tran supply avg i(Vsup) from=30m to=40m
meas tran vout_start find v(VOUT) at=30m
meas tran vout_end find v(VOUT) at=40m
meas tran ip avg i(Vmon) from=30m to=40m
* a falling output feeds the divider from Cout, so its share is added back
let drift_na = (vout_start - vout_end) * 100n / 10m * 1e9
let ip_na = ip * 1e9
let ground_na = -supply * 1e9 - ip_na + drift_na
echo "drift_na = $&drift_na"
echo "ip_na = $&ip_na"
echo "vout_v = $&vout_end"

* a dead core or an output out of regulation draws little, so it is no figure
if ip_na < 1 | vout_end < 1.0 | vout_end > 1.4
  echo "iq: the regulator is not working (I_P $&ip_na nA, VOUT $&vout_end V)"
  quit 1
end
echo "ground_na = $&ground_na"
.endc
.end
