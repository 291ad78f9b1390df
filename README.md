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
signoff/dac_array.toml) on a clean clone of commit 289c6e7, empty HOME; the run of f71dbcd,
whose sfdr bench ran the near-Nyquist record after the warm-up at trtol 7, gave every other
figure to the digit. Linearity rows hold
16 fixed-seed mismatch samples a corner. The two near-Nyquist rows are missed and stand in
signoff/pending, so signoff/dac.toml ends SIGNOFF OPEN; signoff/dac_array.toml ends SIGNOFF PASS.

| row | limit | worst figure | corner | state | run |
|---|---|---|---|---|---|
| dnl | <= 0.5 LSB | 0.129 LSB | ss_cold | met | CI, linearity, 80 samples |
| inl | <= 0.75 LSB | 0.218 LSB | ss_cold | met | CI, linearity, 80 samples |
| fullscale | -3 to +3 % | +1.54 % | ff_hot | met | CI, linearity, 80 samples |
| settling | <= 0.9 ns | 0.720 ns (0.597 to 0.690 ns at the others) | ss_hot | met | CI, steps |
| function | 0 codes | 0 codes at every corner | all | met | CI, steps |
| function_typical | <= 0.5 LSB | 0.0494 LSB | tt | met | CI, ramp |
| sfdr | >= 45 dBc | 62.29 dBc (62.32 to 62.58 at the others) | ff_cold | met | CI, sfdr |
| power | <= 14 mW | 8.45 mW | tt | met | CI, sfdr |
| phase_margin | >= 55 deg | 82.95 deg | ff_hot | met | CI, loop |
| startup | <= 2 us | 0.165 us | ss_hot | met | CI, startup |
| model_agreement | <= 3 dB | 0.249 dB (0.085 to 0.245 at the others) | tt | met | CI, sfdr (model) |
| logic_bench | 0 checks | 0 | none | met | CI, logic |
| logic_reset | 0 outputs | 0 (synthesised and routed) | none | met | CI, reset |
| logic_setup_slack | >= 0 ns | 0.0289 ns | slow Liberty | met | CI, flow |
| logic_hold_slack | >= 0 ns | 0.1551 ns | fast Liberty | met | CI, flow |
| logic_route | 0 violations | 0 | none | met | CI, flow |
| tail_minimum (project) | >= 0.25 V | 0.426 V | ss_cold | met | CI, steps |
| cascode_margin (project) | >= 0 mV | 84.8 mV | ss_hot | met | CI, steps |
| driver_skew (project) | <= 10 ps | 0.306 ps | ff_hot | met | CI, driver |
| latch_port_setup (project) | <= 130 ps | 118.1 ps | ss_cold | met | CI, latch |
| latch_port_hold (project) | <= 60 ps | 46.78 ps | ss_cold | met | CI, latch |
| segment_spread (dac_array, project) | <= 3 % | 1.0e-12 % (no mismatch) | tt | met | CI, array |
| sfdr_nyquist (project) | >= 50 dBc | 42.17 dBc (42.78 ff_hot, 44.79 tt); withheld at ss_cold and ff_cold | ss_hot | missed, pending | CI, sfdr |
| model_error_nyquist (project) | <= 3 dB | 4.12 dB (2.53 ss_hot, 3.50 ff_hot); withheld at ss_cold and ff_cold | tt | missed, pending | CI, sfdr (model) |
| sfdr_nyquist_model (stretch) | >= 42 dBc | 30.36 dBc (up to 47.18; transistors 42.17 to 47.39 at 29/64) | ss_hot | missed | CI, sfdr (model) |
| settling_fast (stretch) | <= 0.6 ns | 0.720 ns (met only at ff_cold, 0.597 ns) | ss_hot | missed | CI, steps |
| fullscale_current (reported) | | 4.019 mA at tt | | | CI, linearity |
| logic_power (reported) | | 4.32 mW, typical Liberty, activity 0.5 | | | CI, flow |

The model's SFDR at 3/256 agrees with the transistors' 62.46, 62.55, 62.58, 62.29 and 62.32 dBc
(tt, ss_hot, ss_cold, ff_cold, ff_hot) within 0.25 dB. The model's fit, the long records on it
and what it leaves out are in doc/datasheet.md, section 10. The latch rows hold the driver
latch's setup and hold, referred to the clk port through dac_clkbuf at the same corner, to the
output delays that flow/constraint.sdc gives the logic.

The sfdr bench also runs a near-Nyquist record, 64 codes at 29/64 of the clock (453 MHz) after
a lead-in of its own last 20 codes, in a chain run of its own at XSPICE's trtol of 1, and prints the SFDR of the continuous output spectrum in
the first Nyquist zone. Its figures are withheld unless the lead-in's last period matches the
record's last period within 0.5 LSB. The table below gives that record and the step figures of
the warm-up at each corner, from the same CI run (schematic blocks with the extracted array; the
model rows from the model fitted in the same run).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| continuous spectrum, first zone (dBc), row sfdr_nyquist >= 50 | 44.788 | 42.168 | 42.658 (withheld) | 47.393 (withheld) | 42.782 |
| period means (dBc) | 41.387 | 31.303 | 32.620 (withheld) | 47.566 (withheld) | 38.674 |
| ideal codes, continuous spectrum (dBc) | 55.801 | 55.801 | 55.801 | 55.801 | 55.801 |
| lead-in against record, last period (LSB), limit 0.5 | 0.220 | 0.296 | 0.731 | 0.664 | 0.380 |
| model, continuous spectrum (dBc) | 40.670 | 39.643 | 43.282 | 42.124 | 39.285 |
| model, period means (dBc) | 40.975 | 30.115 | 31.748 | 47.330 | 38.099 |
| model error (dB), row model_error_nyquist <= 3 | 4.118 | 2.525 | - | - | 3.497 |
| avdd power over the record (mW) | 12.5183 | 9.9419 | 9.9910 | 15.6162 | 10.3832 |
| nonlinear part of a step's period-mean error at full scale (LSB), budget 1 | 3.461 | 5.344 | 4.936 | 2.385 | 4.463 |
| mid-point spread, steps of 16 to 240 codes (ps), budget 2 | 7.69 | 13.86 | 12.02 | 4.43 | 9.43 |
| LSB-to-MSB skew at the output (ps) | -1.945 | -4.174 | -4.037 | -0.526 | -0.668 |
| wrong-way excursion of the 240-code steps (LSB) | 65.31 | 52.70 | 79.37 | 87.26 | 53.54 |
| 3/256, period means (dBc), row sfdr | 62.456 | 62.549 | 62.582 | 62.292 | 62.321 |
| 3/256, continuous spectrum (dBc) | 61.783 | 61.794 | 61.730 | 61.806 | 61.329 |
| 3/256, model error (dB), row model_agreement | 0.249 | 0.189 | 0.208 | 0.245 | 0.085 |
| model at 115/256 (dBc), stretch row >= 42 | 40.841 | 30.355 | 31.971 | 47.175 | 38.066 |
| avdd power, 3/256 record (mW) | 8.4458 | 6.7497 | 6.8098 | 10.4771 | 6.9462 |
| CPU of the bench (s) | 1780.01 | 1597.91 | 1701.87 | 1847.39 | 1699.67 |

The converter misses 50 dBc near Nyquist by 2.6 (ff_cold, withheld) to 7.8 dB (ss_hot). The
CI run of a02a614, before the two changes below, gave 37.5 to 43.7 dBc; every corner gained 3.7
(ff_hot) to 4.8 dB (ss_cold), of which up to 0.6 dB at tt, ff_cold and ff_hot is the
near-Nyquist run's finer setting (below). The third harmonic (its image at bin 23) is set by the
nonlinear part of a step's period-mean error, now 2.4 to 5.3 LSB at full scale (4.1 to 9.0
before) against a 1 LSB budget. Cause runs at tt (doc/failures.md) put about half of it in the
coupling between segment tails in the drawn array and the other half in the switches'
gate-drain overlap, whose wrong-way charge moves the output node in the gate edges; none in the
clock load, the bias lines or the rsil's voltage coefficient. Two changes were kept: the
array's segment quads are dealt so that drain tracks beside each other belong to one segment or
to thermometer neighbours (MSB coupling between segments three or more apart 178 fF in all, 789
before; no device or capacitance added), and every switch pair carries a neutralisation
capacitor from each gate to the other output, 0.27 fF a unit, about 0.39 of the overlap
(dac_neut_msb, a 1.65 um cap_cmim a side, on the segments; dac_neut_lsb, an NMOS overlap, on the
LSB pairs, so that both keep one step shape and the LSB-to-MSB skew stays within 4.2 ps). More
neutralisation does not fit the 0.9 pF output node: it now holds 852 fF at tt and 896 fF at
ss_hot (780 and 818 before). Power is unchanged (8.45 mW at tt on the 3/256 record). Run by
hand at tt, the new circuit gives 45.99 dBc at 27/64 (withheld, 0.92 LSB; 41.37 before) and
44.02 dBc at 31/64 (periodic, 0.45 LSB; 39.69 before), both with the tone at trtol 7, so the
gain is not particular to one tone.

The near-Nyquist record runs on its own at XSPICE's trtol of 1 (the other chain runs take 7):
at tt, by hand on the tree with capacitors on the MSB pairs alone, trtol 7 left its lead-in
0.73 LSB off and read 0.32 dB above trtol 1 (0.23 LSB), and reltol 1e-4 read 0.21 dB below
trtol 7 with a periodic lead-in (0.17 LSB), at 1.8 times the CPU against trtol 1's 1.6. With
trtol 1 the lead-in check passes at tt, ss_hot and ff_hot (0.22, 0.30 and 0.38 LSB) and fails
at ss_cold and ff_cold (0.73 and 0.66 LSB; with trtol 7 after the warm-up it was 0.34 and 3.29),
so those two figures are withheld. The model reads 2.5 to 4.1 dB below the transistors where
the figure stands. The analog supply takes 15.62 mW at ff_cold during the near-Nyquist record,
the tone that costs most, against 12.52 mW at tt.

Two timing budgets of the architecture (not rows) are missed at the slow corners in the driver
bench: dac_clkbuf takes 100.6 ps at ss_hot and 100.8 ps at ss_cold against 100 ps, and latch
and driver 215 to 217 ps from ck to the gp/gn crossing against 200 ps; the settling and
function rows that these budgets serve are met. dac_array has no DRC error and matches its
schematic in LVS (542 devices, 33 ports). Four planted faults are caught: the wrong strap in the
array by LVS, the Miller-capacitor typo by the phase-margin row, the off-by-one decoder by the
logic bench, and a unit of segment 8 wired to segment 7 in schematic and layout alike
(LVS-clean) by `make model-check` (a DNL of 0.999 LSB in the fitted currents). signoff/pending
lists the two near-Nyquist rows and the parts of the architecture not built yet (the drawn
steering row and its fault, the drawn reference and core, power-down). doc/failures.md holds
each failure met on the way and what was tried.

CI took 223.9 CPU-minutes in the run of 289c6e7, within its 240, and 3058 s of wall time on 8
cores, over the architecture's 30-minute budget (sfdr 143.8, steps 32.9, ramp 17.1, linearity
8.1, latch 6.5, the planted faults' own runs 5.5, driver 4.9, startup 2.3, flow 2.2, loop 0.4,
logic 0.4). A 2-core machine would need about 112 minutes against CI's 120. The run of a02a614
took 261.4 CPU-minutes, that of f71dbcd (the near-Nyquist record at trtol 7) 181.4. The savings
are step limits (driver 5 ps, latch 5 ps, ramp 40 ps) and the 3/256 record at 50 ps and reltol
5e-3, each checked by hand at tt against the earlier setting (doc/failures.md); the near-Nyquist
run at trtol 1 spends about 8 CPU-minutes a corner of them. The steps bench, whose settings did
not change, read 32.9 CPU-minutes here, 31.0 in the run of f71dbcd and 34.8 in that of a02a614:
the machine's load moves a figure by up to a tenth.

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
