.. ------------------------------------------------------------------------------
.. design_failures.rst  design failures met while building keireg
.. ------------------------------------------------------------------------------

keireg design failures
======================

Each note gives the failure as it was seen in simulation, its cause and the fix that the circuits or benches now carry.

1 PTAT start-up
---------------

1.1 Leakage-only start-up on a slow ramp
   A start-up node pulled up by leakage alone never fired on the 100 ms VIN ramp at slow_cold, where the leakage is in the femtoampere range. The arm node is now held low by a 96 fF MIM capacitor while VIN ramps and by a PDI switch in power-down, and is released by a cascoded copy of the core current.

1.2 Kick re-firing on a fast supply step
   A capacitor from VIN to the kick node re-fired the kick on a 1.8 V step in 1 us, and VREF rose to 3.1 V. A leakage detector cannot tell a 33 V/s ramp from such a step, so that scheme was dropped for the capacitor-held arm node of 1.1.

1.3 Pulling PG and PC to VSS
   Starting the core by pulling the PMOS gates low pushed every unit copy in the macro to 3.6 uA at PD release at 3.3 V. The start-up now injects current into the NMOS gate and the NMOS cascode gate instead, so the 8x side and R_P limit what reaches PG to about 5 I_P.

1.4 NMOS follower injectors at low supply
   NMOS followers could not lift the NMOS cascode gate to 0.72 V at VIN 1.35 V, slow_cold. The injectors are PMOS.

1.5 False detection of a running core
   On the ff, 70 C ramp PG drifted low while PC stayed high, which cuts off the PG diode, and a latched start-up read that as a running core at VIN 0.3 V. The detector is now a cascoded copy gated by both PG and PC, the arm node holds its level with no load instead of latching, and a clamp keeps PC within one threshold of PG.

2 Reference voltage
-------------------

2.1 lv NMOS stack with no zero-TC point
   A stack of lv NMOS diodes extrapolates to about 0.38 V a device at 0 K, so no PTAT term brings a 0.5 V reference to zero slope; about +800 ppm/K remained. The CTAT part is an lv PMOS diode with its n-well on its source, which extrapolates to 0.50 V and contributes 0.25 V.

2.2 Copy error in the PTAT term
   A single unit copy gave a VREF sigma of 2.7 %, because the copy error multiplies the 0.25 V PTAT term. Four unit devices, two rows of two in series, bring it to 1.8 %.

3 Error amplifier and bias
--------------------------

3.1 Driver leaving saturation at wake-up
   At fast_hot the driver carried only 61 % of the diode current during wake-up, because NCAS at 0.83 V left the driver's drain at 0.2 V. The diode stack under NCAS was lengthened and the driver cascode widened from W/L 1 to 20, which brings it to 96 %.

3.2 Driver leakage at no load
   At fast_hot with no load an lv NMOS driver at zero gate voltage still leaks, and the pass device mirrors that 500 times. A bleed of I_P/4 from VIN into GATE takes the leakage, and an equal pedestal into the output diode keeps the amplifier's own output current at I_pass/500.

4 Pass block
------------

4.1 Sense limit under the copy kicked the PTAT
   With the 20 I_P limit below the sense copy, its source and well followed the sense current. When the pass device turned off at no load after a wake-up, that node fell by several hundred millivolts and pulled PG through the limit's 2 pF of gate. I_P, VREF and NCAS then oscillated, the output rose to 1.32 V and, with only the divider to discharge 100 nF, stayed there for hundreds of milliseconds. The limit now sits above the copy with its source on VIN, and an 8 ms development transient of the no-load wake-up at tt settles at 1.224 V without ringing.

4.2 Burst oscillation at 20 uA
   With the limit above the copy but still on PG, the output at 20 uA and tt moved in bursts of 120 uA with the pass device off in between. The limit's drain swings with the sense current, and its gate capacitance kicked PG on every cycle. A run with the limit's gate held at PG's own DC level was steady, which located the path. The limit now has its own gate line PL from bias, a quarter-unit PMOS diode fed through an NMOS mirror, so PG cannot see the limit. In 6 ms development transients at tt the output is then steady at 0, 1 and 20 uA (1.2225, 1.2173 and 1.1964 V at code 4).

4.3 Divider of 250 unit instances
   The divider built from 97.4 kOhm unit instances made every transient bench several times slower. Each segment between taps is now one rhigh instance of the same strip width and a length in whole or half units.

4.4 FB droop with the planned capacitors
   With 1.5 pF from VOUT to FB and 2.1 pF from FB to VSS the tap drooped 2.7 dB with 9 deg of phase between 5 and 60 kHz, because the string's own 0.7 pF to substrate and the tap mux also load the tap. The MIM divider is 1.75 pF to VOUT and 2.0 pF to VSS, which leaves 1.1 dB and 3.8 deg in the pass block's development runs.

4.5 End resistance of the single-strip divider
   With each segment one strip of whole units, the tap ratios missed their targets by up to 0.10 % at fast_hot, because every strip carries about 0.32 kOhm of end resistance. The strip lengths are now solved with that end resistance included, and the pass block bench gives every ratio within 0.0002 % at tt.

4.6 Starved PD buffer
   With both stages of the PD buffer made of starved stacks like the TRIM inputs, a PD pin held at its switching level still drew 60 uA at 3.3 V (pin bench, tt), because PDB and PDI then sat between the rails and half-switched the power-down switches of the other blocks. The PD edge also slowed from 0.05 to 0.33 us at 3.3 V and from 0.065 to 0.94 us at 1.5 V. A starved Schmitt trigger with full-strength drivers drew 0.34 uA but still slowed the edge to 0.25 to 0.79 us. PD keeps its full-strength buffer, and a starved PD input would need hysteresis that switches the lines sharply.

4.7 Slow PD release at fast_hot
   At fast_hot and VIN 3.3 V, PD ramped from VIN to VSS in 5 ms left I_P at 0.011 nA (pin bench). The start-up kick reached 40 nA and collapsed while PDB and PDI were still between the rails, and the fast PD pulse at the end of the run restarted the core. The same happens with the former TRIM inputs. It was fixed by the Schmitt PD input of section 9.1, after which the slow-PD bench (row pd_slow_ptat) gives I_P of 34.0 nA after every slow release at fast_hot.

5 Simulation
------------

5.1 Timestep too small at ramps and PD edges
   Transients stopped with "timestep too small" at VIN ramps and PD edges. Every charge in this macro is a few femtocoulombs, below ngspice's default chgtol of 10 fC, so the truncation error never limited the step. A large step then spanned a fast event, and the PSP model, which has no voltage limiting, returned NaN from a runaway Newton iterate that every retry started from. The benches run with chgtol=1e-16 and trtol=1.

5.2 Operating point in the dead state
   The PTAT core has a stable zero-current state, and ngspice's Newton iteration does not converge near the live one, even from node sets taken from a settled transient, so every operating point fell back to a short transient that ended dead. The AC benches take their operating point from a 15 ms transient with the supply applied (optran), and print the PTAT current so that a dead state shows. In the loop bench each AC run follows a reset, because an AC run that started from the previous operating point stopped with "timestep too small" at no load.

5.3 Initial operating point of the transients
   In a clean run the initial operating point of several transients (the trim search at slow_cold, the PD bench at 70 C) failed, and ngspice's fallback stopped with "timestep too small" before the first time point. Every transient now starts from zero with uic, with the supply charging the input capacitor through its source resistance, as at power-on. A transient that still stops is run once more with a 1 us maximum step.

5.4 Stalls of the erramp block bench
   After the pedestal and bleed became stacks of four devices, the erramp block bench stopped making progress in its wake-up transient at slow_cold. That transient started live with uic, so ngspice began from its own transient operating point of another bench state, in which some internal nodes sat above VIN, and the PD edge then held the time step below 1 ns. The wake-up transient now starts in PD, whose operating point has no dead state, and runs after the load points, so a stall leaves the load figures printed. In development runs with the core extracted it still stalls at slow_cold about 100 us after PD release, when the PTAT starts, with gear or trapezoidal integration, reltol 1e-3 or a 50 ns maximum step, and it did not finish at fast_hot either. At that moment the internal nodes of the gate diode, which sat below the gate since PD, swing up toward VIN within 1 us. With erramp extracted, the optran operating point of the AC runs at tt also failed with a 1 us step, and the bench went on with the vectors of the previous analysis. The bench now takes a 0.5 us step and fails when an AC analysis makes no new plot. A retry inside the deck would not help, because signoff fails a deck bench on any error line of its log. The wake-up stall stays open in signoff/pending. The regulator's own wake-up and loop benches ran at the three corners in CI without it.

   Later, a wake-up-only copy of the deck at slow_cold with the core extracted went through when reltol 1e-3 was set just before the transient, after the reset, and stalled at 1e-4. ngspice's reset puts back the netlist's options, so an option set ahead of the reset is lost, which may be why the earlier reltol 1e-3 trial stalled. The bench now sets reltol 1e-3 after the reset for this transient alone, and the whole bench finished at slow_cold and fast_hot with the core extracted. At the crossings ss_cold_1v5, ss_cold_3v3 and sf_cold (schematic) it still had not finished when signoff ended each run after 30 minutes, which stays open.

5.5 DC sweep from a transient operating point
   The transfer block bench first swept the FB step with a dc analysis after optran. At tt with the core extracted, the transient operating point of every dc sweep stopped with "timestep too small" at its first point, while an op analysis with the same optran settings converged at steps of 0 and +6 mV. An alter of the supply source ahead of the dc failed the same way. The bench now ramps the step slowly in one transient at each supply (12 mV in 8 ms), so that the load at each step is the static one.

6 Repairs of the first build
----------------------------

6.1 VIN steps pumping the output
   Five VIN step cycles between 1.5 and 3.3 V with 10 us edges raised the no-load output by 53 mV at tt. On each rising edge PG lags VIN by the charge of its capacitance to ground through the 1.75 MOhm diode, every copy of I_P spikes, VREF rises by up to 90 mV, and only the divider discharges the output. A MIM from PG to VIN helps only through the exponential, because the lag during a ramp is set by the ground capacitance alone: in development runs of the step case (schematic, tt) 2 pF brought the pump to 30 mV and 5 pF to 15 mV, and wire loads of 20 fF on PG and 15 fF on PC to ground raised it from 9 to 28 mV. A 2 to 3 pF MIM on VREF halved what remained. With the layout of the PTAT extracted the pump was again 15 to 18 mV (function bench, tt). The drain and overlap capacitance of the PTAT's NMOS cascodes on PG was then found to be most of PG's ground capacitance, and quartering their width brought the pump to 2 to 3 mV at the three corners in the schematic development runs. The circuits now carry all three measures (small cascodes, 4 pF and 1 pF bypass to VIN, 3 pF on VREF), and the drawn PTAT runs PG beside VIN-tied metal.

6.2 Load error, three attempts
   The load error from 0 to 20 uA was 26.4 mV at tt, because the amplifier supplied I_pass/500 from a tail capped near 22 I_P. The load bench's load_step_mv must be at most 12 mV at the three corners. The attempts were judged with the load bench, or a development copy of it that also prints the pair, sense and limit currents, and the loop bench:

   1. Sense copy 1:15 with 40 limit units, K = 500: 14.6 mV at tt.
   2. 60 limit units: 11.9 mV at tt and 13.1 mV at slow_cold. The limit units were still not saturated at 20 uA (12 nA each at tt), and their triode drop lowered the sense copy's gate drive, so the sense ratio was about 1:28 and the tail reached only 38 I_P. A wider mirror load (W 1 to 3 um) and a wider input pair (W/L 18 to 36 a side) each gained under 1 mV. A 1:5 sense copy (with K = 750) brought the error to 8.4 mV at tt but dropped the phase margin at 1 uA to -11 deg, because the sense current then carries most of the tail and its positive feedback through the tail multiplies the loop gain.
   3. K = 750 (a gate diode of fifteen pass units), sense 1:15, 60 limit units: 7.7 mV at tt, 8.5 mV at slow_cold and 5.5 mV at fast_hot, with the worst phase margin 68 deg at fast_hot, no load. K = 1000 gave 8.2 mV at slow_cold but 55 deg at fast_hot, no load, because the gate pole at no load falls with K.

   The third attempt was built, and its sense copy was later reduced to 1:19 against the light-load burst of section 6.3. Its wake-up current is K x 62 I_P, up to 0.82 mA at fast_hot, and the wake-up peak stays at the final output.

6.3 Light-load burst oscillation
   The first clean CI run of the third attempt failed one trim sample at fast_hot (1.8 V, 27 C, 1 uA): the output burst-oscillated at 3.4 kHz with 2.4 mV peak to peak, so the repeat check of the trim bench differed by 0.12 mV. At light load the sense copy's current into the tail is a positive feedback of loop gain K/S, and any excess of bleed over pedestal is a standing error that the OTA must cancel through K. Development runs at fast_hot on the schematic injected a small current into GATE to find the burst threshold: 4 nA with K = 500 and sense 1:30, but 2 nA with K = 750 and sense 1:15. The mismatch of the quarter-width bleed and pedestal copies spread their difference by about 0.55 nA (one sigma) over the extracted mismatch samples.

   The sense copy is now eight strings (1:19) and the pedestal and bleed are each four unit devices in series, sixteen times the former area, which cuts that spread by about four. The threshold rose to between 1 and 2 nA. A tail of three I_P raised it to 2 to 3 nA but cut the phase margin at fast_hot, no load, to 55 deg, and a pedestal 5 % larger than the bleed raised the slow_cold load error to 10.2 mV, so neither was kept.

7 Layout
--------

7.1 Shorted resistor dummies
   Magic gives an rhigh segment whose two ends are on one net an undefined width, so LVS and extraction stopped before shorted dummies were dropped. The dummy segments of the R_T row are drawn with a plain poly body, which Magic reads as a VSS wire with the same masks.

7.2 Resistor body node
   Magic gives an rhigh over bare substrate the node of a nearby well as its body (VIN or PC in the PTAT). A p-well marker over the R_P row makes the bodies extract on VSS, as built and as in the schematic.

7.3 Buried layer notch in the erramp well
   When the pedestal and bleed became eight unit devices, the VIN well took an L shape, with the cascodes in a narrower arm. DRC failed rule NBL.b, because the kit derives a buried layer from the well and the arm left it a notch narrower than 1.5 um. The arm now shares its right edge with the rest of the well.

8 Model
-------

8.1 One tanh through no load and full load
   The first fit of the amplifier put the tanh of a weak-inversion pair through the FB steps at 0 and 20 uA. Worked out from the transfer block run at tt (extracted core), it gave -0.91 mV at 1 uA, where the bench measured -0.44 mV, which is 1.1 mV at VOUT on the agreement sweep. At no load the pair delivers under 0.1 nA, so the step there is set by the mirror and the pedestal and bleed, not by the pair. The slope is now fitted over 1 and 20 uA and the zero-output step makes the model exact at 1 uA at each supply, which leaves 0.73 mV at no load (step_residual_0_mv of the model bench at tt).

8.2 Model state at the charge tolerance
   In the first harvester run the model's pass-current state, a node whose voltage is the current in uA on a 1 F capacitance, crossed zero in PD at 1.33 s, and ngspice took about 230 000 steps of 0.1 ns over 0.6 ms. The state's charge then sat at chgtol's floor of 1e-16. Both state nodes now carry nanoamps (each contribution scaled by 1e-9), which leaves their dynamics unchanged. The same run then needed 197 900 time points in all instead of about 461 600, and the model bench's agreement at tt stayed 0.46 mV.

8.3 Output following VIN in power-down
   The same run showed VOUT at 0.106 V with VIN at 0.106 V and PD asserted, because the pins' switching width was a fixed 20 mV, so at so low a VIN the PD level read only partly high and let the pass current through. The width now scales with VIN, and VOUT before the first release is 0.8 mV.

9 Inputs block
--------------

9.1 Schmitt feedback taken from PDB
   The first Schmitt PD stage took its feedback from PDB, after the restoring inverter and the driver. On a slow ramp its internal node pd_s then crept for 14 us through the restoring inverter's trip point and drew 30 to 160 uA there (tt, 3.3 V, inputs block exploration run). The feedback stacks are now gated by pd_s itself, so pd_s regenerates as soon as it leaves its rail, and the time spent above 1 uA fell to 0.03 to 0.58 us. The inputs block bench gives at most 0.58 uA held between the rails (row pd_pin_current) and a hysteresis of at least 0.219 VIN (row pd_hysteresis).

9.2 Timestep too small at the Schmitt flip
   In whole-regulator transients with PD on a slow ramp, ngspice stepped up to the onset of the Schmitt flip and then stopped with timestep too small: at 20 us maximum steps at VIN 1.5 V at all three corners, at 5 us at fast_hot and 3.3 V, and once at 2 us at slow_cold and 3.3 V. Neither itl4 of 40 or 100, trap integration, gmin 1e-10, rshunt, chgtol 1e-17 or 1e-18, reltol 2e-4, a 10 Ohm supply nor a slower restoring inverter helped. A 10 fF MIM on pd_s cured the 1.5 V case at slow_cold alone and slows the 1.5 V edge by 12 to 15 %; it stays, because it costs nothing else. The slow-PD and pin benches now run at a 2 us maximum step and repeat a stopped run at 1 us and then 0.5 us. trtol=7 halved the pulse train's cost but also stopped once (fast_hot, 1.5 V).

9.3 Inputs block bench measurements
   Run as one long transient, the block bench's delays were quantised to 10 ns, because meas keeps seven digits of time, so each supply now has its own transient. The flip kicks the pin by a few millivolts through the gate capacitance, which gave negative ramp delays, so the levels are read on the source side of the 10 kOhm pin resistor.

9.4 PD current in the pin record
   The pin record first gave 227 to 249 uA held between the rails at 3.3 V, because it counted the crossover current of the restoring inverter and the drivers during the flip and the PTAT's start-up kick (1.75 uA for about 70 us at slow_cold and 1.5 V). The record now leaves out 2 us before to 200 us after each PDB switching, and gives 0.56 to 0.58 uA, as the inputs block bench does.

10 Benches
----------

10.1 Loop bench in dropout
   The loop bench judged codes 0, 4 and 7 at the corner's VIN whatever their output. At the crossing ss_hot_passives_bcs (VREF 12 % high) code 7 settled at 1.4998 V from 1.5 V in dropout, and the crossing run failed for want of a gain crossing. At slow_cold codes 4 and 7 also had less than 0.25 V of headroom. Each code now gets at least 0.25 V of headroom over its settled output, and the crossing gives 75.1 deg at no load with code 7 at VIN 1.77 V.

10.2 Output peak after a short at an untrimmed code
   The short-circuit bench runs at code 4, which at slow_cold settles at 1.3114 V because VREF is high there, so its peak after the short (equal to its final value) passed the 1.30 V of the wake-up peak although the output did not overshoot at all. The row therefore holds the overshoot above the final output (short_overshoot), and the peak is given in the datasheet.

