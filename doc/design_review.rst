.. ------------------------------------------------------------------------------
.. design_review.rst  review findings of the keireg plan
.. ------------------------------------------------------------------------------

keireg design review
====================

1 Findings
----------

The plan was read for faults by reviewers who had only the specification and the plan, and each finding below was checked against the plan's own numbers and the kit's models before the plan was changed. A second reading of the plan added case S1. The first build (all five blocks as transistors, every bench) was then read the same way by a reader who had the specification, the limits and the project, which added R8 to R18. The signed-off build was then run as a designer would use it, and the plan's extension (supply monitor, Schmitt inputs, the whole macro drawn) read by one reader who had only the specification and the plan, which added R19 to R27. The table gives each failing case, its severity, the fix that the circuits now carry, and the bench or run that covers it (benches by name, rows by their name in the limits file). Every row named here was met in the CI run that the README reports.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 28 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A voltage-mode OTA gain of 40 could not be held over the 0.22 V swing that the exponential driver needs from 0 to 20 uA. Phase margin fell to 17 to 37 deg at tt, or the load error reached 3.6 %.
     - high
     - Current-mode chain. The OTA output current flows into an lv NMOS diode that the driver mirrors, and the OTA tail is 2 I_P plus a 1:30 sense copy of the pass current, so every internal pole rises with load faster than the loop's crossover.
     - loop bench (row phase_margin at 0, 1 and 20 uA, both ESR values, three corners); erramp block bench; trim bench at 20 uA (rows vout_trimmed_min and vout_trimmed_max)
   * - R2
     - The 24 MOhm divider's own 0.7 pF, the tap mux and the input device's Cgd put a pole at FB near 20 kHz. At slow_cold and 20 uA the margin fell to 37 to 41 deg.
     - high
     - MIM capacitive divider in parallel at FB (1.5 pF to VOUT, 2.1 pF to VSS), so FB is a compensated divider.
     - loop bench at codes 0, 4 and 7 with the divider as kit rhigh segments (row phase_margin, slow_cold)
   * - R3
     - A 0.60 V VREF from stacked hv diodes sat well below threshold, drifting about -2.4 mV/K and spreading +-12 to 17 % with the hv threshold.
     - high
     - VREF near 0.50 V from a CTAT part under 0.3 V plus a PTAT term ratioed to R_P, slope cancelled near 27 C. As built, the CTAT part is one lv PMOS diode with its well on its source, because a stack of lv NMOS diodes cannot reach zero slope at 0.5 V (design failures, section 2.1).
     - vref block bench (VREF, its slope and the corner spread); trim bench (rows untrimmed_spread, vout_trimmed_min, vout_trimmed_max)
   * - R4
     - With the 1:8 pair's bulk at VSS the PTAT sets U_T ln 8 = 54 mV across R_P, not n U_T ln 8, so 3.8 MOhm gave 9.7 nA at slow_cold and the wake-up margin fell under 20 %.
     - medium
     - R_P = U_T ln 8 / I_P = 2.7 MOhm.
     - ptat block bench (I_P at three corners); wakeup bench at slow_cold with 20 uA (row wakeup_time)
   * - R5
     - At wake-up FB is near 0 and the OTA output could not rise above the input pair's common source, so the driver reached only 5 to 100 uA of pass current and VOUT could stay at 0 under a 20 uA load.
     - high
     - The OTA delivers its whole tail into the lv diode at about 0.35 V, and the tail grows to 22 I_P through the sense path.
     - wakeup bench from VOUT = 0 with 0 and 20 uA sinks (rows wakeup_time, wakeup_peak); startup bench with a 20 uA sink (row startup)
   * - R6
     - Only the PTAT's PMOS mirror was cascoded. DIBL of the hv NMOS moved I_P about 20 %/V, giving 29 to 76 mV/V at VOUT.
     - medium
     - Cascodes on both sides of the PTAT, biased inside the block so the start-up covers them, and a cascoded VREF copy.
     - ptat block bench (dI_P/dVIN); line bench (row line_regulation)
   * - R7
     - The model's parameters saw VIN only through the pass device's ro, so the plan's own 3 mV/V line figure used most of the 5 mV model allowance.
     - medium
     - The model takes VREF against VIN and temperature from the vref block bench, the FB step against load and VIN and the pass device's dropout from the transfer block bench, and K, the tail and its limit from the pass block bench, all at the same corner in the same command. The reference's own headroom below 1.5 V is not modelled, so the model holds from 1.5 V up.
     - model bench (row model_agreement), which also prints the error at 1.5 and at 3.3 V
   * - S1
     - At fast_hot with no load the lv NMOS driver cannot turn off. It leaks about 1.6 nA at zero gate voltage, which the pass device mirrors to about 0.8 uA against a 74 nA divider, so VOUT leaves regulation and climbs slowly towards VIN.
     - high
     - A PTAT bleed current from VIN into the pass gate, larger than the driver's worst leakage, with an equal pedestal into the lv diode so the OTA itself still supplies only I_pass/K.
     - trim bench at fast_hot, whose evaluation includes no load at VIN 1.5, 1.8 and 3.3 V (row vout_trimmed_max); erramp block bench
   * - R8
     - Fast VIN steps pumped VOUT up at no load. With VIN stepped between 1.5 and 3.3 V every 1 ms with 10 us edges, VOUT rose from 1.223 to 1.276 V after five cycles at tt (slow_cold 1.314 to 1.373 V), because PG lagged VIN on each rising edge, every copy of I_P spiked, VREF rose and only the divider discharged the output.
     - high
     - PG's capacitance to ground is kept small. The PTAT's NMOS cascodes, whose drain and overlap capacitance was most of it, are a quarter of their former width, PG runs beside VIN-tied metal in the drawn PTAT, and the schematic wire loads of PG and PC are mostly to VIN. PG and PC are bypassed to VIN with 4 pF and 1 pF of MIM in bias, VREF carries a 3 pF MIM filter in vref, and part of arm_n's capacitance goes to VIN so a step cannot re-fire the kick. The attempts are in the design failures, section 6.1.
     - function bench, whose cycle now holds five VIN step cycles at no load and five at 20 uA, each followed by a judged window (rows function and function_typical); line-step bench (linestep), which prints the peak, the lowest and the settled output and the no-load pump, and fails outside 1.14 to 1.26 V
   * - R9
     - The bench's own PTAT monitor put 0.1 pF from PG to AC ground, which cost about 9 dB of supply rejection (31.9 against 41.4 dB at slow_cold), and PG, PC, GATE, PDI and PDB carried no wire load.
     - medium
     - Every PTAT monitor has its source and bulk on VIN. PG, PC, GATE, PDI and PDB carry wire loads in the schematics that stay undrawn (bias and pass), and the R8 bypass holds PG and PC to VIN.
     - psrr bench at the three corners (row psrr_stretch) and one run without a monitor (crossing record)
   * - R10
     - The iq bench printed the PTAT current but never failed on a dead core, so a regulator that never starts met ground_current with almost no current.
     - medium
     - The iq bench stops with an error, and gives no ground current, when I_P is under 1 nA or VOUT is outside 1.0 to 1.4 V. signoff counts such an error as a failed row in a run but not as a caught fault, so the planted start-up fault (PD buffer input on PD instead of PDB) is aimed at row startup, which reads the PTAT current of a dead core as a value.
     - iq bench (row ground_current); planted fault pd_buffer_input on row startup
   * - R11
     - The load error was 26 to 31 mV from 0 to 20 uA at every corner, because the amplifier had to supply I_pass/500 from a tail capped near 22 I_P.
     - medium
     - The gate diode has fifteen pass units in series (K = 750), the sense copy is 1:19 and the limit has 60 units of I_P. Three attempts are recorded in the design failures, section 6.2, and the light-load burst that set the sense ratio in section 6.3.
     - load bench (load_step_mv, at most 12 mV at the three corners); trim rows; loop bench (row phase_margin); wakeup bench (rows wakeup_time and wakeup_peak)
   * - R12
     - The shortest benches could not run at the crossings. The loop bench stopped with "timestep too small" at ff, 1.5 V, 70 C with no load, and the ptat block bench stopped at fast_hot.
     - medium
     - Every block bench and the loop bench settle once and check their own settling. The ptat, vref and pass block benches run at the three corners with the core extracted, and the loop bench does so in CI. The erramp block bench fails when an AC run finds no operating point, starts its wake-up in PD and runs it last, but with the core extracted that transient did not finish at slow_cold and fast_hot in development runs (at slow_cold it stalls when the PTAT starts), so it stays open in signoff/pending (design failures, section 5.4).
     - crossing runs (make crossings), recorded in the crossing record
   * - R13
     - The function and trim benches averaged the output over 1 ms, so a burst oscillation would have passed.
     - medium
     - The function bench judges the lowest and the highest output inside each 1 ms window.
     - rows function and function_typical
   * - R14
     - A supply sag below VOUT drains the output capacitor into VIN through the pass channel (tt, 1 uA, VIN 1.5 to 0.9 V for 1 ms gives VOUT 1.217 to 0.905 V).
     - low
     - Open. The sag lies outside the input range of the specification, and reverse blocking is planned after the rest of the specification stands. The datasheet will state it.
     - none yet (a sag bench is planned)
   * - R15
     - benches/regulator_probe.inc rebuilt the top's wiring for the loop and psrr benches, so a change to the top would not reach their figures.
     - medium
     - A pytest compares the probe's instances with the top's and fails on any difference other than the FB split.
     - pytest (tests/test_probe.py)
   * - R16
     - The erramp block bench biased the amplifier from a behavioural PTAT and a behavioural sense current.
     - medium
     - The block benches drive each block from the real upstream blocks as transistors. Only stimuli and measuring sources are ideal.
     - erramp, pass, vref and ptat block benches
   * - R17
     - A TRIM pin held at 1.2 V with VIN at 3.3 V draws 12 to 14 uA and selects a wrong tap.
     - medium
     - The TRIM inverters are stacks of long, narrow units, so a TRIM pin held between the rails draws at most 0.61 uA and a pin at 1.2 V reads low up to VIN 1.85 V. PD keeps its full-strength buffer, because a starved PD stage slowed the PD edge by a factor of five or more, so PD must be driven to the rails (up to 154 uA held between them at 3.3 V). The recommended levels are in the datasheet's pin section and the pin record.
     - pin bench (make pins, doc/pins.rst); PD's mid-level current since met through the Schmitt input of R25
   * - R18
     - CI took 19.2 min on 8 cores before any extraction, mostly in the loop bench, which ran its 15 ms settling transient three times per code.
     - medium
     - The loop bench settles each code once and reads the loop gain from one voltage injection at FB, where the amplifier's input loads the divider tap too little to move the margin.
     - CI wall time and CPU time, in the README
   * - R19
     - A whole-regulator VIN ramp from 1.4 to 2.0 V and back at every corner and sample, with 100 ms power-on and 50 ms PD ramps, would cost about 280 CPU-minutes against the 20 to 34 left under the 150 CPU-minute aim.
     - high
     - Every new bench is timed at one corner before it joins CI, slow ramps are make targets with recorded results, and the README gives CPU time by bench from the CI run. The monitor's thresholds will come from a monitor block deck run by the trim command at the trimmed code, with one whole-regulator threshold ramp at tt.
     - CPU table by bench in the README (tools/runtime.py); the monitor's rows will carry the rest
   * - R20
     - In standby, with PG kept alive for vref and the comparator, the tail copies, the NCAS and PL sources and the pedestal would keep about 3.5 I_P flowing (168 to 173 nA at tt, 1.65 V, against 120 nA).
     - medium
     - Every copy of I_P in bias and pass will be cut at its source by a series switch on the standby line.
     - the supply monitor will carry it (row mon_standby)
   * - R21
     - A MON rise at VIN 1.70 V while the regulator runs would leave it running below V_ON, because the monitor divider's taps sit at VIN while its foot is open.
     - medium
     - The divider's switch will sit at its VIN end, and a MON rise will restart the monitor as a PD release does.
     - the supply monitor will carry it (poweron bench)
   * - R22
     - The comparator's offset was counted as 0.6 %, but the trim absorbs only the amplifier's offset, so the thresholds carry the difference of both (about 2.6 mV sigma at 0.5 V).
     - medium
     - V_OFF at 1.60 V nominal, rows at 1.71 to 1.89 V and 1.50 to 1.70 V with at least 150 mV of hysteresis, and a comparator pair at least the erramp's size.
     - the supply monitor will carry it (rows mon_on, mon_off, mon_hysteresis with 10 samples, 30 in make mismatch)
   * - R23
     - The pass device is one 50-finger instance and the divider strips are straight (2,751 and 3,892 um). Folding them adds about 0.68 um of effective length per bend, so the tap table would not hold.
     - medium
     - The pass device will be drawn as repeated unit instances, and every folded strip's length recomputed with the kit's bend correction.
     - the drawn macro will carry it (LVS of pass, row model_agreement with pass extracted)
   * - R24
     - At fast_hot and VIN 3.3 V a PD released by a 5 ms ramp from VIN to VSS left the PTAT core dead (I_P 0.011 nA), because PDB and PDI sat between the rails while the start-up kick fired.
     - high
     - PD has a Schmitt stage of starved stacks in a new inputs block, with a hysteresis of at least 0.22 VIN, and full-strength inverters drive PDB and PDI together, so any ramp gives one clean transition of each line within 0.5 us of the pin's crossing of its level.
     - pdslow bench, PD ramped from VIN to VSS and back in 5 ms at 1.5 and 3.3 V and a train of ten 20 us pulses with 100 ns edges (rows pd_slow and pd_slow_ptat at three corners); inputs block bench (rows pd_hysteresis and pd_edge); make pdramps with 50 ms ramps (pin record); planted fault schmitt_feedback_gate.patch caught by pd_hysteresis
   * - R25
     - PD held between the rails drew up to 154 uA at 3.3 V.
     - medium
     - The Schmitt stage's input stacks are 0.3/60 (NMOS) and 0.3/20 (PMOS), so PD held anywhere between the rails draws at most 0.58 uA at 3.3 V.
     - inputs block bench (row pd_pin_current at fast_hot, at most 1 uA); pin bench (make pins, pin record)
   * - R26
     - The loop bench judged codes 0, 4 and 7 whatever their output, so at ss, 1.5 V, 70 C with rhigh bcs code 7 sat at 1.4998 V in dropout and the crossing run failed on a code the trim never selects. At slow_cold, codes 4 and 7 also had less than 0.25 V of headroom at 1.5 V.
     - low
     - Each code is settled at the corner's VIN, raised where needed to 0.26 V above the output that the previous code predicts through the tap ratios, and settled again if the headroom is still under 0.25 V. The bench prints the VIN of each code.
     - loop bench (row phase_margin, vin_v_0, vin_v_4, vin_v_7); loop crossing run at ss_hot_passives_bcs (crossing record, section 3)
   * - R27
     - The datasheet gave no output current limit and no wake-up inrush, which a harvester designer needs to size the store and its ESR.
     - medium
     - A short-circuit bench shorts VOUT through 1 Ohm for 2 ms and releases it, and the datasheet gives the current limit, the recovery, the overshoot and the wake-up inrush with their least, typical and greatest values.
     - short bench (rows short_overshoot and short_recovery at three corners); wakeup bench (charge_ua); datasheet section 4.1
