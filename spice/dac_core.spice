* ==============================================================================
* dac_core.spice: every analog block of the converter
* ==============================================================================
.subckt dac_core t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ clk vref outp outn avdd vss

* reference and bias, dac_vi's i1 output on the vcas diode
xvi vref x x vss vcas vcs avdd vss dac_vi
xbias vcas vcs avdd vss dac_bias

* unit array, replica on vcs
xarray tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15
+ tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 vcas vcs vss dac_array

* clock buffer, drivers, switch pairs and output buses
xsteer t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ clk tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15
+ tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 outp outn avdd vss dac_steer
.ends dac_core
