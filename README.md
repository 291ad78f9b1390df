# maesteer: 8-bit 1 GS/s segmented current-steering transmit DAC on IHP SG13G2

maesteer is an 8-bit, 1 GS/s current-steering DAC for the baseband of a sub-6 GHz transmitter,
built on the sg13_lv devices of IHP SG13G2 (1.08 to 1.32 V, -40 to 85 C). It delivers 4 mA
differential full scale into on-chip 50 ohm rsil loads. The code is split 4+4: the upper nibble
drives 15 segments of 16 unit sources and the lower nibble 15 single units, each through a
thermometer decoder in standard cells. NMOS differential switches are driven by a latched
high-crossing-point driver, so both switches of a pair are never off together: a precharged
slave evaluates only when its output must change, and a cross-coupled NAND pair raises one
gate before it lets the other fall (crossing at 91 to 94% of the swing). The unit-source
array is drawn (layout/dac_array.tcl) and every bench simulates its extracted netlist. A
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
the extracted dac_array (Magic, capacitance only); the model's from the real-number model
fitted by the sfdr bench at each corner; the logic's from Icarus and the stock OpenROAD flow.
All come from one run: `bash .ci/run` (`signoff run` of signoff/dac.toml and
signoff/dac_array.toml) on a clean clone of commit a02a614, empty HOME. Linearity rows hold
16 fixed-seed mismatch samples a corner. The two near-Nyquist rows are missed and stand in
signoff/pending, so signoff/dac.toml ends SIGNOFF OPEN.

| row | limit | worst figure | corner | state | run |
|---|---|---|---|---|---|
| dnl | <= 0.5 LSB | 0.138 LSB | ss_cold | met | CI, linearity, 80 samples |
| inl | <= 0.75 LSB | 0.227 LSB | ss_cold | met | CI, linearity, 80 samples |
| fullscale | -3 to +3 % | +1.54 % | ff_hot | met | CI, linearity, 80 samples |
| settling | <= 0.9 ns | 0.703 ns (0.599 to 0.681 ns at the others) | ss_hot | met | CI, steps |
| function | 0 codes | 0 codes at every corner | all | met | CI, steps |
| function_typical | <= 0.5 LSB | 0.0325 LSB | tt | met | CI, ramp |
| sfdr | >= 45 dBc | 62.23 dBc (62.41 to 62.51 at the others) | ff_cold | met | CI, sfdr |
| power | <= 14 mW | 8.44 mW | tt | met | CI, sfdr |
| phase_margin | >= 55 deg | 82.95 deg | ff_hot | met | CI, loop |
| startup | <= 2 us | 0.165 us | ss_hot | met | CI, startup |
| model_agreement | <= 3 dB | 0.255 dB (0.040 to 0.190 at the others) | tt | met | CI, sfdr (model) |
| logic_bench | 0 checks | 0 of 32,741 | none | met | CI, logic |
| logic_reset | 0 outputs | 0 (synthesised and routed) | none | met | CI, reset |
| logic_setup_slack | >= 0 ns | 0.0289 ns | slow Liberty | met | CI, flow |
| logic_hold_slack | >= 0 ns | 0.1551 ns | fast Liberty | met | CI, flow |
| logic_route | 0 violations | 0 | none | met | CI, flow |
| tail_minimum (project) | >= 0.25 V | 0.426 V | ss_cold | met | CI, steps |
| cascode_margin (project) | >= 0 mV | 85.0 mV | ss_hot | met | CI, steps |
| driver_skew (project) | <= 10 ps | 0.011 ps | ss_cold | met | CI, driver |
| latch_port_setup (project) | <= 130 ps | 117.9 ps | ss_cold | met | CI, latch |
| latch_port_hold (project) | <= 60 ps | 46.65 ps | ss_cold | met | CI, latch |
| segment_spread (dac_array, project) | <= 3 % | 3.4e-13 % (no mismatch) | tt | met | CI, array |
| sfdr_nyquist (project) | >= 50 dBc | 37.53 dBc; withheld at tt, ff_cold and ff_hot | ss_hot | missed, pending | CI, sfdr |
| model_error_nyquist (project) | <= 3 dB | 4.30 dB; withheld at tt, ff_cold and ff_hot | ss_cold | missed, pending | CI, sfdr (model) |
| sfdr_nyquist_model (stretch) | >= 42 dBc | 25.00 dBc (up to 41.26; transistors 37.53 at 29/64) | ss_hot | missed | CI, sfdr (model) |
| settling_fast (stretch) | <= 0.6 ns | 0.703 ns (met only at ff_cold, 0.599 ns) | ss_hot | missed | CI, steps |
| fullscale_current (reported) | | 3.593 to 4.508 mA | | | CI, linearity |
| logic_power (reported) | | 4.32 mW, typical Liberty, activity 0.5 | | | CI, flow |

The model's SFDR at 3/256 is 62.25, 62.36, 62.37, 62.08 and 62.24 dBc (tt, ss_hot, ss_cold,
ff_cold, ff_hot) against the transistors' 62.50, 62.51, 62.41, 62.23 and 62.43. The model's
fit, the long records on it and what it leaves out are in doc/datasheet.md, section 10. The
latch rows hold the driver latch's setup and hold, referred to the clk port through dac_clkbuf
at the same corner, to the output delays that flow/constraint.sdc gives the logic.

The sfdr bench also runs a near-Nyquist record, 64 codes at 29/64 of the clock (453 MHz) after
a lead-in of its own last 20 codes, and prints the SFDR of the continuous output spectrum in
the first Nyquist zone. Its figures are withheld unless the lead-in's last period matches the
record's last period within 0.5 LSB. The table below gives that record and the step figures of
the warm-up at each corner, from the same CI run (schematic blocks with the extracted array; the
model rows from the model fitted in the same run).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| continuous spectrum, first zone (dBc), row sfdr_nyquist >= 50 | 40.523 (withheld) | 37.530 | 37.844 | 43.658 (withheld) | 39.093 (withheld) |
| period means (dBc) | 35.966 (withheld) | 25.637 | 26.635 | 42.598 (withheld) | 33.906 (withheld) |
| ideal codes, continuous spectrum (dBc) | 55.801 | 55.801 | 55.801 | 55.801 | 55.801 |
| lead-in against record, last period (LSB), limit 0.5 | 0.870 | 0.243 | 0.343 | 4.479 | 0.667 |
| model, continuous spectrum (dBc) | 38.499 | 34.041 | 33.543 | 42.521 | 44.697 |
| model, period means (dBc) | 35.357 | 24.723 | 25.926 | 41.508 | 33.240 |
| model error (dB), row model_error_nyquist <= 3 | - | 3.488 | 4.301 | - | - |
| avdd power over the record (mW) | 12.4992 | 9.9028 | 9.9469 | 15.6026 | 10.3766 |
| nonlinear part of a step's period-mean error at full scale (LSB), budget 1 | 6.027 | 8.981 | 8.521 | 4.097 | 7.366 |
| mid-point spread, steps of 16 to 240 codes (ps), budget 2 | 9.79 | 18.55 | 17.72 | 5.72 | 11.62 |
| LSB-to-MSB skew at the output (ps) | -1.360 | -2.237 | -2.396 | -1.235 | -1.331 |
| wrong-way excursion of the 240-code steps (LSB) | 95.99 | 74.88 | 107.58 | 132.69 | 77.83 |
| 3/256, period means (dBc), row sfdr | 62.503 | 62.513 | 62.407 | 62.231 | 62.431 |
| 3/256, continuous spectrum (dBc) | 61.745 | 61.679 | 61.485 | 61.641 | 61.435 |
| 3/256, model error (dB), row model_agreement | 0.255 | 0.155 | 0.040 | 0.149 | 0.190 |
| model at 115/256 (dBc), stretch row >= 42 | 35.135 | 24.997 | 26.166 | 41.264 | 33.120 |
| avdd power, 3/256 record (mW) | 8.4380 | 6.7566 | 6.8149 | 10.4499 | 6.9458 |
| CPU of the bench (s) | 1979.27 | 1817.61 | 1950.16 | 2143.61 | 1854.24 |

The converter misses 50 dBc near Nyquist by 6 (ff_cold) to 12.5 dB (ss_hot). The third harmonic (its image at bin
23) is set by the nonlinear part of a step's period-mean error, 4 to 9 LSB at full scale against
a 1 LSB budget. Cause runs at tt (doc/failures.md) put about half of it in the coupling between
segment tails in the drawn array and the other half at the output node, and none in the clock
load, the bias lines or the rsil's voltage coefficient. Three attempts (shields between the
array's drain tracks, and larger bias decoupling with and without them) gained at most 0.4 dB,
and the shields broke the settling row at ss_hot, so none was kept. The lead-in check fails at
tt, ff_cold and ff_hot with the chain decks' settings (reltol 1e-3, trtol 7): at tt the same
record with reltol 1e-4 and trtol 1, run by hand, passes it (0.24 LSB) and reads 0.31 dB lower
(40.21 dBc), at 3.3 times the CPU. The analog supply takes 15.60 mW at ff_cold during the
near-Nyquist record, the tone that costs most, against 12.50 mW at tt. At 27/64 of the clock
(tt, warm-up and record alone) the continuous spectrum gives 41.37 dBc (withheld, 1.08 LSB),
with 57.18 dBc for ideal codes, so the shortfall is not particular to one tone.

Two timing budgets of the architecture (not rows) are missed at the slow corners in the driver
bench: dac_clkbuf takes 100.8 ps at ss_hot and 100.9 ps at ss_cold against 100 ps, and latch
and driver 212 to 214 ps from ck to the gp/gn crossing against 200 ps; the settling and
function rows that these budgets serve are met. The function row is met with little room: the
first level window after the 15 to 127 step sits 0.499 LSB below its code at ss_hot, against
0.5. dac_array has no DRC error and matches its schematic in LVS (542 devices, 33 ports). Four
planted faults are caught: the wrong strap in the array by LVS, the Miller-capacitor typo by
the phase-margin row, the off-by-one decoder by the logic bench, and a unit of segment 8 wired
to segment 7 in schematic and layout alike (LVS-clean) by `make model-check` (a DNL of 0.999
LSB in the fitted currents). signoff/pending lists the two near-Nyquist rows and the parts of
the architecture not built yet (the drawn steering row and its fault, the drawn reference and
core, power-down). doc/failures.md holds each failure met on
the way and what was tried.

CI took 261.4 CPU-minutes in the run of a02a614, over the 240 budget, and 3827 s of wall time
on 8 cores, over the architecture's 30-minute budget (sfdr 162.4, steps 34.8, ramp 18.9, driver
14.1, linearity 9.2, latch 9.1, the planted faults' own runs 7.2, flow 2.5, startup 2.2, loop
0.5, logic 0.4). The sfdr bench takes 30 to 36 CPU-minutes a corner: a warm-up of 26 codes and
the near-Nyquist record (145.5 ns of chain at a 10 ps step limit), then the 3/256 record in a
run of its own (272.5 ns at 20 ps). A 2-core machine would need about 131 minutes against CI's
120. Tried and not kept: a 20 ps step limit on the near-Nyquist record (0.57 dB off) and trtol 7
in the steps bench (a code error at ss_hot); see doc/failures.md.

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
| signoff/ | dac.limits.toml (the specification's limits, locked), dac.toml, dac_array.toml, pending |
| layout/ | the Magic script of dac_array, the deal of its segment quads (place_msb.py writes msb_order.tcl), its picture, and the netlist fold that the benches simulate |
| tests/ | tests of the measurement code; cases/ (inputs written here), faults/ (planted test bugs) |
| doc/ | datasheet, design review, design failures, crossings table, plots |
