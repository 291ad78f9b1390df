* ==============================================================================
* dac_steer_wiring.spice: estimated wiring of the drawn steering row
* ==============================================================================
* The row's schematic is matched against its drawing, so its wiring estimate cannot sit inside
* it: these loads are attached by the benches to the row's nets by hierarchical name, until
* the chain benches simulate the row's extraction. Each value is the budget that the drawing
* is aimed at, so the drawing must come in under it.

* ---- one driver's internal nodes ----
* Per copy, so the MSB driver (n = 16) carries the same share of wiring as the LSB one: about
* 3 um of Metal1 with its contacts a node in a compact cell (0.3 fF), half that on the gate
* copies' small nodes. At 0.5 fF a copy the drivers' ck-to-crossing grew by 16 ps at tt,
* beyond the 10 ps that the settling headroom leaves for the drivers' wiring. The master
* nodes m, mb and m2 take half of it: at 0.3 fF a copy the latch's setup at the clk port read
* 148 ps at ss_cold against the 130 ps that the logic's constraints allow, at 0.15 fF 122 ps.
* gp and gn add their run to the switch cell: about 3 um in an LSB column, 30 um (a jog and
* the spine band) to an MSB pair.
.subckt dac_driver_wiring m mb m2 sx sy ex ey f gpb gpc gnb gnc gp gn vss n=1
cm   m   vss {n*0.15f}
cmb  mb  vss {n*0.15f}
cm2  m2  vss {n*0.15f}
csx  sx  vss {n*0.3f}
csy  sy  vss {n*0.3f}
cex  ex  vss {n*0.3f}
cey  ey  vss {n*0.3f}
cf   f   vss {n*0.3f}
cgpb gpb vss {n*0.15f}
cgpc gpc vss {n*0.15f}
cgnb gnb vss {n*0.15f}
cgnc gnc vss {n*0.15f}
cgp  gp  vss {n*0.3f + (n > 1 ? 3f : 0.3f)}
cgn  gn  vss {n*0.3f + (n > 1 ? 3f : 0.3f)}
.ends dac_driver_wiring

* ---- clock ----
* ck: spines of 2 x 99 um of Metal4 fed at the centre, drops into 30 drivers and the runs
* inside them, at the 1.0 pF budget less 0.64 pF of gates. ckb: at its gate load (0.15 pF).
.subckt dac_clock_wiring ck ckb vss
cck   ck   vss 360f
cckb  ckb  vss 150f
.ends dac_clock_wiring

* ---- clock, outputs and data lines ----
* Outputs: two buses across the 185 um row with their risers, at the 25 fF budget a side
* (outp-outn coupling counted twice, so it is grounded here). Data: an LSB line crosses the
* MSB drivers on Metal5 (about 100 um), an MSB line reaches its driver from below (20 um).
.subckt dac_steer_wiring ck ckb outp outn dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12
+ dl13 dl14 dl15 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 dm9 dm10 dm11 dm12 dm13 dm14 dm15 vss
xclock ck ckb vss dac_clock_wiring
coutp outp vss 25f
coutn outn vss 25f
cdl1  dl1  vss 8f
cdl2  dl2  vss 8f
cdl3  dl3  vss 8f
cdl4  dl4  vss 8f
cdl5  dl5  vss 8f
cdl6  dl6  vss 8f
cdl7  dl7  vss 8f
cdl8  dl8  vss 8f
cdl9  dl9  vss 8f
cdl10 dl10 vss 8f
cdl11 dl11 vss 8f
cdl12 dl12 vss 8f
cdl13 dl13 vss 8f
cdl14 dl14 vss 8f
cdl15 dl15 vss 8f
cdm1  dm1  vss 2f
cdm2  dm2  vss 2f
cdm3  dm3  vss 2f
cdm4  dm4  vss 2f
cdm5  dm5  vss 2f
cdm6  dm6  vss 2f
cdm7  dm7  vss 2f
cdm8  dm8  vss 2f
cdm9  dm9  vss 2f
cdm10 dm10 vss 2f
cdm11 dm11 vss 2f
cdm12 dm12 vss 2f
cdm13 dm13 vss 2f
cdm14 dm14 vss 2f
cdm15 dm15 vss 2f
.ends dac_steer_wiring
