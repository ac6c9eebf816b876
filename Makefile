# HEILA build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac dcgain noise power buffer startup tran trimstep

.PHONY: all typical gmid netlists test check signoff adc clean

all: typical

# figures at tt and the response plot
typical: gmid
	$(PYTHON) -m heila.report $(TYPICAL)

gmid: build/gmid/tt.csv

# regular netlists typed out by script
netlists:
	$(PYTHON) spice/gen_heila_gm.py
	$(PYTHON) spice/gen_heila_dac.py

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

# ADC sampling transient at three corners
adc:
	@for corner in tt ss_cold ff_hot; do \
	  echo "signoff sim adc --corner $$corner"; \
	  signoff sim signoff/heila.toml adc --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
