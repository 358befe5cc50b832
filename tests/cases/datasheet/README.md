# Datasheet test case

A small project tree for tests/test_datasheet.py. signoff/ holds trimmed copies of the configurations and limits (six keireg rows with two mismatch samples, and the drawn core row) and a short pending list. ci/ stands in for the build folder of a CI run, named so because git ignores build/. For the same reason the bench logs are kept as NAME.log.txt, and the test renames them in its copy of the tree.

| File | Contents |
|---|---|
| ci/signoff.commit | a placeholder commit, 0123456789abcdef0123456789abcdef01234567 |
| ci/signoff/keireg/spec/values.csv, table.md | rows of a real CI run of keireg, cut to samples 4 and 9 (vout_trimmed_min) and 1 and 6 (untrimmed_spread), so the least and greatest values stay those of the full run; the model_agreement lines are written for the test |
| ci/signoff/keireg/spec/trim/*/trim_search.log.txt | the Circuit, analysis and vout_code lines of six real trim searches |
| ci/signoff/keireg/spec/model/*/command.log.txt | model bench output written for the test, not simulated |
| ci/signoff/keireg/report.json | the real report cut to a few checks, items and notes |
| ci/signoff/keireg_core/ | the real drawn core run: values.csv, table.md and report.json cut to the drc, lvs, pex, lef, spec and faults checks |
| ci/signoff/*/netlists/*.spice | title lines only, named as signoff names extracted and schematic netlists |
| ci/signoff/keireg/spec/short/*/run.log.txt | short-circuit bench figures written for the test, not simulated: current limit 370, 690 and 860 uA at slow_cold, tt and fast_hot |
| ci/signoff/keireg/spec/wakeup/*/command.log.txt | wake-up bench figures written for the test, inrush 665 and 671 uA at tt (median 668), 368 to 830 uA over all runs |
| ci/signoff/keireg/spec/inputs_block/*/run.log.txt | inputs block figures written for the test: hysteresis, current between the rails and delay at each corner |
