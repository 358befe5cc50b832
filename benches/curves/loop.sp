keireg loop gain of the trimmed code at three loads
* ------------------------------------------------------------------------------
* loop.sp  voltage injection at FB, operating point from optran
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.param iload=0 esr=@ESR@ acsupply=0
.option noopiter gminsteps=0 srcsteps=0

* regulator and probe from @ROOT@/benches/regulator_probe.inc, cells taken out
@PROBE@

.control
* The PTAT core has a dead state that Newton's method finds, so every AC run
* takes its operating point from a 15 ms transient (optran).
optran 0 0 0 10u 15m 0
alterparam probev = 1
alterparam probei = 0
alterparam bit2 = @BIT2@
alterparam bit1 = @BIT1@
alterparam bit0 = @BIT0@
@RUNS@
.endc
.end
