# HEILA build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac dcgain noise power buffer startup tran trimstep

.PHONY: all typical gmid netlists layout test check signoff clean

all: typical

# figures at tt and the response plot
typical: gmid
	$(PYTHON) -m heila.report $(TYPICAL)

gmid: build/gmid/tt.csv

# regular netlists typed out by script
netlists:
	$(PYTHON) spice/gen_heila_gm.py
	$(PYTHON) spice/gen_heila_dac.py

# drawn core, its two kit rules and its pictures
layout:
	$(PYTHON) layout/heila_dac.py build/layout/heila_dac.gds
	$(PYTHON) layout/heila_gm.py build/layout/heila_gm.gds
	$(PYTHON) layout/rules.py build/layout/heila_dac.gds build/layout/heila_gm.gds
	$(PYTHON) layout/plot.py build/layout/heila_dac.gds build/layout/heila_gm.gds

build/gmid/tt.csv: heila/gmid.py heila/sim.py
	$(PYTHON) -m heila.gmid

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: gmid test signoff

clean:
	rm -rf build
