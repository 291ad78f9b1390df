# rtl/Makefile: synthesis of dac_logic onto sg13g2_stdcell and the Icarus build for d_cosim.
#   make synth  -> build/rtl/dac_logic_syn.v (gate level, typical Liberty)
#   make cosim  -> build/rtl/dac_logic_cosim.vvp (synthesised netlist on the kit's cell models)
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

.PHONY: all synth cosim clean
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

clean:
	rm -rf $(BUILD)
