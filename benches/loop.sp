keireg loop gain at the FB node
* ------------------------------------------------------------------------------
* loop.sp  phase margin at codes 0, 4 and 7
* ------------------------------------------------------------------------------
.param acsupply=0
.option noopiter gminsteps=0 srcsteps=0
.include benches/regulator_probe.inc

.control
* The PTAT core has a stable dead state that Newton's method finds, so each code's
* operating point is the end of a 15 ms transient from power-on (optran), run once
* by the one AC analysis of that code.
optran 0 0 0 10u 15m 0
alterparam probev = 1
alterparam probei = 0

set worst = 1000
set ok = 1
let corner_vdd = @vsup[dc]
set vin_corner = $&corner_vdd
set vout_known = 0
set code_known = 0
foreach code 0 4 7
  let b2 = floor($code / 4)
  let b1 = floor(($code - 4 * b2) / 2)
  let b0 = $code - 4 * b2 - 2 * b1
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0

  * supply with headroom
  * A code in dropout has no loop to judge. VIN is raised to 0.26 V above the
  * output that the last settled code predicts through the design tap ratios, and
  * if the settled output still leaves less than 0.25 V, raised above that output
  * and the code settled again. A vector is out of reach once the next analysis
  * makes its own plot, so what crosses an analysis is kept in variables.
  let predicted = $vout_known * (1 + 0.035 * ($code - 3.5)) / (1 + 0.035 * ($code_known - 3.5))
  let vin = $vin_corner
  if predicted + 0.26 gt vin
    let vin = predicted + 0.26
  end
  set vin = $&vin
  set attempts = 0
  set short = 1
  while $short = 1
    alterparam vdd = $vin
    reset
    ac dec 20 0.1 10meg
    let vout_v = @vsup[dc] - @n.xpass.xpass.nsg13_hv_pmos[vds]
    let attempts = $attempts + 1
    set attempts = $&attempts
    if $vin - vout_v ge 0.25
      set short = 0
    else
      if attempts ge 3
        break
      end
      let vin = vout_v + 0.26
      set vin = $&vin
    end
  end
  if $short = 1
    echo "code $code: less than 0.25 V of headroom after $attempts settles"
    set ok = 0
  else
    set vout_known = $&vout_v
    set code_known = $code
  end

  * operating point
  * The output capacitor's current is what the pass device gives beyond the load
  * and the divider. Over 5 % of it, the transient had not settled.
  let ip_na    = @n.xmon.nsg13_hv_pmos[ids] * 1e9
  let ipass    = @n.xpass.xpass.nsg13_hv_pmos[ids]
  let idivider = @n.xpass.xdiv_top.nr1[ibody]
  let icap_na  = (ipass - @bload[i] - idivider) * 1e9
  echo "vin_v_$code = $vin"
  echo "ip_na_$code = $&ip_na"
  echo "vout_v_$code = $&vout_v"
  echo "icap_na_$code = $&icap_na"
  if ip_na lt 1
    echo "code $code: the PTAT core is dead"
    set ok = 0
  end
  if abs(icap_na) gt 0.05 * ipass * 1e9
    echo "code $code: the output has not settled"
    set ok = 0
  end

  * loop gain
  * The amplifier input loads the tap with about 20 fF against the divider's few
  * MOhm, so the injected voltage's ratio alone is the loop gain (within 0.2 deg of
  * Tian's two-injection method at tt).
  let gain = -v(FBTAP) / v(FBAMP)
  let magnitude = db(gain)
  let phase = 180 / pi * cph(gain)
  let crossing = -1
  let phase_cross = -1000
  meas ac crossing when magnitude = 0 fall = 1
  meas ac phase_cross find phase when magnitude = 0 fall = 1
  meas ac phase_dc find phase at = 0.1
  if crossing lt 0 | phase_cross lt -999
    echo "code $code: no gain crossing"
    set ok = 0
  end
  let margin = 180 + phase_cross - 360 * floor(phase_dc / 360 + 0.5)
  echo "crossing_hz_$code = $&crossing"
  echo "margin_deg_$code = $&margin"
  if margin lt $worst
    set worst = $&margin
  end
end

if $ok = 1
  echo "phase_margin_deg = $worst"
else
  quit 1
end
.endc
.end
