# ==============================================================================
# Makefile: build, main record, checks and crossings of the converter
# ==============================================================================
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SFDR_OUT ?= build/signoff/dac.sim.sfdr
SFDR_TT  := $(SFDR_OUT)/spec/sfdr/tt
# crossings: every bench of analysis/crossings.py unless BENCHES names some
BENCHES  ?=

.PHONY: all rtl layout decks sfdr-tt test signoff times check crossings clean

# main job: the SFDR record at tt and its spectrum
all: sfdr-tt

rtl:
	$(MAKE) -C rtl all

# dac_array's GDS and the extracted netlist that every bench simulates
layout:
	$(MAKE) -C layout all

decks:
	$(PYTHON) benches/chain.py
	$(PYTHON) benches/linearity_deck.py
	git diff --exit-code -- benches/steps.sp benches/ramp.sp benches/linearity.sp

# The record's rows that print nothing yet (the model's) are listed as not judged; a
# missing sfdr_dbc or any other missed row fails, after the spectrum is drawn.
sfdr-tt: rtl layout
	@status=0; \
	$(PYTHON) analysis/signoff_sim.py signoff/dac.toml sfdr tt $(SFDR_OUT) --need sfdr_dbc || status=$$?; \
	if [ -f $(SFDR_TT)/period_means.csv ]; then \
	  $(PYTHON) analysis/plot_spectrum.py $(SFDR_TT)/period_means.csv doc/sfdr_tt.png "schematic, tt" || status=1; \
	fi; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

# every configuration, then the CPU time of each bench run and the total
signoff: rtl layout
	@status=0; ran=""; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  ran="$$ran build/signoff/$$(basename $$config .toml)"; \
	  signoff run $$config || { status=1; break; }; \
	done; \
	echo "== CPU time of each bench run"; \
	$(PYTHON) analysis/bench_times.py $$ran || status=1; \
	exit $$status

# total CPU minutes of the last sign-off runs
times:
	@$(PYTHON) analysis/bench_times.py --total $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

check: rtl layout decks test signoff

# shortest bench of each block at the supply, temperature and passive crossings that the
# five corners leave out (outside CI); writes doc/crossings.md
crossings: rtl layout
	$(PYTHON) analysis/crossings.py $(BENCHES)

clean:
	rm -rf build
