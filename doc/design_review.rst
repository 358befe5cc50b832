.. ------------------------------------------------------------------------------
.. design_review.rst  review findings of the keireg plan
.. ------------------------------------------------------------------------------

keireg design review
====================

1 Findings
----------

The plan was read for faults by reviewers who had only the specification and the plan, and each finding below was checked against the plan's own numbers and the kit's models before the plan was changed. A second reading of the plan added case S1. The table gives each failing case, its severity, the fix that the circuits now carry, and the bench or run that covers it (benches by name, rows by their name in the limits file). Every row named here was met in the CI run that the README reports, except model_agreement, whose model is not built.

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
     - The model takes VREF against VIN, the OTA offset against VIN, the VREF temperature slope and the headroom knee from the block benches at the same corner.
     - model bench (row model_agreement); the model is not built yet and stands in signoff/pending
   * - S1
     - At fast_hot with no load the lv NMOS driver cannot turn off. It leaks about 1.6 nA at zero gate voltage, which the pass device mirrors to about 0.8 uA against a 74 nA divider, so VOUT leaves regulation and climbs slowly towards VIN.
     - high
     - A PTAT bleed current from VIN into the pass gate, larger than the driver's worst leakage, with an equal pedestal into the lv diode so the OTA itself still supplies only I_pass/K.
     - trim bench at fast_hot, whose evaluation includes no load at VIN 1.5, 1.8 and 3.3 V (row vout_trimmed_max); erramp block bench
