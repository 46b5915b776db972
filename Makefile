# Silvar LVDS receiver

SIGNOFF ?= signoff
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
# the model bench runs under signoff and takes its Python from here
export PYTHON_EXE := $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := prbs prbs800 trip delay dcd testmode testshift headroom cmfb_loop startup noise term comp \
	standby wake wake_open idle idle_open idle_window
CROSSINGS := ss_hot_res_low ff_cold_res_high
CROSSING_BENCHES := prbs trip delay dcd testmode testshift headroom cmfb_loop startup noise comp \
	standby wake wake_open idle idle_open idle_window
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SHORT_BENCHES := trip delay dcd testmode testshift headroom cmfb_loop

include tb/prbs.mk
include tb/checker.mk

.PHONY: all typ check test python gds plots corners mc crossings layout bathtub bist clean

all: tb

# whole receiver at tt receiving PRBS7, both common modes
typ: tb gds
	$(SIGNOFF) sim signoff/silvar.toml prbs --corner tt

# the Python packages that the layout script, the model, its tests and the
# plots import, from PyPI where one is missing
PYTHON_PACKAGES := numpy scipy pytest matplotlib klayout
python:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib, klayout.db" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet $(PYTHON_PACKAGES)
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib, klayout.db"

# the drawn core, GDS only
gds: python
	$(PYTHON) layout/core.py build/layout

# the committed plots of doc/: the drawn core, then the curves from runs at
# tt and every corner (about 10 minutes)
plots: tb gds
	$(PYTHON) doc/plot_layout.py doc/core_layout.png
	$(PYTHON) doc/plot_curves.py

# the model's waveform code, fit and figures
test: python
	$(PYTHON) -m pytest -q tests

# everything from source, then every configuration signed off whole. The
# configurations run side by side, each into its own log, which is printed
# once all have ended.
check: tb gds test
	@command -v $(SIGNOFF) >/dev/null 2>&1 || { echo "check: signoff not found" >&2; exit 1; }
	@mkdir -p build/check; pids=""; \
	for config in $(CONFIGS); do \
		log=build/check/$$(basename $$config .toml).log; \
		( start=$$(date +%s); $(SIGNOFF) run $$config > $$log 2>&1; status=$$?; \
		  echo "== $$config took $$(( $$(date +%s) - start )) s, exit $$status" >> $$log; \
		  exit $$status ) & \
		pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		cat build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$failed

# every transistor bench at every corner, outside the whole run
corners: tb gds
	@for bench in $(BENCHES); do \
		for corner in $(CORNERS); do \
			$(SIGNOFF) sim signoff/silvar.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

# fixed-seed mismatch of the benches whose rows take samples
mc: tb gds
	$(SIGNOFF) sim signoff/silvar.toml trip --corner tt --samples 30
	$(SIGNOFF) sim signoff/silvar.toml testmode --corner tt --samples 30
	$(SIGNOFF) sim signoff/silvar.toml headroom --corner ss_hot --samples 30
	$(SIGNOFF) sim signoff/silvar.toml headroom --corner ff_hot --samples 30
	$(SIGNOFF) sim signoff/silvar.toml delay --corner ss_hot --samples 30
	$(SIGNOFF) sim signoff/silvar.toml idle_window --corner tt,ss_hot,ff_cold,ff_hot --samples 30

# the drawn core: DRC, LVS and its own rows, then the short benches of the
# receiver on its extraction at tt
layout: tb gds
	$(SIGNOFF) run signoff/core.toml
	@for bench in $(SHORT_BENCHES); do \
		$(SIGNOFF) sim signoff/silvar.toml $$bench --corner tt || exit 1; \
	done

# BER against the sampling instant from the model, at every corner
bathtub: gds
	$(PYTHON) model/bathtub.py

# the checker's bench, reset test and OpenROAD run
bist: checker_bench checker_reset
	bash flow/run.sh

clean:
	rm -rf build

# every bench of a block at the resistor crossings that no corner holds
crossings: tb gds
	@for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			$(SIGNOFF) sim signoff/hand/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done
	$(SIGNOFF) sim signoff/hand/crossings.toml delay --corner ss_hot_res_low --samples 30
