# ==============================================================================
# Makefile: build, main record and checks of the converter
# ==============================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SFDR_TT := build/signoff/dac.sim.sfdr/spec/sfdr/tt

.PHONY: all rtl decks sfdr-tt test signoff check clean

# main job: the SFDR record at tt and its spectrum
all: sfdr-tt

rtl:
	$(MAKE) -C rtl all

decks:
	$(PYTHON) benches/chain.py
	$(PYTHON) benches/linearity_deck.py
	git diff --exit-code -- benches/steps.sp benches/ramp.sp benches/linearity.sp

sfdr-tt: rtl
	signoff sim signoff/dac.toml sfdr --corner tt
	$(PYTHON) analysis/plot_spectrum.py $(SFDR_TT)/period_means.csv docs/sfdr_tt.png "schematic, tt"

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  $(PYTHON) analysis/bench_times.py build/signoff/$$(basename $$config .toml) || exit 1; \
	done

check: rtl decks test signoff

clean:
	rm -rf build
