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

The table gives the worst figure of each row over the corners of the limits file (tt at 1.8 V and 27 C, slow_cold ss at 1.5 V and 0 C, fast_hot ff at 3.3 V and 70 C) and, for the trim rows, over 10 mismatch samples at each corner. Every figure comes from one run of `bash .ci/run` in a clean clone with an empty HOME, at commit a5ffede, which took 12.5 minutes on 8 cores and 86 CPU-minutes in all (user time, simulations included). In that run ptat, vref and erramp were simulated extracted from their drawn layout, and bias and pass as schematics with wire loads. keireg_core ended SIGNOFF PASS (DRC, LVS and extraction of the three cells, core_startup 13.6 nA at slow_cold on the extracted PTAT), and keireg ended SIGNOFF OPEN: every binding row is met except model_agreement, whose model is not built. Both planted faults were caught.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical, output error after trim | at most 5 % | 2.56 % | tt |
| function, output error after trim | at most 5 % | 2.56 % | tt |
| startup, PTAT current after ramp and PD pulse | at least 5 nA | 13.8 nA | slow_cold |
| vout_trimmed_min | at least 1.14 V | 1.181 V | slow_cold, sample 9 |
| vout_trimmed_max | at most 1.26 V | 1.230 V | fast_hot, sample 9 |
| untrimmed_spread (stretch) | at most 12 % | 12.02 %, missed | slow_cold, sample 1 |
| line_regulation | at most 10 mV/V | 3.52 mV/V | fast_hot |
| ground_current | at most 500 nA | 202 nA | tt, 1.8 V |
| ground_current_stretch | at most 250 nA | 202 nA | tt, 1.8 V |
| pd_current | at most 30 nA | 0.55 nA | fast_hot, 3.3 V, 70 C |
| wakeup_time | at most 2 ms | 0.77 ms | slow_cold, 20 uA |
| wakeup_peak | at most 1.30 V | 1.223 V | tt, no load |
| phase_margin | at least 45 deg | 68.1 deg | fast_hot, 10 mOhm, no load |
| undershoot | at most 50 mV | 9.3 mV | slow_cold |
| psrr_stretch (stretch) | at least 40 dB | 40.2 dB | fast_hot |
| model_agreement | at most 5 mV | not built | |

The load bench of the same run gave a load error (load_step_mv) of 8.6, 9.3 and 7.9 mV at tt, slow_cold and fast_hot.

The block figures of the drawn cells at tt, schematic against extracted, the crossing runs and the 30-sample mismatch run of the trim are in doc/crossings.rst, each naming its run.

## Use

Two commands cover the work:

| Command | What it does |
|---|---|
| `make sim` | runs every regulator bench at typical (tt, 1.8 V, 27 C) and prints its figures |
| `make test` | runs what CI runs: the pytest cases, `make layout`, then `signoff run` on signoff/keireg_core.toml (DRC, LVS and extraction of the drawn core, start-up of the extracted PTAT) and on signoff/keireg.toml (every row over all corners and mismatch samples, core extracted), then prints signoff/pending |

Further targets:

| Command | What it does |
|---|---|
| `make layout` | draws ptat, vref, erramp and the placed core into build/gds/ (layout/core.py) |
| `make blocks` | runs the block benches of the PTAT, the reference, the error amplifier and the pass block at typical |
| `make gmid` | writes the gm/ID tables of the four MOS devices to build/gmid/ at tt, ss and ff |
| `make crossings` | runs the block benches, the loop and the trim at the crossing corners of signoff/crossings.toml (schematic); `CROSSING_BENCHES=trim` runs one bench again |
| `make mismatch` | runs the trim with 30 mismatch samples at tt and slow_cold, core extracted |
| `make compare` | runs the drawn cells' block benches at tt on schematic and extracted, and the psrr bench with and without its PTAT monitor |
| `python3 tools/crossings.py` | writes doc/crossings.rst from the last three runs |

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with the packages of requirements.txt, and signoff, the sign-off tool that judges every row of the specification at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and keireg.spice, the top of instances only |
| benches/ | ngspice decks of the regulator, and the block benches in benches/blocks/ |
| layout/ | core.py, the gdstk script that draws the core from the kit's PCells |
| tools/ | gm/ID sweep, production trim, wake-up, function, line-step and monitor commands, measurement code, the crossing record's generator |
| tests/ | pytest cases of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (keireg, keireg_core, crossings), the copies of the locked limits, and the pending list |
| doc/ | design review, design failures, the crossing record and figures |
