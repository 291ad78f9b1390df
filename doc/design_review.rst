Design review
=============

The plan was reviewed by reading three times: before design work (DR-1 to DR-11), once more
on the plan alone (R2-1), and at the first landing with its measured figures at hand (DR-12 to
DR-16). A fourth reading covered the work beyond the specification, near-Nyquist linearity
and the drawn steering row, with the third landing's figures at hand (DR-17 to DR-21);
DR-22 was found while the row was drawn, and a fifth reading of the revised row plan gave
DR-23 to DR-26 (its DR-27 belongs to the power-down mode, not built yet). No
circuit was simulated for the review itself. Each case below is a way the converter
or its checks could fail, how bad that would be, what was changed (or why nothing was), and the
test or run in this project that answers it. Figures are from the schematic unless a row says
more. No limit was eased for any of them.

.. list-table:: Review cases
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1. Replica counted twice: the 16 replica units sat in dac_bias and were also to be
       drawn in dac_array, so LVS fails (271 units drawn against 255), or vcs carries 32
       replica units, Iunit halves and the full scale is about 50% low.
     - high
     - The replica lives in dac_array only, schematic and layout, drains on its vcs port;
       dac_bias keeps its diode and decoupling.
     - linearity ``fs_error_pct`` at every corner; LVS of the drawn array.
   * - DR-2. The start-up row measured the bench's vref filter: 1 kohm with 1 nF (1 us) is 63%
       low when a 1 us ramp ends and needs 4.1 us to reach 1%, against the 2 us limit; 1 nF is
       no on-chip value either.
     - medium
     - vref through 1 kohm and 20 pF in every bench; the start-up budget split into vref
       (90 ns), dac_vi (1 us) and vcs, vcas charging (0.5 us).
     - startup prints ``vref_settle_ns`` beside ``settle_us``.
   * - DR-3. Linearity states taken on different dies: states set by ``alterparam`` and
       ``reset`` re-parse the deck, so the mismatch draws and Irppd could come from another
       sample in each state.
     - high
     - States set by ``alter`` of the bench's own gate sources and an ``op`` after each, no
       re-parse; Irppd read in the same state as the full scale.
     - linearity repeats the all-off state last and prints ``dr3_repeat_ppm``
       (below 1e-3 ppm at tt).
   * - DR-4. Hold race between the logic and the driver latch: the kit's cell models have
       zero delay, so new data reach the latch 60 to 90 ps after the clock edge while it
       samples at 60 to 110 ps; codes taken a cycle early or late, metastable latches.
     - high
     - The logic wrapper delays its outputs by the fast Liberty's clk-to-Q (106 ps) at every
       corner; bench data change on the falling edge; the flow constrains the output ports
       from dac_clkbuf's delay range.
     - steps ``code_errors`` counts a code seen at any edge but n+2; the latch bench
       measures the driver latch's setup and hold through dac_clkbuf at every corner (rows
       latch_port_setup <= 130 ps and latch_port_hold <= 60 ps, the output delays of
       flow/constraint.sdc), and the stock flow's hold slack on the q ports is row
       logic_hold_slack.
   * - DR-5. The PMOS copies cannot hold M4's Vds: M4's drain at 0.40 V and M8's at vcs give
       1.4 to 3.8% copy error, the same sign as code 255's -0.39%; M7 under vcas falls into
       triode at ss_cold.
     - medium
     - PMOS cascodes on M4 and M8 with one gate bias; M7 out of the copy rule, sized for its
       own drop.
     - linearity ``fs_error_pct`` at ss_cold and ff_cold; loop prints M7's and the cascodes'
       margins from PSP vdss (M4 cascode 52 mV at ff_hot, the least).
   * - DR-6. Start-up with the clock running costs about 1e5 cycles for a 100 us ramp; with
       the clock stopped the latches sit at mid-rail and the tail collapses.
     - medium
     - startup holds the switches at full-scale code from bench sources, no clock; the
       clock start moves to steps (clock held low 5 ns after power-up).
     - startup ``settle_us`` at every corner; steps ``code_errors`` over the first codes.
   * - DR-7. The corners missed the switch's saturation worst case: ff at 1.08 V and 85 C
       with hot, high rsil (67 ohm) puts the output low at 0.84 V against about 0.79 V that
       the switch needs.
     - high
     - Fifth corner ff_hot (ff, 1.08 V, 85 C, res wcs) for every row; corner comments
       corrected.
     - every row at ff_hot; linearity prints ``sw_vds_margin_mv``, the least Vds - vdss of
       the 30 on-switches at full scale, each from its own PSP vdss.
   * - DR-8. Full scale judged without mismatch, and its budget padded with the op-amp
       offset, which cancels in the ratio to the measured Irppd; random M4 to M8 error alone
       is 2.1% (3 sigma) at 20 um2.
     - high
     - The fullscale row takes 16 samples at every corner, the same runs as DNL and INL; M4
       and M8 at least 90 um2 each; offset line dropped.
     - fullscale row, 16 samples, five corners.
   * - DR-9. Headroom under the switch at ss_cold: cold, ss and body effect put the switch
       Vgs near 0.75 V, leaving 0.33 V of tail against 0.5 V planned for source and cascode.
     - high
     - Switch near weak inversion; Vdsat of source <= 0.15 V and cascode <= 0.10 V with
       40 mV margin each; one operating point at ss_cold before sizing.
     - linearity prints ``cs_vds_margin_mv`` and ``cas_vds_margin_mv`` from each unit's own
       PSP vdss (44.8 and 270 mV at tt on the drawn array, source vdss 183 mV). Open: the
       source's margin at ss_cold against the 40 mV target.
   * - DR-10. Matching target too tight for the area: 0.5% at gm/Id 13 /V needs 104 um2 a
       unit against 66 um2 in 150 x 150 um.
     - medium
     - sigma(Iunit)/Iunit <= 1.2%, derived from the DNL and INL rows (0.07 and 0.10 LSB
       sigma); array budget 200 x 200 um.
     - dnl and inl rows, 16 samples, five corners; linearity prints ``lsb_spread_pct``.
   * - DR-11. CI did not fit: the model re-simulating the whole-chain record doubled the
       longest runs, about 280 CPU-minutes before builds.
     - medium
     - One whole-chain record a corner: the sfdr command bench carries the model, fitted
       from its own block run (operating points of the array, switches and bias) and from
       the warm-up steps of its own record; ``make model-check`` runs the block run and the
       warm-up alone, on which the planted segment fault is caught.
     - CI prints each bench run's CPU seconds (see DR-16).
   * - R2-1. A crossing at 70% of the swing can leave both switches of a pair off at ss_cold
       (gate high 1.08 V, switch Vgs about 0.6 V), or pull the tail below the 0.25 V that
       source and cascode need, and no row measured it.
     - high
     - The driver's output is a cross-coupled NAND pair: the rising gate goes up first and
       the falling one follows only once it is high, so gp and gn cross at 91 to 94% of the
       swing (driver bench, five corners). Two rows bind it: tail_minimum (lowest tail of
       every unit and segment while switching >= 0.25 V) and cascode_margin (DR-15).
     - steps ``tail_min_v`` and ``cascode_margin_mv`` at every corner; driver
       ``cross_pct_lsb``, ``cross_pct_msb`` and ``cas_margin_lsb_mv``, ``cas_margin_msb_mv``.
   * - DR-12. The function row needs settling in about 0.8 ns, not 0.9: a code's level is the
       mean of its last 0.3 ns, so a tail of 100 ps leaving the 0.5 LSB band at 0.9 ns still
       leaves 1.2 LSB in that mean. The first landing settled in 0.89 ns at tt and counted 3
       code errors.
     - high
     - The whole chain budgeted to <= 0.75 ns at ss_hot and ss_cold: faster driver, output
       node within its budget (DR-13), fall ended soon after the crossing (DR-14).
     - steps prints the error of each 0 to 255 window mean beside ``settle_ns``; function row
       at every corner. CI run of b9605b4 with the extracted array: settle 0.599 (ff_cold) to
       0.703 ns (ss_hot), full-scale window errors at most 0.20 LSB (ss_cold), 0 code errors at
       every corner; the closest window is 15 to 127 at ss_hot, 0.499 LSB. Getting there took
       wider NAND pull-ups in the driver and drain tracks on alternating metals in the array
       (doc/failures.md).
   * - DR-13. The output node is 1.25 to 1.57 pF, not 1 pF: 1530 um of switch drain a side
       (overlap and junction) plus 0.55 pF of cmim at cap wcs gives 84 to 106 ps with 67 ohm,
       0.61 ns to 0.5 LSB. Measured 10-90% rise: 120 ps tt, 185 ps ss_hot.
     - high
     - The node budgeted from the kit's overlap and junction terms, <= 0.9 pF a side;
       switches narrowed and headroom checked again.
     - driver bench prints ``out_node_ff`` from an operating point: 710 to 818 fF over the five
       corners (CI run of b9605b4); steps ``settle_ns``.
   * - DR-14. The slow falling gate keeps injecting charge after the crossing: a fall 5x
       slower than the rise moves about 0.4 pC through the overlaps into the output after the
       crossing, about 1.7 mA for 250 ps.
     - medium
     - The driver's fall is weak only until the crossing, or its low level is raised;
       settling budgeted from the end of the fall.
     - driver bench prints ck to the end of the fall (``fall_end_lsb_ps``,
       ``fall_end_msb_ps``) and the gate charge (``gate_charge_lsb_fc``,
       ``gate_charge_msb_fc``): the fall ends 190 to 439 ps after the clk port, and 27 to 33 fC
       moves through an MSB pair's gates after the crossing (CI run of b9605b4).
   * - DR-15. The 0.25 V tail row does not guard the cascode: at ss_cold its source sits at
       0.19 V and its vdss is 0.10 V, so it leaves saturation below a 0.29 V tail, and a
       0.26 V dip passes the row.
     - high
     - A project row on the cascode's own margin while switching (tail - mid - vdss >= 0,
       every corner), on an LSB unit and on the segment with the least tail capacitance; the
       tail row stays.
     - steps ``cascode_margin_mv``, row cascode_margin at every corner: at least 85.0 mV
       (ss_hot) over every LSB unit and segment in the CI run of b9605b4.
   * - DR-16. CI does not fit a 2-core machine: the 800 devices that are not drivers cost 18
       to 21 CPU-minutes a sfdr corner, a drawn dummy ring adds about 140, and the whole CI
       comes to 270 to 310 CPU-minutes, 135 to 155 minutes on two cores against 120.
     - medium
     - CI budgeted in CPU minutes (<= 240); each bench prints its CPU time; the dummy ring
       adds no simulated device; the model's glitch fit taken from the sfdr record; KLU and
       reltol 1e-3 in the chain transients; trtol 7 in ramp and sfdr (ngspice cuts it to 1 for
       the logic's XSPICE devices; steps keeps 1, whose settling band needs it); the linearity
       bench reads each current at full scale in 3 operating points instead of 33.
     - every bench prints ``cpu_s`` (ngspice's own CPU seconds, read by the deck from the
       kernel; the sfdr command adds its child's); ``make signoff`` lists every run folder's
       CPU seconds and the total CPU minutes (analysis/bench_times.py), and .ci/run prints
       the total at its end: 176.5 CPU-minutes and 1819 s of wall time in the CI run of
       b9605b4 (sfdr 102.7, steps 31.2, ramp 20.0, driver 12.1, linearity 7.7); with the model,
       the latch bench and the flow, 209.6 CPU-minutes and 2441 s in the CI run of 2a255dd
       (sfdr 119.7 with its block run, warm-up and model; latch 7.8; the flow 2.5, counted
       by the flow bench); 192.8 CPU-minutes and 2280 s in that of cd943e8. The wall time is
       over the 30-minute budget; the CPU budget holds.
   * - DR-17. An MSB slice drawn as 16 LSB slices cannot abut the array: 30 drain straps at
       about 6.3 um pitch along a 190 um edge against about 101 um for 16 LSB slices, and 16
       drivers in a slice would mismatch the schematic's one n = 16 driver in LVS or make
       3,570 driver devices.
     - high
     - Every slice is one column at the strap pitch; an MSB column holds one n = 16 driver and
       one n = 16 pair as parallel fingers folded into the pitch.
     - LVS of dac_steer (signoff/dac_steer.toml): an MSB column is 16 driver tiles that share
       every net, which netgen matches to the one n = 16 driver; the row is 19,227 fingers,
       merged back into 1,300 simulated devices by layout/merge_row.py. The column's height
       (16 tiles of 18.4 um) raised DR-22.
   * - DR-18. A near-Nyquist record started straight after other codes is not periodic, and
       its first period puts an artefact spur at -37 to -48 dBc; the right reference is the
       ideal codes' continuous spectrum, not their point samples.
     - high
     - A lead-in of the record's own last 20 codes; the row figures are withheld unless the
       lead-in's last period matches the record's last period within 0.5 LSB; phase 0.3,
       whose ideal codes give 55.8 dBc on the continuous spectrum, printed beside the result.
     - sfdr ``nyquist_periodic_lsb`` and ``sfdr_nyquist_ideal_dbc`` at every corner;
       tests/test_nyquist.py (ideal staircase 55.80 dBc, planted spur, a lead-in 1 LSB off
       fails). In the CI run of 289c6e7, with the record in a run of its own at XSPICE's
       trtol of 1, the lead-in check passes at tt, ss_hot and ff_hot (0.22, 0.30 and 0.38 LSB)
       and fails at ss_cold and ff_cold (0.73 and 0.66 LSB); with trtol 7 after the warm-up
       (CI of f71dbcd) it failed at tt, ff_cold and ff_hot (0.73, 3.29 and 0.61 LSB). At tt,
       run by hand, trtol 7 read 0.32 dB above trtol 1. Both near-Nyquist rows stand pending.
   * - DR-19. A separate near-Nyquist bench costs its own start, block run, warm-up and fit
       at five corners, about 55 CPU-minutes against 25 estimated.
     - medium
     - The near-Nyquist record is part of the sfdr bench, with one block run and one fit
       from the warm-up. It runs in a chain run of its own after the warm-up's, at XSPICE's
       trtol of 1 so that its lead-in is periodic; the 3/256 record runs in a third, with a 50
       ps step limit and reltol 5e-3, which saved more than the starts cost.
     - .ci/run prints the CPU minutes of each bench and the total: 181.4 CPU-minutes in the CI
       run of 289c6e7 (sfdr 107.7), within the 240 budget (261.4 in that of a02a614).
   * - DR-20. A 10 LSB budget on the wrong-way excursion is out of reach and aims at the wrong
       error: the excursion is linear in the step, so it makes no harmonic.
     - medium
     - The excursion is budgeted through the settling row only; the spur budget is on the
       nonlinear part of a step's period-mean error, at most 1 LSB at full scale.
     - sfdr ``step_nonlinear_lsb`` (fit e = a d + b d|d| over the ladder steps of the warm-up,
       b x 255^2) and ``step_excursion_lsb`` (the 240-code steps) at every corner. In the CI run
       of 289c6e7 the nonlinear part is 2.4 (ff_cold) to 5.3 LSB (ss_hot), over its budget
       (4.1 to 9.0 in that of a02a614), after the array's quads were dealt so that side-by-side
       drain tracks are thermometer neighbours and every switch pair was neutralised at 0.39
       of its overlap (excursion 53 to 87 LSB, 75 to 133 before); the cause runs and attempts
       are in doc/failures.md.
   * - DR-21. A 1 ps mid-point budget over every step conflicts with the 10 ps LSB-to-MSB skew
       budget, since a step's mid-point moves with its share of LSB units.
     - low
     - The 2 ps mid-point budget is taken over steps that leave the low nibble unchanged (16
       to 240 codes, both directions); the skew is printed on its own.
     - sfdr ``step_midpoint_spread_ps`` and ``skew_ps`` (128 to 143 and back against 128 to 144
       and back) at every corner. In the CI run of 289c6e7 the spread is 4.4 (ff_cold) to
       13.9 ps (ss_hot), over its budget, and the skew -0.5 to -4.2 ps (5.7 to 18.6 ps and
       -1.2 to -2.4 ps in that of a02a614). Neutralising the MSB pairs alone moved the skew to
       -10 ps at tt (doc/failures.md), so the LSB pairs carry the same share.
   * - DR-22. Found while drawing, not in a reading: a driver tile carries every net of the
       driver on a full-height strap, so the ck and ckb straps of an MSB column run 295 um
       past the tile's internal tracks. The extraction gives 8.6 fF of ck and 7.3 fF of ckb a
       tile against 2.5 and 0.6 fF of gates: 2.2 and 1.85 pF on the row, where dac_clkbuf was
       sized for 0.41 pF. The output buses add 190 fF a side (node 1.03 pF at tt against 0.9).
     - high
     - The row is redrawn: LSB drivers under their pairs, a tier of MSB drivers twice the
       pitch wide with dac_clkbuf at its centre, ck and ckb on two Metal4 spines between them
       (1.13 pF on ck in all). Every slice now switches on the extraction, but the driver
       cells and buses still carry too much wiring (DR-24, DR-25): on the drawn row the chain
       fails settling at every corner and function at four, so the chain benches keep the
       schematic row with estimated wiring; attempts in doc/failures.md.
     - steer ``crossing_spread_ps`` on the extracted row (signoff/dac_steer.toml), pending;
       the wiring figures from the extraction of ``make layout``.
   * - DR-23. A clocked part of the MSB driver that does not grow with n breaks LSB/MSB
       tracking: with the master, precharge and foot at 2 copies the MSB path's effort is 8
       times the LSB path's, 22 to 38 ps of skew at ss_hot.
     - high
     - Every stage keeps its n copies; the clock load is met by drawing, with dac_clkbuf
       resized for 1.0 pF on ck (x2 72/108 um, x1 32/48 um, ckb inverter 32/48 um).
     - driver bench at five corners with the estimated wiring (spice/dac_steer_wiring.spice):
       skew 0.7 to 1.1 ps, buffer 55.7 (ff_cold) to 110.0 ps (ss_cold) against 100.6 to 100.8
       ps before at the slow corners, ckb 1.9 to 8.5 ps behind ck, clock power 2.1 to 3.3 mW,
       clk port input RC 14.6 to 16.5 ps (CI of fdca9a7). Skew on the extracted row: the steer
       bench at tt, 212 ps between LSB and MSB slices on the first-cut driver cells, 31 to 50 ps
       on the third pass (crossing_spread 45.68 ps, pending).
   * - DR-24. A wiring budget of a third of each node's device load lets MSB nodes run 5 to 10
       ps late, so the skew and the carry glitch grow.
     - medium
     - Each internal node's wiring share matched between the LSB and MSB drivers within 5
       points, the same diffusion sharing in both; estimated loads in the same share a copy.
     - analysis/row_wiring.py on the extraction at tt: missed on the first-cut cells (MSB
       shares 18 to 385 points below the LSB ones, LSB shares 149 to 739 %) and on the dense
       ones (-103 to +61 points). Glitch areas at 127/128 at ss_hot: 118/-117 LSB ps on the
       schematic row with the estimated wiring (110/-113 without it), 1,956 LSB ps on the
       extracted row with the dense cells (steps in a copy of the tree with the row's layout
       key; 1,115 at tt), where LSB slices cross 62 to 66 ps after the MSB ones.
   * - DR-25. The output node has no room for the drawn buses: 896 of its 900 fF at ss_hot
       before any bus, and the first drawing's buses added 190 fF a side.
     - high
     - Buses at most 25 fF a side; the 37 ps of ss_hot headroom split before drawing (buffer
       10, driver wiring 10, buses 15 ps); estimated loads first; overruns taken off the node.
     - steps and sfdr at ss_hot and ss_cold with the estimated wiring: settling 0.776 and 0.723
       ns (0.713 and 0.680 before), no code error, sfdr 62.56 and 62.38 dBc, near Nyquist
       42.53 and 43.34 dBc. Extracted switch band: 65 fF a side, missed; node with it in
       section 8 of the datasheet.
   * - DR-26. CI has no room for an unmerged extracted row, and every kept coupling capacitor
       grows the matrix.
     - medium
     - Fingers merged to the schematic's devices, coupling under 0.05 fF grounded at both
       ends, CPU per chain nanosecond measured at tt before the layout key goes in.
     - merged extraction: 1,298 devices against the schematic row's 1,298, 4,236 capacitors
       (11,218 fingers, 6,700 capacitors before merging, dense cells). Steps at tt: 414.7 s
       of CPU for its 60.5 ns on the extracted row, 6.85 s a chain ns, against 422.0 s (6.98
       s) on the schematic row with the estimated wiring, both on one loaded machine; the
       extracted row does not settle (clock ripple over 0.5 LSB in a held code at tt, 7 code
       errors at ss_hot), so its layout key stays out of signoff/dac.toml.
