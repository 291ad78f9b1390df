* ==============================================================================
* dac_clkbuf.spice: clock buffer into the drivers' ck and ckb
* ==============================================================================
.subckt dac_clkbuf clk ck ckb avdd vss
* first stage: with the ckb path about 0.2 pF on the 50 ohm port, fanout about 2.3
x1n ckm clk vss vss sg13_lv_nmos w=32u l=0.13u ng=16
x1p ckm clk avdd avdd sg13_lv_pmos w=48u l=0.13u ng=16
* second stage: ck, into 316 um of driver gate (0.64 pF) and up to 0.36 pF of spine, drops
* and in-cell wiring; 110 ps from the clk port at ss_hot, 9 ps over the 0.4 pF buffer
x2n ck ckm vss vss sg13_lv_nmos w=72u l=0.13u ng=36
x2p ck ckm avdd avdd sg13_lv_pmos w=108u l=0.13u ng=36
* ckb path: an always-on gate stands for the first stage's delay, then the ckb inverter, so
* that ckb switches with ck (3 to 8 ps behind it over the corners). The drivers' master gate
* must shut at the ck rise, before the data change ~50 ps later, and open only once the slave
* has shut at the ck fall.
x3n clkd avdd clk vss sg13_lv_nmos w=12u l=0.13u ng=6
x3p clkd vss clk avdd sg13_lv_pmos w=18u l=0.13u ng=6
x4n ckb clkd vss vss sg13_lv_nmos w=32u l=0.13u ng=16
x4p ckb clkd avdd avdd sg13_lv_pmos w=48u l=0.13u ng=16
* the ck and ckb spines are drawn in the steering row, whose extraction carries their load
.ends dac_clkbuf
