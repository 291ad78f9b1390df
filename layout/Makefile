# ==============================================================================
# Makefile: dac_array layout from its Magic script, and its picture
# ==============================================================================
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OUT     := ../build/layout
PYTHON  ?= python3

.PHONY: all gds png clean

all: $(OUT)/dac_array.gds $(OUT)/dac_array_sim.spice

gds: $(OUT)/dac_array.gds

# every cell stays in memory: no .mag is written
$(OUT)/dac_array.gds: dac_array.tcl msb_order.tcl
	mkdir -p $(OUT)
	cd $(OUT) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/dac_array.tcl dac_array.gds </dev/null >magic.log 2>&1
	@grep -q "dac_array bbox" $(OUT)/magic.log || (cat $(OUT)/magic.log; exit 1)
	@grep "dac_array bbox" $(OUT)/magic.log

# the netlist that every bench simulates: Magic's extraction by signoff, fingers merged
# and the shorted dummy ring dropped (it would add 284 devices to every chain run)
$(OUT)/dac_array_sim.spice: $(OUT)/dac_array.gds merge_devices.py
	cd .. && signoff extract -D simulated= signoff/dac_array.toml dac_array >build/layout/extract.log 2>&1 \
	  || (cat build/layout/extract.log; exit 1)
	$(PYTHON) merge_devices.py ../build/extracted/dac_array.spice $@

# layout picture for the documentation
png: $(OUT)/dac_array.gds
	$(PYTHON_EXE) plot_layout.py $(OUT)/dac_array.gds ../doc/dac_array_layout.png

clean:
	rm -rf $(OUT)
