# ==============================================================================
# config.mk: dac_logic through the stock flow on ihp-sg13g2
# ==============================================================================
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>, from build/flow (flow/run.sh).
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dac_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dac_therm4.sv $(PROJECT_ROOT)/rtl/dac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# the kit's Liberty, as the project's own synthesis and cosimulation
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# 90 cells, 2,250 um2: the power ring wants a core of 100 um, 20 um inside the die
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.40

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# margin over the 5% derate, for the difference from a one-corner sign-off
export HOLD_SLACK_MARGIN  = 0.02
export SETUP_SLACK_MARGIN = 0.02

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
