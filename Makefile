# HEILA build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac dcgain noise power buffer startup tran trimstep

.PHONY: all setup typical plots gmid netlists test check signoff clean

all: typical

# python packages, once a change of requirements.txt
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# figures at tt and the response plot
typical: setup gmid
	$(PYTHON) -m heila.report $(TYPICAL)

# trimmed response at every corner against the mask
plots: setup
	signoff sim signoff/heila.toml cutoff --samples 0
	$(PYTHON) -m heila.report --plot tt ss_cold ff_hot

gmid: setup build/gmid/tt.csv

# regular netlists typed out by script
netlists:
	$(PYTHON) spice/gen_heila_gm.py
	$(PYTHON) spice/gen_heila_dac.py

build/gmid/tt.csv: heila/gmid.py heila/sim.py
	$(PYTHON) -m heila.gmid

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: gmid test signoff

clean:
	rm -rf build
