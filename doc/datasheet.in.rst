.. ------------------------------------------------------------------------------
.. datasheet.in.rst  template of the keireg datasheet
.. ------------------------------------------------------------------------------

keireg nanowatt LDO regulator
=============================

1 Description
-------------

keireg is a low-dropout regulator hard macro in IHP SG13G2. It holds 1.20 V for the always-on logic of a harvester-powered sensor chip from a storage capacitor at 1.5 to 3.3 V, and delivers 0 to 20 uA into a 100 nF board capacitor with 10 to 100 mOhm ESR from 0 to 70 C. Its own ground current is about 200 nA at 1.8 V. A PD pin with a Schmitt input shuts the regulator down, and three static TRIM pins select one of eight output taps.

Every bias in the macro is a copy of one PTAT unit current I_P of 20 nA at 27 C, set by a weak-inversion beta multiplier (an hv NMOS pair of 1:8) across the rhigh resistor R_P. A cascoded copy of I_P flows through an lv PMOS diode and a PTAT resistor R_T ratioed to R_P, which together form VREF at 0.50 V behind a 3 pF MIM filter. A cascoded OTA compares VREF with the selected tap of the output divider. Its output current flows into an lv NMOS diode that the gate driver mirrors, and the pass device mirrors the driver current 750 times through a VIN-referenced diode at its gate.

The OTA tail grows with a 1:19 sense copy of the pass current, limited to 60 I_P, so the internal poles rise with the load while the 100 nF output capacitor sets the dominant pole. No Miller capacitor is used, and the loop does not rely on the ESR zero. A PTAT bleed into the pass gate, matched by a pedestal into the driver's diode, keeps the driver's leakage from turning the pass device on at no load. The bias lines PG and PC are bypassed to VIN, so a fast VIN edge does not disturb the copies of I_P.

The block diagram shows the blocks and their signals. The inputs block, not drawn, holds the PD Schmitt stage, its PDI and PDB drivers and the TRIM inverters.

::

    VIN ──┬──────────────┬───────────────┬─────────────────────┬─────────────┐
          │              │               │                     │             │
      ┌───┴───┐ I_P  ┌───┴───┐ tail  ┌───┴────┐ GATE  ┌────────┴───────┐     │
      │ ptat  ├─────►│ bias  ├──────►│ erramp ├──────►│ pass           │     │
      │ start │      │       │       │ OTA +  │ TAIL  │ PMOS, divider, ├──── VOUT ── 100 nF
      └───┬───┘      └───────┘       │ driver │◄──────┤ tap mux        │         + ESR
          │ I_P      ┌───────┐ VREF  │        │  FB   └────────▲───────┘
          └─────────►│ vref  ├──────►│        │◄──────         │ trim lines
                     └───────┘       └────────┘       ┌────────┴───────┐
                          PDI, PDB to every block ◄───┤ inputs         │◄── PD
                                                      │ Schmitt, TRIM  │◄── TRIM[2:0]
                                                      └────────────────┘

@RUN@

2 Pins
------

The macro has the pins below. PD and the TRIM pins are CMOS inputs at VIN level with no internal pull, so each must be driven or tied.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.5 to 3.3 V
     - input from the storage capacitor
   * - VOUT
     - output
     - 1.20 V
     - regulated output, 100 nF external with 10 to 100 mOhm ESR
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - PD
     - input
     - Schmitt, VIN level (section 2.1)
     - high shuts the regulator down; PD must be held high while VIN is below 1.5 V (section 3.2)
   * - TRIM2, TRIM1, TRIM0
     - input
     - VIN level (section 2.1)
     - static tap code, TRIM2 the MSB (section 5)

2.1 Pin levels
~~~~~~~~~~~~~~

The pin bench ramps each pin from VSS to VIN and back with the regulator running, at VIN 1.5 and 3.3 V and the three corners of section 3.3 (make pins, recorded with the commit and netlists of its run in the PD and TRIM inputs record, doc/pins.rst). The recommended levels below keep 0.1 VIN outside the worst switching band of that run. Mismatch was not simulated.

.. list-table:: Recommended input levels
   :header-rows: 1

   * - Pin
     - Low
     - High
     - Worst current held between the rails
   * - PD
     - below 0.2 VIN
     - above 0.8 VIN
     - 0.58 uA (tt, 3.3 V)
   * - TRIM2, TRIM1, TRIM0
     - below 0.3 VIN
     - above 0.65 VIN
     - 0.61 uA (fast_hot, 3.3 V)

PD enters a Schmitt trigger with a hysteresis of at least 0.22 VIN in that run, so a PD driven by a slow ramp or an RC gives one clean transition of the power-down lines (section 4.2). The TRIM inverters are stacks of long, narrow devices without hysteresis. Every input draws under 1 uA when left between the rails. A pin driven high from 1.2 V logic meets the high level only up to VIN 1.85 V for TRIM and 1.50 V for PD, so above that a level shifter to VIN is needed.

3 Ratings
---------

3.1 Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ratings below are based on the kit's device ratings and not on a stress run of the macro. Every device with a terminal on VIN, VOUT, PD or TRIM is an sg13_hv device, which the SG13G2 Process Specification (sections 1 and 2) gives for a 3.3 V supply with at most 3.3 V on the gate. No margin above 3.3 V is claimed. The lv devices of the macro, in the reference, the bias network and the error amplifier, sit between internal nodes and VSS. No storage or junction temperature rating is given, because the macro was simulated only from 0 to 70 C.

.. list-table:: Absolute maximum ratings
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Basis
   * - VIN to VSS
     - 0 V
     - 3.3 V
     - hv gate rating of the kit
   * - PD, TRIM2, TRIM1, TRIM0
     - VSS
     - VIN
     - the pins drive hv gates of inverters supplied from VIN
   * - VOUT
     - VSS
     - VIN
     - the pass device's drain junction to its VIN well conducts above VIN

3.2 Recommended operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro meets section 4 within the conditions below, which are the specification's.

.. list-table:: Recommended operating conditions
   :header-rows: 1

   * - Parameter
     - Range
   * - input voltage VIN
     - 1.5 to 3.3 V
   * - load current
     - 0 to 20 uA
   * - output capacitor
     - 100 nF, 10 to 100 mOhm ESR
   * - temperature
     - 0 to 70 C
   * - PD and TRIM levels
     - section 2.1

A supply sag below VOUT drains the output capacitor into VIN through the pass channel. This lies outside the input range, and the macro has no reverse blocking (section 8).

PD must be held high while VIN is below 1.5 V. Row startup brings the regulator up with PD low on a 100 ms ramp of VIN from 0 with the output capacitor empty, but no bench lets VIN sag below the input range while the regulator runs and return with PD low, so such a sag is not characterised. The supervisor of the harvester cycle (section 6) holds PD high below 1.5 V in this way.

3.3 Corners
~~~~~~~~~~~

Every row of section 4 is judged at the corners below, which the specification's limits set.

@CORNERS@

4 Electrical characteristics
----------------------------

Each row below is a row of the specification's limits. Min and Max are the lowest and the highest value over every corner, load point and mismatch sample that signoff ran for the row. Typ is the tt value, or the median of the tt values where a row has several (load points or mismatch samples). Status is signoff's verdict, and a stretch row gates nothing.

@SOURCES@ The characteristics of the regulator are given in the following table.

@CHARACTERISTICS@

The drawn core has its own configuration, which judges the start-up of the extracted PTAT alone in the row below.

@CORE_CHARACTERISTICS@

4.1 Current limit, recovery and inrush
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake-up current limit of the amplifier also limits the output current. The short-circuit bench (benches/short.sp) settles the regulator at code 4 and 1 uA, shorts VOUT to VSS through 1 Ohm for 2 ms and releases it, and the wake-up bench releases PD into 100 nF at 0 and 20 uA with the trimmed code. Both ran in the CI run of section 1 at every corner of section 3.3. The storage capacitor and its ESR must carry the current limit and the inrush below.

@PROTECTION@

4.2 PD input
~~~~~~~~~~~~

PD drives a Schmitt trigger of starved stacks, and full-strength inverters restore its output and drive the power-down lines PDI and PDB of every block. The inputs block bench (benches/blocks/inputs.sp) supplies the inputs block from a source of its own, so that its current is read alone, with PDI, PDB and the trim lines loaded by the other blocks. It ramps PD from VSS to VIN and back in 5 ms and steps it with 100 ns edges through 10 kOhm, at VIN 1.5 and 3.3 V and at each corner of the CI run of section 1. The other blocks are represented by every device whose gate sits on PDI, PDB or a trim line. Levels are shares of VIN, read where PDI crosses VIN/2, and the delay runs from the pin's crossing of its level to the later of PDI and PDB reaching 10 or 90 % of VIN. Rows pd_hysteresis, pd_edge and pd_pin_current of section 4 hold the hysteresis, the delay and the current.

@PD_INPUT@

4.3 Blocks against hand analysis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's main figure is worked out by hand from its equation and set beside its simulated value at tt. The simulated values come from the model bench, which takes them from the block benches, and I_P comes from the extracted PTAT of the drawn core row. The hand values use R_P = 2.7 MOhm and the 24 MOhm divider at the typical sheet resistance and 27 C, R_T/R_P = 36/8, a 0.25 V reference diode, K = 750, a 1:19 sense copy, a tail of 2 I_P with a limit of 60 I_P, and n = 1.55 from the kit's hv PMOS subthreshold slope of 92 mV/dec. The FB step slope is the step of FB against atanh(I_rep/I_T), which a weak-inversion pair sets to 2 n U_T. The values are compared in the following table.

@BLOCKS@

4.4 Model parameters
~~~~~~~~~~~~~~~~~~~~

The model bench runs the vref, pass and transfer block benches and the trim search at each corner, builds the Verilog-A model's parameters from them, and compares the model with the transistors on the output against input sweep at 1 uA. It printed the figures below.

@MODEL@

4.5 Planted faults
~~~~~~~~~~~~~~~~~~

Each planted fault is a deliberate slip applied to a copy of the design, which the run must catch. The results are listed below.

@FAULTS@

5 Trim
------

The TRIM pins select one of eight divider taps. Code k sets a nominal output of 1.20 V x (1 + 0.035 (k - 3.5)), which spans -12.25 to +12.25 % in 42 mV steps. The tap ratio is VREF/VOUT at the nominal VREF of 0.50 V.

The production trim runs all eight codes at 27 C, VIN 1.8 V and 1 uA load, at the process and passives of each corner and for each mismatch sample. It keeps the code whose output lies closest to 1.20 V, and that code is held over supply, load and temperature. The first table gives the output that the search measured at each code, lowest to highest over the samples of each corner.

@TRIM@

The second table counts the codes that the search picked at each corner.

@TRIM_PICKED@

6 Typical curves
----------------

The curves below come from the curves bench at tt (make curves, run folder build/curves) and are plotted by tools/plots.py (make plots). They are not part of the CI run of section 1, and each plot names the commit it was made at (1a93d14). The transistor curves have ptat, vref and erramp extracted and bias and pass as schematics, and the dashed curves of the output against VIN come from the model bench at tt (build/model).

.. figure:: vout_vin.png

   Output voltage against input voltage at 0, 1 and 20 uA with the trimmed code. Where the model bench has run, the model's curve is drawn dashed.

.. figure:: wakeup.png

   Wake-up from PD release into 100 nF at 0 and 20 uA, output voltage and input current.

.. figure:: loop.png

   Loop gain magnitude and phase at 0, 1 and 20 uA.

.. figure:: psrr.png

   Supply rejection against frequency at 20 uA.

.. figure:: vout_temp.png

   Trimmed output voltage against temperature from 0 to 70 C at 1.8 V and 1 uA, with the code of the 27 C search held.

The harvester cycle runs the model alone, with its parameters extracted at tt in the same command, on a 47 uF store that a harvester current charges from empty, with PD from a supervisor released at 1.8 V and asserted at 1.5 V and 20 uA load bursts (make harvester, recorded with its figures in the harvester cycle record, doc/harvester.rst).

.. figure:: harvester.png

   Harvester cycle on the model at tt: VIN, VOUT, PD and the input current over 90 s.

7 Drawn core
------------

ptat, vref and erramp are drawn as the core by layout/core.py from the kit's PCells. The PTAT's 1:8 pair is a 3 x 3 common centroid, the OTA input pair is cross-coupled in one shared n-well, the matched mirrors are interdigitated with end dummies, and the R_P and R_T rows face each other across the ptat and vref boundary. bias and pass are not drawn. The keireg_core configuration judges DRC, LVS and extraction of each drawn cell, with the results below.

@CORE@

.. figure:: core_layout.png

   The placed core with ptat, vref and erramp, as drawn by python3 layout/core.py --out build/gds --png doc/core_layout.png. No check reads the placed core, only its three cells.

8 Not run or not met
--------------------

8.1 Rows not met
~~~~~~~~~~~~~~~~

@UNMET@

8.2 Open items
~~~~~~~~~~~~~~

Every item that is not met or not built stands in signoff/pending with its reason. The list at the time of this datasheet is given below.

@PENDING@

8.3 Checks that do not apply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

keireg contains no synthesised logic. Its only digital functions, the static tap select in the pass block and the PD Schmitt stage and TRIM inverters in the inputs block, are hv transistors simulated with the rest of the regulator. The logic checks of the specification (a self-checking bench around the model, a reset test in Icarus, the kit's OpenROAD flow, and its slack at the slow and fast corners) therefore do not apply, and none of them was run. signoff reports the checks below as not applicable, for the reasons it gives.

@NOT_APPLICABLE@

8.4 Notes of the run
~~~~~~~~~~~~~~~~~~~~

signoff added the following notes to the regulator's rows in the same run.

@NOTES@
