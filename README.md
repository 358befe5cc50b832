# keireg

keireg is a nanowatt low-dropout regulator hard macro in IHP SG13G2. It holds 1.20 V for the always-on logic of a harvester-powered sensor chip from a storage capacitor at 1.5 to 3.3 V, delivers 0 to 20 uA into a 100 nF board capacitor, and draws about 200 nA itself. A PD pin shuts it down, and three static trim pins pick one of eight output taps.

Every bias comes from one PTAT unit current I_P of 20 nA, set by a weak-inversion beta multiplier across an rhigh resistor. A cascoded copy of I_P in an lv PMOS diode plus a PTAT resistor term ratioed to the PTAT resistor forms VREF at 0.50 V, filtered by 3 pF of MIM. A cascoded OTA compares VREF with a divider tap. Its output current flows into an lv NMOS diode that the gate driver mirrors, and the pass device mirrors the driver current 750 times through a VIN-referenced diode at its gate. The OTA tail grows with a 1:19 sense copy of the pass current, limited to 60 I_P, so the internal poles rise with the load and the 100 nF output capacitor sets the dominant pole at every load without a Miller capacitor. A PTAT bleed into the pass gate, matched by a pedestal into the driver's diode, keeps the driver's leakage from turning the pass device on at no load. The bias lines PG and PC are bypassed to VIN and kept nearly free of capacitance to ground, so a fast VIN edge does not spike the copies of I_P.

The PTAT core, the reference and the error amplifier are drawn (layout/core.py) with the PTAT's 1:8 pair as a common centroid, the OTA input pair cross-coupled, matched mirrors interdigitated with dummies and the two resistor rows facing each other. Every row of the specification is simulated with these three cells extracted and the bias network and the pass block as schematics with wire loads.

![Drawn core: ptat, vref and erramp](doc/core_layout.png)

```
 VIN ──┬──────────────┬───────────────┬─────────────────────┬─────────────┐
       │              │               │                     │             │
   ┌───┴───┐ I_P  ┌───┴───┐ tail  ┌───┴────┐ GATE  ┌────────┴───────┐     │
   │ ptat  ├─────►│ bias  ├──────►│ erramp ├──────►│ pass           │     │
   │ start │      │       │       │ OTA +  │ TAIL  │ PMOS, divider, ├──── VOUT ── 100 nF
   └───┬───┘      └───────┘       │ driver │◄──────┤ tap mux, PD    │         + ESR
       │ I_P      ┌───────┐ VREF  │        │  FB   └───┬─────┬──────┘
       └─────────►│ vref  ├──────►│        │◄──────    │     │
                  └───────┘       └────────┘       TRIM[2:0] PD
```

## Ports

The macro has the ports below. PD and TRIM are CMOS inputs at input level with no internal pull, so they must be driven or tied.

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.5 to 3.3 V | input from the storage capacitor |
| VOUT | output | 1.20 V | regulated output, 100 nF external, 10 to 100 mOhm ESR |
| VSS | ground | 0 V | ground and substrate |
| PD | input | VIN or VSS | high shuts the regulator down |
| TRIM2, TRIM1, TRIM0 | input | VIN or VSS | static tap code, TRIM2 the MSB, VOUT = 1.20 V x (1 + 0.035 (code - 3.5)) |

## Results

The table gives the worst figure of each row of the specification over the corners of the limits file (tt at 1.8 V and 27 C, slow_cold ss at 1.5 V and 0 C, fast_hot ff at 3.3 V and 70 C) and, for the trim rows, over 10 mismatch samples at each corner. Every figure is from the schematic (no layout is drawn yet) and was made by one run of `bash .ci/run` (which runs `signoff run signoff/keireg.toml` whole) in a clean clone with the circuits and benches as committed here, in 12 minutes on 8 cores. Its verdict was SIGNOFF OPEN: every binding row is met except model_agreement, whose model is not built.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical, output error after trim | at most 5 % | 1.46 % | tt |
| function, output error after trim | at most 5 % | 1.50 % | slow_cold |
| startup, PTAT current after ramp and PD pulse | at least 5 nA | 13.8 nA | slow_cold |
| vout_trimmed_min | at least 1.14 V | 1.160 V | slow_cold, sample 8 |
| vout_trimmed_max | at most 1.26 V | 1.229 V | tt, sample 1 |
| untrimmed_spread (stretch) | at most 12 % | 13.2 %, missed | slow_cold, sample 4 |
| line_regulation | at most 10 mV/V | 2.39 mV/V | fast_hot |
| ground_current | at most 500 nA | 203 nA | tt, 1.8 V |
| ground_current_stretch | at most 250 nA | 203 nA | tt, 1.8 V |
| pd_current | at most 30 nA | 0.57 nA | fast_hot, 3.3 V, 70 C |
| wakeup_time | at most 2 ms | 1.21 ms | slow_cold, 20 uA |
| wakeup_peak | at most 1.30 V | 1.224 V | slow_cold, no load |
| phase_margin | at least 45 deg | 82.7 deg | fast_hot, 10 mOhm, no load |
| undershoot | at most 50 mV | 30.8 mV | slow_cold |
| psrr_stretch (stretch) | at least 40 dB | 31.9 dB, missed | slow_cold |
| model_agreement | at most 5 mV | not built | |

The block benches were run at tt alone, with `make blocks` (schematic). They give I_P = 19.98 nA with a VIN slope of 0.14 %/V, VREF = 0.5002 V with 19.8 ppm/K and 0.49 mV/V, and, for the amplifier at 0, 1 and 20 uA, a gain from FB to the pass gate of 209, 19 and 11 with the OTA pole at 304, 370 and 869 kHz and the pass-gate pole at 1.24, 23.4 and 220 kHz. The pass block holds K = 500 within 0.6 % and the eight tap ratios within 0.0002 %.

## Use

Two commands cover the work:

| Command | What it does |
|---|---|
| `make sim` | runs every regulator bench at typical (tt, 1.8 V, 27 C) and prints its figures |
| `make test` | runs what CI runs: the pytest cases of the measurement code, then `signoff run signoff/keireg.toml` over all corners and mismatch samples, then prints signoff/pending |

`make gmid` writes the gm/ID tables of the four MOS devices to build/gmid/ at tt, ss and ff, and `make blocks` runs the block benches of the PTAT, the reference, the error amplifier and the pass block at typical.

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with the packages of requirements.txt, and signoff, the sign-off tool that judges every row of the specification at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and keireg.spice, the top of instances only |
| benches/ | ngspice decks of the regulator, and the block benches in benches/blocks/ |
| tools/ | gm/ID sweep, production trim, wake-up and function commands, measurement code |
| tests/ | pytest cases of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, design failures and figures |
