keireg cold start and settle, for the operating point of AC benches
* ------------------------------------------------------------------------------
* settle.sp  supply ramp from 0, then a settled state saved
* ------------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/regulator_probe.inc"

.param iload=@ILOAD@ esr=@ESR@ bit2=@BIT2@ bit1=@BIT1@ bit0=@BIT0@

Vsup    supply 0 PWL(0 0 100u {vdd})

.control
tran 10u @STOP@ @SAVE_FROM@
set filetype=ascii
write @RAW@
.endc
.end
