* ==============================================================================
* dac_load.spice: rsil output load, 50 ohm at 27 C
* ==============================================================================
.subckt dac_load out top vss
* rsil 7 ohm/sq plus 4.5 ohm.um a contact end (kit model): R = 7 x L/(W+0.01u) + 2 x 4.5u/W.
*   W = 4 um: 2 x 1.125 ohm of ends, so L = 27.42 um (6.84 squares; tuned in ngspice, res_typ 27 C) -> 50.0 ohm.
*   4 um wide at the kit's 2 mA/um limit carries 8 mA, twice the 4 mA full scale.
xr1 top out vss rsil w=4e-6 l=27.42e-6
.ends dac_load
