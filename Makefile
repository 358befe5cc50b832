# ------------------------------------------------------------------------------
# Makefile  keireg simulation, tables and checks
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/keireg.toml
CONFIGS := signoff/keireg_core.toml signoff/keireg.toml
BENCHES := function trim linestep startup line iq pd wakeup loop load psrr model
BLOCKS  := ptat_block vref_block erramp_block pass_block transfer_block

.PHONY: all gmid model sim typical blocks layout test pytest signoff clean

all: test

# gm/ID tables
gmid:
	$(PYTHON) tools/gmid.py --corner tt
	$(PYTHON) tools/gmid.py --corner ss
	$(PYTHON) tools/gmid.py --corner ff

# drawn core, GDS of ptat, vref, erramp and core
layout:
	$(PYTHON) layout/core.py --out build/gds

# Verilog-A model, loaded by every simulation of the configuration
model: build/keireg.osdi

build/keireg.osdi: model/keireg.va
	@mkdir -p build
	openvaf model/keireg.va -o $@

# the regulator doing its job at typical: trim, PD release, load and VIN steps
sim: model
	signoff sim $(CONFIG) function --corner tt

# every regulator bench at typical, a line each as it finishes
typical: model
	@mkdir -p build/typical; status=0; \
	for bench in $(BENCHES); do \
	  start=$$(date +%s); \
	  if signoff sim $(CONFIG) $$bench --corner tt --out build/typical/$$bench > build/typical/$$bench.txt 2>&1; \
	  then verdict=done; else verdict=failed; status=1; fi; \
	  echo "$$bench $$verdict in $$(( $$(date +%s) - start )) s"; \
	  grep -v '^Not a sign-off' build/typical/$$bench.txt | sed 's/^/  /'; \
	done; exit $$status

# block benches at typical
blocks: model
	@for bench in $(BLOCKS); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# what CI runs: every configuration, then the pending list whatever the verdict
# The commit is kept for the datasheet's naming of the run; nothing checks it.
test: pytest layout model
	@git rev-parse HEAD > build/signoff.commit 2>/dev/null || rm -f build/signoff.commit; \
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Crossing and mismatch runs, by hand
# ------------------------------------------------------------------------------
# Each run keeps its folder under build/crossings or build/mismatch. figures.csv
# there holds every "name = number" line of every run, and commit (BENCH.commit
# under build/crossings) the commit that was checked out.

CROSSINGS        := signoff/crossings.toml
CROSSING_CORNERS := ss_cold_1v5,ss_cold_3v3,ff_hot_1v5,ff_hot_3v3,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot_passives_bcs,ff_cold_passives_wcs
FIGURES           = for log in $(1)/*/spec/*/*/run.log $(1)/*/spec/*/*/command.log; do \
	  [ -f "$$log" ] || continue; run=$${log\#$(1)/}; run=$${run%/*.log}; \
	  awk -v run="$$run" '/^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+ *$$/ { sub(/ *= */, " "); print run "," $$1 "," $$2 }' "$$log"; \
	done > $(1)/figures.csv

.PHONY: crossings mismatch compare curves plots datasheet harvester pins pdramps

# block benches, the loop at 0 and 20 uA and trim at every crossing corner
# One bench can be run again alone (make crossings CROSSING_BENCHES=trim); each
# keeps the commit it ran at in build/crossings/BENCH.commit.
CROSSING_BENCHES ?= ptat_block vref_block pass_block trim loop erramp_block

crossings:
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench"; \
	  git rev-parse HEAD > build/crossings/$$bench.commit; \
	  at=""; [ $$bench = loop ] && at="--at iload=0,20u --at esr=0.1"; \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) $$at -j 3 \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 || status=1; \
	done; \
	$(call FIGURES,build/crossings); \
	grep -h 'ngspice: \|command of bench' build/crossings/*.txt; exit $$status

# trim with 30 mismatch samples at tt and slow_cold
mismatch: model
	@rm -rf build/mismatch; mkdir -p build/mismatch; git rev-parse HEAD > build/mismatch/commit; \
	status=0; \
	for corner in tt slow_cold; do \
	  echo "$$corner"; \
	  signoff sim $(CONFIG) trim --corner $$corner --samples 30 -j 4 \
	    --out build/mismatch/$$corner > build/mismatch/$$corner.txt 2>&1 || status=1; \
	done; \
	$(call FIGURES,build/mismatch); exit $$status

# drawn cells at tt, schematic against extracted, and psrr without the PTAT probe
compare: model
	@rm -rf build/compare; mkdir -p build/compare; git rev-parse HEAD > build/compare/commit; \
	status=0; \
	for bench in ptat_block vref_block erramp_block; do \
	  echo "$$bench"; \
	  signoff sim $(CROSSINGS) $$bench --corner tt --out build/compare/schematic_$$bench \
	    > build/compare/schematic_$$bench.txt 2>&1 || status=1; \
	  signoff sim $(CONFIG) $$bench --corner tt --out build/compare/extracted_$$bench \
	    > build/compare/extracted_$$bench.txt 2>&1 || status=1; \
	done; \
	echo psrr_probe; \
	signoff sim $(CONFIG) psrr_probe --corner tt,slow_cold,fast_hot -j 3 --out build/compare/psrr_probe \
	  > build/compare/psrr_probe.txt 2>&1 || status=1; \
	$(call FIGURES,build/compare); exit $$status

# ------------------------------------------------------------------------------
# Typical curves
# ------------------------------------------------------------------------------

# curves at tt, data in build/curves/spec/curves/tt; the model bench at tt adds
# the model's output against VIN
curves: model
	signoff sim $(CONFIG) curves --corner tt --out build/curves
	signoff sim $(CONFIG) model --corner tt --out build/model

# PNG figures of the last curves run into doc/
plots:
	$(PYTHON) tools/plots.py --run build/curves/spec/curves/tt --out doc

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# doc/datasheet.rst, the README's results and its time table from the last CI run
datasheet:
	$(PYTHON) tools/datasheet.py
	$(PYTHON) tools/runtime.py

# ------------------------------------------------------------------------------
# Harvester cycle
# ------------------------------------------------------------------------------

# charge-and-PD cycle on the model at tt, record and figure into doc/
harvester: model
	@rm -rf build/harvester; status=0; \
	signoff sim $(CONFIG) harvester --corner tt --out build/harvester || status=1; \
	$(PYTHON) tools/harvester.py --record build/harvester/spec/harvester/tt --doc doc || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Pin bench
# ------------------------------------------------------------------------------

# PD and TRIM pin bench at the three corners, and its record
pins: model
	@status=0; signoff sim $(CONFIG) pins --corner tt,slow_cold,fast_hot -j 2 --out build/pins > build/pins.txt 2>&1 || status=1; \
	git rev-parse HEAD > build/pins/commit; \
	[ -z "$$(git status --porcelain -- circuits benches tools)" ] || echo "with uncommitted changes in circuits, benches or tools" >> build/pins/commit; \
	grep -h 'command of bench' build/pins.txt; \
	$(PYTHON) tools/pins.py --record || status=1; exit $$status

# slow PD bench with 50 ms ramps at the three corners, recorded with the pins
pdramps: model
	@status=0; PDSLOW_RAMP_MS=50 PDSLOW_TRAINS=both signoff sim $(CONFIG) pdslow --corner tt,slow_cold,fast_hot -j 2 --out build/pdramps \
	  > build/pdramps.txt 2>&1 || status=1; \
	git rev-parse HEAD > build/pdramps/commit; \
	[ -z "$$(git status --porcelain -- circuits benches tools)" ] || echo "with uncommitted changes in circuits, benches or tools" >> build/pdramps/commit; \
	grep -h 'command of bench' build/pdramps.txt; \
	$(PYTHON) tools/pins.py --record || status=1; exit $$status
