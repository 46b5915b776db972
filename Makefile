# Silvar LVDS receiver

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := prbs prbs800 trip delay dcd testmode testshift headroom cmfb_loop startup noise term comp
CROSSINGS := ss_hot_res_low ff_cold_res_high
CROSSING_BENCHES := prbs trip delay dcd testmode testshift headroom cmfb_loop startup noise comp
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

include tb/prbs.mk

.PHONY: all typ check corners mc crossings layout bathtub bist clean

all: tb

# whole receiver at tt receiving PRBS7, both common modes
typ: tb
	$(SIGNOFF) sim signoff/silvar.toml prbs --corner tt

# everything from source, then every configuration signed off whole
check: tb
	@command -v $(SIGNOFF) >/dev/null 2>&1 || { echo "check: signoff not found" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# every transistor bench at every corner, outside the whole run
corners: tb
	@for bench in $(BENCHES); do \
		for corner in $(CORNERS); do \
			$(SIGNOFF) sim signoff/silvar.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

# fixed-seed mismatch of the benches whose rows take samples
mc: tb
	$(SIGNOFF) sim signoff/silvar.toml trip --corner tt --samples 30
	$(SIGNOFF) sim signoff/silvar.toml testmode --corner tt --samples 30

layout bathtub bist:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

# every bench of a block at the resistor crossings that no corner holds
crossings: tb
	@for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			$(SIGNOFF) sim signoff/hand/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done
