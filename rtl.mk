PDK_ROOT ?= /opt/pdk
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

RTL_SOURCES := $(wildcard rtl/*.sv)
CLOCK_GATE_MODEL := build/rtl/sg13g2_lgcp_1.v
CELL_MODELS := $(CLOCK_GATE_MODEL) $(STDCELL_VERILOG)/sg13g2_udp.v
LOGIC_CASES := power_up en_pulse residual after_ready reset
LOGIC_SUPPORT := tests/logic/channel.sv tests/logic/scoreboard.sv tests/logic/harness.svh \
	tests/logic/channel_model.svh tests/logic/draws.svh
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/trim_logic/base
FLOW_SOURCES := flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl
ROUTED_SPICE := $(FLOW_WORK)/trim_logic.spice

.PHONY: rtl logic-cases

rtl: build/rtl/trim_logic.vvp $(ROUTED_SPICE)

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
BENCH_CASES := power_up en_pulse residual after_ready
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

# place and route through the kit's stock OpenROAD flow, which runs from synthesis again whenever
# the logic or its settings change. The flow runs its steps one at a time whatever -j the caller
# gave, since its floorplan targets race under a parallel make.
$(FLOW_RESULTS)/6_final.odb: $(RTL_SOURCES) $(FLOW_SOURCES)
	@test -d "$(FLOW_HOME)" || { echo "no flow at FLOW_HOME, $(FLOW_HOME)"; exit 1; }
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) --no-print-directory -j 1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
		WORK_HOME=$(abspath $(FLOW_WORK)) PDK_ROOT=$(PDK_ROOT) finish > $(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -n 30 $(FLOW_WORK)/flow.log; echo "the flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef: $(FLOW_RESULTS)/6_final.odb
	@test -s $@ || { echo "the flow wrote no $@"; exit 1; }

# the routed logic as a subcircuit of the kit's cells, for the sleep bench
$(ROUTED_SPICE): $(FLOW_RESULTS)/6_final.v flow/spice.py
	$(PYTHON) flow/spice.py $< $(STDCELL_SPICE) $@

.PHONY: flow-bench

flow-bench: $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef
	@$(PYTHON) flow/bench.py $(FLOW_WORK) $(RUN_FOLDER)
