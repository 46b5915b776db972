# PRBS7 checker testbench and reset test under Icarus

IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS ?= -g2012 -Wall -Wno-timescale
TB_BUILD ?= build/tb
CHECKER_RTL := rtl/prbs7_checker.sv

.PHONY: checker_bench checker_reset

$(TB_BUILD)/checker_bench.vvp: $(CHECKER_RTL) tb/checker_bench.sv
$(TB_BUILD)/checker_reset.vvp: $(CHECKER_RTL) tb/checker_reset.sv

$(TB_BUILD)/checker_bench.vvp $(TB_BUILD)/checker_reset.vvp:
	@command -v $(IVERILOG) >/dev/null 2>&1 || { \
		echo "$(basename $(@F)): $(IVERILOG) not found, install Icarus Verilog" >&2; \
		exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(basename $(@F)) -o $@ $^

# The figure line is required, because a bench that stops early prints none
# and must not pass for a zero.
checker_bench: $(TB_BUILD)/checker_bench.vvp
	@$(VVP) -n $< > $(TB_BUILD)/checker_bench.log; status=$$?; \
	cat $(TB_BUILD)/checker_bench.log; \
	[ $$status -eq 0 ] || { echo "checker_bench: $(VVP) exited with $$status" >&2; exit 1; }; \
	[ "$$(grep -cE '^failures = [0-9]+$$' $(TB_BUILD)/checker_bench.log)" -eq 1 ] || { \
		echo "checker_bench: no figure line" >&2; exit 1; }

checker_reset: $(TB_BUILD)/checker_reset.vvp
	@$(VVP) -n $< > $(TB_BUILD)/checker_reset.log; status=$$?; \
	cat $(TB_BUILD)/checker_reset.log; \
	[ $$status -eq 0 ] || { echo "checker_reset: $(VVP) exited with $$status" >&2; exit 1; }; \
	[ "$$(grep -cE '^unknowns = [0-9]+$$' $(TB_BUILD)/checker_reset.log)" -eq 1 ] || { \
		echo "checker_reset: no figure line" >&2; exit 1; }
