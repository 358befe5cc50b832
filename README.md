# keireg

keireg is a nanowatt low-dropout regulator hard macro in IHP SG13G2. It holds 1.20 V for the always-on logic of a harvester-powered sensor chip from a storage capacitor at 1.5 to 3.3 V, delivers 0 to 20 uA into a 100 nF board capacitor, and draws about 200 nA itself. A PD pin shuts it down, and three static trim pins pick one of eight output taps.

Every bias comes from one PTAT unit current I_P of 20 nA, set by a weak-inversion beta multiplier across an rhigh resistor. A cascoded copy of I_P in an lv PMOS diode plus a PTAT resistor term ratioed to the PTAT resistor forms VREF at 0.50 V. A cascoded OTA compares VREF with a divider tap. Its output current flows into an lv NMOS diode that the gate driver mirrors, and the pass device mirrors the driver current 500 times through a VIN-referenced diode at its gate. The OTA tail grows with a 1:30 sense copy of the pass current, limited to 20 I_P, so the internal poles rise with the load and the 100 nF output capacitor sets the dominant pole at every load without a Miller capacitor. A PTAT bleed into the pass gate, matched by a pedestal into the driver's diode, keeps the driver's leakage from turning the pass device on at no load.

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

@RESULTS@

## Use

Two commands cover the work:

| Command | What it does |
|---|---|
| `make sim` | runs every regulator bench at typical (tt, 1.8 V, 27 C) and prints its figures |
| `make test` | runs what CI runs: the pytest cases of the measurement code, then `signoff run signoff/keireg.toml` over all corners and mismatch samples, then prints signoff/pending |

`make gmid` writes the gm/ID tables of the four MOS devices to build/gmid/ at tt, ss and ff, and `make blocks` runs the block benches of the PTAT, the reference and the error amplifier at typical.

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
