steps: whole converter on a code sequence at 1 GS/s
* ==============================================================================
* steps.sp: whole converter on a code sequence at 1 GS/s
* ==============================================================================
* Written by benches/chain.py; edit that file and run it again, not this deck
.include spice/dac_core.spice
.include spice/dac_steer_wiring.spice
.include spice/dac_top.spice
.include spice/dac_logic_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clock through 50 ohm, 50 ps edges, held low until the clock starts
vclk clk_src 0 pulse(0 {dvdd} 5.475n 0.05n 0.05n 0.45n 1.0n)
rclk clk_src clk 50

* reference through 1 kohm and 20 pF
vvref vref_src 0 0.4
rvref vref_src vref 1k
cvref vref 0 20p

* reset released while the clock is low
vrst rst_src 0 pwl(0 0 3.0n 0 3.05n {dvdd})
rrst rst_src rst_n 50

* data, changing on the falling edge
vd0 d0_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd})
rd0 d0_src d0 50
vd1 d1_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd})
rd1 d1_src d1 50
vd2 d2_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd})
rd2 d2_src d2 50
vd3 d3_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd})
rd3 d3_src d3 50
vd4 d4_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 25.000n 0 25.050n {dvdd} 29.000n {dvdd} 29.050n 0 33.000n 0 33.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 45.000n {dvdd} 45.050n 0 49.000n 0 49.050n {dvdd} 53.000n {dvdd} 53.050n 0)
rd4 d4_src d4 50
vd5 d5_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 33.000n 0 33.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd})
rd5 d5_src d5 50
vd6 d6_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 33.000n 0 33.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd})
rd6 d6_src d6 50
vd7 d7_src 0 pwl(0.000n {dvdd} 9.000n {dvdd} 9.050n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 37.000n 0 37.050n {dvdd} 41.000n {dvdd} 41.050n 0 45.000n 0 45.050n {dvdd})
rd7 d7_src d7 50

* converter
xtop d0 d1 d2 d3 d4 d5 d6 d7 rst_n clk vref outp outn avdd dvdd 0 dac_top

* defined start for the 30 driver latches (gp low): an operating point can leave a
* cross-coupled pair at mid-rail, and its later fall kicked vcas by 150 mV, which the
* bias took tens of ns to recover
.ic v(xtop.xcore.xsteer.gpl1)=0 v(xtop.xcore.xsteer.gpl2)=0 v(xtop.xcore.xsteer.gpl3)=0 v(xtop.xcore.xsteer.gpl4)=0 v(xtop.xcore.xsteer.gpl5)=0 v(xtop.xcore.xsteer.gpl6)=0 v(xtop.xcore.xsteer.gpl7)=0 v(xtop.xcore.xsteer.gpl8)=0 v(xtop.xcore.xsteer.gpl9)=0 v(xtop.xcore.xsteer.gpl10)=0 v(xtop.xcore.xsteer.gpl11)=0 v(xtop.xcore.xsteer.gpl12)=0 v(xtop.xcore.xsteer.gpl13)=0 v(xtop.xcore.xsteer.gpl14)=0 v(xtop.xcore.xsteer.gpl15)=0
.ic v(xtop.xcore.xsteer.gpm1)=0 v(xtop.xcore.xsteer.gpm2)=0 v(xtop.xcore.xsteer.gpm3)=0 v(xtop.xcore.xsteer.gpm4)=0 v(xtop.xcore.xsteer.gpm5)=0 v(xtop.xcore.xsteer.gpm6)=0 v(xtop.xcore.xsteer.gpm7)=0 v(xtop.xcore.xsteer.gpm8)=0 v(xtop.xcore.xsteer.gpm9)=0 v(xtop.xcore.xsteer.gpm10)=0 v(xtop.xcore.xsteer.gpm11)=0 v(xtop.xcore.xsteer.gpm12)=0 v(xtop.xcore.xsteer.gpm13)=0 v(xtop.xcore.xsteer.gpm14)=0 v(xtop.xcore.xsteer.gpm15)=0

* mixer input estimate, 0.5 pF cap_cmim on each output
xcp outp 0 cap_cmim w=18.26u l=18.26u
xcn outn 0 cap_cmim w=18.26u l=18.26u

.save v(outp) v(outn) i(vavdd) v(clk)
.save v(xtop.xcore.tl1) v(xtop.xcore.xarray.xl1_mid) @n.xtop.xcore.xarray.xl1_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tl2) v(xtop.xcore.xarray.xl2_mid) @n.xtop.xcore.xarray.xl2_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tl3) v(xtop.xcore.xarray.xl3_mid) @n.xtop.xcore.xarray.xl3_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tl4) v(xtop.xcore.xarray.xl4_mid) @n.xtop.xcore.xarray.xl4_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tl5) v(xtop.xcore.xarray.xl5_mid) @n.xtop.xcore.xarray.xl5_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tl6) v(xtop.xcore.xarray.xl6_mid) @n.xtop.xcore.xarray.xl6_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tl7) v(xtop.xcore.xarray.xl7_mid) @n.xtop.xcore.xarray.xl7_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tl8) v(xtop.xcore.xarray.xl8_mid) @n.xtop.xcore.xarray.xl8_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tl9) v(xtop.xcore.xarray.xl9_mid) @n.xtop.xcore.xarray.xl9_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tl10) v(xtop.xcore.xarray.xl10_mid) @n.xtop.xcore.xarray.xl10_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tl11) v(xtop.xcore.xarray.xl11_mid) @n.xtop.xcore.xarray.xl11_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tl12) v(xtop.xcore.xarray.xl12_mid) @n.xtop.xcore.xarray.xl12_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tl13) v(xtop.xcore.xarray.xl13_mid) @n.xtop.xcore.xarray.xl13_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tl14) v(xtop.xcore.xarray.xl14_mid) @n.xtop.xcore.xarray.xl14_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tl15) v(xtop.xcore.xarray.xl15_mid) @n.xtop.xcore.xarray.xl15_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tm1) v(xtop.xcore.xarray.xm1_xu1_mid) @n.xtop.xcore.xarray.xm1_xu1_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tm2) v(xtop.xcore.xarray.xm2_xu1_mid) @n.xtop.xcore.xarray.xm2_xu1_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tm3) v(xtop.xcore.xarray.xm3_xu1_mid) @n.xtop.xcore.xarray.xm3_xu1_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tm4) v(xtop.xcore.xarray.xm4_xu1_mid) @n.xtop.xcore.xarray.xm4_xu1_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tm5) v(xtop.xcore.xarray.xm5_xu1_mid) @n.xtop.xcore.xarray.xm5_xu1_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tm6) v(xtop.xcore.xarray.xm6_xu1_mid) @n.xtop.xcore.xarray.xm6_xu1_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tm7) v(xtop.xcore.xarray.xm7_xu1_mid) @n.xtop.xcore.xarray.xm7_xu1_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tm8) v(xtop.xcore.xarray.xm8_xu1_mid) @n.xtop.xcore.xarray.xm8_xu1_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tm9) v(xtop.xcore.xarray.xm9_xu1_mid) @n.xtop.xcore.xarray.xm9_xu1_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tm10) v(xtop.xcore.xarray.xm10_xu1_mid) @n.xtop.xcore.xarray.xm10_xu1_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tm11) v(xtop.xcore.xarray.xm11_xu1_mid) @n.xtop.xcore.xarray.xm11_xu1_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tm12) v(xtop.xcore.xarray.xm12_xu1_mid) @n.xtop.xcore.xarray.xm12_xu1_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tm13) v(xtop.xcore.xarray.xm13_xu1_mid) @n.xtop.xcore.xarray.xm13_xu1_xm2.nsg13_lv_nmos[vdss]
.save v(xtop.xcore.tm14) v(xtop.xcore.xarray.xm14_xu1_mid) @n.xtop.xcore.xarray.xm14_xu1_xm2.nsg13_lv_nmos[vdss] v(xtop.xcore.tm15) v(xtop.xcore.xarray.xm15_xu1_mid) @n.xtop.xcore.xarray.xm15_xu1_xm2.nsg13_lv_nmos[vdss]
.control
set num_threads=1
* trtol stays at 1 (XSPICE's cut): the settling band must see the clock spikes
* KLU: faster on the whole chain; this deck has no noise analysis
option klu
* reltol 0.001 here (1e-4 for the other benches): the same figures to four digits at half the CPU
option reltol=0.001
tran 5p 60.500n 0 10p
let vout = v(outn) - v(outp)
* lowest tail and cascode margin once the clock runs: source and cascode stay saturated
let casl1 = v(xtop.xcore.tl1) - v(xtop.xcore.xarray.xl1_mid) - @n.xtop.xcore.xarray.xl1_xm2.nsg13_lv_nmos[vdss]
meas tran taill1_min min v(xtop.xcore.tl1) from=5.5n
meas tran casl1_min min casl1 from=5.5n
let casl2 = v(xtop.xcore.tl2) - v(xtop.xcore.xarray.xl2_mid) - @n.xtop.xcore.xarray.xl2_xm2.nsg13_lv_nmos[vdss]
meas tran taill2_min min v(xtop.xcore.tl2) from=5.5n
meas tran casl2_min min casl2 from=5.5n
let casl3 = v(xtop.xcore.tl3) - v(xtop.xcore.xarray.xl3_mid) - @n.xtop.xcore.xarray.xl3_xm2.nsg13_lv_nmos[vdss]
meas tran taill3_min min v(xtop.xcore.tl3) from=5.5n
meas tran casl3_min min casl3 from=5.5n
let casl4 = v(xtop.xcore.tl4) - v(xtop.xcore.xarray.xl4_mid) - @n.xtop.xcore.xarray.xl4_xm2.nsg13_lv_nmos[vdss]
meas tran taill4_min min v(xtop.xcore.tl4) from=5.5n
meas tran casl4_min min casl4 from=5.5n
let casl5 = v(xtop.xcore.tl5) - v(xtop.xcore.xarray.xl5_mid) - @n.xtop.xcore.xarray.xl5_xm2.nsg13_lv_nmos[vdss]
meas tran taill5_min min v(xtop.xcore.tl5) from=5.5n
meas tran casl5_min min casl5 from=5.5n
let casl6 = v(xtop.xcore.tl6) - v(xtop.xcore.xarray.xl6_mid) - @n.xtop.xcore.xarray.xl6_xm2.nsg13_lv_nmos[vdss]
meas tran taill6_min min v(xtop.xcore.tl6) from=5.5n
meas tran casl6_min min casl6 from=5.5n
let casl7 = v(xtop.xcore.tl7) - v(xtop.xcore.xarray.xl7_mid) - @n.xtop.xcore.xarray.xl7_xm2.nsg13_lv_nmos[vdss]
meas tran taill7_min min v(xtop.xcore.tl7) from=5.5n
meas tran casl7_min min casl7 from=5.5n
let casl8 = v(xtop.xcore.tl8) - v(xtop.xcore.xarray.xl8_mid) - @n.xtop.xcore.xarray.xl8_xm2.nsg13_lv_nmos[vdss]
meas tran taill8_min min v(xtop.xcore.tl8) from=5.5n
meas tran casl8_min min casl8 from=5.5n
let casl9 = v(xtop.xcore.tl9) - v(xtop.xcore.xarray.xl9_mid) - @n.xtop.xcore.xarray.xl9_xm2.nsg13_lv_nmos[vdss]
meas tran taill9_min min v(xtop.xcore.tl9) from=5.5n
meas tran casl9_min min casl9 from=5.5n
let casl10 = v(xtop.xcore.tl10) - v(xtop.xcore.xarray.xl10_mid) - @n.xtop.xcore.xarray.xl10_xm2.nsg13_lv_nmos[vdss]
meas tran taill10_min min v(xtop.xcore.tl10) from=5.5n
meas tran casl10_min min casl10 from=5.5n
let casl11 = v(xtop.xcore.tl11) - v(xtop.xcore.xarray.xl11_mid) - @n.xtop.xcore.xarray.xl11_xm2.nsg13_lv_nmos[vdss]
meas tran taill11_min min v(xtop.xcore.tl11) from=5.5n
meas tran casl11_min min casl11 from=5.5n
let casl12 = v(xtop.xcore.tl12) - v(xtop.xcore.xarray.xl12_mid) - @n.xtop.xcore.xarray.xl12_xm2.nsg13_lv_nmos[vdss]
meas tran taill12_min min v(xtop.xcore.tl12) from=5.5n
meas tran casl12_min min casl12 from=5.5n
let casl13 = v(xtop.xcore.tl13) - v(xtop.xcore.xarray.xl13_mid) - @n.xtop.xcore.xarray.xl13_xm2.nsg13_lv_nmos[vdss]
meas tran taill13_min min v(xtop.xcore.tl13) from=5.5n
meas tran casl13_min min casl13 from=5.5n
let casl14 = v(xtop.xcore.tl14) - v(xtop.xcore.xarray.xl14_mid) - @n.xtop.xcore.xarray.xl14_xm2.nsg13_lv_nmos[vdss]
meas tran taill14_min min v(xtop.xcore.tl14) from=5.5n
meas tran casl14_min min casl14 from=5.5n
let casl15 = v(xtop.xcore.tl15) - v(xtop.xcore.xarray.xl15_mid) - @n.xtop.xcore.xarray.xl15_xm2.nsg13_lv_nmos[vdss]
meas tran taill15_min min v(xtop.xcore.tl15) from=5.5n
meas tran casl15_min min casl15 from=5.5n
let tail_l = taill1_min
let tail_l = (tail_l + taill2_min - abs(tail_l - taill2_min)) / 2
let tail_l = (tail_l + taill3_min - abs(tail_l - taill3_min)) / 2
let tail_l = (tail_l + taill4_min - abs(tail_l - taill4_min)) / 2
let tail_l = (tail_l + taill5_min - abs(tail_l - taill5_min)) / 2
let tail_l = (tail_l + taill6_min - abs(tail_l - taill6_min)) / 2
let tail_l = (tail_l + taill7_min - abs(tail_l - taill7_min)) / 2
let tail_l = (tail_l + taill8_min - abs(tail_l - taill8_min)) / 2
let tail_l = (tail_l + taill9_min - abs(tail_l - taill9_min)) / 2
let tail_l = (tail_l + taill10_min - abs(tail_l - taill10_min)) / 2
let tail_l = (tail_l + taill11_min - abs(tail_l - taill11_min)) / 2
let tail_l = (tail_l + taill12_min - abs(tail_l - taill12_min)) / 2
let tail_l = (tail_l + taill13_min - abs(tail_l - taill13_min)) / 2
let tail_l = (tail_l + taill14_min - abs(tail_l - taill14_min)) / 2
let tail_l = (tail_l + taill15_min - abs(tail_l - taill15_min)) / 2
let cascode_l = casl1_min
let cascode_l = (cascode_l + casl2_min - abs(cascode_l - casl2_min)) / 2
let cascode_l = (cascode_l + casl3_min - abs(cascode_l - casl3_min)) / 2
let cascode_l = (cascode_l + casl4_min - abs(cascode_l - casl4_min)) / 2
let cascode_l = (cascode_l + casl5_min - abs(cascode_l - casl5_min)) / 2
let cascode_l = (cascode_l + casl6_min - abs(cascode_l - casl6_min)) / 2
let cascode_l = (cascode_l + casl7_min - abs(cascode_l - casl7_min)) / 2
let cascode_l = (cascode_l + casl8_min - abs(cascode_l - casl8_min)) / 2
let cascode_l = (cascode_l + casl9_min - abs(cascode_l - casl9_min)) / 2
let cascode_l = (cascode_l + casl10_min - abs(cascode_l - casl10_min)) / 2
let cascode_l = (cascode_l + casl11_min - abs(cascode_l - casl11_min)) / 2
let cascode_l = (cascode_l + casl12_min - abs(cascode_l - casl12_min)) / 2
let cascode_l = (cascode_l + casl13_min - abs(cascode_l - casl13_min)) / 2
let cascode_l = (cascode_l + casl14_min - abs(cascode_l - casl14_min)) / 2
let cascode_l = (cascode_l + casl15_min - abs(cascode_l - casl15_min)) / 2
let casm1 = v(xtop.xcore.tm1) - v(xtop.xcore.xarray.xm1_xu1_mid) - @n.xtop.xcore.xarray.xm1_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm1_min min v(xtop.xcore.tm1) from=5.5n
meas tran casm1_min min casm1 from=5.5n
let casm2 = v(xtop.xcore.tm2) - v(xtop.xcore.xarray.xm2_xu1_mid) - @n.xtop.xcore.xarray.xm2_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm2_min min v(xtop.xcore.tm2) from=5.5n
meas tran casm2_min min casm2 from=5.5n
let casm3 = v(xtop.xcore.tm3) - v(xtop.xcore.xarray.xm3_xu1_mid) - @n.xtop.xcore.xarray.xm3_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm3_min min v(xtop.xcore.tm3) from=5.5n
meas tran casm3_min min casm3 from=5.5n
let casm4 = v(xtop.xcore.tm4) - v(xtop.xcore.xarray.xm4_xu1_mid) - @n.xtop.xcore.xarray.xm4_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm4_min min v(xtop.xcore.tm4) from=5.5n
meas tran casm4_min min casm4 from=5.5n
let casm5 = v(xtop.xcore.tm5) - v(xtop.xcore.xarray.xm5_xu1_mid) - @n.xtop.xcore.xarray.xm5_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm5_min min v(xtop.xcore.tm5) from=5.5n
meas tran casm5_min min casm5 from=5.5n
let casm6 = v(xtop.xcore.tm6) - v(xtop.xcore.xarray.xm6_xu1_mid) - @n.xtop.xcore.xarray.xm6_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm6_min min v(xtop.xcore.tm6) from=5.5n
meas tran casm6_min min casm6 from=5.5n
let casm7 = v(xtop.xcore.tm7) - v(xtop.xcore.xarray.xm7_xu1_mid) - @n.xtop.xcore.xarray.xm7_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm7_min min v(xtop.xcore.tm7) from=5.5n
meas tran casm7_min min casm7 from=5.5n
let casm8 = v(xtop.xcore.tm8) - v(xtop.xcore.xarray.xm8_xu1_mid) - @n.xtop.xcore.xarray.xm8_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm8_min min v(xtop.xcore.tm8) from=5.5n
meas tran casm8_min min casm8 from=5.5n
let casm9 = v(xtop.xcore.tm9) - v(xtop.xcore.xarray.xm9_xu1_mid) - @n.xtop.xcore.xarray.xm9_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm9_min min v(xtop.xcore.tm9) from=5.5n
meas tran casm9_min min casm9 from=5.5n
let casm10 = v(xtop.xcore.tm10) - v(xtop.xcore.xarray.xm10_xu1_mid) - @n.xtop.xcore.xarray.xm10_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm10_min min v(xtop.xcore.tm10) from=5.5n
meas tran casm10_min min casm10 from=5.5n
let casm11 = v(xtop.xcore.tm11) - v(xtop.xcore.xarray.xm11_xu1_mid) - @n.xtop.xcore.xarray.xm11_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm11_min min v(xtop.xcore.tm11) from=5.5n
meas tran casm11_min min casm11 from=5.5n
let casm12 = v(xtop.xcore.tm12) - v(xtop.xcore.xarray.xm12_xu1_mid) - @n.xtop.xcore.xarray.xm12_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm12_min min v(xtop.xcore.tm12) from=5.5n
meas tran casm12_min min casm12 from=5.5n
let casm13 = v(xtop.xcore.tm13) - v(xtop.xcore.xarray.xm13_xu1_mid) - @n.xtop.xcore.xarray.xm13_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm13_min min v(xtop.xcore.tm13) from=5.5n
meas tran casm13_min min casm13 from=5.5n
let casm14 = v(xtop.xcore.tm14) - v(xtop.xcore.xarray.xm14_xu1_mid) - @n.xtop.xcore.xarray.xm14_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm14_min min v(xtop.xcore.tm14) from=5.5n
meas tran casm14_min min casm14 from=5.5n
let casm15 = v(xtop.xcore.tm15) - v(xtop.xcore.xarray.xm15_xu1_mid) - @n.xtop.xcore.xarray.xm15_xu1_xm2.nsg13_lv_nmos[vdss]
meas tran tailm15_min min v(xtop.xcore.tm15) from=5.5n
meas tran casm15_min min casm15 from=5.5n
let tail_m = tailm1_min
let tail_m = (tail_m + tailm2_min - abs(tail_m - tailm2_min)) / 2
let tail_m = (tail_m + tailm3_min - abs(tail_m - tailm3_min)) / 2
let tail_m = (tail_m + tailm4_min - abs(tail_m - tailm4_min)) / 2
let tail_m = (tail_m + tailm5_min - abs(tail_m - tailm5_min)) / 2
let tail_m = (tail_m + tailm6_min - abs(tail_m - tailm6_min)) / 2
let tail_m = (tail_m + tailm7_min - abs(tail_m - tailm7_min)) / 2
let tail_m = (tail_m + tailm8_min - abs(tail_m - tailm8_min)) / 2
let tail_m = (tail_m + tailm9_min - abs(tail_m - tailm9_min)) / 2
let tail_m = (tail_m + tailm10_min - abs(tail_m - tailm10_min)) / 2
let tail_m = (tail_m + tailm11_min - abs(tail_m - tailm11_min)) / 2
let tail_m = (tail_m + tailm12_min - abs(tail_m - tailm12_min)) / 2
let tail_m = (tail_m + tailm13_min - abs(tail_m - tailm13_min)) / 2
let tail_m = (tail_m + tailm14_min - abs(tail_m - tailm14_min)) / 2
let tail_m = (tail_m + tailm15_min - abs(tail_m - tailm15_min)) / 2
let cascode_m = casm1_min
let cascode_m = (cascode_m + casm2_min - abs(cascode_m - casm2_min)) / 2
let cascode_m = (cascode_m + casm3_min - abs(cascode_m - casm3_min)) / 2
let cascode_m = (cascode_m + casm4_min - abs(cascode_m - casm4_min)) / 2
let cascode_m = (cascode_m + casm5_min - abs(cascode_m - casm5_min)) / 2
let cascode_m = (cascode_m + casm6_min - abs(cascode_m - casm6_min)) / 2
let cascode_m = (cascode_m + casm7_min - abs(cascode_m - casm7_min)) / 2
let cascode_m = (cascode_m + casm8_min - abs(cascode_m - casm8_min)) / 2
let cascode_m = (cascode_m + casm9_min - abs(cascode_m - casm9_min)) / 2
let cascode_m = (cascode_m + casm10_min - abs(cascode_m - casm10_min)) / 2
let cascode_m = (cascode_m + casm11_min - abs(cascode_m - casm11_min)) / 2
let cascode_m = (cascode_m + casm12_min - abs(cascode_m - casm12_min)) / 2
let cascode_m = (cascode_m + casm13_min - abs(cascode_m - casm13_min)) / 2
let cascode_m = (cascode_m + casm14_min - abs(cascode_m - casm14_min)) / 2
let cascode_m = (cascode_m + casm15_min - abs(cascode_m - casm15_min)) / 2
let tail_min = tail_l
let tail_min = (tail_min + tail_m - abs(tail_min - tail_m)) / 2
let cascode_min = cascode_l
let cascode_min = (cascode_min + cascode_m - abs(cascode_min - cascode_m)) / 2
let cascode_l_mv = 1000 * cascode_l
let cascode_m_mv = 1000 * cascode_m
let cascode_mv = 1000 * cascode_min
echo "tail_min_v = $&tail_min"
echo "cascode_margin_lsb_mv = $&cascode_l_mv"
echo "cascode_margin_msb_mv = $&cascode_m_mv"
echo "cascode_margin_mv = $&cascode_mv"
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata steps.dat vout iavdd
echo "chain_done = 1"
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
