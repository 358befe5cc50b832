keireg supply rejection of the trimmed code at 20 uA
* ------------------------------------------------------------------------------
* psrr.sp  VIN to VOUT transfer, operating point from optran
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.param iload=20u esr=@ESR@ acsupply=1
.option noopiter gminsteps=0 srcsteps=0

* regulator and probe from @ROOT@/benches/regulator_probe.inc, cells taken out
@PROBE@

.control
* operating point from a settled transient, as in the loop deck
optran 0 0 0 10u 15m 0
alterparam bit2 = @BIT2@
alterparam bit1 = @BIT1@
alterparam bit0 = @BIT0@
reset
ac dec 20 1 10meg
@OPERATING_POINT@
let rejection = -db(v(VOUT) / v(VIN))
wrdata @WAVE@ rejection
.endc
.end
