# maesteer: 8-bit 1 GS/s segmented current-steering transmit DAC on IHP SG13G2

maesteer is an 8-bit, 1 GS/s current-steering DAC for the baseband of a sub-6 GHz transmitter,
built on the sg13_lv devices of IHP SG13G2 (1.08 to 1.32 V, -40 to 85 C). It delivers 4 mA
differential full scale into on-chip 50 ohm rsil loads. The code is split 4+4: the upper nibble
drives 15 segments of 16 unit sources and the lower nibble 15 single units, each through a
thermometer decoder in standard cells. NMOS differential switches are driven by a latched
high-crossing-point driver, so both switches of a pair are never off together: a precharged
slave evaluates only when its output must change, and a cross-coupled NAND pair raises one
gate before it lets the other fall (crossing at 91 to 94% of the swing). The unit-source
array and the output loads are drawn (layout/dac_array.tcl, layout/dac_load.tcl) and every
bench simulates their extracted netlists. The steering row (clock buffer, drivers and switch
pairs) is drawn too (layout/dac_steer.tcl), passes DRC and LVS and switches on its
extraction, but its driver cells and buses carry more wiring than the circuit takes, and on
the drawn row the converter fails the settling and function rows (section 2). The chain
benches simulate the row from its schematic with the wiring that the drawing aims at. A
real-number SystemVerilog model (model/dac_model.sv), fitted at each corner from the circuit's
own runs, serves system simulation; doc/datasheet.md is the datasheet. The architecture is
ported from 'Design of 8-bit 2 GHz Current-Steering DAC' to 130 nm: the clock drops from 2 GS/s
to 1 GS/s because the lv devices are slower, and the unit sources are sized for matching rather
than speed.

## 1. Block diagram

```
 d[7:0] --> input register (8 DFF, async reset to code 128)
             |-> d[7:4] -> 4-to-15 thermometer -> th_m[14:0] -+-> output register (30 DFF)
             '-> d[3:0] -> 4-to-15 thermometer -> th_l[14:0] -'        | dvdd, sg13g2_stdcell
 clk --+------------------------------------------------------------------'
       '-> dac_clkbuf --ck, ckb--> 30 x dac_driver (latch on clk rise, NAND-pair outputs) avdd
                               | gp, gn
                           30 x dac_switch (NMOS pair; MSB pair 16x the LSB pair), each
                               | tail   with its dac_neut_lsb or dac_neut_msb (gate to other output)
 vref -> dac_vi --i1,i2--> dac_bias --vcas--> dac_array (15 LSB units, 15 segments of 16,
                 i2 ------------------vcs-->            16 replica units on vcs)
                               outp/outn <- 2 x dac_load (rsil 50 ohm to avdd)
```

A code taken by the input register at clock edge n is decoded into the output register at n+1
and latched by the drivers at n+2.

## 2. Results

The table below gives each row's worst figure over the five corners (tt; ss_hot, ss and 1.08 V
at 85 C; ss_cold, ss and 1.08 V at -40 C; ff_cold, ff and 1.32 V at -40 C; ff_hot, ff and 1.08 V
at 85 C), with its corner. Every analog figure comes from ngspice on the schematic blocks with
the extracted dac_array and dac_load (Magic, capacitance only); the steering row is simulated
from its schematic with the wiring estimate that its drawing aims at (below). The model's figures come from
the real-number model fitted by the sfdr bench at each corner, the logic's from Icarus and the
stock OpenROAD flow. All come from one run: `bash .ci/run` (`signoff run` of signoff/dac.toml,
signoff/dac_array.toml and signoff/dac_steer.toml) on a clean clone of commit fdca9a7, empty
HOME. Linearity rows hold 16 fixed-seed mismatch samples a corner. The row sfdr_nyquist is
missed and stands in signoff/pending, so signoff/dac.toml ends SIGNOFF OPEN;
signoff/dac_array.toml ends SIGNOFF PASS, and signoff/dac_steer.toml SIGNOFF OPEN with its
crossing-spread row pending.

| row | limit | worst figure | corner | state | run |
|---|---|---|---|---|---|
| dnl | <= 0.5 LSB | 0.129 LSB | ss_cold | met | CI, linearity, 80 samples |
| inl | <= 0.75 LSB | 0.218 LSB | ss_cold | met | CI, linearity, 80 samples |
| fullscale | -3 to +3 % | +1.54 % | ff_hot | met | CI, linearity, 80 samples |
| settling | <= 0.9 ns | 0.777 ns (0.472 to 0.724 ns at the others) | ss_hot | met on the schematic row with its estimated wiring; fails on the drawn row at every corner (held-code clock ripple over 0.5 LSB) | CI, steps |
| function | 0 codes | 0 codes at every corner | all | met on the schematic row with its estimated wiring; fails on the drawn row at tt, ss_hot, ss_cold and ff_hot | CI, steps |
| function_typical | <= 0.5 LSB | 0.0719 LSB | tt | met | CI, ramp |
| sfdr | >= 45 dBc | 62.26 dBc (62.38 to 62.56 at the others) | ff_cold | met | CI, sfdr |
| power | <= 14 mW | 9.46 mW | tt | met | CI, sfdr |
| phase_margin | >= 55 deg | 82.95 deg | ff_hot | met | CI, loop |
| startup | <= 2 us | 0.165 us | ss_hot | met | CI, startup |
| model_agreement | <= 3 dB | 0.234 dB (0.001 to 0.231 at the others) | tt | met | CI, sfdr (model) |
| logic_bench | 0 checks | 0 | none | met | CI, logic |
| logic_reset | 0 outputs | 0 (synthesised and routed) | none | met | CI, reset |
| logic_setup_slack | >= 0 ns | 0.0289 ns | slow Liberty | met | CI, flow |
| logic_hold_slack | >= 0 ns | 0.1551 ns | fast Liberty | met | CI, flow |
| logic_route | 0 violations | 0 | none | met | CI, flow |
| tail_minimum (project) | >= 0.25 V | 0.424 V | ss_cold | met | CI, steps |
| cascode_margin (project) | >= 0 mV | 83.9 mV | ss_hot | met | CI, steps |
| driver_skew (project) | <= 10 ps | 1.065 ps (schematic row with estimated wiring; 31 to 50 ps between LSB and MSB slices on the extracted row) | ff_hot | met | CI, driver |
| latch_port_setup (project) | <= 130 ps | 121.6 ps | ss_cold | met | CI, latch |
| latch_port_hold (project) | <= 60 ps | 55.49 ps | ss_hot | met | CI, latch |
| segment_spread (dac_array, project) | <= 3 % | 1.0e-12 % (no mismatch) | tt | met | CI, array |
| crossing_spread (dac_steer, project) | <= 5 ps | 45.68 ps on the extracted row (three recorded attempts) | tt | missed, pending | CI, steer |
| sfdr_nyquist (project) | >= 50 dBc | 42.51 dBc (43.35 ss_cold, 43.15 ff_hot, 45.43 tt, 47.65 ff_cold) | ss_hot | missed, pending | CI, sfdr |
| model_error_nyquist (project) | <= 3 dB | 1.73 dB (1.01 to 1.56 at the others) | ss_hot | met | CI, sfdr (model) |
| sfdr_nyquist_model (stretch) | >= 42 dBc | 30.75 dBc (up to 50.81 at ff_cold; transistors 42.51 to 47.65 at 29/64) | ss_hot | missed | CI, sfdr (model) |
| settling_fast (stretch) | <= 0.6 ns | 0.777 ns (met only at ff_cold, 0.472 ns) | ss_hot | missed | CI, steps |
| fullscale_current (reported) | | 4.020 mA at tt (model fit) | | | CI, sfdr |
| logic_power (reported) | | 4.32 mW, typical Liberty, activity 0.5 | | | CI, flow |

The model's SFDR at 3/256 agrees with the transistors' 62.46, 62.56, 62.38, 62.26 and 62.47 dBc
(tt, ss_hot, ss_cold, ff_cold, ff_hot) within 0.24 dB. The model's fit, the long records on it
and what it leaves out are in doc/datasheet.md, section 10. The latch rows hold the driver
latch's setup and hold, referred to the clk port through dac_clkbuf at the same corner, to the
output delays that flow/constraint.sdc gives the logic.

The sfdr bench also runs a near-Nyquist record, 64 codes at 29/64 of the clock (453 MHz) after
a lead-in of its own last 20 codes and followed by its first code, in a chain run of its own
at XSPICE's trtol of 1, and prints the SFDR of the continuous output spectrum in
the first Nyquist zone. Its figures are withheld unless the lead-in's last period matches the
record's last period within 0.5 LSB. The table below gives that record and the step figures of
the warm-up at each corner, from the same CI run (schematic blocks with the extracted array and loads; the
model rows from the model fitted in the same run).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| continuous spectrum, first zone (dBc), row sfdr_nyquist >= 50 | 45.426 | 42.513 | 43.352 | 47.652 | 43.154 |
| period means (dBc) | 41.468 | 30.235 | 31.989 | 47.608 | 38.312 |
| ideal codes, continuous spectrum (dBc) | 55.801 | 55.801 | 55.801 | 55.801 | 55.801 |
| lead-in against record, last period (LSB), limit 0.5 | 0.103 | 0.028 | 0.040 | 0.003 | 0.012 |
| model, continuous spectrum (dBc) | 46.990 | 40.786 | 42.288 | 46.455 | 44.160 |
| model, period means (dBc) | 41.579 | 30.107 | 32.119 | 50.065 | 38.532 |
| model error (dB), row model_error_nyquist <= 3 | 1.564 | 1.727 | 1.064 | 1.197 | 1.006 |
| avdd power over the record (mW) | 13.8755 | 11.0215 | 11.0694 | 17.2719 | 11.4907 |
| nonlinear part of a step's period-mean error at full scale (LSB), budget 1 | 3.455 | 5.239 | 4.796 | 1.731 | 4.428 |
| mid-point spread, steps of 16 to 240 codes (ps), budget 2 | 8.08 | 13.82 | 11.74 | 4.12 | 9.74 |
| LSB-to-MSB skew at the output (ps) | -3.163 | -5.575 | -4.911 | -1.170 | -1.826 |
| wrong-way excursion of the 240-code steps (LSB) | 59.50 | 47.72 | 71.98 | 85.68 | 50.03 |
| 3/256, period means (dBc), row sfdr | 62.461 | 62.559 | 62.376 | 62.259 | 62.469 |
| 3/256, continuous spectrum (dBc) | 61.772 | 61.847 | 61.564 | 61.741 | 61.348 |
| 3/256, model error (dB), row model_agreement | 0.234 | 0.194 | 0.001 | 0.191 | 0.231 |
| model at 115/256 (dBc), stretch row >= 42 | 41.487 | 30.748 | 32.520 | 50.811 | 38.691 |
| avdd power, 3/256 record (mW) | 9.4577 | 7.5551 | 7.6170 | 11.7140 | 7.7696 |
| CPU of the bench (s) | 2305.68 | 2077.13 | 2135.33 | 2279.14 | 2174.39 |

The converter misses 50 dBc near Nyquist by 2.3 (ff_cold) to 7.5 dB (ss_hot). The third
harmonic (its image at bin 23) is set by the nonlinear part of a step's period-mean error, 1.7
to 5.2 LSB at full scale against a 1 LSB budget. Cause runs at tt (doc/failures.md) put about
half of it in the coupling between segment tails in the drawn array and the other half in the
switches' gate-drain overlap, whose wrong-way charge moves the output node in the gate edges;
the array's quads dealt so that side-by-side drain tracks are thermometer neighbours and the
neutralisation of every switch pair (0.27 fF a unit) are kept from earlier work. The record is
now followed by its own first code, so that its last period sees the drivers' data feedthrough
as the lead-in's last period does: the lead-in check passes at every corner (0.003 to 0.103 LSB;
ff_cold failed at 1.10 LSB before). The model, whose wrong-way pulse now has its own time, width
and size slope and whose delay follows the step's level, reads within 1.01 to 1.73 dB of the
transistors there, so model_error_nyquist is met. The analog supply takes 17.27 mW at ff_cold
during the near-Nyquist record, the tone that costs most, against 13.88 mW at tt.

The chain, driver and latch benches carry the steering row's estimated wiring
(spice/dac_steer_wiring.spice, attached by hierarchical name, since the row's schematic is
matched against its drawing): 0.36 pF on ck and 0.15 pF on ckb, 25 fF of bus a side, 0.3 fF a
copy on the drivers' internal nodes (0.15 fF on the master nodes, whose wiring sets the latch's
setup), the wiring that the drawing aims at. dac_clkbuf is resized for 1.0 pF on ck. Against
the CI run of 351f131, which carried no row wiring, settling at ss_hot moved from 0.713 to
0.777 ns and the power row from 8.25 to 9.46 mW. Every power figure here comes from the
schematic row with this estimate; the drawn row, whose clock and bus wiring exceed it, takes
more.

The steering row is drawn anew as compact copies (layout/dac_steer.tcl): a switch band at the
array's strap pitch, each LSB driver under its own pair, the ck and ckb spines, and a tier of
MSB drivers twice the pitch wide with dac_clkbuf at its centre, 207.8 x 134.0 um (27,842 um2,
against 62,607 um2 for the first drawing). It has no DRC error, matches its schematic in LVS,
and on its extraction every slice switches, but the LSB slices cross 292 to 306 ps after clk
and the MSB ones 256 to 261 ps at tt: crossing_spread is 45.68 ps against 5, after three
recorded attempts, and stands in signoff/pending. The drawing misses most of its wiring
budgets (doc/datasheet.md, section 8): 1.23 pF on ck against 1.0, 65 fF of bus a side against
25. On the drawn row, its extraction in the whole converter in place of the schematic and the
estimate, a held code carries clock ripple over 0.5 LSB at every corner, so the settling row
fails at every corner, and the function row fails at tt, ss_hot, ss_cold and ff_hot. The chain
benches keep the schematic row with the estimated wiring, and the row in the chain stands in
signoff/pending (doc/failures.md, DR-22 to DR-26 of doc/design_review.rst).

Two timing budgets of the architecture (not rows) are missed at the slow corners in the driver
bench: dac_clkbuf takes 109.5 ps at ss_hot and 110.0 ps at ss_cold against 100 ps (110 ps with
the row plan's 10 ps for the larger clock load), and latch and driver 232 to 233 ps from ck to
the gp/gn crossing against 200 ps; the settling and function rows that these budgets serve are
met on the schematic row with its estimated wiring. Five planted faults are caught: the wrong
strap in the array and an open ck tap in the row by LVS, the Miller-capacitor typo by the
phase-margin row, the off-by-one decoder by the logic bench, and a unit of segment 8 wired to
segment 7 in schematic and layout alike (LVS-clean) by `make model-check`. signoff/pending lists
the missed rows, the drawn row in the chain and the parts not built yet (the drawn reference and
core, power-down). doc/failures.md holds each failure met on the way and what was tried.

CI took 284.8 CPU-minutes in the run of fdca9a7, over its 240, and 3989 s of wall time on 8
cores (sfdr 182.9, steps 40.5, ramp 24.6, linearity 8.9, latch 8.1, the planted faults' own
runs 6.7, driver 5.9, flow 3.1, startup 2.0, steer 1.0, loop 0.5, logic 0.5); a 2-core machine
would need about 142 minutes against CI's 120. Part of it is the machine: benches that this
change does not touch ran 11 % (linearity) to 35 % (flow) slower than in the run of 351f131
(201.0 CPU-minutes). Runs side by side on one machine put the change's own cost at 12 % on the
sfdr bench at tt (the row's estimated wiring, the larger buffer, one code after the near-Nyquist
record) and 9 % on the steps bench at ss_hot. The CPU budget is unmet; the chain decks'
settings and saved nodes have not been revisited for it.

## 3. Use

Two commands do all the set-up on a fresh machine with the tools listed below:

| command | what it does |
|---|---|
| `make` | checks the Python packages of requirements.txt, builds the logic and the array layout, runs the sfdr bench at tt (both records) and writes the 3/256 spectrum to doc/sfdr_tt.png; it exits with `signoff sim`'s own status, which is 1 while the near-Nyquist rows stand in signoff/pending |
| `make check` | builds from source, runs the tests, then `signoff run` on every configuration in signoff/ |

Other targets, outside CI:

| command | what it does |
|---|---|
| `make model-check` | the model's fit and the model alone at tt on short runs (the sfdr bench's block run and whole-chain warm-up, no record), judged against the dnl, inl and sfdr rows; writes build/model/tt/model.params |
| `signoff sim signoff/dac.toml sfdr --corner tt -D record=tone -D tone=27` | the warm-up and a near-Nyquist record alone at another tone (b/64 of the clock) |
| `make model-sweep` | SFDR over fin = b/256 (b = 1 to 127) on the model fitted by model-check; writes doc/model_sfdr_fin.png |
| `make model-static` | the 256-code static transfer on the model with the 16 mismatch draws of the linearity bench at tt |
| `make flow` | dac_logic through the stock OpenROAD flow on ihp-sg13g2 in build/flow (also a step of `make check`) |
| `make crossings` | the shortest bench of each block at the supply, temperature and passive crossings that the five corners leave out; writes doc/crossings.md |

The project needs `signoff`, the sign-off command of this machine. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not yet met and every part not yet built.
Other tools: ngspice 45, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
($FLOW_HOME, default /opt/orfs/flow), Magic, the IHP SG13G2 kit under $PDK_ROOT, and Python 3
with the packages of requirements.txt (numpy, matplotlib, pytest), installed by
`python3 -m pip install -r requirements.txt`. `make` checks them first and stops with that
command if one is missing, and .ci/run installs them. The clone must sit in a folder whose path
is lower case: ngspice folds netlist lines to lower case, the path of the logic's d_cosim
library too.

## 4. Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; dac_core and dac_top are the levels above |
| rtl/ | dac_logic.sv, the thermometer decoder, the Yosys script, the Icarus build for d_cosim, the logic bench (tb_dac_logic.sv) and the reset test (tb_reset.sv) |
| model/ | dac_model.sv, the real-number model of the converter; record_tb.sv, its harness for code records; ideal.params |
| flow/ | the stock flow's configuration, constraints (constraint.sdc), run script and corner report |
| benches/ | ngspice decks and command benches; chain.py writes the steps and ramp decks and the sfdr bench's deck, latch_deck.py and linearity_deck.py their decks, model_blocks.py the model's block run |
| analysis/ | INL and DNL by endpoint fit, SFDR of a coherent record, settling time, glitch, the model's fit and runs, latch setup and hold, the flow's reports, the post scripts and plots |
| signoff/ | dac.limits.toml (the specification's limits, locked), dac.toml, dac_array.toml, dac_steer.toml (the drawn steering row and loads), pending |
| layout/ | the Magic scripts of dac_array, dac_steer (with its tiles in steer_driver.tcl and steer_switch.tcl, the slice order in row_order.tcl) and dac_clkbuf, and of dac_load; the deal of the array's segment quads (place_msb.py writes msb_order.tcl); the netlist folds that the benches simulate (merge_devices.py, merge_row.py); the layout pictures |
| tests/ | tests of the measurement code; cases/ (inputs written here), faults/ (planted test bugs) |
| doc/ | datasheet, design review, design failures, crossings table, plots |
