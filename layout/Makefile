# ==============================================================================
# Makefile: drawn blocks from their Magic scripts, and their pictures
# ==============================================================================
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OUT     := ../build/layout
PYTHON  ?= python3

.PHONY: all gds steer-gds png clean

STEER := dac_steer.tcl row_order.tcl steer_driver.tcl steer_switch.tcl dac_clkbuf.tcl
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

all: $(OUT)/dac_array.gds $(OUT)/dac_array_sim.spice $(OUT)/dac_steer_sim.spice $(OUT)/dac_load.gds

gds: $(OUT)/dac_array.gds

# every cell stays in memory: no .mag is written
$(OUT)/dac_array.gds: dac_array.tcl msb_order.tcl row_order.tcl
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

# the row is checked against the array's strap edge as it is drawn
steer-gds: $(OUT)/dac_steer.gds

$(OUT)/dac_steer.gds: $(STEER) $(OUT)/dac_array.gds
	cd $(OUT) && $(MAGIC) $(CURDIR)/dac_steer.tcl dac_steer.gds dac_array.gds </dev/null >steer.log 2>&1
	@grep -q "tail pins land" $(OUT)/steer.log || (cat $(OUT)/steer.log; exit 1)
	@grep "dac_steer bbox" $(OUT)/steer.log

# the netlist that every chain bench simulates: a tile's fingers are 16 copies in an MSB
# column, merged back into the schematic's devices
$(OUT)/dac_steer_sim.spice: $(OUT)/dac_steer.gds merge_row.py
	cd .. && signoff extract -D simulated= signoff/dac_steer.toml dac_steer >build/layout/steer_extract.log 2>&1 \
	  || (cat build/layout/steer_extract.log; exit 1)
	$(PYTHON) merge_row.py ../build/extracted/dac_steer.spice $@

$(OUT)/dac_load.gds: dac_load.tcl write_cell.tcl
	mkdir -p $(OUT)
	cd $(OUT) && $(MAGIC) $(CURDIR)/write_cell.tcl $(CURDIR)/dac_load.tcl dac_load dac_load.gds </dev/null >load.log 2>&1
	@grep -q "dac_load bbox" $(OUT)/load.log || (cat $(OUT)/load.log; exit 1)

# layout picture for the documentation
png: $(OUT)/dac_array.gds $(OUT)/dac_steer.gds
	$(PYTHON_EXE) plot_layout.py $(OUT)/dac_array.gds ../doc/dac_array_layout.png
	$(PYTHON_EXE) plot_layout.py $(OUT)/dac_steer.gds ../doc/dac_steer_layout.png 800 600

clean:
	rm -rf $(OUT)
