# ------------------------------------------------------------------------------
# Makefile  keireg simulation, tables and checks
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/keireg.toml
CONFIGS := signoff/keireg_core.toml signoff/keireg.toml
BENCHES := function trim linestep startup line iq pd wakeup loop load psrr
BLOCKS  := ptat_block vref_block erramp_block pass_block

.PHONY: all gmid sim blocks layout test pytest signoff clean

all: test

# gm/ID tables
gmid:
	$(PYTHON) tools/gmid.py --corner tt
	$(PYTHON) tools/gmid.py --corner ss
	$(PYTHON) tools/gmid.py --corner ff

# drawn core, GDS of ptat, vref, erramp and core
layout:
	$(PYTHON) layout/core.py --out build/gds

# whole regulator at typical
sim:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# block benches at typical
blocks:
	@for bench in $(BLOCKS); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# what CI runs: every configuration, then the pending list whatever the verdict
test: pytest layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
