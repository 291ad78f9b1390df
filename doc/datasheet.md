# maesteer: 8-bit 1 GS/s current-steering DAC, datasheet

maesteer is an 8-bit, 1 GS/s segmented current-steering DAC for the transmit baseband of a
sub-6 GHz radio on IHP SG13G2, built on the sg13_lv devices. It delivers 4 mA differential full
scale into two on-chip 50 ohm rsil loads. This datasheet gives the design as it stands at
commit b37fc8d, whose circuits, layout script and benches are those of commit b9605b4.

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

The figures of this datasheet come from three kinds of run, named in each table.

| run | what it is |
|---|---|
| CI b9605b4 | `bash .ci/run` (`signoff run` of signoff/dac.toml and signoff/dac_array.toml) on a clean clone of commit b9605b4, 16 fixed-seed mismatch samples a corner for the linearity rows |
| datasheet runs | `signoff sim signoff/dac.toml BENCH --corner ...` on the tree of commit b37fc8d, one ngspice thread a run, listed in section 13 |
| model | the real-number SystemVerilog model, fitted at each corner (section 10) |

Unless a table says otherwise, a figure comes from ngspice on the schematic blocks with the
extracted dac_array (Magic, capacitance only). Only dac_array is drawn. The output node
parasitics of the switches, the wire loads and the clock spine are estimates in the schematics.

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

The per-corner figures of the whole chain and the driver are given below, all from CI b9605b4.
The steps and ramp benches run the whole converter (real logic, drivers, switches, bias and the
extracted array) on a code sequence at 1 GS/s. The sfdr bench runs a coherent 256-point sine
at fin = 3/256 fclk.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| settling to 0.5 LSB after 0 to 255 and 255 to 0 (ns) | <= 0.9 | 0.641 | 0.703 | 0.681 | 0.599 | 0.652 | steps |
| settling, stretch (ns) | <= 0.6 | 0.641 | 0.703 | 0.681 | 0.599 | 0.652 | steps |
| code errors of the step sequence | 0 | 0 | 0 | 0 | 0 | 0 | steps |
| SFDR at 3/256 fclk (dBc) | >= 45 | 62.47 | 62.51 | 62.42 | 62.27 | 62.47 | sfdr |
| glitch impulse, largest of the six carries (LSB.ps) | | 292 | 443 | 237 | 174 | 505 | steps |
| largest glitch peak of the six carries (LSB) | | 3.3 | 3.1 | 5.1 | 4.0 | 2.4 | steps |
| clk port to switch-gate crossing (ps) | | 198.8 | 312.9 | 314.5 | 135.1 | 198.5 | driver (schematic, no array) |

The stretch settling of 0.6 ns is met only at ff_cold. The glitch impulse is the net area of the
output against an ideal step placed at the full-scale step's own delay, over the carries 15/16,
127/128 and 239/240 in both directions.

The rows below are given as their worst figure over the five corners, with that corner, as in
the CI listing. The linearity rows hold 16 fixed-seed mismatch samples at each corner.

| figure | limit | worst | corner | bench |
|---|---|---|---|---|
| DNL, endpoint fit (LSB) | <= 0.5 | 0.138 | ss_cold | linearity, 80 samples |
| INL, endpoint fit (LSB) | <= 0.75 | 0.227 | ss_cold | linearity, 80 samples |
| full-scale current against 16 Irppd, no trim (%) | -3 to +3 | +1.54 | ff_hot | linearity, 80 samples |
| every ramp step 1 +- 0.5 LSB, whole chain (LSB) | <= 0.5 | 0.034 | tt (only) | ramp |
| analog supply power, full-scale sine (mW) | <= 14 | 8.45 | tt (only) | sfdr |
| phase margin of the V-to-I loop (deg) | >= 55 | 82.95 | ff_hot | loop |
| start-up to 1 % of full scale after the supply ramp (us) | <= 2 | 0.165 | ss_hot | startup |
| lowest switch tail while switching (V) | >= 0.25 | 0.426 | ss_cold | steps |
| lowest cascode margin while switching (mV) | >= 0 | 85.0 | ss_hot | steps |
| LSB to MSB driver skew (ps) | <= 10 | 0.011 | ss_cold | driver (schematic) |

The dac_array configuration adds its own checks in the same run. The array has no DRC error,
matches its schematic in LVS (542 devices, 33 ports), and its segment currents agree to 3.4e-13 %
without mismatch (limit 3 %).

The typical figures below come from the datasheet runs at tt, which also made the plots of
section 5. Their settling and glitch figures equal those of CI b9605b4 at tt.

| figure | value at tt | run |
|---|---|---|
| DNL, worst of 16 samples (LSB) | 0.109 (sample 14) | linearity |
| INL, worst of 16 samples (LSB) | 0.182 (sample 7) | linearity |
| full-scale error over 16 samples (%) | -0.49 to +1.17 | linearity |
| full-scale current, no mismatch (mA) | 4.019 | linearity |
| rppd branch current, no mismatch (uA) | 250.88 | linearity |
| settling, 0 to 255 and 255 to 0 (ns) | 0.639 and 0.641 | steps |
| first level window after 0 to 255 and 255 to 0, against final (LSB) | -0.040 and +0.036 | steps |
| delay of the full-scale step's area from the latching edge (ns) | 0.303 | steps |
| glitch impulse 15 to 16 and 16 to 15 (LSB.ps) | 291.8 and 279.4 | steps |
| glitch impulse 127 to 128 and 128 to 127 (LSB.ps) | 10.5 and -13.0 | steps |
| glitch impulse 239 to 240 and 240 to 239 (LSB.ps) | -287.6 and -279.4 | steps |
| glitch peak, worst carry (LSB) | 3.26 (239 to 240) | steps |
| lowest switch tail and cascode margin while switching | 0.606 V and 255.6 mV | steps |

## 5. Curves

The spectrum of the SFDR record at tt is drawn by `make`, which runs the sfdr bench at tt
(schematic blocks with the extracted array). Its title gives the SFDR of that record.

![Spectrum at 3/256 fclk, tt](sfdr_tt.png)

The full-scale step and the major carries at tt are shown below, in LSB against time from the
latching clk edge at the clk port (analysis/plot_steps.py on the steps run at tt). The step
opens with an excursion of about -107 LSB at 0.19 ns, before the switch gates cross, and ends
inside the 0.5 LSB band 0.639 ns after the edge. The 127 to 128 carry moves by 10.5 LSB.ps. The
15 to 16 carry, the worst at tt, shows a 2.5 LSB peak and 292 LSB.ps.

![Step and carries, steps bench, tt](step_glitch_tt.png)

DNL and INL of the 16 mismatch samples at tt are plotted against code below
(analysis/plot_linearity.py on the linearity run at tt, endpoint fit from the 30 unit and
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
| n + 2, then 0.599 to 0.703 ns | vout is within 0.5 LSB of the new code (settling, section 4) |

The clock edge at the clk port reaches the switch-gate crossing through the clock buffer and
the driver latch. The table splits that path per corner, from the datasheet run of the driver
bench (schematic) at the five corners. Its clk port to crossing figures, and the clock buffer's
at ss_hot and ss_cold, equal those of CI b9605b4. The ck to crossing column is the difference
of the other two.

| corner | clk port to ck (ps) | ck to crossing (ps) | clk port to crossing (ps) | crossing (% of swing) |
|---|---|---|---|---|
| tt | 70.2 | 128.6 | 198.8 | 91.3 |
| ss_hot | 100.8 | 212.1 | 312.9 | 92.9 |
| ss_cold | 100.9 | 213.6 | 314.5 | 94.2 |
| ff_cold | 51.8 | 83.3 | 135.1 | 90.7 |
| ff_hot | 71.1 | 127.4 | 198.5 | 91.1 |

The architecture budgets 100 ps to the clock buffer and 200 ps to the latch and driver. Both
are missed at ss_hot and ss_cold (section 12), while the settling and function rows that they
serve are met.

Every bench changes d[7:0] on the falling clk edge, half a period from each rising edge. The
setup and hold times of the data port are the stock flow's to report and are not given yet
(section 11, Logic timing).

## 7. Power

The analog supply takes 8.45 mW at tt on a full-scale sine at 3/256 fclk and 1 GS/s (sfdr,
CI b9605b4), against the specification's 14 mW. The row binds tt only, and no other corner was
measured. The logic supply's power is the stock flow's figure and is not given yet
(section 11).

## 8. Layout

The unit-source array is drawn as a 16 x 17 grid of units inside one ring of dummy units. Each
segment is spread over the grid in a common-centroid order, with the LSB and replica units near
the centre. Its bounding box is 188.1 x 172.5 um, read from the GDS that `make layout` builds (section 13). The picture is
made by layout/plot_layout.py.

![dac_array layout](dac_array_layout.png)

## 9. Changes from the ported design

The architecture is ported from 'Design of 8-bit 2 GHz Current-Steering DAC' (55 nm CMOS), with
its 4+4 segmentation, two 4-to-15 thermometer decoders, low-voltage cascode bias and
high-crossing-point switch driver. Two things were changed. The table compares the figures that
both give; the paper's are pre-layout at 27 C and typical process (its section 3), measured with
an ideal step source at the data inputs.

| figure | ported design | maesteer at tt (CI b9605b4) |
|---|---|---|
| clock | 2 GS/s | 1 GS/s |
| settling to 0.5 LSB | 0.4689 ns from the data step | 0.641 ns from the latching clk edge, through logic and driver |
| SFDR at 3/256 fclk | 57.04 dB | 62.47 dBc |

The clock drops from 2 GS/s to 1 GS/s because the sg13_lv devices are slower. The paper chose
its clock so that the period is no shorter than the settling time (its section 3.2). Here the
clock path alone takes 135 to 315 ps to the switch-gate crossing, and the chain settles in
0.599 to 0.703 ns from the latching edge, which does not fit a 0.5 ns period. At 1 GS/s the
level of each code still holds for the last 0.3 ns of its period, where the function row reads
it.

The unit sources are sized for matching rather than speed. Each unit source is a 10/3 um
device (30 um2, two fingers) for a computed sigma(Iunit)/Iunit of 0.94 % against the 1.2 % that
the DNL and INL rows leave, with a 12/0.5 um cascode near weak inversion above it. The cascode
keeps the source's large capacitance off the switch tail, so the speed is set by the driver,
the switches and the output node rather than by the unit source. The price is array area.

## 10. Model

**Figures pending.** This section is filled from the runs named below once the model lands.

The real-number SystemVerilog model carries unit mismatch, finite output impedance, settling
and rollover glitch, fitted at each corner from the sfdr bench's own block run and record.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| model SFDR at 3/256 fclk (dBc) | | pending | pending | pending | pending | pending | sfdr bench, `signoff run signoff/dac.toml` |
| model against transistors at 3/256 fclk (dB) | <= 3 | pending | pending | pending | pending | pending | sfdr bench, `signoff run signoff/dac.toml` |
| model SFDR at 115/256 fclk (dBc), stretch | >= 42 | pending | pending | pending | pending | pending | sfdr bench, `signoff run signoff/dac.toml` |

The fit alone runs at tt by `make model-check`. The model's SFDR over fin (section 5) is drawn
by analysis/model_sweep.py from the fitted parameters at tt.

## 11. Logic timing

**Figures pending.** This section is filled from the runs named below once the logic's bench,
reset test and flow land.

| figure | limit | value | run |
|---|---|---|---|
| failed checks of the self-checking logic bench | 0 | pending | logic bench, `signoff run signoff/dac.toml` |
| outputs unknown after reset, Icarus, synthesised and routed netlists | 0 | pending | reset test, `signoff run signoff/dac.toml` |
| worst setup slack, slow and fast corners, 5 % derate (ns) | >= 0 | pending | stock OpenROAD flow, `signoff run signoff/dac.toml` |
| worst hold slack, slow and fast corners, 5 % derate (ns) | >= 0 | pending | stock OpenROAD flow, `signoff run signoff/dac.toml` |
| router violations after detailed routing | 0 | pending | stock OpenROAD flow, `signoff run signoff/dac.toml` |
| setup and hold time of d[7:0] to clk (ps) | | pending | stock OpenROAD flow |
| logic power at the flow's typical corner (mW), reported | | pending | stock OpenROAD flow |

## 12. Unmet and not run

The following are missed, open or not run in the state that this datasheet describes.

- The stretch settling of 0.6 ns is missed at every corner but ff_cold (0.599 ns). The worst
  is 0.703 ns at ss_hot.
- The clock buffer takes 100.8 ps at ss_hot and 100.9 ps at ss_cold against its 100 ps budget,
  and the latch and driver take 212.1 and 213.6 ps from ck to the crossing against 200 ps. These
  are budgets of the architecture, not rows, and the settling and function rows are met.
- The function row is met with little room. The first level window after the 15 to 127 step
  sits 0.499 LSB below its code at ss_hot, against 0.5.
- Mismatch was not run on the whole-chain benches (steps, ramp, sfdr). Only the linearity
  rows hold mismatch samples.
- The crossings between the corners were not run on steps, ramp or sfdr.
- The model, the logic bench, the reset test and the stock flow are not built, so their rows
  (sections 10 and 11), the setup and hold time of the data port and the logic power are not
  given.
- Only dac_array is drawn. The drivers, switches, clock buffer, bias and loads are simulated
  from their schematics with estimated wire loads.
- The margin of the unit source above its saturation voltage at ss_cold is open against the
  40 mV target of the design review.
- No noise figure is given. ngspice has no periodic noise analysis, and its devices are silent
  in a transient.
- Analog power was measured at tt only.

## 13. Datasheet runs

The plots of section 5 and the typical figures of section 4 were made by these commands on the
tree of commit b37fc8d, one ngspice thread a run.

| command | CPU | used for |
|---|---|---|
| `signoff sim signoff/dac.toml steps --corner tt --out /tmp/ds_steps` | 435.5 s | section 4 (tt), step_glitch_tt.png |
| `python3 analysis/plot_steps.py /tmp/ds_steps/spec/steps/tt/steps.dat tt doc/step_glitch_tt.png "schematic with the extracted dac_array"` | | step_glitch_tt.png |
| `signoff sim signoff/dac.toml linearity --corner tt --out /tmp/ds_lin` | 123.4 s (16 samples and the nominal run) | section 4 (tt), dnl_inl_tt.png |
| `python3 analysis/plot_linearity.py /tmp/ds_lin tt doc/dnl_inl_tt.png "schematic with the extracted dac_array"` | | dnl_inl_tt.png |
| `signoff sim signoff/dac.toml driver --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1 --out /tmp/ds_driver` | 953.2 s (170 to 208 s a corner) | section 6 |
| `$PYTHON_EXE -c "import klayout.db as db; l = db.Layout(); l.read('build/layout/dac_array.gds'); b = l.top_cell().dbbox(); print(b.width(), b.height())"` | | section 8 |
