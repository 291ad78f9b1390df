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
extraction, but its first-cut driver cells carry too much wiring, so the chain benches
simulate it from its schematic with the wiring that the drawing aims at (below). A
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
from its schematic, with no wiring on the clock or output nets. The model's figures come from
the real-number model fitted by the sfdr bench at each corner, the logic's from Icarus and the
stock OpenROAD flow. All come from one run: `bash .ci/run` (`signoff run` of signoff/dac.toml,
signoff/dac_array.toml and signoff/dac_steer.toml) on a clean clone of commit 351f131, empty
HOME. Linearity rows hold 16 fixed-seed mismatch samples a corner. The two near-Nyquist rows
are missed and stand in signoff/pending, so signoff/dac.toml ends SIGNOFF OPEN;
signoff/dac_array.toml ends SIGNOFF PASS, and signoff/dac_steer.toml SIGNOFF OPEN with its
crossing-spread row pending.

| row | limit | worst figure | corner | state | run |
|---|---|---|---|---|---|
| dnl | <= 0.5 LSB | 0.129 LSB | ss_cold | met | CI, linearity, 80 samples |
| inl | <= 0.75 LSB | 0.218 LSB | ss_cold | met | CI, linearity, 80 samples |
| fullscale | -3 to +3 % | +1.54 % | ff_hot | met | CI, linearity, 80 samples |
| settling | <= 0.9 ns | 0.713 ns (0.445 to 0.680 ns at the others) | ss_hot | met | CI, steps |
| function | 0 codes | 0 codes at every corner | all | met | CI, steps |
| function_typical | <= 0.5 LSB | 0.0545 LSB | tt | met | CI, ramp |
| sfdr | >= 45 dBc | 62.06 dBc (62.33 to 62.60 at the others) | ff_hot | met | CI, sfdr |
| power | <= 14 mW | 8.25 mW | tt | met | CI, sfdr |
| phase_margin | >= 55 deg | 82.95 deg | ff_hot | met | CI, loop |
| startup | <= 2 us | 0.165 us | ss_hot | met | CI, startup |
| model_agreement | <= 3 dB | 0.368 dB (0.017 to 0.332 at the others) | tt | met | CI, sfdr (model) |
| logic_bench | 0 checks | 0 | none | met | CI, logic |
| logic_reset | 0 outputs | 0 (synthesised and routed) | none | met | CI, reset |
| logic_setup_slack | >= 0 ns | 0.0289 ns | slow Liberty | met | CI, flow |
| logic_hold_slack | >= 0 ns | 0.1551 ns | fast Liberty | met | CI, flow |
| logic_route | 0 violations | 0 | none | met | CI, flow |
| tail_minimum (project) | >= 0.25 V | 0.426 V | ss_cold | met | CI, steps |
| cascode_margin (project) | >= 0 mV | 84.8 mV | ss_hot | met | CI, steps |
| driver_skew (project) | <= 10 ps | 0.306 ps | ff_hot | met | CI, driver |
| latch_port_setup (project) | <= 130 ps | 118.2 ps | ss_cold | met | CI, latch |
| latch_port_hold (project) | <= 60 ps | 46.78 ps | ss_cold | met | CI, latch |
| segment_spread (dac_array, project) | <= 3 % | 1.0e-12 % (no mismatch) | tt | met | CI, array |
| crossing_spread (dac_steer, project) | <= 5 ps | not measured: on the extracted row no slice switches | tt | missed, pending | CI, steer |
| sfdr_nyquist (project) | >= 50 dBc | 42.06 dBc (42.30 ss_cold, 42.93 ff_hot, 45.04 tt); withheld at ff_cold | ss_hot | missed, pending | CI, sfdr |
| model_error_nyquist (project) | <= 3 dB | 3.67 dB (3.38 ss_hot, 3.24 ff_hot, 2.23 ss_cold); withheld at ff_cold | tt | missed, pending | CI, sfdr (model) |
| sfdr_nyquist_model (stretch) | >= 42 dBc | 30.89 dBc (up to 47.36; transistors 42.06 to 47.45 at 29/64) | ss_hot | missed | CI, sfdr (model) |
| settling_fast (stretch) | <= 0.6 ns | 0.713 ns (met only at ff_cold, 0.445 ns) | ss_hot | missed | CI, steps |
| fullscale_current (reported) | | 4.019 mA at tt | | | CI, linearity |
| logic_power (reported) | | 4.32 mW, typical Liberty, activity 0.5 | | | CI, flow |

The model's SFDR at 3/256 agrees with the transistors' 62.57, 62.60, 62.33, 62.36 and 62.06 dBc
(tt, ss_hot, ss_cold, ff_cold, ff_hot) within 0.37 dB. The model's fit, the long records on it
and what it leaves out are in doc/datasheet.md, section 10. The latch rows hold the driver
latch's setup and hold, referred to the clk port through dac_clkbuf at the same corner, to the
output delays that flow/constraint.sdc gives the logic.

The sfdr bench also runs a near-Nyquist record, 64 codes at 29/64 of the clock (453 MHz) after
a lead-in of its own last 20 codes, in a chain run of its own at XSPICE's trtol of 1, and prints the SFDR of the continuous output spectrum in
the first Nyquist zone. Its figures are withheld unless the lead-in's last period matches the
record's last period within 0.5 LSB. The table below gives that record and the step figures of
the warm-up at each corner, from the same CI run (schematic blocks with the extracted array and loads; the
model rows from the model fitted in the same run).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| continuous spectrum, first zone (dBc), row sfdr_nyquist >= 50 | 45.043 | 42.061 | 42.296 | 47.454 (withheld) | 42.929 |
| period means (dBc) | 41.831 | 31.673 | 32.827 | 47.828 (withheld) | 38.901 |
| ideal codes, continuous spectrum (dBc) | 55.801 | 55.801 | 55.801 | 55.801 | 55.801 |
| lead-in against record, last period (LSB), limit 0.5 | 0.077 | 0.114 | 0.292 | 1.097 | 0.350 |
| model, continuous spectrum (dBc) | 41.369 | 45.441 | 40.064 | 42.971 | 39.685 |
| model, period means (dBc) | 41.330 | 30.525 | 31.923 | 47.454 | 38.408 |
| model error (dB), row model_error_nyquist <= 3 | 3.674 | 3.380 | 2.232 | - | 3.244 |
| avdd power over the record (mW) | 12.3540 | 9.8029 | 9.8519 | 15.4179 | 10.2515 |
| nonlinear part of a step's period-mean error at full scale (LSB), budget 1 | 3.471 | 5.367 | 4.961 | 2.257 | 4.479 |
| mid-point spread, steps of 16 to 240 codes (ps), budget 2 | 7.71 | 13.86 | 12.01 | 4.29 | 9.44 |
| LSB-to-MSB skew at the output (ps) | -2.300 | -4.704 | -4.424 | -0.791 | -1.006 |
| wrong-way excursion of the 240-code steps (LSB) | 65.35 | 52.97 | 79.02 | 87.47 | 53.93 |
| 3/256, period means (dBc), row sfdr | 62.567 | 62.601 | 62.332 | 62.358 | 62.059 |
| 3/256, continuous spectrum (dBc) | 61.894 | 61.836 | 61.523 | 61.862 | 61.165 |
| 3/256, model error (dB), row model_agreement | 0.368 | 0.244 | 0.017 | 0.332 | 0.184 |
| model at 115/256 (dBc), stretch row >= 42 | 41.242 | 30.894 | 32.171 | 47.359 | 38.156 |
| avdd power, 3/256 record (mW) | 8.2521 | 6.6017 | 6.6523 | 10.2180 | 6.7953 |
| CPU of the bench (s) | 1582.72 | 1430.68 | 1523.43 | 1624.48 | 1495.96 |

The converter misses 50 dBc near Nyquist by 2.5 (ff_cold, withheld) to 7.9 dB (ss_hot). The
third harmonic (its image at bin 23) is set by the nonlinear part of a step's period-mean error,
2.3 to 5.4 LSB at full scale against a 1 LSB budget. Cause runs at tt (doc/failures.md) put
about half of it in the coupling between segment tails in the drawn array and the other half in
the switches' gate-drain overlap, whose wrong-way charge moves the output node in the gate
edges. Two changes were kept in earlier work: the array's segment quads are dealt so that drain
tracks beside each other belong to one segment or to thermometer neighbours, and every switch
pair carries a neutralisation capacitor from each gate to the other output, 0.27 fF a unit
(dac_neut_msb, dac_neut_lsb); the CI run of a02a614, before them, gave 37.5 to 43.7 dBc. The
near-Nyquist record runs on its own at XSPICE's trtol of 1 (the other chain runs take 7); its
lead-in check passes at four corners and fails at ff_cold (1.10 LSB against 0.5), where the
figure is withheld. The model reads 2.2 to 3.7 dB below the transistors where the figure
stands. The analog supply takes 15.42 mW at ff_cold during the near-Nyquist record, the tone
that costs most, against 12.35 mW at tt.

The chain, driver and latch benches carry the steering row's estimated wiring
(spice/dac_steer_wiring.spice, attached by hierarchical name, since the row's schematic is
matched against its drawing): 0.36 pF on ck and 0.15 pF on ckb, 25 fF of bus a side, 0.3 fF a
copy on the drivers' internal nodes (0.15 fF on the master nodes, whose wiring sets the latch's
setup), the wiring that the drawing aims at. dac_clkbuf is resized for 1.0 pF on ck. Against
the CI run of 351f131, which carried no row wiring, settling at ss_hot moved from 0.713 to
{{settle_ss_hot}} ns and the power row from 8.25 to {{power}} mW.

The steering row is drawn anew as compact copies (layout/dac_steer.tcl): a switch band at the
array's strap pitch, each LSB driver under its own pair, the ck and ckb spines, and a tier of
MSB drivers twice the pitch wide with dac_clkbuf at its centre, 207.8 x 134.0 um (27,842 um2,
against 62,607 um2 for the first drawing). It has no DRC error, matches its schematic in LVS,
and on its extraction every slice switches, but the LSB slices cross 292 to 306 ps after clk
and the MSB ones 256 to 261 ps at tt: crossing_spread is 45.68 ps against 5, after three
recorded attempts, and stands in signoff/pending. The drawing misses most of its wiring
budgets (doc/datasheet.md, section 8): 1.23 pF on ck against 1.0, 65 fF of bus a side against
25. On the extracted row the steps chain counts 7 code errors at ss_hot, so the chain benches
keep the schematic row with the estimated wiring (doc/failures.md, DR-22 to DR-26 of
doc/design_review.rst).

Two timing budgets of the architecture (not rows) are missed at the slow corners in the driver
bench: dac_clkbuf takes 100.6 ps at ss_hot and 100.8 ps at ss_cold against 100 ps, and latch
and driver 215 to 217 ps from ck to the gp/gn crossing against 200 ps; the settling and
function rows that these budgets serve are met. Five planted faults are caught: the wrong strap
in the array and an open ck tap in the row by LVS, the Miller-capacitor typo by the
phase-margin row, the off-by-one decoder by the logic bench, and a unit of segment 8 wired to
segment 7 in schematic and layout alike (LVS-clean) by `make model-check`. signoff/pending lists
the missed rows and the parts not built yet (the row in the chain, the drawn reference and
core, power-down). doc/failures.md holds each failure met on the way and what was tried.

CI took 201.0 CPU-minutes in the run of 351f131, within its 240, and 3009 s of wall time on 8
cores, over the architecture's 30-minute budget (sfdr 127.6, steps 29.4, ramp 15.1, linearity
8.0, latch 5.7, the planted faults' own runs 5.0, driver 4.6, flow 2.3, startup 1.7, steer 0.8,
loop 0.4, logic 0.3). A 2-core machine would need about 100 minutes against CI's 120. The run
of 289c6e7 took 223.9 CPU-minutes on the same benches: the machine's load moves a figure by up
to a tenth.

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
