# HEILA build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac dcgain noise power buffer trimstep

.PHONY: all setup typical plots crossings gmid netlists layout test check signoff adc clean

all: typical

# python packages, once a change of requirements.txt
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# figures at tt and the response plot
typical: setup
	$(PYTHON) -m heila.report $(TYPICAL)

# datasheet plots from the last signoff run on heila.toml (make check)
plots: setup
	$(PYTHON) -m heila.plots

# each block's shortest bench at the crossings of the ranges, and the trim search at the
# passive crossings, once, outside CI
CROSSINGS := ss_cold_high ff_hot_low ss_passives_fast ff_passives_slow
CROSSING_BENCHES := gm buf bias dac trimstep
crossings: setup
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  echo "signoff sim tb/crossings.toml $$bench --corner $$corner --samples 0"; \
	  signoff sim tb/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$${bench}_$$corner.txt 2>&1; \
	  grep '^row ' build/crossings/$${bench}_$$corner.txt; \
	done; done
	signoff sim tb/crossings.toml cutoff --corner ss_passives_fast,ff_passives_slow --samples 0 \
	  --at vdd=1.2 --at temp=27 > build/crossings/cutoff_trim.txt 2>&1
	@grep '^row cutoff_trim_found_passives' build/crossings/cutoff_trim.txt

gmid: setup build/gmid/tt.csv

# regular netlists typed out by script
netlists:
	$(PYTHON) spice/gen_heila_gm.py
	$(PYTHON) spice/gen_heila_dac.py

# drawn core, its two kit rules and its pictures
layout: setup
	$(PYTHON) layout/heila_dac.py build/layout/heila_dac.gds
	$(PYTHON) layout/heila_gm.py build/layout/heila_gm.gds
	$(PYTHON) layout/rules.py build/layout/heila_dac.gds build/layout/heila_gm.gds
	$(PYTHON) layout/plot.py build/layout/heila_dac.gds build/layout/heila_gm.gds

build/gmid/tt.csv: heila/gmid.py heila/sim.py
	$(PYTHON) -m heila.gmid

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: gmid layout test signoff

# ADC sampling transient at three corners
adc:
	@for corner in tt ss_cold ff_hot; do \
	  echo "signoff sim tb/adc.toml adc --corner $$corner"; \
	  signoff sim tb/adc.toml adc --corner $$corner; \
	done

clean:
	rm -rf build
