# ==============================================================================
# Makefile: build, main record, checks and crossings of the converter
# ==============================================================================
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SFDR_OUT ?= build/signoff/dac.sim.sfdr
SFDR_TT  := $(SFDR_OUT)/spec/sfdr/tt
# crossings: every bench of analysis/crossings.py unless BENCHES names some
BENCHES  ?=

MODEL_PARAMS ?= build/model/tt/model.params

.PHONY: all requirements rtl layout flow flow-ports decks sfdr-tt model-check model-sweep model-static test signoff times check crossings clean

# main job: the SFDR record at tt and its spectrum
all: sfdr-tt

# The Python packages of requirements.txt are checked before anything is built, so that a
# missing one stops make at once rather than after the long record.
requirements:
	@$(PYTHON) -c 'import importlib.util, re, sys; \
	names = [re.split(r"[<>=!~;\[ ]", line.split("#")[0].strip())[0] for line in open("requirements.txt")]; \
	missing = [name for name in names if name and importlib.util.find_spec(name) is None]; \
	sys.exit("missing Python packages for $(PYTHON): " + " ".join(missing) + \
	         "\ninstall them with: $(PYTHON) -m pip install -r requirements.txt" if missing else 0)'

rtl:
	$(MAKE) -C rtl all

# dac_array's GDS and the extracted netlist that every bench simulates
layout:
	$(MAKE) -C layout all

# dac_logic through the stock flow in build/flow; the flow and reset benches read it
flow:
	bash flow/run.sh

# slack of the input and output groups of the routed logic, for the datasheet (outside CI)
flow-ports:
	RESULTS=build/flow/results/ihp-sg13g2/dac_logic/base openroad -exit -no_init -threads 1 flow/ports.tcl

decks:
	$(PYTHON) benches/chain.py
	$(PYTHON) benches/linearity_deck.py
	$(PYTHON) benches/latch_deck.py
	git diff --exit-code -- benches/steps.sp benches/ramp.sp benches/linearity.sp benches/latch.sp

# exits with signoff's own status; the spectrum is drawn whenever the record was written
sfdr-tt: requirements rtl layout
	@status=0; \
	$(PYTHON) analysis/signoff_sim.py signoff/dac.toml sfdr tt $(SFDR_OUT) || status=$$?; \
	if [ -f $(SFDR_TT)/period_means.csv ]; then \
	  $(PYTHON) analysis/plot_spectrum.py $(SFDR_TT)/period_means.csv doc/sfdr_tt.png "schematic, tt" \
	    || { echo "sfdr-tt: the spectrum was not drawn" >&2; [ $$status -ne 0 ] || status=1; }; \
	fi; \
	exit $$status

# the model's fit and the model alone at tt, on short runs (the sfdr bench's block run and
# warm-up); judged against the dnl, inl and sfdr rows; writes build/model/tt/model.params
model-check: rtl layout
	$(PYTHON) analysis/model_check.py build/model/check

# long records on the model (outside CI): SFDR over fin = b/256, b = 1..127
# (build/model/sweep/sfdr_fin.csv, doc/model_sfdr_fin.png), on the fit of the tt sfdr record
# that make sfdr-tt leaves in SWEEP_RUN, with the transistor SFDR as points. The points are fixed
# figures, those of the sfdr bench at tt in the .ci/run of commit 289c6e7, whose parameters drew
# the plot (SWEEP_RUN set to that run's folder; the model's parameters are those of the run of
# f71dbcd to every digit).
SWEEP_RUN ?= $(SFDR_TT)
SWEEP_POINTS := \
	--transistor "3/256:62.456:transistors, 3/256, 256-point period means" \
	--transistor "29/64:44.788:transistors, 29/64, 64-point continuous spectrum"

model-sweep:
	$(PYTHON) analysis/model_sweep.py $(SWEEP_RUN)/model.params --corner tt \
	  --source "parameters and points from the sfdr bench at tt, schematic blocks with the extracted array" \
	  $(SWEEP_POINTS)

# the 256-code static transfer on the model with the linearity bench's 16 draws at tt
model-static: layout
	signoff sim signoff/dac.toml linearity --corner tt --out build/model/linearity_tt -j 2
	$(PYTHON) analysis/model_static.py $(MODEL_PARAMS) build/model/linearity_tt

test:
	$(PYTHON) -m pytest -q tests

# every configuration, then the CPU time of each bench run and the total
signoff: rtl layout flow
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

check: rtl layout flow decks test signoff

# shortest bench of each block at the supply, temperature and passive crossings that the
# five corners leave out (outside CI); writes doc/crossings.md
crossings: rtl layout
	$(PYTHON) analysis/crossings.py $(BENCHES)

clean:
	rm -rf build
