keireg output short to ground and its release
* ------------------------------------------------------------------------------
* short.sp  1 Ohm output short for 2 ms at code 4
* ------------------------------------------------------------------------------
.include circuits/keireg.spice

.param iload=1u esr=0.1

* supply through its source resistance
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

* board load; the sink folds back below 0.15 V, as logic does unpowered
Bload   VOUT 0 I={iload}/(1+exp(-(v(VOUT)-0.15)/0.02))
Cout    VOUT esrnode 100n
Resr    esrnode 0 {esr}

* short from 4 to 6 ms
* The conductance to ground ramps between 0 and 1 S in 1 us, so the short and its
* release have a finite edge that the timestep can follow.
Vshort  shortgate 0 PWL(0 0 4m 0 4.001m 1 6m 1 6.001m 0)
Bshort  VOUT 0 I=v(VOUT)*v(shortgate)

Xdut    VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg

.control
save v(VOUT) i(Vsup)
* 10 us maximum step; the short's PWL corners are breakpoints
tran 1u 10m 0 10u uic
let iin = -i(Vsup)

* windows
* A failed measure keeps the value it had, so each starts below any real result
* and is tested before use.
let before     = -1
let during     = -1
let during_max = -1
let after_max  = -1
let final      = -1
let end_start  = -1
let end_stop   = -1
meas tran before     avg v(VOUT) from=3m to=4m
meas tran during     avg iin from=5m to=6m
meas tran during_max max iin from=4m to=6m
meas tran after_max  max v(VOUT) from=6m to=10m
meas tran final      avg v(VOUT) from=9m to=10m
meas tran end_start  find v(VOUT) at=9m
meas tran end_stop   find v(VOUT) at=10m
if before lt 0 | during lt 0 | during_max lt 0 | after_max lt 0 | final lt 0 | end_start lt 0 | end_stop lt 0
  echo "a window measure failed"
  quit 1
end

* alive and settled after the release
if abs(final - before) gt 0.02 * before
  echo "the output ends at $&final V against $&before V before the short"
  quit 1
end
if abs(end_stop - end_start) gt 0.002 * final
  echo "the output still moves over the last millisecond"
  quit 1
end

* recovery into the 2 % band
* The upper edge is searched only when the peak reaches it, because a measure
* that finds no crossing prints an error line.
let low_edge  = 0.98 * final
let high_edge = 1.02 * final
let low_cross  = -1
let high_cross = -1
meas tran low_cross when v(VOUT) = $&low_edge cross = last from = 6m
if low_cross lt 0
  echo "the output never enters the 2 % band"
  quit 1
end
let settled = low_cross
if after_max gt high_edge
  meas tran high_cross when v(VOUT) = $&high_edge cross = last from = 6m
  if high_cross lt 0
    echo "the upper edge of the 2 % band was not found"
    quit 1
  end
  if high_cross gt settled
    let settled = high_cross
  end
end

let short_iin_ua      = during * 1e6
let short_iin_peak_ua = during_max * 1e6
let short_recovery_ms = (settled - 6e-3) * 1e3
let short_overshoot_mv = (after_max - final) * 1e3
echo "short_before_v = $&before"
echo "short_iin_ua = $&short_iin_ua"
echo "short_iin_peak_ua = $&short_iin_peak_ua"
echo "short_peak_v = $&after_max"
echo "short_overshoot_mv = $&short_overshoot_mv"
echo "short_recovery_ms = $&short_recovery_ms"
echo "short_final_v = $&final"
.endc
.end
