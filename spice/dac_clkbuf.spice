* dac_clkbuf.spice: clock from the clk port to the 30 dac_driver latches
* clk  clock port (the bench drives it through 50 ohm); ck, ckb  one net each to all 30 drivers
* ck: two inverters, in phase with clk. ckb: a transmission gate that is always on, then one
* inverter, so that ckb switches with ck (the drivers' master gate must shut at the ck rise,
* before the data change ~50 ps later, and open only once the slave has shut at the ck fall).
* Load on ck: 30 drivers (foot NMOS n x 0.4 um and PMOS n x 0.15 um, two precharge PMOS
* n x 0.3 um, master gate PMOS sqrt(n) x 0.3 um), about 316 um of gate, plus the ck wire:
* 300 um of M3 spine at 0.2 fF/um = 60 fF (cw below). Load on ckb: the drivers' master gate
* NMOS, n x 0.3 um, and two compensating PMOS, n x 0.15 um, about 153 um of gate, and the
* same 60 fF of spine. The widths were set for the lighter load of an earlier driver.
* Skew: each spine driven from its middle.
.subckt dac_clkbuf clk ck ckb avdd vss
* first stage: with the ckb path, ~0.18 pF on the 50 ohm port (RC 9 ps), fanout ~2
x1n ckm clk vss vss sg13_lv_nmos w=24u l=0.13u ng=12
x1p ckm clk avdd avdd sg13_lv_pmos w=36u l=0.13u ng=12
* second stage: ck (clk port to ck 100.8 ps at ss_hot in the driver bench, against a 100 ps
* budget; a larger second stage and ckb inverter gave 103.9 ps and ckb 10 ps early)
x2n ck ckm vss vss sg13_lv_nmos w=48u l=0.13u ng=24
x2p ck ckm avdd avdd sg13_lv_pmos w=72u l=0.13u ng=24
* ckb path: an always-on gate stands for the first stage's delay, then the ckb inverter;
* ckb trails ck by 3 to 11 ps over the corners
x3n clkd avdd clk vss sg13_lv_nmos w=10u l=0.13u ng=5
x3p clkd vss clk avdd sg13_lv_pmos w=15u l=0.13u ng=5
x4n ckb clkd vss vss sg13_lv_nmos w=20u l=0.13u ng=10
x4p ckb clkd avdd avdd sg13_lv_pmos w=30u l=0.13u ng=10
* ck and ckb spine wires, 300 um each (estimate; removed once drawn)
cw ck vss 60f
cwb ckb vss 60f
.ends dac_clkbuf
