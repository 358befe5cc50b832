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
