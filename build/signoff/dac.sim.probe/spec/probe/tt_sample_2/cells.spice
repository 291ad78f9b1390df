* The cells of bench probe
* dac_load
.subckt dac_load out top vss
xr1 top out vss rsil w=4e-6 l=28.57e-6 m=1
.ends dac_load
