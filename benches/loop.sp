keireg loop gain at the FB node by Tian's method
* ------------------------------------------------------------------------------
* loop.sp  phase margin at codes 0, 4 and 7
* ------------------------------------------------------------------------------
.param iload=1u esr=0.1 acsupply=0
.include benches/regulator_probe.inc

.control
* The PTAT core has a stable dead state that Newton's method finds, so the
* operating point is taken from a 15 ms transient with the supply applied.
optran 0 0 0 10u 15m 0

set worst = 1000
foreach code 0 4 7
  let b2 = floor($code / 4)
  let b1 = floor(($code - 4 * b2) / 2)
  let b0 = $code - 4 * b2 - 2 * b1
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0

  * voltage injection
  alterparam probev = 1
  alterparam probei = 0
  reset
  op
  let ip_na = i(Vmon) * 1e9
  let vout_v = v(VOUT)
  echo "code $code: ip_na $&ip_na, vout_v $&vout_v"
  if ip_na lt 1
    echo "code $code: the operating point is dead"
    set worst = -1000
  end
  reset
  ac dec 20 0.1 10meg
  let vx1 = v(FBTAP)
  let iv1 = i(Vprobe)
  set first = $curplot

  * current injection
  alterparam probev = 0
  alterparam probei = 1
  reset
  ac dec 20 0.1 10meg

  * return ratio and its margin
  let ratio = -1 / (1 - 1 / (2 * ({$first}.iv1 * v(FBTAP) - {$first}.vx1 * i(Vprobe)) + {$first}.vx1 + i(Vprobe)))
  let magnitude = db(ratio)
  let phase = 180 / pi * cph(ratio)
  meas ac crossing when magnitude = 0 fall = 1
  meas ac phase_cross find phase when magnitude = 0 fall = 1
  meas ac phase_dc find phase at = 0.1
  let margin = 180 + phase_cross - 360 * floor(phase_dc / 360 + 0.5)
  echo "code $code: crossing $&crossing Hz, margin $&margin deg"
  if margin lt $worst
    set worst = $&margin
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
