keireg supply rejection at 20 uA
* ------------------------------------------------------------------------------
* psrr.sp  small-signal VIN to VOUT transfer at code 4
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/regulator_probe.inc"
.include "@NODESET@"

.param iload=@ILOAD@ esr=@ESR@

Vsup    supply 0 {vdd} AC 1

.control
op
let ip_na = i(Vmon) * 1e9
let vout_v = v(VOUT)
echo "ip_na = $&ip_na"
echo "vout_v = $&vout_v"
ac dec 20 1 1meg
let rejection = -db(v(VOUT) / v(VIN))
meas ac rejection_1k find rejection at=1k
echo "psrr_1k_db = $&rejection_1k"
.endc
.end
