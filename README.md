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
                           30 x dac_switch (NMOS pair; MSB pair 16x the LSB pair)
                               | tail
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
signoff/dac_array.toml) on a clean clone of commit 2a255dd, empty HOME, which ended SIGNOFF
PASS for both configurations; the same run on commit cd943e8 (the code tidied, no circuit or
bench changed) gave every figure below again, to the last digit printed. Linearity rows hold
16 fixed-seed mismatch samples a corner.

| row | limit | worst figure | corner | state | run |
|---|---|---|---|---|---|
| dnl | <= 0.5 LSB | 0.138 LSB | ss_cold | met | CI, linearity, 80 samples |
| inl | <= 0.75 LSB | 0.227 LSB | ss_cold | met | CI, linearity, 80 samples |
| fullscale | -3 to +3 % | +1.54 % | ff_hot | met | CI, linearity, 80 samples |
| settling | <= 0.9 ns | 0.703 ns (0.599 to 0.681 ns at the others) | ss_hot | met | CI, steps |
| function | 0 codes | 0 codes at every corner | all | met | CI, steps |
| function_typical | <= 0.5 LSB | 0.034 LSB | tt | met | CI, ramp |
| sfdr | >= 45 dBc | 62.27 dBc (62.42 to 62.52 at the others) | ff_cold | met | CI, sfdr |
| power | <= 14 mW | 8.45 mW | tt | met | CI, sfdr |
| phase_margin | >= 55 deg | 82.95 deg | ff_hot | met | CI, loop |
| startup | <= 2 us | 0.165 us | ss_hot | met | CI, startup |
| model_agreement | <= 3 dB | 0.256 dB (0.054 to 0.237 at the others) | tt | met | CI, sfdr (model) |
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
| sfdr_nyquist_model (stretch) | >= 42 dBc | 48.67 dBc (up to 57.21) | ss_hot | met | CI, sfdr (model) |
| settling_fast (stretch) | <= 0.6 ns | 0.703 ns (met only at ff_cold, 0.599 ns) | ss_hot | missed | CI, steps |
| fullscale_current (reported) | | 3.593 to 4.508 mA | | | CI, linearity |
| logic_power (reported) | | 4.32 mW, typical Liberty, activity 0.5 | | | CI, flow |

The model's SFDR at 3/256 is 62.22, 62.37, 62.37, 62.05 and 62.23 dBc (tt, ss_hot, ss_cold,
ff_cold, ff_hot) against the transistors' 62.47, 62.52, 62.42, 62.27 and 62.47. The model's
fit, the long records on it and what it leaves out are in doc/datasheet.md, section 10. The
latch rows hold the driver latch's setup and hold, referred to the clk port through dac_clkbuf
at the same corner, to the output delays that flow/constraint.sdc gives the logic.

Two timing budgets of the architecture (not rows) are missed at the slow corners in the driver
bench: dac_clkbuf takes 100.8 ps at ss_hot and 100.9 ps at ss_cold against 100 ps, and latch
and driver 212 to 214 ps from ck to the gp/gn crossing against 200 ps; the settling and
function rows that these budgets serve are met. The function row is met with little room: the
first level window after the 15 to 127 step sits 0.499 LSB below its code at ss_hot, against
0.5. dac_array has no DRC error and matches its schematic in LVS (542 devices, 33 ports). Four
planted faults are caught: the wrong strap in the array by LVS, the Miller-capacitor typo by
the phase-margin row, the off-by-one decoder by the logic bench, and a unit of segment 8 wired
to segment 7 in schematic and layout alike (LVS-clean) by `make model-check` (a DNL of 0.999
LSB in the fitted currents). signoff/pending is empty. doc/failures.md holds each failure met on
the way and what was tried.

CI took 192.8 CPU-minutes, within the 240 budget, in the run of cd943e8 (sfdr 110.3, steps
27.6, ramp 19.9, driver 11.7, latch 7.8, linearity 7.5, the planted faults' own runs 3.6, flow
2.1, startup 1.7, loop 0.4, logic 0.3), and 2280 s of wall time on 8 cores (209.6 and 2441 s in
the run of 2a255dd), over the architecture's 30-minute budget: the sfdr record, now 34 cycles
of warm-up ahead of its 256, takes 21 to 25 CPU-minutes a corner, and the planted faults run
for about 350 s after it.

## 3. Use

Two commands do all the set-up on a fresh machine with the tools listed below:

| command | what it does |
|---|---|
| `make` | builds the logic and the array layout, runs the SFDR record at tt and writes its spectrum to doc/sfdr_tt.png |
| `make check` | builds from source, runs the tests, then `signoff run` on every configuration in signoff/ |

Other targets, outside CI:

| command | what it does |
|---|---|
| `make model-check` | the model's fit and the model alone at tt on short runs (the sfdr bench's block run and whole-chain warm-up, no record), judged against the dnl, inl and sfdr rows; writes build/model/tt/model.params |
| `make model-sweep` | SFDR over fin = b/256 (b = 1 to 127) on the model fitted by model-check; writes doc/model_sfdr_fin.png |
| `make model-static` | the 256-code static transfer on the model with the 16 mismatch draws of the linearity bench at tt |
| `make flow` | dac_logic through the stock OpenROAD flow on ihp-sg13g2 in build/flow (also a step of `make check`) |
| `make crossings` | the shortest bench of each block at the supply, temperature and passive crossings that the five corners leave out; writes doc/crossings.md |

The project needs `signoff`, the sign-off command of this machine. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not yet met and every part not yet built.
Other tools: ngspice 45, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
($FLOW_HOME, default /opt/orfs/flow), Magic, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with
numpy, pytest and matplotlib (matplotlib is installed from PyPI by .ci/run).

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
| layout/ | the Magic script of dac_array, its picture, and the netlist fold that the benches simulate |
| tests/ | tests of the measurement code; cases/ (inputs written here), faults/ (planted test bugs) |
| doc/ | datasheet, design review, design failures, crossings table, plots |
