* ==============================================================================
* dac_load.spice: matched rsil output loads, 50 ohm at 27 C
* ==============================================================================
.subckt dac_load outp outn topp topn vss
* rsil 7 ohm/sq plus 4.5 ohm.um a contact end (kit model): R = 7 x L/(W+0.01u) + 2 x 4.5u/W.
* Each load is two 2 um strips in parallel, interdigitated with the other load's (ABBA) between
* shorted dummies. Each strip gains the model's 0.01 um of width, so L = 27.56 um where one
* 4 um strip took 27.42 um (tuned in ngspice, res_typ 27 C: 50.002 ohm).
* 4 um of width in all at the kit's 2 mA/um limit carries 8 mA, twice the 4 mA full scale.
xrp topp outp vss rsil w=2e-6 l=27.56e-6 m=2
xrn topn outn vss rsil w=2e-6 l=27.56e-6 m=2
.ends dac_load
