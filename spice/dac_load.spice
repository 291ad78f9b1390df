* dac_load.spice: rsil output load, 50 ohm at 27 C
.subckt dac_load out top vss
* rsil 7 ohm/sq at 27 C: 7.14 squares for 50 ohm; 4 um wide carries 4 mA with margin
xr1 top out vss rsil w=4e-6 l=28.57e-6 m=1
.ends dac_load
