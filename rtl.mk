PDK_ROOT ?= /opt/pdk
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
IVERILOG ?= iverilog
VVP ?= vvp

RTL_SOURCES := $(wildcard rtl/*.sv)
CLOCK_GATE_MODEL := build/rtl/sg13g2_lgcp_1.v
CELL_MODELS := $(CLOCK_GATE_MODEL) $(STDCELL_VERILOG)/sg13g2_udp.v
LOGIC_CASES := power_up en_pulse residual reset
LOGIC_SUPPORT := tests/logic/channel.sv tests/logic/scoreboard.sv tests/logic/harness.svh

.PHONY: rtl logic-cases

rtl: build/rtl/trim_logic.vvp

# Icarus stops at timing constructs of other cells in the kit's library, so only the clock gate is
# taken from it.
$(CLOCK_GATE_MODEL): $(STDCELL_VERILOG)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	{ echo '`timescale 1ns/10ps'; awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $<; } > $@
	@grep -q '^endmodule' $@ || { echo "no sg13g2_lgcp_1 in $<"; rm -f $@; exit 1; }

build/rtl/trim_logic.vvp: $(RTL_SOURCES) $(CELL_MODELS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_logic -o $@ $(RTL_SOURCES) $(CELL_MODELS)

build/logic/%.vvp: tests/logic/%.sv $(LOGIC_SUPPORT) $(RTL_SOURCES) $(CELL_MODELS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -I tests/logic -s $* -o $@ $< $(filter %.sv,$(LOGIC_SUPPORT)) $(RTL_SOURCES) $(CELL_MODELS)

logic-cases: $(LOGIC_CASES:%=build/logic/%.vvp)
	@status=0; for case in $(LOGIC_CASES); do \
		$(VVP) -n build/logic/$$case.vvp > build/logic/$$case.log 2>&1; \
		closing=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/logic/$$case.log | tail -n 1); \
		grep '^worst residual' build/logic/$$case.log; \
		echo "$$case: $${closing:-no closing line}"; \
		echo "$$closing" | grep -q ', 0 failed$$' || status=1; \
	done; exit $$status

# command benches of the sign-off; each log goes to the run folder that signoff gives
BENCH_CASES := power_up en_pulse residual
RUN_FOLDER ?= $(or $(SIGNOFF_DIR),build/logic)

.PHONY: logic-bench reset-bench

logic-bench: $(BENCH_CASES:%=build/logic/%.vvp)
	@total=0; for case in $(BENCH_CASES); do \
		$(VVP) -n build/logic/$$case.vvp > $(RUN_FOLDER)/$$case.log 2>&1 || { echo "$$case did not finish"; exit 1; }; \
		closing=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(RUN_FOLDER)/$$case.log | tail -n 1); \
		[ -n "$$closing" ] || { echo "$$case printed no closing line"; exit 1; }; \
		echo "$$case: $$closing"; \
		failed=$${closing##*, }; total=$$((total + $${failed% failed})); \
	done; echo "failures = $$total"

reset-bench: build/logic/reset.vvp
	@$(VVP) -n $< > $(RUN_FOLDER)/reset.log 2>&1 || { echo "reset did not finish"; exit 1; }
	@grep -E '^unknowns = [0-9]+$$' $(RUN_FOLDER)/reset.log || { echo "reset printed no unknowns line"; exit 1; }
