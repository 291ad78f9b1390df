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

* estimated wiring of the row (spice/dac_steer_wiring.spice), on its nets by hierarchical name
xwrow xsteer.ck xsteer.ckb outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vss dac_steer_wiring
xwl1 xsteer.xdl1.m xsteer.xdl1.mb xsteer.xdl1.m2 xsteer.xdl1.sx xsteer.xdl1.sy xsteer.xdl1.ex xsteer.xdl1.ey xsteer.xdl1.f xsteer.xdl1.gpb xsteer.xdl1.gpc xsteer.xdl1.gnb xsteer.xdl1.gnc
+ xsteer.gpl1 xsteer.gnl1 vss dac_driver_wiring n=1
xwl2 xsteer.xdl2.m xsteer.xdl2.mb xsteer.xdl2.m2 xsteer.xdl2.sx xsteer.xdl2.sy xsteer.xdl2.ex xsteer.xdl2.ey xsteer.xdl2.f xsteer.xdl2.gpb xsteer.xdl2.gpc xsteer.xdl2.gnb xsteer.xdl2.gnc
+ xsteer.gpl2 xsteer.gnl2 vss dac_driver_wiring n=1
xwl3 xsteer.xdl3.m xsteer.xdl3.mb xsteer.xdl3.m2 xsteer.xdl3.sx xsteer.xdl3.sy xsteer.xdl3.ex xsteer.xdl3.ey xsteer.xdl3.f xsteer.xdl3.gpb xsteer.xdl3.gpc xsteer.xdl3.gnb xsteer.xdl3.gnc
+ xsteer.gpl3 xsteer.gnl3 vss dac_driver_wiring n=1
xwl4 xsteer.xdl4.m xsteer.xdl4.mb xsteer.xdl4.m2 xsteer.xdl4.sx xsteer.xdl4.sy xsteer.xdl4.ex xsteer.xdl4.ey xsteer.xdl4.f xsteer.xdl4.gpb xsteer.xdl4.gpc xsteer.xdl4.gnb xsteer.xdl4.gnc
+ xsteer.gpl4 xsteer.gnl4 vss dac_driver_wiring n=1
xwl5 xsteer.xdl5.m xsteer.xdl5.mb xsteer.xdl5.m2 xsteer.xdl5.sx xsteer.xdl5.sy xsteer.xdl5.ex xsteer.xdl5.ey xsteer.xdl5.f xsteer.xdl5.gpb xsteer.xdl5.gpc xsteer.xdl5.gnb xsteer.xdl5.gnc
+ xsteer.gpl5 xsteer.gnl5 vss dac_driver_wiring n=1
xwl6 xsteer.xdl6.m xsteer.xdl6.mb xsteer.xdl6.m2 xsteer.xdl6.sx xsteer.xdl6.sy xsteer.xdl6.ex xsteer.xdl6.ey xsteer.xdl6.f xsteer.xdl6.gpb xsteer.xdl6.gpc xsteer.xdl6.gnb xsteer.xdl6.gnc
+ xsteer.gpl6 xsteer.gnl6 vss dac_driver_wiring n=1
xwl7 xsteer.xdl7.m xsteer.xdl7.mb xsteer.xdl7.m2 xsteer.xdl7.sx xsteer.xdl7.sy xsteer.xdl7.ex xsteer.xdl7.ey xsteer.xdl7.f xsteer.xdl7.gpb xsteer.xdl7.gpc xsteer.xdl7.gnb xsteer.xdl7.gnc
+ xsteer.gpl7 xsteer.gnl7 vss dac_driver_wiring n=1
xwl8 xsteer.xdl8.m xsteer.xdl8.mb xsteer.xdl8.m2 xsteer.xdl8.sx xsteer.xdl8.sy xsteer.xdl8.ex xsteer.xdl8.ey xsteer.xdl8.f xsteer.xdl8.gpb xsteer.xdl8.gpc xsteer.xdl8.gnb xsteer.xdl8.gnc
+ xsteer.gpl8 xsteer.gnl8 vss dac_driver_wiring n=1
xwl9 xsteer.xdl9.m xsteer.xdl9.mb xsteer.xdl9.m2 xsteer.xdl9.sx xsteer.xdl9.sy xsteer.xdl9.ex xsteer.xdl9.ey xsteer.xdl9.f xsteer.xdl9.gpb xsteer.xdl9.gpc xsteer.xdl9.gnb xsteer.xdl9.gnc
+ xsteer.gpl9 xsteer.gnl9 vss dac_driver_wiring n=1
xwl10 xsteer.xdl10.m xsteer.xdl10.mb xsteer.xdl10.m2 xsteer.xdl10.sx xsteer.xdl10.sy xsteer.xdl10.ex xsteer.xdl10.ey xsteer.xdl10.f xsteer.xdl10.gpb xsteer.xdl10.gpc xsteer.xdl10.gnb xsteer.xdl10.gnc
+ xsteer.gpl10 xsteer.gnl10 vss dac_driver_wiring n=1
xwl11 xsteer.xdl11.m xsteer.xdl11.mb xsteer.xdl11.m2 xsteer.xdl11.sx xsteer.xdl11.sy xsteer.xdl11.ex xsteer.xdl11.ey xsteer.xdl11.f xsteer.xdl11.gpb xsteer.xdl11.gpc xsteer.xdl11.gnb xsteer.xdl11.gnc
+ xsteer.gpl11 xsteer.gnl11 vss dac_driver_wiring n=1
xwl12 xsteer.xdl12.m xsteer.xdl12.mb xsteer.xdl12.m2 xsteer.xdl12.sx xsteer.xdl12.sy xsteer.xdl12.ex xsteer.xdl12.ey xsteer.xdl12.f xsteer.xdl12.gpb xsteer.xdl12.gpc xsteer.xdl12.gnb xsteer.xdl12.gnc
+ xsteer.gpl12 xsteer.gnl12 vss dac_driver_wiring n=1
xwl13 xsteer.xdl13.m xsteer.xdl13.mb xsteer.xdl13.m2 xsteer.xdl13.sx xsteer.xdl13.sy xsteer.xdl13.ex xsteer.xdl13.ey xsteer.xdl13.f xsteer.xdl13.gpb xsteer.xdl13.gpc xsteer.xdl13.gnb xsteer.xdl13.gnc
+ xsteer.gpl13 xsteer.gnl13 vss dac_driver_wiring n=1
xwl14 xsteer.xdl14.m xsteer.xdl14.mb xsteer.xdl14.m2 xsteer.xdl14.sx xsteer.xdl14.sy xsteer.xdl14.ex xsteer.xdl14.ey xsteer.xdl14.f xsteer.xdl14.gpb xsteer.xdl14.gpc xsteer.xdl14.gnb xsteer.xdl14.gnc
+ xsteer.gpl14 xsteer.gnl14 vss dac_driver_wiring n=1
xwl15 xsteer.xdl15.m xsteer.xdl15.mb xsteer.xdl15.m2 xsteer.xdl15.sx xsteer.xdl15.sy xsteer.xdl15.ex xsteer.xdl15.ey xsteer.xdl15.f xsteer.xdl15.gpb xsteer.xdl15.gpc xsteer.xdl15.gnb xsteer.xdl15.gnc
+ xsteer.gpl15 xsteer.gnl15 vss dac_driver_wiring n=1
xwm1 xsteer.xdm1.m xsteer.xdm1.mb xsteer.xdm1.m2 xsteer.xdm1.sx xsteer.xdm1.sy xsteer.xdm1.ex xsteer.xdm1.ey xsteer.xdm1.f xsteer.xdm1.gpb xsteer.xdm1.gpc xsteer.xdm1.gnb xsteer.xdm1.gnc
+ xsteer.gpm1 xsteer.gnm1 vss dac_driver_wiring n=16
xwm2 xsteer.xdm2.m xsteer.xdm2.mb xsteer.xdm2.m2 xsteer.xdm2.sx xsteer.xdm2.sy xsteer.xdm2.ex xsteer.xdm2.ey xsteer.xdm2.f xsteer.xdm2.gpb xsteer.xdm2.gpc xsteer.xdm2.gnb xsteer.xdm2.gnc
+ xsteer.gpm2 xsteer.gnm2 vss dac_driver_wiring n=16
xwm3 xsteer.xdm3.m xsteer.xdm3.mb xsteer.xdm3.m2 xsteer.xdm3.sx xsteer.xdm3.sy xsteer.xdm3.ex xsteer.xdm3.ey xsteer.xdm3.f xsteer.xdm3.gpb xsteer.xdm3.gpc xsteer.xdm3.gnb xsteer.xdm3.gnc
+ xsteer.gpm3 xsteer.gnm3 vss dac_driver_wiring n=16
xwm4 xsteer.xdm4.m xsteer.xdm4.mb xsteer.xdm4.m2 xsteer.xdm4.sx xsteer.xdm4.sy xsteer.xdm4.ex xsteer.xdm4.ey xsteer.xdm4.f xsteer.xdm4.gpb xsteer.xdm4.gpc xsteer.xdm4.gnb xsteer.xdm4.gnc
+ xsteer.gpm4 xsteer.gnm4 vss dac_driver_wiring n=16
xwm5 xsteer.xdm5.m xsteer.xdm5.mb xsteer.xdm5.m2 xsteer.xdm5.sx xsteer.xdm5.sy xsteer.xdm5.ex xsteer.xdm5.ey xsteer.xdm5.f xsteer.xdm5.gpb xsteer.xdm5.gpc xsteer.xdm5.gnb xsteer.xdm5.gnc
+ xsteer.gpm5 xsteer.gnm5 vss dac_driver_wiring n=16
xwm6 xsteer.xdm6.m xsteer.xdm6.mb xsteer.xdm6.m2 xsteer.xdm6.sx xsteer.xdm6.sy xsteer.xdm6.ex xsteer.xdm6.ey xsteer.xdm6.f xsteer.xdm6.gpb xsteer.xdm6.gpc xsteer.xdm6.gnb xsteer.xdm6.gnc
+ xsteer.gpm6 xsteer.gnm6 vss dac_driver_wiring n=16
xwm7 xsteer.xdm7.m xsteer.xdm7.mb xsteer.xdm7.m2 xsteer.xdm7.sx xsteer.xdm7.sy xsteer.xdm7.ex xsteer.xdm7.ey xsteer.xdm7.f xsteer.xdm7.gpb xsteer.xdm7.gpc xsteer.xdm7.gnb xsteer.xdm7.gnc
+ xsteer.gpm7 xsteer.gnm7 vss dac_driver_wiring n=16
xwm8 xsteer.xdm8.m xsteer.xdm8.mb xsteer.xdm8.m2 xsteer.xdm8.sx xsteer.xdm8.sy xsteer.xdm8.ex xsteer.xdm8.ey xsteer.xdm8.f xsteer.xdm8.gpb xsteer.xdm8.gpc xsteer.xdm8.gnb xsteer.xdm8.gnc
+ xsteer.gpm8 xsteer.gnm8 vss dac_driver_wiring n=16
xwm9 xsteer.xdm9.m xsteer.xdm9.mb xsteer.xdm9.m2 xsteer.xdm9.sx xsteer.xdm9.sy xsteer.xdm9.ex xsteer.xdm9.ey xsteer.xdm9.f xsteer.xdm9.gpb xsteer.xdm9.gpc xsteer.xdm9.gnb xsteer.xdm9.gnc
+ xsteer.gpm9 xsteer.gnm9 vss dac_driver_wiring n=16
xwm10 xsteer.xdm10.m xsteer.xdm10.mb xsteer.xdm10.m2 xsteer.xdm10.sx xsteer.xdm10.sy xsteer.xdm10.ex xsteer.xdm10.ey xsteer.xdm10.f xsteer.xdm10.gpb xsteer.xdm10.gpc xsteer.xdm10.gnb xsteer.xdm10.gnc
+ xsteer.gpm10 xsteer.gnm10 vss dac_driver_wiring n=16
xwm11 xsteer.xdm11.m xsteer.xdm11.mb xsteer.xdm11.m2 xsteer.xdm11.sx xsteer.xdm11.sy xsteer.xdm11.ex xsteer.xdm11.ey xsteer.xdm11.f xsteer.xdm11.gpb xsteer.xdm11.gpc xsteer.xdm11.gnb xsteer.xdm11.gnc
+ xsteer.gpm11 xsteer.gnm11 vss dac_driver_wiring n=16
xwm12 xsteer.xdm12.m xsteer.xdm12.mb xsteer.xdm12.m2 xsteer.xdm12.sx xsteer.xdm12.sy xsteer.xdm12.ex xsteer.xdm12.ey xsteer.xdm12.f xsteer.xdm12.gpb xsteer.xdm12.gpc xsteer.xdm12.gnb xsteer.xdm12.gnc
+ xsteer.gpm12 xsteer.gnm12 vss dac_driver_wiring n=16
xwm13 xsteer.xdm13.m xsteer.xdm13.mb xsteer.xdm13.m2 xsteer.xdm13.sx xsteer.xdm13.sy xsteer.xdm13.ex xsteer.xdm13.ey xsteer.xdm13.f xsteer.xdm13.gpb xsteer.xdm13.gpc xsteer.xdm13.gnb xsteer.xdm13.gnc
+ xsteer.gpm13 xsteer.gnm13 vss dac_driver_wiring n=16
xwm14 xsteer.xdm14.m xsteer.xdm14.mb xsteer.xdm14.m2 xsteer.xdm14.sx xsteer.xdm14.sy xsteer.xdm14.ex xsteer.xdm14.ey xsteer.xdm14.f xsteer.xdm14.gpb xsteer.xdm14.gpc xsteer.xdm14.gnb xsteer.xdm14.gnc
+ xsteer.gpm14 xsteer.gnm14 vss dac_driver_wiring n=16
xwm15 xsteer.xdm15.m xsteer.xdm15.mb xsteer.xdm15.m2 xsteer.xdm15.sx xsteer.xdm15.sy xsteer.xdm15.ex xsteer.xdm15.ey xsteer.xdm15.f xsteer.xdm15.gpb xsteer.xdm15.gpc xsteer.xdm15.gnb xsteer.xdm15.gnc
+ xsteer.gpm15 xsteer.gnm15 vss dac_driver_wiring n=16
.ends dac_core
