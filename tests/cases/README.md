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
| datasheet/ | a small project tree and CI run for the datasheet generator, described in its own README |
| harvester_cycle.dat | harvester bench wrdata layout, six vectors over 10 s, made by a short numpy script: VIN 2 V, PD released at 2, 6 and 8.5 s and asserted at 4.5 and 7.5 s, VOUT rising as 1.2 V (1 - exp(-t/10 ms)) after each release (2% settling 39.12 ms), 1 uA base load with 20 uA bursts at 2.5, 3.5 and 6.5 s dipping VOUT by 10, 20 and 15 mV and one at 8.51 s dipping 30 mV during wake-up, input current 0.3 uA above the load while released, so the cycles draw 7.25 and 3.95 uC and lose 0.75 and 0.45 uC |
| harvester_garbled.dat | the first 80 rows of that file with a time that is not a number |
| harvester_five_vectors.dat | the first 80 rows with the harvester vector left out |
| harvester_run/ | run.txt and figures.txt of a harvester run whose figures are those of harvester_cycle.dat |
| harvester_failed/ | run.txt and failure.txt of a harvester run that stopped with timestep too small |
| harvester_no_commit/ | the same run record without its commit line |
| harvester_figures_garbled/ | the same run record with regulation_s not a number |
| pins_run/ | commit and spec/pins/CORNER/command.log.txt (command.log, renamed because git ignores logs) of a pin bench run at the three corners, made by a short script: band edges 0.45 VIN (PD 0.40) less 0.01 a corner and 0.02 at 3.3 V, upper edges 0.48 plus 0.01 a corner and at 3.3 V, mid-level current highest at fast_hot and 3.3 V (TRIM 0.5 uA, PD 150 uA), so the recommended levels are 0.30 and 0.65 VIN (PD 0.25 and 0.65), and a PTAT current of 0.01 nA after the slow PD release at fast_hot and 3.3 V, a dead restart |
| pins_garbled/ | the same run with trim1_high_edge_3v3 not a number at fast_hot |
| pins_short/ | the same run without pd_current_ua_1v5 at tt |
| pins_no_commit/ | the same run whose commit file holds no commit |
| pins_three_vectors.dat | an ngspice wrdata file of three vectors where the pin bench writes sixteen |
| runtime/ci_times_good.txt | what .ci/run writes after make test: a wall line of 1083 s, a cores line and bash's two times lines (shell, then children), 122 min 43.365 s of CPU in all (122.7 min), on 8 cores |
| runtime/ci_times_garbled.txt | the same with the shell's line cut to one value |
| runtime/ci_times_no_wall.txt | the same without its wall line |
| crossings_corners.toml | a crossing configuration's corners cut to tt, ss_cold_1v5 and sf_hot |
| crossings_runs/ | crossings, mismatch and compare folders of make crossings, make mismatch and make compare at those two corners, made by a short script: every block figure except the erramp wake-up at ss_cold_1v5 (stopped by hand), a loop run from before the VIN of each code was printed, the trim at ss_cold_1v5 only, three mismatch samples at tt and slow_cold, and the drawn cells and the PTAT probe's psrr runs |
| crossings_loop_run/ | figures.csv and loop.commit of a later loop run at the two corners with the VIN of each code, code 7 raised to 1.700 V at ss_cold_1v5 and 20 uA |
| pins_ramps/ | commit and spec/pdslow/CORNER/command.log.txt of a make pdramps run at the three corners, written by hand: 50 ms ramps, code 4, the output 1.2 V after every release, I_P 20, 13.8 and 34 nA, output errors of hundredths of a percent |
| pins_ramps_dead/ | the same run with the PTAT dead after the first ramp at fast_hot and 3.3 V (I_P 0.011 nA, output error 2.4 %) |
| pins_ramps_garbled/ | the same run with the train's output error at slow_cold and 1.5 V not a number |
| pins_ramps_5ms/ | the same run with 5 ms ramps, which the record must refuse |
| pins_ramps_stopped/ | the same run whose fast_hot log ends with pdslow.py's message that ngspice stopped at 3.3 V |
| pins_ramps_cut/ | the same run whose tt log ends before the 3.3 V figures, with no message |
