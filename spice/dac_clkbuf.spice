* ==============================================================================
* dac_clkbuf.spice: clock buffer into the drivers' ck and ckb
* ==============================================================================
.subckt dac_clkbuf clk ck ckb avdd vss
* first stage: with the ckb path, ~0.18 pF on the 50 ohm port (RC 9 ps), fanout ~2
x1n ckm clk vss vss sg13_lv_nmos w=24u l=0.13u ng=12
x1p ckm clk avdd avdd sg13_lv_pmos w=36u l=0.13u ng=12
* second stage: ck, into about 316 um of driver gate and the 60 fF spine
x2n ck ckm vss vss sg13_lv_nmos w=48u l=0.13u ng=24
x2p ck ckm avdd avdd sg13_lv_pmos w=72u l=0.13u ng=24
* ckb path: an always-on gate stands for the first stage's delay, then the ckb inverter, so
* that ckb switches with ck (3 to 11 ps behind it over the corners). The drivers' master gate
* must shut at the ck rise, before the data change ~50 ps later, and open only once the slave
* has shut at the ck fall.
x3n clkd avdd clk vss sg13_lv_nmos w=10u l=0.13u ng=5
x3p clkd vss clk avdd sg13_lv_pmos w=15u l=0.13u ng=5
x4n ckb clkd vss vss sg13_lv_nmos w=20u l=0.13u ng=10
x4p ckb clkd avdd avdd sg13_lv_pmos w=30u l=0.13u ng=10
* the ck and ckb spines are drawn in the steering row, whose extraction carries their load
.ends dac_clkbuf
