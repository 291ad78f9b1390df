# rtl/Makefile: synthesis of dac_logic onto sg13g2_stdcell and the Icarus build for d_cosim.
#   make synth  -> build/rtl/dac_logic_syn.v (gate level, typical Liberty)
#   make cosim  -> build/rtl/dac_logic_cosim.vvp (synthesised netlist on the kit's cell models)
#   make logic-bench  the self-checking bench, synthesised netlist into the converter model
#   make reset-test   the reset test on the synthesised and the routed netlist (make flow first)
#   TB_BUILD=DIR puts the benches' builds in DIR (the sign-off runs' own folders).
PDK_ROOT ?= /opt/pdk
STD      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB      := $(STD)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_V  := $(STD)/verilog/sg13g2_stdcell.v $(STD)/verilog/sg13g2_udp.v
BUILD    := ../build/rtl
SRC      := dac_therm4.sv dac_logic.sv
# Icarus prints this once for each edge-sensitive specify path with ifnone in the kit's cell
# models (68 lines). It ignores those timing paths, and the models carry no delay anyway (the
# wrapper sets the output delay), so the line is harmless: it alone is dropped below.
IFNONE   := sorry: ifnone with an edge-sensitive path is not supported.
TB_BUILD ?= $(BUILD)
MODEL    := ../model/dac_model.sv
PARAMS   ?= ../model/ideal.params
ROUTED   ?= ../build/flow/results/ihp-sg13g2/dac_logic/base/6_final.v
SYNTH_V  := $(BUILD)/dac_logic_syn.v

# iverilog -g2012, top $(1), output $@, sources $(2); drops the IFNONE lines of its log
define icarus
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s $(1) $(2) $(CELLS_V) > $@.log 2>&1; \
	  status=$$?; grep -vF '$(IFNONE)' $@.log || true; exit $$status
endef

.PHONY: all synth cosim clean logic-bench-build logic-bench reset-test-build reset-test
all: synth cosim
synth: $(BUILD)/dac_logic_syn.v
cosim: $(BUILD)/dac_logic_cosim.vvp

$(BUILD)/dac_logic_syn.v: $(SRC) synth.tcl
	mkdir -p $(BUILD)
	LIB=$(LIB) OUT=$@ STAT=$(BUILD)/dac_logic_stat.txt yosys -q -l $(BUILD)/synth.log -c synth.tcl

# The d_cosim module needs a timescale; the synthesised netlist carries none, so it is prefixed.
# The kit's cell models have zero delay: the output delay (fast Liberty clk-to-Q) is set on
# the d_cosim instance in spice/dac_logic_cosim.spice.
$(BUILD)/dac_logic_cosim.v: $(BUILD)/dac_logic_syn.v
	printf '`timescale 1ps/1ps\n' > $@
	cat $< >> $@

$(BUILD)/dac_logic_cosim.vvp: $(BUILD)/dac_logic_cosim.v $(CELLS_V)
	iverilog -g2012 -o $@ -s dac_logic $(BUILD)/dac_logic_cosim.v $(CELLS_V) > $(BUILD)/iverilog.log 2>&1; \
	  status=$$?; grep -vF '$(IFNONE)' $(BUILD)/iverilog.log || true; exit $$status

logic-bench-build: $(TB_BUILD)/tb_dac_logic.vvp
reset-test-build: $(TB_BUILD)/tb_reset_synth.vvp $(TB_BUILD)/tb_reset_routed.vvp

logic-bench: logic-bench-build
	vvp -n $(TB_BUILD)/tb_dac_logic.vvp +params=$(PARAMS)

reset-test: reset-test-build
	@echo "== synthesised netlist"; vvp -n $(TB_BUILD)/tb_reset_synth.vvp
	@echo "== routed netlist"; vvp -n $(TB_BUILD)/tb_reset_routed.vvp

$(TB_BUILD)/tb_dac_logic.vvp: tb_dac_logic.sv $(SYNTH_V) $(MODEL) $(CELLS_V)
	$(call icarus,tb_dac_logic,tb_dac_logic.sv $(SYNTH_V) $(MODEL))

$(TB_BUILD)/tb_reset_synth.vvp: tb_reset.sv $(SYNTH_V) $(CELLS_V)
	$(call icarus,tb_reset,tb_reset.sv $(SYNTH_V))

$(TB_BUILD)/tb_reset_routed.vvp: tb_reset.sv $(ROUTED) $(CELLS_V)
	$(call icarus,tb_reset,tb_reset.sv $(ROUTED))

# the routed netlist is the flow's (make flow at the project's root)
$(ROUTED):
	@echo "missing routed netlist $@: run make flow"; exit 1

clean:
	rm -rf $(BUILD)
