* dac_clkbuf.spice: clock from the clk port to the 30 dac_driver latches
* clk  clock port (the bench drives it through 50 ohm); ck  one net to all 30 latches
* Two inverters, so ck is in phase with clk. Load on ck: 30 x 1.3 fF (ckb inverter) plus
* 30 x 2.5 fF (transmission-gate gates), about 115 fF,
* plus the ck wire, assumed 300 um of M3 spine at 0.2 fF/um = 60 fF (Cw below).
* Total ~175 fF: the last stage keeps ck edges near 30 ps; the first is
* small so the 50 ohm port sees little load. Skew: one spine, driven from its middle;
* 150 um a side of M3 (~0.1 ohm/um, 30 ohm) x 30 fF is about 1 ps.
.subckt dac_clkbuf clk ck avdd vss
* first stage ~15 fF on the 50 ohm port (RC < 1 ps); second stage fanout ~4 from the first
x1n ckm clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
x1p ckm clk avdd avdd sg13_lv_pmos w=6u l=0.13u ng=3
x2n ck ckm vss vss sg13_lv_nmos w=16u l=0.13u ng=8
x2p ck ckm avdd avdd sg13_lv_pmos w=24u l=0.13u ng=12
* ck spine wire, 300 um (estimate; removed once drawn)
cw ck vss 60f
.ends dac_clkbuf
