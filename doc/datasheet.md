# maesteer: 8-bit 1 GS/s current-steering DAC, datasheet

maesteer is an 8-bit, 1 GS/s segmented current-steering DAC for the transmit baseband of a
sub-6 GHz radio on IHP SG13G2, built on the sg13_lv devices. It delivers 4 mA differential full
scale into two on-chip 50 ohm rsil loads. This datasheet gives the design as it stands at
commit fdca9a7, which redraws the steering row as compact copies (section 8), resizes the clock
buffer for the drawn clock load and gives the model a pulse of its own shape (section 10). The
loads' extraction is simulated in every bench and the row's in the steer bench; the chain
simulates the row from its schematic with the wiring estimate that the drawing aims at (section
1). Sections 4, 6,
7, 8, 10 and 12 give the CI run of fdca9a7; section 5 gives the runs of 289c6e7 and f71dbcd.

## 1. Description

The code is split 4+4. The upper nibble drives 15 segments of 16 unit sources and the lower
nibble 15 single unit sources, each through a 4-to-15 thermometer decoder in sg13g2 standard
cells. An input register takes the code, an output register holds the 30 thermometer lines,
and 30 latched drivers steer 30 NMOS differential switch pairs. The driver latches on the clock
rise and ends in a cross-coupled NAND pair, so the rising switch gate is high before the other
one falls. The gates cross at 91 to 94 % of the swing, and both switches of a pair are never off
together. The reference current is 250 uA, set by the vref input across an rppd resistor of
1.6 kohm, and 16 replica units set the unit current to 15.625 uA. A low-voltage cascode bias
holds every unit source and cascode in saturation. The unit-source array is drawn in Magic
and every whole-chain figure below is simulated with its extracted netlist.

The figures of this datasheet come from these runs, named in each table.

| run | what it is |
|---|---|
| CI b9605b4 | `bash .ci/run` (`signoff run` of signoff/dac.toml and signoff/dac_array.toml) on a clean clone of commit b9605b4, 16 fixed-seed mismatch samples a corner for the linearity rows |
| CI 2a255dd | the same on a clean clone of commit 2a255dd: the model, latch, logic, reset and flow figures, and the sfdr record with its new warm-up; CI of commit cd943e8 (code tidied, no circuit or bench changed) gave every one of its figures again |
| CI a02a614 | the same on a clean clone of commit a02a614: the near-Nyquist figures before the array's new deal and the neutralisation, quoted for comparison |
| CI f71dbcd | the same on a clean clone of commit f71dbcd (the near-Nyquist record after the warm-up, at trtol 7): the plots of section 5; every figure of CI 289c6e7 outside the near-Nyquist record, to the digit |
| CI 289c6e7 | the same on a clean clone of commit 289c6e7: the figures of sections 5, 6 and 10 unless named otherwise |
| CI 0571913 | the same, with signoff/dac_steer.toml, on a clean clone of commit 0571913: the latch figures without a clock-wiring load in the bench (section 12) |
| CI 351f131 | the same on a clean clone of commit 351f131: the figures quoted for comparison, before the row was redrawn and carried its estimated wiring |
| CI fdca9a7 | the same, with signoff/dac_steer.toml, on a clean clone of commit fdca9a7: every figure of sections 4, 6, 7, 8, 10 and 12 and of README, unless named otherwise |
| drawn row in the chain | a whole-converter run outside CI and outside the project's benches, on the drawing of fdca9a7 at the five corners: dac_top with the logic through d_cosim, the steering row from its extraction (Magic, capacitance only, fingers merged as layout/merge_row.py does) in place of its schematic and estimated wiring, the other blocks as in the chain benches, sources and loads as section 2 gives; 0 and 255 held six periods each, then the carries 15/16, 127/128 and 239/240 both ways and single bits; settling and code errors taken as the steps bench takes them. Its outcomes are given in words, its figures are not quoted |
| datasheet runs | the make targets and plot commands listed in section 13, one ngspice thread a run |
| model | the real-number SystemVerilog model, fitted at each corner by the sfdr bench of CI fdca9a7, or at tt by `make model-check` (section 10) |

Unless a table says otherwise, a figure comes from ngspice on the schematic blocks with the
extracted dac_array and dac_load (Magic, capacitance only). The steering row (dac_steer) is
drawn and passes DRC and LVS. The chain benches (steps, ramp, sfdr), like the driver and latch
benches, simulate it from its schematic with the estimated wiring of
spice/dac_steer_wiring.spice; the steer bench simulates its extraction. On its extraction the
row switches, but the whole converter fails the settling row at every corner and the function
row at tt, ss_hot, ss_cold and ff_hot (section 8).

### 1.1 Blocks

Each block is one hand-written subcircuit in spice/. The table gives the port order of each and
what it holds. dac_top and dac_core are the levels above the leaf blocks.

| block | ports, in order | contents |
|---|---|---|
| dac_top | d0..d7 rst_n clk vref outp outn avdd dvdd vss | dac_logic_cosim, dac_core and dac_load with both tops on avdd |
| dac_logic_cosim | clk rst_n d0..d7 q0..q29 dvdd vss | the synthesised dac_logic in Icarus through d_cosim, with threshold bridges at dvdd/2 in and 50 ps bridges out into 30 sg13g2_buf_2 at transistor level. q0..q14 are the LSB thermometer and q15..q29 the MSB thermometer. |
| dac_core | t1..t30 clk vref outp outn avdd vss | dac_vi, dac_bias, dac_array and dac_steer. dac_vi's i1 output is the vcas node. |
| dac_steer | t1..t30 clk tl1..tl15 tm1..tm15 outp outn avdd vss | dac_clkbuf, 30 dac_driver, 30 dac_switch, 15 dac_neut_lsb and 15 dac_neut_msb. t1..t15 drive the LSB units and t16..t30 the segments, in thermometer order. |
| dac_vi | vref fb x rtn i1 i2 avdd vss | constant-gm bias with start-up, a two-stage Miller op-amp with a PMOS input pair, PMOS pass device M4 with a cascode and the rppd resistor R from x to rtn. The PMOS copies M7 (i1) and M8 (i2, cascoded) share M4's gate. fb is joined to x and rtn to vss one level up. |
| dac_bias | vcas vcs avdd vss | the diode M5 on vcas, fed by i1, and 5 pF of decoupling on vcas and on vcs |
| dac_array | tl1..tl15 tm1..tm15 vcas vcs vss | 15 LSB units, 15 dac_seg and 16 replica units in diode connection on vcs, fed by i2 (the replica sits here only, DR-1) |
| dac_seg | d vcas vcs vss | 16 dac_unit with drains joined, 250 uA |
| dac_unit | d vcas vcs vss | source M1 (gate vcs) under cascode M2 (gate vcas), both bulks on vss, 15.625 uA |
| dac_switch | tail gp gn outp outn vss, n | NMOS pair, gp steering to outp and gn to outn; n = 16 for a segment |
| dac_neut_msb | gp gn outp outn | two cap_cmim of 1.65 x 1.65 um (4.4 fF at tt), gp to outn and gn to outp: about 0.39 of the MSB pair's gate-drain overlap, cancelled in the differential output |
| dac_neut_lsb | gp gn outp outn vss | the same share for an LSB pair (0.27 fF): two NMOS of W = 0.23 um, L = 0.13 um, gate on gp (gn), drain and source on outn (outp), below threshold at every code |
| dac_driver | d ck ckb gp gn avdd vss, n | latched switch driver of 40 devices (section 1.2); n = 16 for a segment |
| dac_clkbuf | clk ck ckb avdd vss | two inverters to ck, an always-on transmission gate and one inverter to ckb |
| dac_load | outp outn topp topn vss | two rsil loads, outp to topp and outn to topn, each two strips of 2 x 27.56 um in parallel, 50 ohm at 27 C |

The reference loop holds x at vref across R = 1.6 kohm, so Iref = 250 uA, and M7 and M8 copy it
as i1 into the vcas diode and i2 into the replica. dac_vi takes 90 uA of its own (bias 2 x 10 uA,
cascode bias 10 uA, op-amp 10 + 60 uA), 0.11 mW at 1.2 V. The 16 replica units set vcs, and each
unit copies Iunit = Iref / 16 with the same cascode bias, so that the replica's Vds,cs equals the
array's. dac_bias only decouples vcs. In the layout every segment's 16 units are spread over the
array in common-centroid order, and the dummy ring has every terminal on vss.

At each switching edge gp rises and gn falls, and through the switches' gate-drain overlap both
edges push vout the same way: a wrong-way start of about 0.4 LSB per LSB of step, which grows
with the number of pairs switching and bends large steps near Nyquist. dac_neut_msb and
dac_neut_lsb put about 0.39 of that overlap back from each gate to the other output, the same
share in every unit, so that LSB and MSB steps keep one shape and one gate load; more would not
fit the output node's 0.9 pF (896 fF at ss_hot with them, from the driver bench's operating
point).

### 1.2 Switch driver and clock buffer

dac_driver takes d at the rising edge of ck. Its d comes from a kit sg13g2_buf_2 on dvdd and
changes about 150 ps after the clk port edge. The outputs gp and gn swing from 0 V to avdd, gp
following d and gn its complement. The driver is built in four stages.

- The master is a transmission gate, open while ck is low, into m (dynamic while ck is high).
  Two inverters give the static mb and m2.
- The enables ex = nor(mb, gpc) and ey = nor(m2, gnc) settle in the low phase and are high only
  on the side whose output must change, so a held code evaluates nothing and the switch gates
  stay still. gpc and gnc are buffered copies of the switch gates, so that no switch gate is
  the input of a device whose drain or source swings while the code is held.
- The slave is the precharged pair sx and sy on a shared ck foot, which is precharged with them.
  A device on ckb at each s node cancels the precharge device's clock feedthrough.
- The output is a cross-coupled NAND pair, gp = nand(sx, gn) and gn = nand(sy, gp). The side
  whose s input falls rises at once through its PMOS, and the other side falls only once that
  output is high, so gp and gn cross high and the pair is never off together. Both edges are
  full CMOS edges.

dac_clkbuf drives one ck net and one ckb net to all 30 drivers. ckb must switch with ck, because
the drivers' master gate shuts at the ck rise, before the data change about 50 ps later, and
opens only once the slave has shut at the ck fall. ck carries about 316 um of driver gate
(0.65 pF) and ckb about 153 um. The buffer is sized for 1.0 pF on ck: a first stage of 32/48 um
(NMOS/PMOS), a ck stage of 72/108 um, and on the ckb path an always-on transmission gate of 12/18
um standing for the first stage's delay and a ckb inverter of 32/48 um. The benches carry the
row's estimated wiring (spice/dac_steer_wiring.spice): 0.36 pF on ck and 0.15 pF on ckb, the
budgets that the drawing aims at. The drawn row puts 0.58 pF of wiring on ck and 0.54 pF on
ckb (section 8).

In dac_logic_cosim the kit's Verilog cells have no delay. The logic's outputs are delayed by the
output flop's clk-to-Q in the fast Liberty, 106 ps (the earliest arrival, DR-4), at every corner,
and then pass a 50 ps bridge and the sg13g2_buf_2, whose own delay adds on top.

## 2. Pins

The pins are the ports of the top-level subcircuit dac_top and of the logic dac_logic. The
table gives their direction, supply domain and what each needs.

| pin | direction | domain | level | needs |
|---|---|---|---|---|
| d[7:0] | input | dvdd | CMOS, 0 to dvdd | offset binary, d[0] the LSB; taken at the clk rise (section 6) |
| clk | input | dvdd and avdd | CMOS, 0 to dvdd, 1 GHz | drives the input and output registers on dvdd and the analog clock buffer on avdd, so its high level must equal avdd; characterised through 50 ohm with 50 ps edges and 50 % duty |
| rst_n | input | dvdd | CMOS, active low | asynchronous; sets both registers to code 128 (MSB thermometer 8, LSB thermometer 0); release it while clk is low |
| vref | input, analog | avdd | 0.40 V | sets Iref = vref / 1.6 kohm = 250 uA and the full scale 16 Iref = 4 mA; drives only the op-amp's PMOS gate; characterised through 1 kohm with 20 pF |
| outp, outn | output, analog | avdd | avdd down to avdd - 0.201 V at tt | each side has its 50 ohm rsil load to avdd inside the IP; code 255 steers the full scale into outp; characterised with 0.5 pF of cap_cmim on each side as the mixer input |
| avdd | supply | | 1.08 to 1.32 V | bias, unit array, switches, drivers, clock buffer and loads |
| dvdd | supply | | equal to avdd | logic and the 30 buffers into the drivers, whose input levels assume dvdd = avdd |
| vss | ground | | 0 V | common ground and substrate |

The differential output is vout = v(outn) - v(outp). At tt it spans -200.87 to +200.89 mV from
code 0 to code 255, an LSB of 1.5755 mV (steps at tt, datasheet run). The side that carries no
current sits at avdd, so each output swings by about 0.201 V at tt.

## 3. Operating conditions

The IP is specified at the five corners below. dvdd follows avdd at each corner. The passive
models (res, cap, hbt) are the kit's typ, best (bcs) or worst (wcs) case.

| corner | MOS | avdd = dvdd (V) | temperature (C) | res, cap, hbt | stresses |
|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typ, typ, typ | typical |
| ss_hot | ss | 1.08 | 85 | wcs, wcs, wcs | speed; largest output drop |
| ss_cold | ss | 1.08 | -40 | wcs, wcs, wcs | headroom under the switches |
| ff_cold | ff | 1.32 | -40 | bcs, bcs, bcs | fastest edges, highest gm |
| ff_hot | ff | 1.08 | 85 | wcs, bcs, bcs | switch saturation at the lowest output level |

The shortest bench of the bias loop, start-up, linearity and driver also ran at eleven supply,
temperature and passive crossings between these corners (doc/crossings.md). No limit was
missed there. Those runs are not part of the sign-off.

## 4. Results by corner

The per-corner figures of the whole chain and the driver are given below, all from the .ci/run
of fdca9a7 (schematic blocks with the extracted dac_array and dac_load; the steering row from
its schematic with its estimated wiring, spice/dac_steer_wiring.spice).
The steps and ramp benches run the whole converter (real logic, drivers, switches, bias and the
extracted array) on a code sequence at 1 GS/s. The sfdr bench runs a coherent 256-point sine
at fin = 3/256 fclk.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| settling to 0.5 LSB after 0 to 255 and 255 to 0 (ns) | <= 0.9 | 0.655 | 0.777 | 0.724 | 0.472 | 0.682 | steps |
| settling, stretch (ns) | <= 0.6 | 0.655 | 0.777 | 0.724 | 0.472 | 0.682 | steps |
| code errors of the step sequence | 0 | 0 | 0 | 0 | 0 | 0 | steps |
| SFDR at 3/256 fclk (dBc) | >= 45 | 62.57 | 62.60 | 62.33 | 62.36 | 62.06 | sfdr |
| glitch impulse, largest of the six carries (LSB.ps) | | 339 | 541 | 412 | 181 | -494 | steps |
| largest glitch peak of the six carries (LSB) | | 2.6 | 2.8 | 4.5 | 3.0 | 2.2 | steps |
| clk port to switch-gate crossing (ps) | | 215.9 | 341.3 | 343.0 | 146.2 | 215.6 | driver (schematic, no array) |
| output node, larger side (fF), budget 900 | | 873.7 | 918.1 | 932.1 | 797.0 | 804.7 | driver (operating point) |

The settling and code-error figures above are the schematic row's with its estimated wiring.
On the drawn row (section 8) the settling row fails at every corner, since a held code carries
clock ripple over 0.5 LSB, and the function row fails at tt, ss_hot, ss_cold and ff_hot. The
SFDR figures too come from the schematic row with its estimate; on the drawn row, whose clock
and bus wiring exceed it, the 3/256 figure reads lower at the slow corners (seen at ss_hot,
where it stays above the row's 45 dBc).

The stretch settling of 0.6 ns is met only at ff_cold. The glitch impulse is the net area of the
output against an ideal step placed at the full-scale step's own delay, over the carries 15/16,
127/128 and 239/240 in both directions. The output node holds 65.2 fF (ff_cold) to 77.9 fF
(ss_hot) of neutralisation capacitors and devices a side; with the drawn loads' two strips a
side and the 25 fF bus estimate it is 18 and 32 fF over its budget at ss_hot and ss_cold, and
the drawn row's buses (66.5 fF) would add 42 fF more (section 8). Against the CI run of
351f131, which carried no row wiring and the smaller clock buffer, the settling moved from
0.713 to 0.777 ns at ss_hot, 0.680 to 0.724 ns at ss_cold and 0.634 to 0.655 ns at tt.

The rows below are given as their worst figure over the five corners, with that corner, as in
the CI listing. The linearity rows hold 16 fixed-seed mismatch samples at each corner.

| figure | limit | worst | corner | bench |
|---|---|---|---|---|
| DNL, endpoint fit (LSB) | <= 0.5 | 0.129 | ss_cold | linearity, 80 samples |
| INL, endpoint fit (LSB) | <= 0.75 | 0.218 | ss_cold | linearity, 80 samples |
| full-scale current against 16 Irppd, no trim (%) | -3 to +3 | +1.54 | ff_hot | linearity, 80 samples |
| every ramp step 1 +- 0.5 LSB, whole chain (LSB) | <= 0.5 | 0.072 | tt (only) | ramp |
| analog supply power, full-scale sine (mW) | <= 14 | 9.46 | tt (only) | sfdr |
| phase margin of the V-to-I loop (deg) | >= 55 | 82.95 | ff_hot | loop |
| start-up to 1 % of full scale after the supply ramp (us) | <= 2 | 0.165 | ss_hot | startup |
| lowest switch tail while switching (V) | >= 0.25 | 0.424 | ss_cold | steps |
| lowest cascode margin while switching (mV) | >= 0 | 83.9 | ss_hot | steps |
| LSB to MSB driver skew (ps) | <= 10 | 1.065 | ff_hot | driver (schematic, estimated wiring) |

The dac_array configuration adds its own checks in the same run. The array has no DRC error,
matches its schematic in LVS (542 devices, 33 ports), and its segment currents agree to 1.0e-12 %
without mismatch (limit 3 %). The dac_steer configuration finds no DRC error in dac_steer and
dac_load and matches both in LVS; its crossing-spread row reads 45.68 ps against 5 (section 8),
and the open ck tap planted in one column is caught by LVS.

The typical figures below come from the CI run of 351f131 at tt, before the row's estimated
wiring; the same rows in the run of fdca9a7 are in the tables above. The plots of section 5 come
from the run of f71dbcd.

| figure | value at tt | run |
|---|---|---|
| DNL, worst of 16 samples (LSB) | 0.103 (sample 4) | linearity |
| INL, worst of 16 samples (LSB) | 0.174 (sample 2) | linearity |
| full-scale error over 16 samples (%) | -0.49 to +1.17 | linearity |
| full-scale current, no mismatch (mA) | 4.019 | linearity |
| rppd branch current, no mismatch (uA) | 250.88 | linearity |
| settling, 0 to 255 and 255 to 0 (ns) | 0.581 and 0.634 | steps |
| first level window after 0 to 255 and 255 to 0, against final (LSB) | -0.037 and +0.033 | steps |
| delay of the full-scale step's area from the latching edge (ns) | 0.286 | steps |
| glitch impulse 15 to 16 and 16 to 15 (LSB.ps) | 338.3 and 198.4 | steps |
| glitch impulse 127 to 128 and 128 to 127 (LSB.ps) | 57.7 and -59.0 | steps |
| glitch impulse 239 to 240 and 240 to 239 (LSB.ps) | -234.2 and -333.1 | steps |
| glitch peak, worst carry (LSB) | 2.73 (240 to 239) | steps |
| lowest switch tail and cascode margin while switching | 0.606 V and 255.5 mV | steps |

### 4.1 Near Nyquist

The sfdr bench runs a second record of 64 codes at 29/64 fclk (453 MHz, phase 0.3) after a
lead-in of its own last 20 codes, in a chain run of its own at XSPICE's trtol of 1 (the other
chain runs of the bench take 7), and a warm-up of steps that leave the low nibble at 8 (16 to
240 codes in both directions) in the run before it. The SFDR is taken from the continuous output spectrum
in the first Nyquist zone (vout resampled at 32 points a period over the 64 periods, no window,
bins 1 to 32), and is withheld unless the lead-in's last period matches the record's last
period within 0.5 LSB. The table below gives these figures and the 3/256 record's at each
corner, from the .ci/run of fdca9a7 (schematic blocks with the extracted array and loads, the
row's estimated wiring; model rows from the model fitted in the same run). The record is
followed by its own first code, so that its last period sees the same data feedthrough as the
lead-in's last period.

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

The row sfdr_nyquist (at least 50 dBc) is missed at every corner and stands in
signoff/pending; model_error_nyquist (at most 3 dB) is met at every corner (1.01 to 1.73 dB),
where the CI run of 351f131 gave 2.23 to 3.67 dB with the old pulse. The lead-in check passes
at every corner (0.003 to 0.103 LSB; ff_cold failed at 1.10 LSB before the lead-out). The
budgets of the nonlinear part (1 LSB) and of the mid-point spread (2 ps) are missed at every
corner. Against the .ci/run of 351f131 (no row wiring, the smaller buffer) the continuous
figure moved by +0.2 to +1.1 dB where both stand.

## 5. Curves

The spectrum of the SFDR record at tt is drawn by `make`, which runs the sfdr bench at tt
(schematic blocks with the extracted array) and plots it with analysis/plot_spectrum.py. Its
title gives the SFDR of that record. The picture here was drawn by analysis/plot_spectrum.py
from the period means of the sfdr bench at tt in the .ci/run of f71dbcd (62.46 dBc, as in that
of 289c6e7).

![Spectrum at 3/256 fclk, tt](sfdr_tt.png)

The full-scale step and the major carries at tt are shown below, in LSB against time from the
latching clk edge at the clk port (analysis/plot_steps.py on the steps run at tt of the .ci/run
of f71dbcd, whose steps figures equal those of 289c6e7). The step opens with a wrong-way excursion before the switch gates cross (65 LSB
for the warm-up's 240-code steps in the sfdr bench at tt, 96 LSB before the neutralisation), and
ends inside the 0.5 LSB band 0.638 ns after the edge. The 127 to 128 carry moves by 36.5
LSB.ps (10.5 in the CI run of a02a614, before the neutralisation; the cause of the rise has
not been run down). The 15 to 16 carry, the worst at tt, shows a 2.4 LSB
peak and 307 LSB.ps.

![Step and carries, steps bench, tt](step_glitch_tt.png)

DNL and INL of the 16 mismatch samples at tt are plotted against code below
(analysis/plot_linearity.py on the linearity run at tt of the same CI run, endpoint fit from the 30 unit and
segment currents). The DNL peaks at every 16th code, where the segments take over from the LSB
units.

![DNL and INL, 16 samples, tt](dnl_inl_tt.png)

The model's SFDR over the input frequency is drawn in doc/model_sfdr_fin.png by
analysis/model_sweep.py (section 10).

![Model SFDR over fin](model_sfdr_fin.png)

## 6. Timing

A code goes through two registers before it reaches the switches. The table gives the clock
edge at which each stage acts on the code taken at edge n.

| edge | stage |
|---|---|
| n | the input register takes d[7:0] |
| n + 1 | the output register takes the two thermometer codes |
| n + 2 | the 30 drivers latch and the switches steer |
| n + 2, then 0.472 to 0.777 ns | vout is within 0.5 LSB of the new code (settling, section 4), on the schematic row with its estimated wiring; on the drawn row vout does not stay within 0.5 LSB (section 8) |

The clock edge at the clk port reaches the switch-gate crossing through the clock buffer and
the driver latch. The table splits that path per corner, from the driver bench (schematic, LSB
driver, the row's estimated wiring) in the .ci/run of fdca9a7. The ck to crossing column is the
difference of the other two.

| corner | clk port to ck (ps) | ck to crossing (ps) | clk port to crossing (ps) | crossing (% of swing) |
|---|---|---|---|---|
| tt | 75.8 | 140.1 | 215.9 | 91.2 |
| ss_hot | 109.5 | 231.8 | 341.3 | 92.8 |
| ss_cold | 110.0 | 233.0 | 343.0 | 94.1 |
| ff_cold | 55.7 | 90.5 | 146.2 | 90.5 |
| ff_hot | 76.7 | 138.9 | 215.6 | 90.9 |

The architecture budgets 100 ps to the clock buffer and 200 ps to the latch and driver, and the
revised row plan lets the buffer take 10 ps and the drivers' wiring 10 ps more at ss_hot. The
buffer, now sized for 1.0 pF, takes 109.5 ps there (8.9 ps more than the smaller one with no
wiring), and latch and driver 231.8 ps (16.4 ps more, with the estimated wiring); both are
missed at ss_hot and ss_cold (section 12), while the settling and function rows that they serve
are met on the schematic row with its estimated wiring. ckb follows ck by 1.9 (ff_hot) to 8.5 ps
(ss_cold). The clock (buffer, ck and ckb) takes 2.63 mW at tt on a supply of its own in the
driver bench, and the clk port's input is 14.6 to 16.5 ps of RC behind its 50 ohm (9 ps with the
smaller buffer).

The driver latch takes the thermometer lines at ck. Its setup and hold at its d input come
from the latch bench of the .ci/run of fdca9a7 (schematic, with the row's estimated clock and
driver wiring): dac_clkbuf drives 15 n=1 and 15
n=16 drivers, each on a real switch pair with its neutralisation, and every driver's d changes once a cycle at its own offset from
the clk edge (90 offsets a kind on a 7.5 ps grid, so each figure is within one grid step above
the true limit). A setup is met when the capture is right and its crossing at most 10 % late; a
hold below zero means d may change that long before ck and the old code is still kept. The last
two columns refer both to the clk port through the same corner's clock buffer: they are the
output delays that the logic's flow is given (section 11), and rows latch_port_setup
(<= 130 ps) and latch_port_hold (<= 60 ps) hold the circuit to them.

| corner | latch setup, worse of n=1 and n=16 (ps) | latch hold (ps) | clk port to ck (ps) | setup less clk to ck (ps) | clk to ck plus hold (ps) |
|---|---|---|---|---|---|
| tt | 118.8 | -36.5 | 75.9 | 42.9 | 39.34 |
| ss_hot | 219.1 | -54.0 | 109.5 | 109.5 | 55.49 |
| ss_cold | 231.6 | -65.1 | 110.0 | 121.6 | 44.88 |
| ff_cold | 71.7 | -21.9 | 55.8 | 15.9 | 33.86 |
| ff_hot | 108.5 | -36.1 | 76.8 | 31.8 | 40.66 |

The n=16 latch sets the setup at every corner (its master node carries 16 copies of the
inverter) and the n=1 latch the hold.

Every bench changes d[7:0] on the falling clk edge, half a period from each rising edge, and
the flow is given the same input delay (0.5 ns). The setup and hold of the data port at the clk
pin follow from the slack of the input group in the routed logic of CI 2a255dd's flow (`make
flow-ports`, stock flow's final database with its extraction, 5 % derate): setup = 0.5 ns less
the setup slack, hold = 0.5 ns less the hold slack.

| Liberty corner | setup slack of d and rst_n (ns) | d setup at the clk pin (ns) | hold slack (ns) | d hold after the clk pin (ns) |
|---|---|---|---|---|
| slow, 1.08 V, 125 C | 0.4785 | 0.022 | 0.2613 | 0.239 |
| fast, 1.32 V, -40 C | 0.4978 | 0.002 | 0.4018 | 0.098 |

The hold at the clk pin is long because the clock reaches the input register through the
flow's clock tree; data that change on the falling edge keep 0.26 ns of margin on both sides
at the slow corner. The reset's recovery slack is 0.0676 ns at the slow corner: release rst_n
while clk is low.

## 7. Power

The analog supply takes 9.46 mW at tt on a full-scale sine at 3/256 fclk and 1 GS/s (sfdr bench,
.ci/run of fdca9a7), against the specification's 14 mW. The row binds tt only; the same run
printed 7.56 mW at ss_hot, 7.62 at ss_cold, 11.71 at ff_cold and 7.77 at ff_hot, which no row
binds. Against the run of 351f131 (8.25 mW at tt) the clock buffer is sized for 1.0 pF on ck and
the benches carry the row's estimated wiring; the clock alone (buffer, ck and ckb) takes 2.63 mW
at tt in the driver bench. Every analog power figure of this section comes from the schematic
row with its estimated wiring; the drawn row, whose clock and bus wiring exceed it (1.23 pF on
ck and 0.86 pF on ckb in all, section 8), takes more. The logic's power is 4.32 mW at the
typical Liberty (1.2 V, 25 C) and 1 GHz with an input activity of 0.5, from the stock flow's
routed netlist and extraction (flow bench, same run); it is reported and not bound, and it does
not include the 30 buffers that the benches place between the logic and the drivers.

A near-Nyquist tone costs more, since most switches toggle every cycle. During the 29/64 record
the analog supply takes 13.88 mW at tt, 11.02 at ss_hot, 11.07 at ss_cold, 17.27 at ff_cold and
11.49 at ff_hot (same run). The 14 mW row binds tt on the 3/256 record; the ff_cold figure at
29/64 is above that value, and no row binds it.

## 8. Layout

The unit-source array is drawn as a 16 x 17 grid of units inside one ring of dummy units. Each
segment holds four mirror quads (four places symmetric about the centre), so its centroid is the
centre, with the LSB and replica units near the centre. The quads are dealt to the segments by
layout/place_msb.py (a seeded annealing, its table committed as layout/msb_order.tcl): the drain
tracks of a column run side by side down to the buses, and the deal puts tracks of one segment
or of thermometer neighbours beside each other, so that a switching tail pulls only on the
tails at the edges of the switching run, with the segments' radial sums within 76 of each
other (a quadratic gradient's share). MSB tail-to-tail coupling between segments three or more
apart is 178 fF in all (789 fF in the distance-order deal before). Its bounding box is 188.1 x 172.5 um, read from the GDS that `make layout` builds (section 13). The picture is
made by layout/plot_layout.py.

![dac_array layout](dac_array_layout.png)

The array's 30 drain buses each drop on Metal2 to its bottom edge, one strap end at the centre
of each column of the steering row, so the row abuts the array there with no wiring between
them. dac_steer is drawn by layout/dac_steer.tcl from the cells of layout/steer_switch.tcl
(switch band), layout/steer_driver.tcl (drv_lsb and drv_msb, one procedure with n as its
argument) and layout/dac_clkbuf.tcl. From the array's edge down it holds four bands.

- The switch band: 30 columns at the array's 6.18 um strap pitch in the thermometer order of
  layout/row_order.tcl (thermometer neighbours at one distance either side of the centre, MSB
  and LSB pairs alternating outward), each column 9.92 um tall with its pair, its
  neutralisation and a segment of each TopMetal1 output bus. The outp half of a cell is the
  outn half turned by 180 degrees.
- The LSB drivers, each drv_lsb (6.18 x 12.90 um) under its own pair, gp and gn straight up.
- The ck and ckb spines on Metal4 (2 and 1.2 um), fed at the centre, and under them a channel
  of two Metal2 tracks.
- A tier of 16 slots 12.36 um wide: 15 drv_msb (102.54 um tall) and, at the centre with 1 um
  gaps, dac_clkbuf (12.36 x 26.86 um). An MSB driver sits beside its pair's column (left half
  to its left, right half mirrored to its right) and reaches it through the channel, 6 to 11
  um along Metal2.

The LSB data lines cross the tier on Metal5 to the t pins at the bottom edge; an MSB driver's
data pin is on that edge. When the row is drawn, the script reads the array's GDS back and
stops unless every tail pin meets its strap end. The row has zero DRC errors and matches its
schematic in LVS, and a planted open ck tap is caught (signoff/dac_steer.toml).

Each driver cell holds its n copies of a device as adjacent fingers of one diffusion, in pairs
of a PMOS row over an NMOS row with the complementary devices on shared poly and local nets on
Metal1; drv_lsb is three such pairs (6.18 x 12.90 um) and drv_msb the same pairs folded into 30
(12.36 x 102.54 um). They still carry more wiring than the circuit can take. On the extraction
every slice switches, with the LSB slices crossing 292 to 306 ps after clk and the MSB ones 256
to 261 ps at tt (crossing_spread 45.68 ps against 5); each LSB gate carries 5.1 fF of wiring
against 3.1 fF a copy of an MSB gate, 2.7 fF of it between drv_lsb and its pair. In the whole
converter on the drawn row (its extraction in place of the schematic and the estimate; section
1, run 'drawn row in the chain') the settling row fails at every corner: a held 0 or 255
carries clock ripple over 0.5 LSB, so vout never stays within the band. The function row fails
at tt, ss_hot, ss_cold and ff_hot, with no code error at ff_cold. The drawn clock and output
wiring exceed the estimate, so the clock reaches the switch gates later and each ck edge
reaches the outputs. So the chain benches still simulate the schematic row, with the wiring
estimate of spice/dac_steer_wiring.spice (the budgets that the drawing aims at) on its nets.

![dac_steer layout](dac_steer_layout.png)

The table gives the row's budgets against its extraction at tt (Magic, capacitance only, the
netlist that layout/merge_row.py writes), read by analysis/row_wiring.py from the build of
`make layout`. A node's device capacitance there is an estimate from the drawn devices (gate
area at 10 fF/um2 with 0.3 fF/um of overlap a side, junctions at 1 fF/um2 and 0.1 fF/um).

| budget | limit | extracted row | state |
|---|---|---|---|
| ck, whole load | <= 1.0 pF | 1.23 pF (0.58 wiring, 0.65 gates) | missed |
| ckb wiring | <= its gates | 541 fF against 315 fF | missed |
| driver nodes, MSB wiring share against LSB | within 5 points | -68 (ex) to +31 (f, gpc) points; met only on sy (+3) ; LSB 38 to 192 %, MSB 37 to 203 % | missed |
| output bus, a side (outp-outn counted twice) | <= 25 fF | 64.9 fF outp, 66.5 fF outn | missed |
| each output's coupling to gate and tail nets | <= 10 fF | 34.6 fF outp, 36.4 fF outn | missed |
| output node a side, every corner | <= 0.9 pF | 797 (ff_cold) to 932 fF (ss_cold) with the 25 fF estimate, 839 to 974 fF with the extracted bus (driver bench's operating point) | missed at ss_hot and ss_cold |
| ck spine delay over the slices | <= 2 ps | 1.4 ps (ckb 1.6 ps), by hand from the spines' resistance and the extracted load (no resistance is extracted) | met, by hand |
| area, devices and wiring | <= 32,600 um2 | 27,842 um2 (207.8 x 134.0 um, no decoupling) | met |
| simulated devices against the schematic row | within 5 % | 1,298 and 1,298 (11,218 fingers), 4,234 capacitors | met |
| CPU a chain nanosecond, steps at tt | | 6.85 s extracted row (previous pass of the cells), 6.98 s schematic row | |

The table gives the row's pins. Places are in the row's own um, with the top edge at y = 0,
column k spanning x = 6.18 k to 6.18 (k + 1), and the tier 199.76 um wide.

| pin | layer | place |
|---|---|---|
| tl1..tl15, tm1..tm15 | Metal2 | top edge, at the centre of the slice's column, 0.3 um wide |
| t1..t15 | Metal5 | bottom edge, 0.4 um wide, 0.45 to 0.85 um into the LSB slice's column |
| t16..t30 | Metal3 | bottom edge, 0.2 um wide, at the data pin of the MSB driver |
| clk | Metal3 | bottom edge, under dac_clkbuf at the centre of the tier |
| outp, outn | TopMetal1 | buses across the switch band, labelled at x = 92.7 um for the loads |
| avdd, vss | Metal2 | buses along the left and right sides, labelled at the bottom left |

The row's bounding box is 207.8 x 134.0 um (27,842 um2), the supply buses included; the first
drawing was 193.4 x 323.7 um. dac_load is drawn by layout/dac_load.tcl as six rsil strips of 2 x 27.56
um at a 2.5 um pitch, in the order dummy, outp, outn, outn, outp, dummy, with the dummies on
vss and substrate taps down both sides: 16.5 x 34.4 um. Its extraction is what every bench
simulates.

## 9. Changes from the ported design

The architecture is ported from 'Design of 8-bit 2 GHz Current-Steering DAC' (55 nm CMOS), with
its 4+4 segmentation, two 4-to-15 thermometer decoders, low-voltage cascode bias and
high-crossing-point switch driver. Two things were changed. The table compares the figures that
both give; the paper's are pre-layout at 27 C and typical process (its section 3), measured with
an ideal step source at the data inputs.

| figure | ported design | maesteer at tt (CI 289c6e7) |
|---|---|---|
| clock | 2 GS/s | 1 GS/s |
| settling to 0.5 LSB | 0.4689 ns from the data step | 0.640 ns from the latching clk edge, through logic and driver |
| SFDR at 3/256 fclk | 57.04 dB | 62.46 dBc |

The clock drops from 2 GS/s to 1 GS/s because the sg13_lv devices are slower. The paper chose
its clock so that the period is no shorter than the settling time (its section 3.2). Here the
clock path alone takes 136 to 318 ps to the switch-gate crossing, and the chain settles in
0.597 to 0.720 ns from the latching edge, which does not fit a 0.5 ns period. At 1 GS/s the
level of each code still holds for the last 0.3 ns of its period, where the function row reads
it.

The unit sources are sized for matching rather than speed. Each unit source is a 10/3 um
device (30 um2, two fingers) for a computed sigma(Iunit)/Iunit of 0.94 % against the 1.2 % that
the DNL and INL rows leave, with a 12/0.5 um cascode near weak inversion above it. The cascode
keeps the source's large capacitance off the switch tail, so the speed is set by the driver,
the switches and the output node rather than by the unit source. The price is array area.

## 10. Model

model/dac_model.sv is a real-number SystemVerilog model of the analog core, for system
simulation in Icarus (`iverilog -g2012`). It takes the 30 thermometer lines q and the clock, and
gives outp, outn and vout = outn - outp. Its equations are as follows.

- Each node settles to a static level set by the switches steered to it (on to outp, off to
  outn). With I_k(V) = i_k + g_k (V - v_ref), the level is
  V = (avdd - R sum(i_k - g_k v_ref)) / (1 + R sum g_k).
- A step is characterised by its toggled weight u, the weight of the switches that change
  (16 a segment and 1 an LSB unit), and its level m, the mean of its two codes less 127.5. A
  code latched at the clk edge te moves nothing until te + delay + delay_slope u +
  delay_level m, and then each node relaxes to its new level first order with tau. The up set
  of parameters is used when the code rose and the down set when it fell.
- The switches' overlap charge is modelled as a wrong-way pulse on vout while the gates move,
  ahead of the current's own transition: a raised cosine of width kick_width centred
  kick_time after te, of area (kick + kick_slope u) times the step in volts. Its peak is
  2 / kick_width of its area, and the step's area delay is delay + delay_slope u +
  delay_level m + tau + kick + kick_slope u.
- At a major carry (16c - 1 to 16c and back, a step of one code), a rollover glitch of area A_c
  is added on vout, linear in c between the carries c = 1, 8 and 15.

Its parameters are read from a file (+params=FILE). At each corner the sfdr bench fits them from
its own runs. The 15 unit and 15 segment currents and their output conductances come from an
operating-point run of the array (extracted), switches and bias, with outp at avdd and 0.25 V
lower, and the load from a run of dac_load. The step parameters come from the warm-up of the same whole-chain run, each code held two
periods: its ladder (120, 136, 104, 152, 72, 184, 40, 216, 8, 248, 8; u from 16 to 240 about
mid-scale, both directions) and its steps of 112 to 120 codes about codes 70 and 180 (128/15,
15/127, 127/239, 239/120, 8/128). For each direction, tau is the mean of the steps' 10 % to
90 % times over ln 9. On each step the pulse's peak P (per unit of step) and its time tp come
from a parabola through the samples within 15 ps of the lowest one, and its width is four
times the lead of tp over the point where the output first falls through -P/2; its area is
P times the width over 2. kick_time and kick_width are the means of tp and the width, kick and
kick_slope the line through the areas, and delay, delay_slope and delay_level the plane
through the area delay less tau and the pulse's area. Every mean, line and plane is weighted
by u squared, because a time error on a step of u codes makes a period-mean error in
proportion to u. Steps that span less than 64 codes of level give delay_level 0. The carry
glitches are the net areas of the carries 15/16, 127/128 and 239/240 against the model's own
step of the same carry (u = 31, at its level). No parameter is typed in or carried between corners.

The step parameters fitted at tt are given in the table below. They come from the sfdr bench
at tt in the .ci/run of fdca9a7.

| parameter | up | down |
|---|---|---|
| delay (ps) | 261.30 | 262.31 |
| delay_slope (ps per unit of u) | -0.0368 | -0.0435 |
| delay_level (ps per code) | 0.0580 | -0.0368 |
| tau (ps) | 41.69 | 41.57 |
| kick (ps) | 13.56 | 13.76 |
| kick_slope (ps per unit of u) | -0.0028 | -0.0032 |
| kick_time, kick_width (ps) | 209.0, 102.1 | 208.8, 102.2 |
| glitch 15/16, 127/128, 239/240 (LSB.ps) | 350, 69, -220 | 191, -72, -344 |

A one-segment step (u = 16) thus starts at about 261 ps and a 240-code step about 9 to 10 ps
earlier; the pulse peaks 209 ps after the edge, about 85 ps before the current's own
mid-point, and at a 240-code step its peak is 0.25 of the step (61 LSB). The static
parameters at every corner, from the block runs of the same CI run, are given in the next
table. Without mismatch every unit is alike, so one segment is given.

| fitted figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| full scale, sum of the 30 currents (mA) | 4.020 | 3.594 | 3.670 | 4.508 | 3.629 |
| load (ohm) | 50.00 | 66.93 | 44.98 | 34.37 | 66.93 |
| segment output resistance (Mohm) | 4.04 | 3.32 | 4.60 | 5.19 | 3.38 |

The model then runs in Icarus, through the RTL of dac_logic, on the same codes as the
transistors, and on a sine at 115/256 fclk for the stretch row. The table gives the figures of
the same tt run. The 3/256 record is judged on its 256 period means, and the 29/64 record, 64
codes after a lead-in of 20, on its continuous output spectrum (bins 1 to 32).

| figure | limit | transistors | model | difference (dB) |
|---|---|---|---|---|
| SFDR at 3/256 fclk, period means (dBc) | >= 45, model within 3 dB | 62.456 | 62.206 | 0.249 |
| SFDR at 29/64 fclk, continuous spectrum (dBc) | >= 50, model within 3 dB | 44.788 | 40.670 | 4.118 |
| SFDR at 29/64 fclk, period means (dBc) | | 41.387 | 40.975 | 0.412 |
| SFDR at 115/256 fclk, period means (dBc), stretch | model >= 42 | not run | 40.841 | |

The model meets model_agreement at tt, and misses model_error_nyquist: it reads 4.12 dB below
the transistors at 29/64 (2.53 dB at ss_hot, 3.50 dB at ff_hot; withheld at ss_cold and
ff_cold, section 4.1). It overstates the step's size dependence since the neutralisation: in
the CI run of a02a614 it read 2.0 dB below at tt. The stretch row is missed (40.841 dBc at tt against 42; 30.4 to 47.2 dBc over the
corners). On the ladder, the period-mean error of a step of d codes fits a d + b d|d|
(analysis/nyquist.py), and the nonlinear part b 255^2 is 3.461 LSB on the transistors at tt
(6.027 in the CI run of a02a614, before the array's new deal and the neutralisation).

Long records on the model are run outside CI:

- `make model-sweep` draws the SFDR over fin = b/256 fclk, b = 1 to 127, in section 5
  (model_sfdr_fin.png). It was drawn on the parameters above, with the transistor figures at
  3/256 and 29/64 of the same run as points. The model gives 62.2 dBc at 3/256, 40.8 dBc at
  115/256 and the least, 39.8 dBc, at 126/256 (492.2 MHz). Above about 110 MHz it falls below
  the ideal 8-bit codes, because the step's delay changes with its size. Note that the curve is
  of 256 period means and the 29/64 point of a 64-point continuous spectrum; at 29/64 the
  transistors' period means read 3.4 dB below their continuous spectrum (41.387 against 44.788
  dBc) and the model's 0.3 dB above (40.975 against 40.670).
- `make model-static` runs the 256-code static transfer with the currents of the linearity
  bench's 16 mismatch draws at tt (the rest of the parameters from the tt fit). On the tree of
  a02a614, before the array's quads were dealt anew, the worst DNL was 0.10887 LSB (draw 14) and
  INL 0.18202 LSB (draw 7), against the linearity bench's 0.10888 and 0.18204 on the same draws;
  it has not been run on 289c6e7, whose linearity bench gives 0.10283 and 0.17443 at tt. The output conductance moves them by at most 0.00002 LSB.
- `make model-check` fits the model at tt on the block run and the warm-up alone, and judges
  the model's DNL and INL from the fitted currents (0.00001 LSB each without mismatch) and its
  SFDR at 3/256 against the dnl, inl and sfdr rows. A planted fault wires one unit of segment 8
  to segment 7 in schematic and layout alike, so LVS matches. model-check then reads a DNL of
  0.999 LSB and fails, as the CI's fault run shows.

The model still leaves out the shape of the step near its mid-point. Over the ladder in the
.ci/run of a02a614 (before the array's new deal and the neutralisation; not measured again on
the model since), the transistors' half-way crossing after the edge moves by 9.8 ps (289.7 ps on the first step,
u = 16, and 280.0 ps on the last, u = 240), and the model's by 20.5 ps (311.1 ps and 290.6 ps),
about twice as much. The model also crosses 10 to 21 ps later. A one-pole settle after a delay,
fitted to the area delay, cannot also place the mid-point. The model's period means therefore
agree with the transistors' more closely than its continuous spectrum does (0.6 dB against
2.0 dB at 29/64). The mid-points are measured as the sfdr bench measures the transistors'
(analysis/nyquist.py), on the model's run of the same warm-up. The rollover glitch acts only on
a one-code step across a carry (none of the sine records holds one, so it does not move their
SFDR), and other steps that cross a segment boundary get none. There is no clock feedthrough, no noise and no supply or bias
kick-back. The logic bench runs the model with model/ideal.params, an ideal converter (4 mA,
50 ohm, no output conductance, 250 ps and 60 ps for every step, no pulse and no glitch).

## 11. Logic timing

The logic (input register, two thermometer decoders, output register) is checked by three
command benches of CI 2a255dd, at no analog corner. The logic bench runs the synthesised
netlist on the kit's cell models in Icarus into the model (model/ideal.params): every code,
every pair of codes across each of the 15 major carries both ways (each code of the 16 below
to each of the 16 above: 7,680 pairs), and a reset in the middle of a sequence; it checks the
30 thermometer lines, the latency and the model's settled level within 0.5 LSB. The reset
test runs the synthesised and the routed netlist with every flop unknown and the data unknown,
and counts outputs not known while reset holds and after it. The stock OpenROAD flow
(flow/run.sh, the kit's ihp-sg13g2 platform) places and routes dac_logic at the slow and fast
Liberty corners with a 5 % derate (early 0.95, late 1.05), an input delay of 0.5 ns and the
output delays of section 6 (q settled 0.130 ns before the clk edge, held 0.060 ns after it).

| figure | limit | value | run |
|---|---|---|---|
| failed checks of the self-checking logic bench | 0 | 0 of 32,741 (8,177 codes, 7,680 carry pairs) | logic, CI 2a255dd |
| outputs unknown after reset, synthesised and routed netlists | 0 | 0 and 0 | reset, CI 2a255dd |
| worst setup slack, slow and fast corners (ns) | >= 0 | 0.0289 (slow; fast 0.3272) | flow, CI 2a255dd |
| worst hold slack, slow and fast corners (ns) | >= 0 | 0.1551 (fast; slow 0.2613) | flow, CI 2a255dd |
| router violations after detailed routing | 0 | 0 | flow, CI 2a255dd |
| logic power at the typical Liberty, activity 0.5 (mW), reported | | 4.32 | flow, CI 2a255dd |

The worst setup path ends at the q outputs at the slow corner: 0.0289 ns is what the output
delay of 0.130 ns leaves. The planted off-by-one decoder (value k below 15 sets k + 1 lines) is
caught by the logic bench in CI's fault run.

## 12. Unmet and not run

The following are missed, open or not run in the state that this datasheet describes.

- The stretch settling of 0.6 ns is missed at every corner but ff_cold (0.472 ns). The worst
  is 0.777 ns at ss_hot.
- The clock buffer takes 109.5 ps at ss_hot and 110.0 ps at ss_cold against its 100 ps budget
  (110 ps with the row plan's 10 ps), and the latch and driver take 231.8 and 233.0 ps from ck
  to the crossing against 200 ps. These are budgets of the architecture, not rows, and the
  settling and function rows are met on the schematic row with its estimated wiring.
- The function row was met with little room in the CI run of a02a614: the first level window
  after the 15 to 127 step sat 0.499 LSB below its code at ss_hot, against 0.5. The steps bench
  does not print that window's margin, and it has not been read again on 351f131, where the row
  counts no code error at any corner (schematic row).
- Mismatch was not run on the whole-chain benches (steps, ramp, sfdr). Only the linearity
  rows hold mismatch samples.
- The crossings between the corners were not run on steps, ramp, sfdr or the latch bench.
- The model's glitch term acts on one-code carries only, and the model has no clock
  feedthrough, noise or bias kick-back (section 10). Its long records ran at tt only.
- The latch bench finds setup and hold on a 7.5 ps grid of offsets, so each figure may be up to
  one step above the true limit; it ran without mismatch.
- The logic's setup slack at the slow corner is 0.0289 ns, on the q outputs.
- CI took more than the architecture's 30 minutes of wall time on 8 cores (README, section 2).
- The steering row is drawn but not simulated from its extraction in the chain benches: its
  LSB slices cross 31 to 50 ps after its MSB slices at tt (crossing_spread 45.68 ps against 5,
  pending after three recorded attempts). On the drawn row the settling row fails at every
  corner (held-code clock ripple over 0.5 LSB), and the function row fails at tt, ss_hot,
  ss_cold and ff_hot; both are met on the schematic row with its estimated wiring, which the
  chain benches simulate. Its wiring budgets are missed but for the spine delay, the area and the
  device count (section 8). The chain, driver and latch benches carry the wiring estimate that
  the drawing aims at, which the drawing exceeds. dac_vi and dac_bias are not drawn.
- The output node is over its 0.9 pF at ss_hot (918 fF) and ss_cold (932 fF) with the 25 fF bus
  estimate, and the drawn buses are 66.5 fF a side.
- The latch's port hold is 55.49 ps at ss_hot against the 60 ps that its row allows, with the
  resized clock buffer.
- The margin of the unit source above its saturation voltage at ss_cold is open against the
  40 mV target of the design review.
- No noise figure is given. ngspice has no periodic noise analysis, and its devices are silent
  in a transient.
- SFDR near Nyquist is missed: 45.4, 42.5, 43.4, 47.7 and 43.2 dBc at tt, ss_hot, ss_cold,
  ff_cold and ff_hot on the continuous spectrum at 29/64 against the project's 50 dBc. The
  model is within 1.01 to 1.73 dB of the transistors there; the stretch row at 115/256 on the
  model is missed (30.7 to 50.8 dBc).
- CI took 284.8 CPU-minutes against its 240 (README, section 2).
- The nonlinear part of a step (1.7 to 5.2 LSB against 1) and the mid-point spread (4.1 to
  13.8 ps against 2) are over their budgets at every corner.

## 13. Datasheet runs

The figures of sections 4, 6, 7, 8, 10 and 12 come from the folders of the .ci/run of fdca9a7
unless a table names another run; those
of sections 5, 6 and 10 and the plots sfdr_tt.png, step_glitch_tt.png and dnl_inl_tt.png from
the .ci/runs of 289c6e7 and f71dbcd (clean clones, empty HOME; the plots from f71dbcd, whose
figures outside the near-Nyquist record equal 289c6e7's), one ngspice thread a run; the data port's slack (section 6) and the model's static check (section
10) from the tree of 2a255dd and a02a614, as named there.

| command | CPU | used for |
|---|---|---|
| `bash .ci/run` on a clean clone of fdca9a7 | 284.8 CPU-minutes, 3989 s | sections 4, 6, 7, 8, 10 and 12, README |
| `bash .ci/run` on a clean clone of 351f131 | 201.0 CPU-minutes, 3009 s | figures quoted for comparison |
| `python3 analysis/row_wiring.py build/layout/dac_steer_sim.spice` after `make layout` | | the row's budget table, section 8 |
| `signoff sim signoff/dac.toml steps --corner tt` (and ss_hot) in a copy of the tree whose signoff/dac.toml gives dac_steer its layout key, without the estimated wiring | 415 s, 400 s | CPU a chain nanosecond on the extracted row (previous pass of the driver cells), section 8 |
| `bash .ci/run` on a clean clone of 0571913 | not counted (stopped at signoff/dac.toml) | section 12: the latch without a clock-wiring load |
| `bash .ci/run` on a clean clone of 289c6e7 | 223.9 CPU-minutes, 3058 s | sections 5, 6 and 10 |
| `bash .ci/run` on a clean clone of f71dbcd | 181.4 CPU-minutes, 2488 s | the plots of section 5 |
| `python3 analysis/plot_spectrum.py build/signoff/dac/spec/sfdr/tt/period_means.csv doc/sfdr_tt.png "schematic, tt"` | | sfdr_tt.png |
| `python3 analysis/plot_steps.py build/signoff/dac/spec/steps/tt/steps.dat tt doc/step_glitch_tt.png "schematic with the extracted dac_array"` | | step_glitch_tt.png |
| `python3 analysis/plot_linearity.py build/signoff/dac tt doc/dnl_inl_tt.png "schematic with the extracted dac_array"` | | dnl_inl_tt.png |
| `make -C layout png` | | dac_array_layout.png, dac_steer_layout.png |
| `$PYTHON_EXE -c "import klayout.db as db; l = db.Layout(); l.read('build/layout/dac_array.gds'); b = l.top_cell().dbbox(); print(b.width(), b.height())"` | | section 8 |
| `make model-sweep SWEEP_RUN=<the CI clone>/build/signoff/dac/spec/sfdr/tt` | 249 s | section 10, model_sfdr_fin.png |
| `make model-static` (tree of a02a614) | not counted | section 10 |
| `make flow-ports` (after `make flow`, tree of 2a255dd) | | section 6: slack of the input and output groups |
