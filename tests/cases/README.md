# Test cases

Inputs written for the measurement tests.

| File | Contents |
|---|---|
| wakeup_first_order.dat | ngspice wrdata layout, two vectors: VOUT rising as 1.2 V (1 - exp(-t/0.2 ms)) from 1 ms, and a supply current of -100 uA exp(-t/0.2 ms) - 1 uA; made by a short numpy script, so the 2% settling time is 0.2 ms ln 50 = 0.782 ms |
| ngspice_values.txt | an ngspice log excerpt with measure lines, an echo line and a repeated name |
| ngspice_garbled.txt | the same log cut short, with a value that is not a number |
| probe_top.spice | a two-block top (demo) with one instance line continued, for the probe test |
| probe_blocks.spice | empty definitions of that top's three blocks |
| probe_split.inc | its probe as it should be: VSS on 0, FB split into FBAMP and FBTAP, a source and a monitor added |
| probe_swapped.inc | a probe that must fail: two of Xamp's nets swapped and Xdiv left out |
| figures_good.csv | three rows of a make target's figures.csv (run folder, figure, value) |
| figures_short_row.csv | a figures.csv whose second row has no value |
| figures_nan.csv | a figures.csv holding nan |
| curves_run/ | a curves run folder made by a short numpy script: run.txt, VOUT against VIN rising 2 mV/V from 1.5 to 3.3 V through 1.206, 1.203 and 1.197 V at 1.8 V for 0, 1 and 20 uA, first-order wake-ups, single-pole (0 uA, 1000 with a 10 Hz pole) and two-pole (10 Hz and 10 kHz) loop gains, a rejection of 60 dB falling above 1 kHz, and VOUT over 0 to 70 C |
| curves_model/ | a model VOUT against VIN for 1 uA only, 0.5 mV above the run's curve |
| curves_no_commit/ | a run.txt without its commit line |
| curves_garbled.csv | a VOUT against VIN table with a value that is not a number |
| curves_nan.csv | the same table holding nan |
| curves_short_row.csv | the same table with a row of one value |
| curves_swapped_header.csv | the same table with its two columns named in the wrong order |
| transfer_block_good.txt | the figure lines of one transfer block run at tt (extracted core), FB steps at 0, 1 and 20 uA and three supplies |
| transfer_block_garbled.txt | the same lines with one step missing and the on-resistance not a number |
