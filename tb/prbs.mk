# PRBS testbench for ngspice d_cosim

IVERILOG ?= iverilog
IVERILOG_FLAGS ?= -g2012 -Wall -Wno-timescale
TB_BUILD ?= build/tb
PRBS_SOURCES := rtl/prbs7_checker.sv tb/prbs_bench.sv

.PHONY: tb
tb: $(TB_BUILD)/prbs_bench.vvp

$(TB_BUILD)/prbs_bench.vvp: $(PRBS_SOURCES)
	@command -v $(IVERILOG) >/dev/null 2>&1 || { \
		echo "tb: $(IVERILOG) not found, install Icarus Verilog" >&2; \
		exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s prbs_bench -o $@ $(PRBS_SOURCES)

