# Design failures

Each entry is a failure met while the first cut was built, with its cause and fix.

| block | failure | cause | fix |
|---|---|---|---|
| dac_vi | the V-to-I loop latched to a rail | fb went to the op-amp's inverting input, and the PMOS pass device inverts again, so the loop was positive | fb goes to the input device on the mirror's output side |
| dac_vi | M4's Vds only 14 mV above Vdsat at ss_cold | the cascode gate bias resistor (25 kohm) left the cascode sources too low | bias resistor raised to 40 kohm (0.4 V drop) |
| dac_vi | M7 gave 233 uA instead of 250 uA | at L = 0.5 um the shorter device has a higher threshold than M4 at 0.75 um | M7 widened from 96 to 104 um |
| startup bench | a loop around `reset` and a second `tran` lost its counter | each analysis opens a new plot, and the vector went with the old one | the two ramps are written out in sequence, results carried in `set` variables |
| dac_driver | the latch sat at mid-rail and the whole converter held its power-up code in the first steps run | the master's weak keeper fought the slave's keeper through the open transmission gate | buffered master outputs drive the slave |
| dac_driver | transmission gates did not pass data | drain, source and gate were swapped (the kit device's order is d g s b) | terminals reordered |
| dac_clkbuf | hold margin at the latch was thin | the first stage was too small, 127 ps from the clk port to ck | first stage widened, 93 ps at tt |
| logic | Yosys `check -assert` found undriven outputs | the Liberty cells were read without pin directions | `read_liberty -lib` before synthesis |
| logic | Icarus could not elaborate the flops | the kit's cell models need the primitives file (`ihp_dff_r`) | sg13g2_udp.v added to the build |
| linearity bench | nutmeg rejected `min(a, b)` | it has no two-argument min or max | written as (a + b - abs(a - b)) / 2 |
| linearity bench | the all-off repeat read 0 ppm too easily | `$&` prints six digits | the repeat compares the branch currents of the two operating-point plots directly |
| sfdr bench | ngspice found no dac_vi | a command bench's netlist holds only its listed cell | the bench includes the other leaf schematics and the logic wrapper itself |
| linearity bench | the source, cascode and switch Vdsat read 103.46 mV at 27 C and 80.37 mV at -40 C whatever the bias | bench fixtures estimated Vdsat as a difference of Vgs, floored at 4 kT/q, and the floor won for the cascode and the switch | the fixtures are gone; each margin uses the device's own PSP vdss at full scale |
| linearity bench | the off switch gates sat at 0.25 V, the driver pulls them to 0 V | the bench copied an earlier driver's low level | gate levels are one parameter pair (gate_low, gate_high) of the deck |
| CI time print | the sfdr bench was missing from the list of bench times | the list took a bench's start from its .sp file, and a command bench has none | every bench prints cpu_s; the list reads it from run.log or command.log and fails on a run without it |
| CI time print | ngspice's rusage gave the same figure as the wall clock when two runs shared one core | this ngspice build reports elapsed time, not CPU time | decks read their own CPU seconds from the kernel (/proc) through ngspice's shell command |
| main job | `make` stopped before the spectrum on a fresh clone | signoff sim exits 1 while the model's rows print nothing | the main record is judged by its figures: rows pending or stretch that printed nothing are listed as not judged, a missing sfdr_dbc or any other row fails |
| dac_driver | ck to the output step took 0.47 ns at tt and 0.68 ns at ss_hot, and the LSB and MSB drivers crossed 84 to 132 ps apart | a 44-device master-slave latch with three tapered inverter stages a side, scaled by n^(1/3) and n^(2/3), whose delays track n only at one corner | a precharged slave on a shared ck foot into a cross-coupled NAND pair, every device n copies of the LSB one |
| dac_driver | MSB gate stuck at 0.7 V | a fixed 0.3 um precharge left the MSB slave node at 0.5 to 0.9 V at the ck rise | precharge scaled with n |
| dac_driver | LSB and MSB paths 10 to 20 ps apart | the kit's overlap and junction terms are per finger: a 32-finger device has 18% less overlap per um than a 2-finger one | n copies (m on the kit device) instead of one n-times-wider device |
| dac_driver | 8 ps of LSB/MSB skew at ss_cold | a fixed-size master gate brought the MSB master node only to 0.68 V by the ck rise | n-copy NMOS and sqrt(n) PMOS in the master gate |
| dac_clkbuf | ckb 61 ps behind ck, eating the hold margin | ckb came from an inverter on ck | ckb from an always-on gate and one inverter in parallel with ck's two inverters |
| dac_driver | 47 mV of clock ripple on the high switch gate | the slave evaluated every cycle | a side evaluates only when its output must change |
| dac_driver | the gate was kicked by 50 mV in the settling window | the slave node rose at the ck fall after a change | restore PMOS pulls the slave node high inside the transition |
| dac_driver | a 4 LSB glitch in the last half period before each code change, and the steps bench could not find a settling time | new data turned on an evaluating device in the low phase, and the discharged foot drew charge from the precharged slave node | the foot node is precharged with the slave nodes |
| dac_driver | 11 mV of ripple a cycle on the low switch gate in a held code, about 0.5 LSB at the output at full scale, so the output never stayed within 0.5 LSB | the condition device under each slave node was gated by the switch gate itself, and its source swung with the precharged foot | the condition moved into static enables, ex = nor(mb, gp) and ey = nor(m2, gn), settled in the low phase; 5 mV left, from the enables' own coupling |
| driver bench | `>` inside a `let` wrote a file | the control language reads `>` as a redirect | `gt` and `lt` |
| steps bench | the run failed at the cascode margin reads once dac_array came from its layout | Magic's extraction names devices X0, X1, ... in no fixed order | layout/merge_devices.py names each unit device after its schematic path (xl1_xm2), from the mid net that the layout labels |
| dac_array | 284 dummy devices and twice the devices of the schematic in every chain run | Magic extracts every finger as a device and keeps the shorted dummy ring | the simulated netlist merges each unit's fingers and drops devices whose four terminals are one net |
| linearity bench | one ff_hot mismatch sample (seed 13) lost its operating point: gmin and source stepping failed, and the run was void | the KLU solver, tried on the 32 operating points to save 17% of their CPU, did not converge where the default solver does | the linearity bench keeps the default solver; KLU stays in the transient benches only |
| dac_driver | at ss_hot the 0 to 255 step overshoots by about 5 LSB and decays with an 85 ps time constant, 1.13 LSB left in the first level window, 5 code errors, settle 0.895 ns | the last 80 mV of the rising switch gate took 100 ps at ss_hot; the other side was already off, so the tail followed that gate down by 30 mV, and its recovery through the switch drew the extra charge from the output (probed by hand: tail, gate and channel currents of segment 1 and LSB 1) | attempt 1: NAND pull-down stacks 1.5 times wider, 0.918 ns and still 5 codes, not kept. Attempt 2: vcas decoupling 5 to 20 and 40 pF, first window 1.20 and 1.22 LSB, not kept (vcas moves 8 mV, but not the cause). Attempt 3: both NAND pull-ups twice as wide (1.0 and 0.6 um a copy): 0.714 ns at ss_hot and no error in the full-scale windows, kept |
| dac_array | with the faster gates, 15 to 127 and 127 to 239 left -0.95 and -0.61 LSB in their first window at ss_cold, -0.64 at ff_hot for 127 to 239 | in a partial step the switching tails move against the held ones, and each segment tail was coupled to six neighbours' by 480 to 610 fF in all (0.22 um between Metal3 drain tracks of neighbouring rows, which belong to other segments and run side by side for up to 17 rows) | drain tracks alternate between Metal3 (even rows) and Metal5 (odd rows), buses 0.7 um apart: tail-to-tail coupling 190 to 230 fF, function met at ss_hot, ss_cold and ff_hot (steps, by hand); then the track pitch from 0.48 to 0.58 um (0.90 um between tracks of one layer): 167 to 192 fF, each segment tail 240 to 261 fF in all. The 15 to 127 window at ss_hot stays at -0.499 LSB, 0.001 LSB inside the function band |
| dac_driver | with the wider NAND pull-ups, settling at ff_cold still 3.65 ns | in a held code, the precharge devices' channel charge moved sx by 9 mV and the floating sy by 44 mV at each ck edge; through the pull-up's overlap the on switch gate moved by about 1 mV, and the switch's gm turned that into -0.56 and +0.34 LSB spikes at the output before the tail followed (probed by hand at ff_cold) | attempt: the pull-up on sx back to 0.5 um, ff_cold 0.600 ns but ss_hot 0.975 ns and 4 codes, not kept; 0.75 um, no change at ff_cold, not kept; a compensating PMOS on ckb (drain and source on the s node) as wide as the precharge device, spikes +0.37 and -0.50 LSB (overcompensated: it takes all of its channel charge, the precharge device about half), settle 2.08 ns; precharge devices twice as wide with the same compensating device: ff_cold 0.599 ns, ss_hot 0.702 ns, ss_cold 0.680 ns, kept. dac_clkbuf then 100.8 ps at ss_hot (100 ps budget), a larger second stage and ckb inverter made it 103.9 ps and ckb 10 ps early, not kept |
| driver bench | at ss_cold with the wider pull-ups, ck to crossing read 1294 ps and the crossing 238% | the operating point put every latch in its balanced state (gp = gn = 0.54 V), which a .nodeset only guided; the clocked enables depend on the gate copies, so nothing moved it until about 4 ns of numerical drift | the bench holds gp low through the operating point (.ic), as the chain decks do |
| linearity bench | with the default solver back, one tt mismatch sample hung in gmin stepping until the 30-minute limit | the first operating point started every node at zero, and the bias loop's nodes (x, vcs, vcas, the op-amp output) found no path to their levels | a .nodeset of the typical bias levels guides the first operating point: the same figures, and 15 to 20 s a sample instead of 40 to 60 |
| CI time print | the listing failed on each planted fault's folder | a fault's folder holds signoff's own log of its planted run, which prints no cpu_s; its benches have their own folders below it | a folder whose command line is a `signoff run` is not counted as a bench run |
| CI time | every whole-chain run (steps, ramp, sfdr) took about 1.5 times the CPU its time step needed, and CI came to about 309 CPU-minutes against 240 | ngspice cuts the truncation-error tolerance trtol from 7 to 1 for the whole circuit once it holds an XSPICE device (the logic's bridges and d_cosim), about 210 time points a nanosecond | `set xtrtol=7` in the ramp and sfdr decks, which judge window and period means: on the steps deck at tt, 212 s instead of 329 s CPU, settle_ns 0.66637 against 0.66612, the same code errors, glitch areas within 1 LSB.ps. Not in the steps deck: at ff_cold, trtol 7 with reltol 1e-3 stepped over the clock's feedthrough spikes and read settle 0.60 ns where trtol 1 reads 3.64 ns (and trtol 7 with reltol 1e-4 and 5 ps steps 3.64 ns too) |
| linearity bench | 37.6 CPU-s a sample on average (80 samples of a whole run), every operating point through dynamic gmin stepping in the log read (ff_cold sample 1); the bench took 61.5 CPU-minutes of CI's 240 | not found: a single `op` of a state often converges directly in 70 iterations, but after an `alter` it did not in most samples, and at the cold corners never (a dc sweep of the state, a larger itl1, rshunt, gmin 1e-10 and KLU were tried) | attempt: gates as behavioural sources of one state number: 12 of 17 tt samples direct (13 to 16 s), but ss_cold 80 to 150 s and ff_cold 46 to 454 s a sample, 69.9 CPU-minutes in a whole CI run, not kept. Kept: three operating points (all off, all on, all off again), each unit's and segment's current read at full scale as its on switch's drain current: 6 to 10 s a sample; DNL and INL within 0.00015 LSB of the one-alone states on ss_cold sample 1, tt sample 12 and ff_cold sample 5 |
| model block run | each segment's output conductance came out with two significant digits | the block run printed the currents at its two output voltages, and `$&` gives six digits, so their 0.004 % difference kept two | the current's fall is computed inside the run and printed as a conductance in nS |
| latch bench | no setup at ss_cold: no capture within 100 ps of the largest setup met, so there was no reference delay | the data offsets reached about 200 ps of setup, and the n=16 latch needs 219 ps at ss_cold | offsets from -400 to +150 ps of the clk edge, 6 edges a driver (7.5 ps grid), the reference taken within 100 ps of the grid's largest setup; the time step held at 2 ps (1 ps doubled the CPU, figures within the grid) |
| model fault | the first planted segment fault (a unit drawn without its drain track) never reached the model | `make layout` extracts through LVS, which found the open drain, so the build stopped | the fault wires one unit of segment 8 to segment 7 in both schematic and layout: LVS-clean, segment 7 steers 17 units and segment 8 15, and model-check reads a DNL of 0.999 LSB |
| logic bench | the model stopped on an unknown switch state at the first edge | a reset held low from time 0 gives Icarus no falling edge, so the flops stayed unknown | the benches lower rst_n at 1 ps |
| sfdr bench | the first whole CI with the model stopped the sfdr bench at ff_cold: "step at 11.5 ns: height 0.3098 V, expected at least 0.3125" | the fit's check that the full-scale step is there took 200 LSB of a nominal 50 ohm LSB, and the loads are 34.4 ohm at ff_cold (rsil bcs, -40 C) | the check takes the LSB of vout from the same run's block run (fitted currents and load); replayed on that run's own waveform: sfdr 62.268 dBc, model error 0.216 dB |
| dac_driver | the switch gate was kicked by 10 mV when the master opened with new data, 5 LSB at the output in the last window of the code before a change | the enables' nor took the switch gate itself as an input | the enables take buffered copies of the switch gates (gpc, gnc) |
| dac_clkbuf | clk port to ck took 100.8 ps at ss_hot and 100.9 ps at ss_cold, against the 100 ps budget | the widths were set for the lighter load of an earlier driver, and the present driver puts about 316 um of gate on ck | attempt: a larger second stage and ckb inverter, 103.9 ps and ckb 10 ps early, not kept. The budget stays missed |
| dac_bias | i1 and vcas were joined by a 1 mohm resistor, an element that a drawn block can't have | the diode's drain and gate were written as two nodes | dac_bias takes vcas alone (ports vcas vcs avdd vss) and dac_core joins dac_vi's i1 to vcas. At tt the loop, startup and linearity rows read as before (phase margin 84.93 deg, start-up 0.0958 us, DNL 0.10888 and INL 0.18204 LSB) |
| main job | on a fresh clone with a Python that lacked matplotlib, `make` ran the 20-minute record and then failed on 'No module named matplotlib' | only .ci/run installed the Python packages, and nothing checked them before the record | requirements.txt lists them, .ci/run installs from it, and `make` checks them first and stops with the pip command to run |
| main job, crossings | the project judged signoff's rows itself: the main job sorted them into failures and rows not judged, and the crossings page marked figures **missed** against limits that it read | a workaround for `signoff sim` exiting 1 while the model's rows printed nothing | `make` exits with `signoff sim`'s own status, and the crossings page quotes signoff's row lines |
| sfdr bench | at 29/64 of the clock the continuous first-zone spectrum gave 40.5 dBc at tt (ideal codes 55.8), third-harmonic image at bin 23; the period-mean error of the warm-up's 16 to 240 code steps has a nonlinear part of 6.0 LSB at full scale, and large steps reach their mid-point 9.8 ps before small ones | cause runs at tt, each the near-Nyquist record with one path made ideal in a copy of the tree (nonlinear part, continuous SFDR): ck and ckb from ideal copies of a fixed-loaded clock, 5.96 LSB and 40.6 dBc, so the code-dependent clock load is not the cause; vcas and vcs held by 1 uF, 5.62 LSB and 41.1 dBc, a small share; both outputs held at avdd - 0.1 V by ideal sources, vout taken from their currents, 3.06 LSB and 45.2 dBc, about half; the array's tail-to-tail coupling capacitors (169 to 192 fF a segment) moved to vss with the same values, 3.77 LSB and 44.6 dBc, the other large share; rsil loads replaced by linear 50 ohm resistors, 5.98 LSB and 40.5 dBc, none. The dip of a switching tail reaches the held tails beside it, and the output's own move during the gate edges sets how much overlap charge each switching pair puts on it: both grow with the number of cells switching | not cured: attempts below; sfdr_nyquist and model_error_nyquist stay in signoff/pending |
| dac_array | attempt 1 on the tail coupling: a vss strip on the other layer of every drain-track slot, down to a vss bus under the drain buses | tail-to-tail coupling fell to 32 to 65 fF a segment, but each segment tail gained about 300 fF to vss (total 420 to 565 fF): the near-Nyquist record gave 40.86 dBc at tt (nonlinear part 5.75 LSB, mid-point spread 6.5 ps), and the steps bench at ss_hot settled in 1.19 ns with 6 code errors (0.70 ns and none without) | not kept (DRC and LVS were clean) |
| dac_bias | attempt 2: vcas and vcs decoupling four times larger (two 116 x 116 um cap_cmim) on top of attempt 1 | 40.94 dBc at tt, 0.08 dB over attempt 1: the bias lines carry little of the error, as the cause run with 1 uF showed | not kept |
| sfdr bench | the first runs in copies of the tree under /work/exp/E1 to E3 kept code 0 for the whole record | ngspice folds a netlist line to lower case, so the cosim wrapper's absolute path to build/rtl/dac_logic_cosim.vvp named a folder that does not exist; the wrapper warned of 0 co-simulator ports and the run went on | the project must sit in a folder whose path is lower case (README); the sfdr bench now fails on that warning, the other chain benches do not check it |
| sfdr bench | the heartbeat showed minutes only | this ngspice prints no progress in a batch run, whether or not norefvalue is set, and its output to a pipe is block-buffered | the sfdr decks pause every 20 ns (stop when, resume, with the condition deleted at each pause) to echo the simulated time, and ngspice runs under stdbuf -oL; the warm-up's step figures came out the same to every digit printed with and without the pauses |
| sfdr bench | a 20 ps time-step limit on the whole sfdr run saved 17% of its CPU, but moved the near-Nyquist figure by 0.57 dB (39.96 against 40.52 dBc) and the skew by 1.2 ps at tt, while the 3/256 figure moved by 0.03 dB | the limit sets the edge timing of the near-Nyquist steps, not of the slow 3/256 codes | the 3/256 record runs on its own deck with 20 ps; the warm-up and the near-Nyquist record keep 10 ps |
| dac_bias | attempt 3: vcas and vcs decoupling four times larger, without attempt 1's shields | 40.86 dBc at tt against 40.52 (nonlinear part 5.83 LSB against 6.03, mid-point spread 9.2 ps against 9.8): a third of a dB for 20,000 um2 of cap_cmim | not kept; sfdr_nyquist stays pending with these three attempts |
| sfdr bench | the near-Nyquist figures are withheld at tt: the lead-in's last period differs from the record's by 0.87 LSB against 0.5 | the chain decks' settings (reltol 1e-3, XSPICE trtol 7): the same warm-up and record at reltol 1e-4 and trtol 1, run by hand outside CI, differ by 0.24 LSB, and give 40.21 dBc on the continuous spectrum and 35.59 from period means against 40.52 and 35.97, 0.31 and 0.38 dB apart, with 2,179 s of CPU against 667 | not mended: those settings cost about 25 CPU-minutes more a corner, which the 240-minute CI budget does not hold; both near-Nyquist rows stay pending, withheld |
| steps bench | XSPICE trtol 7 in the steps deck, tried to win back CPU for the near-Nyquist record (about 30% less a corner) | at ss_hot one code settled off its line (code_errors 1 against 0 with trtol 1) and ss_cold settled in 0.633 ns against 0.681: the settling band still sees what trtol 7 steps over | not kept; CI stays over its 240 CPU-minute budget (README) |
| dac_array | attempt 4 on the tail coupling: the drain tracks of a column dealt so that tracks beside each other belong to one segment or to thermometer neighbours | first an emulation, run by hand at tt in a copy of the tree: the extracted array with every tail-to-tail capacitor between segments two or more apart (and between LSB and MSB tails) split onto the thermometer neighbours of its two tails, 3.63 LSB of nonlinear part and 44.30 dBc (withheld, 0.86 LSB) against 5.98 and 40.52; grounding them had given 3.77 and 44.6. A switching tail pulls only on the tails at the edges of the switching run, whatever its length. Then drawn: the 60 mirror quads dealt by layout/place_msb.py (seeded annealing; side-by-side cost 266 against 2009 for the distance-order deal, radial spread of the segments 76 against 132). MSB tail-to-tail coupling between segments three or more apart fell from 789 to 178 fF in all, between neighbours rose from 284 to 670 fF, and each tail holds 161 to 257 fF; near-Nyquist record at tt 43.11 dBc (withheld, 0.87 LSB), nonlinear part 4.30 LSB, skew -1.65 ps | kept: DRC and LVS clean, no device or capacitance added |
| dac_switch | attempt 5 on the output node's part: neutralisation, a capacitor from each switch gate to the other output | cause runs by hand at tt, ideal capacitors of 0.7 fF a unit (the overlap cgdol of a unit device at its operating point): with the drawn array as it was, 4.15 LSB and 43.94 dBc, wrong-way excursion of the 240-code steps 25 LSB against 96; with the emulated placement above, 1.68 LSB and 50.71 dBc (withheld, 0.67 LSB). But 0.7 fF a unit adds 178 fF a side, and the output node already holds 818 fF of its 0.9 pF at ss_hot. A kit cap_cmim on each MSB pair alone (the LSB pairs would need 0.3 fF, below the smallest cap_cmim) at the emulated placement: 1.6 um square (about 0.37 of the overlap) 48.69 dBc, 2.3 um (0.73, 123 fF a side over the budget) 51.35 dBc; the LSB-to-MSB skew at the output went from -1.4 to -4.4 and -14.4 ps, since a neutralised MSB step loses its wrong-way start and an LSB step keeps it. With the drawn placement, 1.7 um on the MSB pairs alone gave 47.35 dBc at tt but a skew of -10.0 ps, a 127 to 128 carry glitch of 385 LSB ps at ss_hot (14 before) and 2.0 to 3.5 ps of driver skew | not kept in that form. Kept: dac_neut_msb (cap_cmim 1.65 um, 4.4 fF at tt, 0.27 fF a unit) on each MSB pair and dac_neut_lsb (two NMOS of W = 0.23 um, drain and source on the other output, 0.27 fF of overlap) on each LSB pair, so every unit carries the same share: 45.02 dBc at tt (withheld, 0.73 LSB), nonlinear part 3.46 LSB, mid-point spread 7.69 ps, skew -1.95 ps, excursion 65 LSB; driver skew 0.09 ps at tt and 0.20 ps at ss_hot; output node 852 fF at tt and 896 fF at ss_hot; steps at ss_hot settle in 0.720 ns with no code error, carry glitch 81 LSB ps. At other tones at tt, warm-up and record alone: 45.99 dBc at 27/64 (withheld, 0.92 LSB; 41.37 before) and 44.02 dBc at 31/64 (periodic, 0.45 LSB; 39.69 before). With attempt 4, the CI run of f71dbcd gives 42.12 to 48.02 dBc over the corners (37.53 to 43.66 in that of a02a614); sfdr_nyquist stays pending |
| sfdr bench | the settings study again, on the drawn placement with the MSB capacitors of attempt 5 at tt: the near-Nyquist figure is withheld at 0.73 LSB | reltol 1e-4 with trtol 7 gave a periodic lead-in (0.172 LSB) and 47.142 dBc against 47.350, 0.21 dB; trtol 1 with reltol 1e-3 gave 0.228 LSB and 47.026 dBc, 0.32 dB; the warm-up and near-Nyquist run took 1,212 s and 1,052 s of CPU against 666 s | first not adopted (CPU); once the step limits below had brought CI to 181.4 CPU-minutes (run of f71dbcd), the near-Nyquist record moved to a run of its own at trtol 1: in the CI run of 289c6e7 its lead-in passes at tt, ss_hot and ff_hot (0.22, 0.30 and 0.38 LSB) and misses at ss_cold and ff_cold (0.73 and 0.66, from 0.34 and 3.29 with trtol 7 after the warm-up), at 223.9 CPU-minutes in all. The ss_cold miss is not mended |
| CI time | CI took 261.4 CPU-minutes in the run of a02a614, over its 240 | the driver bench ran at a 1 ps step limit (its tran's default with a 1 ps output step), the latch bench at 2 ps, the ramp at 20 ps, and the 3/256 record at 20 ps and reltol 1e-3 | each tried by hand at tt against the run of a02a614 and kept: driver 5 ps (62 s against 174 s, every figure within 0.2 ps), latch 5 ps (76 s against 97 s, within 0.25 ps), ramp 40 ps (965 s against 1,131 s, 0.03257 against 0.03248 LSB), 3/256 record 50 ps (1,077 s against 1,195 s, 62.545 against 62.503 dBc, model error 0.296 against 0.255 dB) and then reltol 5e-3 (693 s; 62.455 dBc, model error 0.207 dB, period means within 0.16 LSB, 0.06 rms, of reltol 1e-3), its lead-in 4 codes instead of 8. Tried and not kept: the warm-up moved into the 50 ps run (the skew read -10.77 ps against -1.95 at 10 ps at tt), 10 ps in the driver and latch benches (3% and 5% less CPU), 20 ps in the steps bench (2% less at ss_hot, trtol 1 sets its steps) |
| dac_steer | on the extracted row no slice's gates crossed in the steer bench at tt: ck reached half supply 150 ps after clk (67 ps on the schematic row) and ckb peaked at 1.03 V | the driver tile carries every net of the driver on a full-height strap, so an MSB column's ck and ckb straps run 295 um past the tile's internal tracks: 2.2 pF of wiring on ck and 1.85 pF on ckb (8.6 and 7.3 fF a tile against 2.5 and 0.6 fF of gates), where dac_clkbuf was sized for 0.41 pF; 0.96 pF of it was ck beside ckb, the straps of neighbouring columns 0.5 um apart | attempt 1: odd columns mirrored, so that ck runs beside ck and ckb beside ckb: ck-to-ckb coupling 0.25 pF, ck 2.21 pF in all, kept (DRC and LVS clean). Attempt 2: ck and ckb straps 0.3 um wide instead of 0.5 (extracted in a copy of the tree): ck 2.08 pF, not kept. Attempt 3: dac_clkbuf's stages three to eight times wider, run by hand on the extraction: ck at half supply 112 ps after clk, ckb 20 ps behind, the MSB slices still did not switch and the LSB slices crossed half a cycle late (not traced further); at about 4 pF of clock wiring and a larger buffer, the clock alone would add about 8 mW to the power row (8.45 mW of 14). Not mended: the chain benches keep the schematic row, and dac_steer's crossing_spread row stands in signoff/pending; the tile must carry its clock on short wiring first |
| dac_steer | the drawn output buses add 190 fF to each output (the schematic estimate was 10 fF): 65 fF to the MSB tails and 34 fF to the MSB gates of its own side, 30 fF to the other output | the drain risers and via stacks of the switch band run beside the tail strap and the gate straps under the TopMetal1 buses | not mended; the output node would be 1.03 pF at tt against its 0.9 pF budget |
| row wiring estimate | with 0.5 fF a copy on every internal node of the drivers, ck-to-crossing grew by 16 ps at tt (driver bench), past the 10 ps that the ss_hot settling headroom leaves for the drivers' wiring; with 0.3 fF a copy on the master nodes m, mb and m2 the latch's setup at the clk port read 148 ps at ss_cold against the 130 ps that the logic's output constraints allow | the master nodes are charged through the n-copy transmission gate within the low phase, and the latch's setup follows their time constant | the estimate (spice/dac_steer_wiring.spice) aims at 0.3 fF a copy on the other nodes and 0.15 fF on the master nodes: 122 ps at ss_cold |
| dac_steer | attempt 4 (the row redrawn as compact copies, first cut): on the extraction every slice now switches, but LSB drivers cross 529 ps after clk and MSB drivers 317 ps at tt, a crossing spread of 214 ps against 5 (steer bench) | the driver cells draw each device as its own finger chain, take every terminal up to Metal2 tracks and join the tracks through Metal3 columns: in drv_lsb every internal node carries 1.5 to 7 times its device capacitance in wiring (sx 13.5 fF against 5.2 fF of devices, m 6.2 against 1.4), in drv_msb 0.9 to 3.5 times, so the LSB path is the slower one; ck carries 473 fF of wiring (0.65 pF of gates) and ckb 377 fF, a third of it in the MSB cells' gate bars | DRC and LVS clean and kept as the drawn row of signoff/dac_steer.toml, crossing_spread pending; the chain benches keep the schematic row with the estimated wiring. Next: the driver cells drawn dense (complementary gates on shared poly, local nets on Metal1) |
| dac_steer | attempt 5: the driver cells drawn dense (PMOS over NMOS rows with the complementary pairs on shared poly, diffusion shared between neighbours, local nets on Metal1 channel tracks, only the nets that leave a pair on Metal2): drv_lsb 6.18 x 12.50 um, drv_msb 12.36 x 102.54 um; LSB slices cross 322 ps after clk and MSB slices 256 to 260 ps at tt, crossing spread 69 ps | the LSB nodes still carry more wiring for their devices than the MSB nodes (ex 227 % against 124 %, ey 194 against 149 %, m 89 against 49 %), mostly spines side by side at minimum spacing (ex beside sx 1.2 fF); in drv_msb the master rows sit at the bottom and ck and ckb run 71 to 77 um up to their pins, 574 fF of wiring on the row's ck and 541 fF on ckb | kept (DRC and LVS clean); crossing_spread stays pending |
| dac_steer | attempt 6: drv_lsb's spines spaced apart, sx and sy across pair b on Metal3 instead of the cell's height on Metal2 beside ex and ey, and pair c's channel in a fixed order (gp-gn coupling 0.61 to 0.36 fF): crossing spread 59.7, 47.9 and then 45.7 ps at tt, LSB slices at 292 to 306 ps and MSB slices at 256 to 261 ps; drv_lsb 6.18 x 12.90 um | the rest lies outside drv_lsb and in the devices: in the row each LSB gate carries 5.1 fF against 3.1 fF a copy of an MSB gate, 2.7 fF of it in the gap crossing and the switch band (0.8 fF to the neighbouring MSB pair's gate); with every LSB node's wiring scaled in the extracted netlist to an MSB copy's the spread was still 25.9 ps, since the LSB diffusions are not shared (sx junctions 2.77 against 2.50 fF a copy) | kept; tried and not kept: ex and ey on Metal3 too (ex 2.67 to 3.14 fF), a jogged sx trunk sharing sy's track (sy rose); crossing_spread stays pending with these three attempts |
| dac_steer | switch band redrawn (9.92 um tall, outp band the outn band turned by 180 degrees): 65 fF of wiring on each output (outp-outn coupling counted twice) against 25, and 35 fF of each output's coupling to gate and tail nets against 10 | each drain strip picks up about 85 aF from its own contacts beside the poly and the tail source bar, 22 fF over 255 units; the MSB neutralisation MIM's bottom-plate margin lies under the other bus | variants tried on a strip of four columns and not kept: vss shields under the buses (+0.30 fF to vss a column, -0.05 to -0.08 fF to gates and tails), wider drain gaps, Metal1 drain bars, the bus at the band's middle, a bus widened over the MIM (each worse), sources moved away (-0.08 fF for 0.9 um of height), a 1.4 um spacer between the bands (-0.05 to -0.08 fF) |
| dac_steer | LVS of the first assembly: ck merged with MSB gate nets, and five MSB neutralisation MIMs in parallel with others | each MSB driver's ck pin lies under the column of the neighbouring MSB pair, whose gn rises there from the jog channel on Metal3; the buffer's ckb pin likewise under MSB 1's gp | the risers first jog on Metal2 just above the tier to a free place |
| dac_steer | in the same assembly the LSB data lines were shorted to vss | the pin lookup (findlabel) leaves Magic's box where it was when a label is not found, so the lines were placed by the previous cell's box, over the drivers' supply columns | the lookup starts from an empty box and stops on a missing pin |
| layout/merge_row.py | each output carried its whole drain diffusion twice on one LSB neutralisation device (ad = as = 22.6 um2) | Magic gives a node's diffusion to one device end; on a device with both ends on one net the merge wrote it to the drain and again to the source | such a device carries the net's area once, half on each end (tests/test_merge_row.py) |
| sfdr bench | the near-Nyquist figure withheld at ff_cold: the lead-in's last period differed from the record's last by 1.10 LSB | the lead-in's periods 1 to 18 match the record's within 0.1 LSB; only the last differs, by 0.08 LSB in its mean: during a period the drivers' data inputs take the next code, and after the record's last code none followed, so its period lacked the data feedthrough that the lead-in's last period has | one code after the record (its first), as a lead-out: at ff_cold the two periods then agree within 0.003 LSB and the figure prints, 47.65 dBc (`signoff sim signoff/dac.toml sfdr --corner ff_cold -D record=tone`, schematic row with the estimated wiring) |
| model | at a tone between 3/256 and 29/64 the model's continuous-spectrum SFDR at ss_hot read 8.6 dB above the transistors' while their period means agreed within 1.3 dB; on 13/64 and 21/64 at tt and ss_hot and 29/64 at tt its continuous figure was up to 4.55 dB off (rms 2.35 dB) | the model's wrong-way pulse started with the current's transition and decayed with its tau, while the transistors' throw peaks about 85 ps earlier and is about 100 ps wide; the delay also follows the step's level (+0.058 and -0.037 ps a code up and down at tt), which the ladder about mid-scale could not see, so the third harmonic's image came out 40 to 55 degrees off in phase | a raised-cosine pulse with its own time, width and size slope, and a delay term in the step's level, fitted from the warm-up (its off-centre steps added): worst error 1.66 dB, rms 1.11 dB over the same five records, replayed on their waveforms (`python3 benches/sfdr.py --replay` in each run's folder); the main step is still one pole after a delay, and a ramp before the pole, tried in an emulation, moved the SFDR 1 to 2 dB the other way |
| dac_steer in the chain | the whole converter on the drawn row (its extraction in place of the schematic and the estimated wiring, five corners; run 'drawn row in the chain' of the datasheet's section 1): a held 0 or 255 carries clock ripple over 0.5 LSB at every corner, so vout never stays within the band and settling fails everywhere, and levels sit more than 0.5 LSB off their codes at tt, ss_hot, ss_cold and ff_hot (none at ff_cold). On the previous pass of the driver cells the steps bench, run in a copy of the tree with the row's layout key, had settled in 3.70 ns at tt with no code error and counted 7 code errors at ss_hot | the drawn clock and output wiring exceed the estimate that the chain benches carry (1.23 pF on ck against 1.0, 65 fF of bus a side against 25): the clock reaches the switch gates later, and each ck edge reaches the outputs | not mended: the chain benches keep the schematic row with the estimated wiring, the documents give settling and function as met there and failing on the drawn row, and the row in the chain stands in signoff/pending |
| dac_steer | Metal1 broke M1.e (0.22 um beside a line over 0.3 um wide, over a run of more than 1.0 um) at both ends of the switch band's vss rail, where it leaves the row for its bus | the rail's via landing outside the row grew to 0.4 um about the rail's centre, 0.20 um from the LSB band's 0.54 um avdd rail for 2 um; the kit's KLayout deck as installed did not report it | the landing grows up from the rail's bottom edge, 0.30 um from the avdd rail |
