latch bench: setup and hold of the driver latch, 15 n=1 and 15 n=16 drivers
* ==============================================================================
* latch.sp: setup and hold of the driver latch at d
* ==============================================================================
* Written by benches/latch_deck.py; edit that file and run it again, not this deck.
* d toggles once a cycle at a different offset from the clk-port edge for every driver and
* cycle; analysis/post_latch.py judges each capture from the waveform.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vav avdd 0 {vdd}
vdv dvdd 0 {dvdd}
* clk port through 50 ohm, 50 ps edges, 1 GHz from 1 ns
vclk clks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rclk clks clk 50
xcb clk ck ckb avdd 0 dac_clkbuf
* the row's estimated clock wiring and each driver's internal wiring
* (spice/dac_steer_wiring.spice); the output buses and data lines are not this bench's
.include spice/dac_steer_wiring.spice
xwck ck ckb 0 dac_clock_wiring
* n=1 drivers, each on a real switch pair at the 15.625 uA of its source and its neutralisation
vsl0 sl0 0 pwl(0 0 1625.0p {0*dvdd} 1675.0p {1*dvdd} 2631.2p {1*dvdd} 2681.2p {0*dvdd} 3637.4p {0*dvdd} 3687.4p {1*dvdd} 4643.5p {1*dvdd} 4693.5p {0*dvdd} 5649.7p {0*dvdd} 5699.7p {1*dvdd} 6655.9p {1*dvdd} 6705.9p {0*dvdd})
xbl0 dl0 sl0 dvdd 0 sg13g2_buf_2
xdl0 dl0 ck ckb gpl0 gnl0 avdd 0 dac_driver n=1
xsl0 tl0 gpl0 gnl0 avdd avdd 0 dac_switch n=1
itl0 tl0 0 15.625u
xnl0 gpl0 gnl0 avdd avdd 0 dac_neut_lsb
xwl0 xdl0.m xdl0.mb xdl0.m2 xdl0.sx xdl0.sy xdl0.ex xdl0.ey xdl0.f xdl0.gpb xdl0.gpc xdl0.gnb xdl0.gnc gpl0 gnl0 0 dac_driver_wiring n=1
vsl1 sl1 0 pwl(0 0 1662.1p {0*dvdd} 1712.1p {1*dvdd} 2668.3p {1*dvdd} 2718.3p {0*dvdd} 3674.4p {0*dvdd} 3724.4p {1*dvdd} 4680.6p {1*dvdd} 4730.6p {0*dvdd} 5686.8p {0*dvdd} 5736.8p {1*dvdd} 6693.0p {1*dvdd} 6743.0p {0*dvdd})
xbl1 dl1 sl1 dvdd 0 sg13g2_buf_2
xdl1 dl1 ck ckb gpl1 gnl1 avdd 0 dac_driver n=1
xsl1 tl1 gpl1 gnl1 avdd avdd 0 dac_switch n=1
itl1 tl1 0 15.625u
xnl1 gpl1 gnl1 avdd avdd 0 dac_neut_lsb
xwl1 xdl1.m xdl1.mb xdl1.m2 xdl1.sx xdl1.sy xdl1.ex xdl1.ey xdl1.f xdl1.gpb xdl1.gpc xdl1.gnb xdl1.gnc gpl1 gnl1 0 dac_driver_wiring n=1
vsl2 sl2 0 pwl(0 0 1699.2p {0*dvdd} 1749.2p {1*dvdd} 2705.3p {1*dvdd} 2755.3p {0*dvdd} 3711.5p {0*dvdd} 3761.5p {1*dvdd} 4717.7p {1*dvdd} 4767.7p {0*dvdd} 5723.9p {0*dvdd} 5773.9p {1*dvdd} 6730.1p {1*dvdd} 6780.1p {0*dvdd})
xbl2 dl2 sl2 dvdd 0 sg13g2_buf_2
xdl2 dl2 ck ckb gpl2 gnl2 avdd 0 dac_driver n=1
xsl2 tl2 gpl2 gnl2 avdd avdd 0 dac_switch n=1
itl2 tl2 0 15.625u
xnl2 gpl2 gnl2 avdd avdd 0 dac_neut_lsb
xwl2 xdl2.m xdl2.mb xdl2.m2 xdl2.sx xdl2.sy xdl2.ex xdl2.ey xdl2.f xdl2.gpb xdl2.gpc xdl2.gnb xdl2.gnc gpl2 gnl2 0 dac_driver_wiring n=1
vsl3 sl3 0 pwl(0 0 1736.2p {0*dvdd} 1786.2p {1*dvdd} 2742.4p {1*dvdd} 2792.4p {0*dvdd} 3748.6p {0*dvdd} 3798.6p {1*dvdd} 4754.8p {1*dvdd} 4804.8p {0*dvdd} 5761.0p {0*dvdd} 5811.0p {1*dvdd} 6767.1p {1*dvdd} 6817.1p {0*dvdd})
xbl3 dl3 sl3 dvdd 0 sg13g2_buf_2
xdl3 dl3 ck ckb gpl3 gnl3 avdd 0 dac_driver n=1
xsl3 tl3 gpl3 gnl3 avdd avdd 0 dac_switch n=1
itl3 tl3 0 15.625u
xnl3 gpl3 gnl3 avdd avdd 0 dac_neut_lsb
xwl3 xdl3.m xdl3.mb xdl3.m2 xdl3.sx xdl3.sy xdl3.ex xdl3.ey xdl3.f xdl3.gpb xdl3.gpc xdl3.gnb xdl3.gnc gpl3 gnl3 0 dac_driver_wiring n=1
vsl4 sl4 0 pwl(0 0 1773.3p {0*dvdd} 1823.3p {1*dvdd} 2779.5p {1*dvdd} 2829.5p {0*dvdd} 3785.7p {0*dvdd} 3835.7p {1*dvdd} 4791.9p {1*dvdd} 4841.9p {0*dvdd} 5798.0p {0*dvdd} 5848.0p {1*dvdd} 6804.2p {1*dvdd} 6854.2p {0*dvdd})
xbl4 dl4 sl4 dvdd 0 sg13g2_buf_2
xdl4 dl4 ck ckb gpl4 gnl4 avdd 0 dac_driver n=1
xsl4 tl4 gpl4 gnl4 avdd avdd 0 dac_switch n=1
itl4 tl4 0 15.625u
xnl4 gpl4 gnl4 avdd avdd 0 dac_neut_lsb
xwl4 xdl4.m xdl4.mb xdl4.m2 xdl4.sx xdl4.sy xdl4.ex xdl4.ey xdl4.f xdl4.gpb xdl4.gpc xdl4.gnb xdl4.gnc gpl4 gnl4 0 dac_driver_wiring n=1
vsl5 sl5 0 pwl(0 0 1810.4p {0*dvdd} 1860.4p {1*dvdd} 2816.6p {1*dvdd} 2866.6p {0*dvdd} 3822.8p {0*dvdd} 3872.8p {1*dvdd} 4828.9p {1*dvdd} 4878.9p {0*dvdd} 5835.1p {0*dvdd} 5885.1p {1*dvdd} 6841.3p {1*dvdd} 6891.3p {0*dvdd})
xbl5 dl5 sl5 dvdd 0 sg13g2_buf_2
xdl5 dl5 ck ckb gpl5 gnl5 avdd 0 dac_driver n=1
xsl5 tl5 gpl5 gnl5 avdd avdd 0 dac_switch n=1
itl5 tl5 0 15.625u
xnl5 gpl5 gnl5 avdd avdd 0 dac_neut_lsb
xwl5 xdl5.m xdl5.mb xdl5.m2 xdl5.sx xdl5.sy xdl5.ex xdl5.ey xdl5.f xdl5.gpb xdl5.gpc xdl5.gnb xdl5.gnc gpl5 gnl5 0 dac_driver_wiring n=1
vsl6 sl6 0 pwl(0 0 1847.5p {0*dvdd} 1897.5p {1*dvdd} 2853.7p {1*dvdd} 2903.7p {0*dvdd} 3859.8p {0*dvdd} 3909.8p {1*dvdd} 4866.0p {1*dvdd} 4916.0p {0*dvdd} 5872.2p {0*dvdd} 5922.2p {1*dvdd} 6878.4p {1*dvdd} 6928.4p {0*dvdd})
xbl6 dl6 sl6 dvdd 0 sg13g2_buf_2
xdl6 dl6 ck ckb gpl6 gnl6 avdd 0 dac_driver n=1
xsl6 tl6 gpl6 gnl6 avdd avdd 0 dac_switch n=1
itl6 tl6 0 15.625u
xnl6 gpl6 gnl6 avdd avdd 0 dac_neut_lsb
xwl6 xdl6.m xdl6.mb xdl6.m2 xdl6.sx xdl6.sy xdl6.ex xdl6.ey xdl6.f xdl6.gpb xdl6.gpc xdl6.gnb xdl6.gnc gpl6 gnl6 0 dac_driver_wiring n=1
vsl7 sl7 0 pwl(0 0 1884.6p {0*dvdd} 1934.6p {1*dvdd} 2890.7p {1*dvdd} 2940.7p {0*dvdd} 3896.9p {0*dvdd} 3946.9p {1*dvdd} 4903.1p {1*dvdd} 4953.1p {0*dvdd} 5909.3p {0*dvdd} 5959.3p {1*dvdd} 6915.4p {1*dvdd} 6965.4p {0*dvdd})
xbl7 dl7 sl7 dvdd 0 sg13g2_buf_2
xdl7 dl7 ck ckb gpl7 gnl7 avdd 0 dac_driver n=1
xsl7 tl7 gpl7 gnl7 avdd avdd 0 dac_switch n=1
itl7 tl7 0 15.625u
xnl7 gpl7 gnl7 avdd avdd 0 dac_neut_lsb
xwl7 xdl7.m xdl7.mb xdl7.m2 xdl7.sx xdl7.sy xdl7.ex xdl7.ey xdl7.f xdl7.gpb xdl7.gpc xdl7.gnb xdl7.gnc gpl7 gnl7 0 dac_driver_wiring n=1
vsl8 sl8 0 pwl(0 0 1921.6p {0*dvdd} 1971.6p {1*dvdd} 2927.8p {1*dvdd} 2977.8p {0*dvdd} 3934.0p {0*dvdd} 3984.0p {1*dvdd} 4940.2p {1*dvdd} 4990.2p {0*dvdd} 5946.3p {0*dvdd} 5996.3p {1*dvdd} 6952.5p {1*dvdd} 7002.5p {0*dvdd})
xbl8 dl8 sl8 dvdd 0 sg13g2_buf_2
xdl8 dl8 ck ckb gpl8 gnl8 avdd 0 dac_driver n=1
xsl8 tl8 gpl8 gnl8 avdd avdd 0 dac_switch n=1
itl8 tl8 0 15.625u
xnl8 gpl8 gnl8 avdd avdd 0 dac_neut_lsb
xwl8 xdl8.m xdl8.mb xdl8.m2 xdl8.sx xdl8.sy xdl8.ex xdl8.ey xdl8.f xdl8.gpb xdl8.gpc xdl8.gnb xdl8.gnc gpl8 gnl8 0 dac_driver_wiring n=1
vsl9 sl9 0 pwl(0 0 1958.7p {0*dvdd} 2008.7p {1*dvdd} 2964.9p {1*dvdd} 3014.9p {0*dvdd} 3971.1p {0*dvdd} 4021.1p {1*dvdd} 4977.2p {1*dvdd} 5027.2p {0*dvdd} 5983.4p {0*dvdd} 6033.4p {1*dvdd} 6989.6p {1*dvdd} 7039.6p {0*dvdd})
xbl9 dl9 sl9 dvdd 0 sg13g2_buf_2
xdl9 dl9 ck ckb gpl9 gnl9 avdd 0 dac_driver n=1
xsl9 tl9 gpl9 gnl9 avdd avdd 0 dac_switch n=1
itl9 tl9 0 15.625u
xnl9 gpl9 gnl9 avdd avdd 0 dac_neut_lsb
xwl9 xdl9.m xdl9.mb xdl9.m2 xdl9.sx xdl9.sy xdl9.ex xdl9.ey xdl9.f xdl9.gpb xdl9.gpc xdl9.gnb xdl9.gnc gpl9 gnl9 0 dac_driver_wiring n=1
vsl10 sl10 0 pwl(0 0 1995.8p {0*dvdd} 2045.8p {1*dvdd} 3002.0p {1*dvdd} 3052.0p {0*dvdd} 4008.1p {0*dvdd} 4058.1p {1*dvdd} 5014.3p {1*dvdd} 5064.3p {0*dvdd} 6020.5p {0*dvdd} 6070.5p {1*dvdd} 7026.7p {1*dvdd} 7076.7p {0*dvdd})
xbl10 dl10 sl10 dvdd 0 sg13g2_buf_2
xdl10 dl10 ck ckb gpl10 gnl10 avdd 0 dac_driver n=1
xsl10 tl10 gpl10 gnl10 avdd avdd 0 dac_switch n=1
itl10 tl10 0 15.625u
xnl10 gpl10 gnl10 avdd avdd 0 dac_neut_lsb
xwl10 xdl10.m xdl10.mb xdl10.m2 xdl10.sx xdl10.sy xdl10.ex xdl10.ey xdl10.f xdl10.gpb xdl10.gpc xdl10.gnb xdl10.gnc gpl10 gnl10 0 dac_driver_wiring n=1
vsl11 sl11 0 pwl(0 0 2032.9p {0*dvdd} 2082.9p {1*dvdd} 3039.0p {1*dvdd} 3089.0p {0*dvdd} 4045.2p {0*dvdd} 4095.2p {1*dvdd} 5051.4p {1*dvdd} 5101.4p {0*dvdd} 6057.6p {0*dvdd} 6107.6p {1*dvdd} 7063.8p {1*dvdd} 7113.8p {0*dvdd})
xbl11 dl11 sl11 dvdd 0 sg13g2_buf_2
xdl11 dl11 ck ckb gpl11 gnl11 avdd 0 dac_driver n=1
xsl11 tl11 gpl11 gnl11 avdd avdd 0 dac_switch n=1
itl11 tl11 0 15.625u
xnl11 gpl11 gnl11 avdd avdd 0 dac_neut_lsb
xwl11 xdl11.m xdl11.mb xdl11.m2 xdl11.sx xdl11.sy xdl11.ex xdl11.ey xdl11.f xdl11.gpb xdl11.gpc xdl11.gnb xdl11.gnc gpl11 gnl11 0 dac_driver_wiring n=1
vsl12 sl12 0 pwl(0 0 2069.9p {0*dvdd} 2119.9p {1*dvdd} 3076.1p {1*dvdd} 3126.1p {0*dvdd} 4082.3p {0*dvdd} 4132.3p {1*dvdd} 5088.5p {1*dvdd} 5138.5p {0*dvdd} 6094.7p {0*dvdd} 6144.7p {1*dvdd} 7100.8p {1*dvdd} 7150.8p {0*dvdd})
xbl12 dl12 sl12 dvdd 0 sg13g2_buf_2
xdl12 dl12 ck ckb gpl12 gnl12 avdd 0 dac_driver n=1
xsl12 tl12 gpl12 gnl12 avdd avdd 0 dac_switch n=1
itl12 tl12 0 15.625u
xnl12 gpl12 gnl12 avdd avdd 0 dac_neut_lsb
xwl12 xdl12.m xdl12.mb xdl12.m2 xdl12.sx xdl12.sy xdl12.ex xdl12.ey xdl12.f xdl12.gpb xdl12.gpc xdl12.gnb xdl12.gnc gpl12 gnl12 0 dac_driver_wiring n=1
vsl13 sl13 0 pwl(0 0 2107.0p {0*dvdd} 2157.0p {1*dvdd} 3113.2p {1*dvdd} 3163.2p {0*dvdd} 4119.4p {0*dvdd} 4169.4p {1*dvdd} 5125.6p {1*dvdd} 5175.6p {0*dvdd} 6131.7p {0*dvdd} 6181.7p {1*dvdd} 7137.9p {1*dvdd} 7187.9p {0*dvdd})
xbl13 dl13 sl13 dvdd 0 sg13g2_buf_2
xdl13 dl13 ck ckb gpl13 gnl13 avdd 0 dac_driver n=1
xsl13 tl13 gpl13 gnl13 avdd avdd 0 dac_switch n=1
itl13 tl13 0 15.625u
xnl13 gpl13 gnl13 avdd avdd 0 dac_neut_lsb
xwl13 xdl13.m xdl13.mb xdl13.m2 xdl13.sx xdl13.sy xdl13.ex xdl13.ey xdl13.f xdl13.gpb xdl13.gpc xdl13.gnb xdl13.gnc gpl13 gnl13 0 dac_driver_wiring n=1
vsl14 sl14 0 pwl(0 0 2144.1p {0*dvdd} 2194.1p {1*dvdd} 3150.3p {1*dvdd} 3200.3p {0*dvdd} 4156.5p {0*dvdd} 4206.5p {1*dvdd} 5162.6p {1*dvdd} 5212.6p {0*dvdd} 6168.8p {0*dvdd} 6218.8p {1*dvdd} 7175.0p {1*dvdd} 7225.0p {0*dvdd})
xbl14 dl14 sl14 dvdd 0 sg13g2_buf_2
xdl14 dl14 ck ckb gpl14 gnl14 avdd 0 dac_driver n=1
xsl14 tl14 gpl14 gnl14 avdd avdd 0 dac_switch n=1
itl14 tl14 0 15.625u
xnl14 gpl14 gnl14 avdd avdd 0 dac_neut_lsb
xwl14 xdl14.m xdl14.mb xdl14.m2 xdl14.sx xdl14.sy xdl14.ex xdl14.ey xdl14.f xdl14.gpb xdl14.gpc xdl14.gnb xdl14.gnc gpl14 gnl14 0 dac_driver_wiring n=1
* n=16 drivers, each on a real switch pair at the 250.0 uA of its source and its neutralisation
vsm0 sm0 0 pwl(0 0 1625.0p {0*dvdd} 1675.0p {1*dvdd} 2631.2p {1*dvdd} 2681.2p {0*dvdd} 3637.4p {0*dvdd} 3687.4p {1*dvdd} 4643.5p {1*dvdd} 4693.5p {0*dvdd} 5649.7p {0*dvdd} 5699.7p {1*dvdd} 6655.9p {1*dvdd} 6705.9p {0*dvdd})
xbm0 dm0 sm0 dvdd 0 sg13g2_buf_2
xdm0 dm0 ck ckb gpm0 gnm0 avdd 0 dac_driver n=16
xsm0 tm0 gpm0 gnm0 avdd avdd 0 dac_switch n=16
itm0 tm0 0 250.0u
xnm0 gpm0 gnm0 avdd avdd dac_neut_msb
xwm0 xdm0.m xdm0.mb xdm0.m2 xdm0.sx xdm0.sy xdm0.ex xdm0.ey xdm0.f xdm0.gpb xdm0.gpc xdm0.gnb xdm0.gnc gpm0 gnm0 0 dac_driver_wiring n=16
vsm1 sm1 0 pwl(0 0 1662.1p {0*dvdd} 1712.1p {1*dvdd} 2668.3p {1*dvdd} 2718.3p {0*dvdd} 3674.4p {0*dvdd} 3724.4p {1*dvdd} 4680.6p {1*dvdd} 4730.6p {0*dvdd} 5686.8p {0*dvdd} 5736.8p {1*dvdd} 6693.0p {1*dvdd} 6743.0p {0*dvdd})
xbm1 dm1 sm1 dvdd 0 sg13g2_buf_2
xdm1 dm1 ck ckb gpm1 gnm1 avdd 0 dac_driver n=16
xsm1 tm1 gpm1 gnm1 avdd avdd 0 dac_switch n=16
itm1 tm1 0 250.0u
xnm1 gpm1 gnm1 avdd avdd dac_neut_msb
xwm1 xdm1.m xdm1.mb xdm1.m2 xdm1.sx xdm1.sy xdm1.ex xdm1.ey xdm1.f xdm1.gpb xdm1.gpc xdm1.gnb xdm1.gnc gpm1 gnm1 0 dac_driver_wiring n=16
vsm2 sm2 0 pwl(0 0 1699.2p {0*dvdd} 1749.2p {1*dvdd} 2705.3p {1*dvdd} 2755.3p {0*dvdd} 3711.5p {0*dvdd} 3761.5p {1*dvdd} 4717.7p {1*dvdd} 4767.7p {0*dvdd} 5723.9p {0*dvdd} 5773.9p {1*dvdd} 6730.1p {1*dvdd} 6780.1p {0*dvdd})
xbm2 dm2 sm2 dvdd 0 sg13g2_buf_2
xdm2 dm2 ck ckb gpm2 gnm2 avdd 0 dac_driver n=16
xsm2 tm2 gpm2 gnm2 avdd avdd 0 dac_switch n=16
itm2 tm2 0 250.0u
xnm2 gpm2 gnm2 avdd avdd dac_neut_msb
xwm2 xdm2.m xdm2.mb xdm2.m2 xdm2.sx xdm2.sy xdm2.ex xdm2.ey xdm2.f xdm2.gpb xdm2.gpc xdm2.gnb xdm2.gnc gpm2 gnm2 0 dac_driver_wiring n=16
vsm3 sm3 0 pwl(0 0 1736.2p {0*dvdd} 1786.2p {1*dvdd} 2742.4p {1*dvdd} 2792.4p {0*dvdd} 3748.6p {0*dvdd} 3798.6p {1*dvdd} 4754.8p {1*dvdd} 4804.8p {0*dvdd} 5761.0p {0*dvdd} 5811.0p {1*dvdd} 6767.1p {1*dvdd} 6817.1p {0*dvdd})
xbm3 dm3 sm3 dvdd 0 sg13g2_buf_2
xdm3 dm3 ck ckb gpm3 gnm3 avdd 0 dac_driver n=16
xsm3 tm3 gpm3 gnm3 avdd avdd 0 dac_switch n=16
itm3 tm3 0 250.0u
xnm3 gpm3 gnm3 avdd avdd dac_neut_msb
xwm3 xdm3.m xdm3.mb xdm3.m2 xdm3.sx xdm3.sy xdm3.ex xdm3.ey xdm3.f xdm3.gpb xdm3.gpc xdm3.gnb xdm3.gnc gpm3 gnm3 0 dac_driver_wiring n=16
vsm4 sm4 0 pwl(0 0 1773.3p {0*dvdd} 1823.3p {1*dvdd} 2779.5p {1*dvdd} 2829.5p {0*dvdd} 3785.7p {0*dvdd} 3835.7p {1*dvdd} 4791.9p {1*dvdd} 4841.9p {0*dvdd} 5798.0p {0*dvdd} 5848.0p {1*dvdd} 6804.2p {1*dvdd} 6854.2p {0*dvdd})
xbm4 dm4 sm4 dvdd 0 sg13g2_buf_2
xdm4 dm4 ck ckb gpm4 gnm4 avdd 0 dac_driver n=16
xsm4 tm4 gpm4 gnm4 avdd avdd 0 dac_switch n=16
itm4 tm4 0 250.0u
xnm4 gpm4 gnm4 avdd avdd dac_neut_msb
xwm4 xdm4.m xdm4.mb xdm4.m2 xdm4.sx xdm4.sy xdm4.ex xdm4.ey xdm4.f xdm4.gpb xdm4.gpc xdm4.gnb xdm4.gnc gpm4 gnm4 0 dac_driver_wiring n=16
vsm5 sm5 0 pwl(0 0 1810.4p {0*dvdd} 1860.4p {1*dvdd} 2816.6p {1*dvdd} 2866.6p {0*dvdd} 3822.8p {0*dvdd} 3872.8p {1*dvdd} 4828.9p {1*dvdd} 4878.9p {0*dvdd} 5835.1p {0*dvdd} 5885.1p {1*dvdd} 6841.3p {1*dvdd} 6891.3p {0*dvdd})
xbm5 dm5 sm5 dvdd 0 sg13g2_buf_2
xdm5 dm5 ck ckb gpm5 gnm5 avdd 0 dac_driver n=16
xsm5 tm5 gpm5 gnm5 avdd avdd 0 dac_switch n=16
itm5 tm5 0 250.0u
xnm5 gpm5 gnm5 avdd avdd dac_neut_msb
xwm5 xdm5.m xdm5.mb xdm5.m2 xdm5.sx xdm5.sy xdm5.ex xdm5.ey xdm5.f xdm5.gpb xdm5.gpc xdm5.gnb xdm5.gnc gpm5 gnm5 0 dac_driver_wiring n=16
vsm6 sm6 0 pwl(0 0 1847.5p {0*dvdd} 1897.5p {1*dvdd} 2853.7p {1*dvdd} 2903.7p {0*dvdd} 3859.8p {0*dvdd} 3909.8p {1*dvdd} 4866.0p {1*dvdd} 4916.0p {0*dvdd} 5872.2p {0*dvdd} 5922.2p {1*dvdd} 6878.4p {1*dvdd} 6928.4p {0*dvdd})
xbm6 dm6 sm6 dvdd 0 sg13g2_buf_2
xdm6 dm6 ck ckb gpm6 gnm6 avdd 0 dac_driver n=16
xsm6 tm6 gpm6 gnm6 avdd avdd 0 dac_switch n=16
itm6 tm6 0 250.0u
xnm6 gpm6 gnm6 avdd avdd dac_neut_msb
xwm6 xdm6.m xdm6.mb xdm6.m2 xdm6.sx xdm6.sy xdm6.ex xdm6.ey xdm6.f xdm6.gpb xdm6.gpc xdm6.gnb xdm6.gnc gpm6 gnm6 0 dac_driver_wiring n=16
vsm7 sm7 0 pwl(0 0 1884.6p {0*dvdd} 1934.6p {1*dvdd} 2890.7p {1*dvdd} 2940.7p {0*dvdd} 3896.9p {0*dvdd} 3946.9p {1*dvdd} 4903.1p {1*dvdd} 4953.1p {0*dvdd} 5909.3p {0*dvdd} 5959.3p {1*dvdd} 6915.4p {1*dvdd} 6965.4p {0*dvdd})
xbm7 dm7 sm7 dvdd 0 sg13g2_buf_2
xdm7 dm7 ck ckb gpm7 gnm7 avdd 0 dac_driver n=16
xsm7 tm7 gpm7 gnm7 avdd avdd 0 dac_switch n=16
itm7 tm7 0 250.0u
xnm7 gpm7 gnm7 avdd avdd dac_neut_msb
xwm7 xdm7.m xdm7.mb xdm7.m2 xdm7.sx xdm7.sy xdm7.ex xdm7.ey xdm7.f xdm7.gpb xdm7.gpc xdm7.gnb xdm7.gnc gpm7 gnm7 0 dac_driver_wiring n=16
vsm8 sm8 0 pwl(0 0 1921.6p {0*dvdd} 1971.6p {1*dvdd} 2927.8p {1*dvdd} 2977.8p {0*dvdd} 3934.0p {0*dvdd} 3984.0p {1*dvdd} 4940.2p {1*dvdd} 4990.2p {0*dvdd} 5946.3p {0*dvdd} 5996.3p {1*dvdd} 6952.5p {1*dvdd} 7002.5p {0*dvdd})
xbm8 dm8 sm8 dvdd 0 sg13g2_buf_2
xdm8 dm8 ck ckb gpm8 gnm8 avdd 0 dac_driver n=16
xsm8 tm8 gpm8 gnm8 avdd avdd 0 dac_switch n=16
itm8 tm8 0 250.0u
xnm8 gpm8 gnm8 avdd avdd dac_neut_msb
xwm8 xdm8.m xdm8.mb xdm8.m2 xdm8.sx xdm8.sy xdm8.ex xdm8.ey xdm8.f xdm8.gpb xdm8.gpc xdm8.gnb xdm8.gnc gpm8 gnm8 0 dac_driver_wiring n=16
vsm9 sm9 0 pwl(0 0 1958.7p {0*dvdd} 2008.7p {1*dvdd} 2964.9p {1*dvdd} 3014.9p {0*dvdd} 3971.1p {0*dvdd} 4021.1p {1*dvdd} 4977.2p {1*dvdd} 5027.2p {0*dvdd} 5983.4p {0*dvdd} 6033.4p {1*dvdd} 6989.6p {1*dvdd} 7039.6p {0*dvdd})
xbm9 dm9 sm9 dvdd 0 sg13g2_buf_2
xdm9 dm9 ck ckb gpm9 gnm9 avdd 0 dac_driver n=16
xsm9 tm9 gpm9 gnm9 avdd avdd 0 dac_switch n=16
itm9 tm9 0 250.0u
xnm9 gpm9 gnm9 avdd avdd dac_neut_msb
xwm9 xdm9.m xdm9.mb xdm9.m2 xdm9.sx xdm9.sy xdm9.ex xdm9.ey xdm9.f xdm9.gpb xdm9.gpc xdm9.gnb xdm9.gnc gpm9 gnm9 0 dac_driver_wiring n=16
vsm10 sm10 0 pwl(0 0 1995.8p {0*dvdd} 2045.8p {1*dvdd} 3002.0p {1*dvdd} 3052.0p {0*dvdd} 4008.1p {0*dvdd} 4058.1p {1*dvdd} 5014.3p {1*dvdd} 5064.3p {0*dvdd} 6020.5p {0*dvdd} 6070.5p {1*dvdd} 7026.7p {1*dvdd} 7076.7p {0*dvdd})
xbm10 dm10 sm10 dvdd 0 sg13g2_buf_2
xdm10 dm10 ck ckb gpm10 gnm10 avdd 0 dac_driver n=16
xsm10 tm10 gpm10 gnm10 avdd avdd 0 dac_switch n=16
itm10 tm10 0 250.0u
xnm10 gpm10 gnm10 avdd avdd dac_neut_msb
xwm10 xdm10.m xdm10.mb xdm10.m2 xdm10.sx xdm10.sy xdm10.ex xdm10.ey xdm10.f xdm10.gpb xdm10.gpc xdm10.gnb xdm10.gnc gpm10 gnm10 0 dac_driver_wiring n=16
vsm11 sm11 0 pwl(0 0 2032.9p {0*dvdd} 2082.9p {1*dvdd} 3039.0p {1*dvdd} 3089.0p {0*dvdd} 4045.2p {0*dvdd} 4095.2p {1*dvdd} 5051.4p {1*dvdd} 5101.4p {0*dvdd} 6057.6p {0*dvdd} 6107.6p {1*dvdd} 7063.8p {1*dvdd} 7113.8p {0*dvdd})
xbm11 dm11 sm11 dvdd 0 sg13g2_buf_2
xdm11 dm11 ck ckb gpm11 gnm11 avdd 0 dac_driver n=16
xsm11 tm11 gpm11 gnm11 avdd avdd 0 dac_switch n=16
itm11 tm11 0 250.0u
xnm11 gpm11 gnm11 avdd avdd dac_neut_msb
xwm11 xdm11.m xdm11.mb xdm11.m2 xdm11.sx xdm11.sy xdm11.ex xdm11.ey xdm11.f xdm11.gpb xdm11.gpc xdm11.gnb xdm11.gnc gpm11 gnm11 0 dac_driver_wiring n=16
vsm12 sm12 0 pwl(0 0 2069.9p {0*dvdd} 2119.9p {1*dvdd} 3076.1p {1*dvdd} 3126.1p {0*dvdd} 4082.3p {0*dvdd} 4132.3p {1*dvdd} 5088.5p {1*dvdd} 5138.5p {0*dvdd} 6094.7p {0*dvdd} 6144.7p {1*dvdd} 7100.8p {1*dvdd} 7150.8p {0*dvdd})
xbm12 dm12 sm12 dvdd 0 sg13g2_buf_2
xdm12 dm12 ck ckb gpm12 gnm12 avdd 0 dac_driver n=16
xsm12 tm12 gpm12 gnm12 avdd avdd 0 dac_switch n=16
itm12 tm12 0 250.0u
xnm12 gpm12 gnm12 avdd avdd dac_neut_msb
xwm12 xdm12.m xdm12.mb xdm12.m2 xdm12.sx xdm12.sy xdm12.ex xdm12.ey xdm12.f xdm12.gpb xdm12.gpc xdm12.gnb xdm12.gnc gpm12 gnm12 0 dac_driver_wiring n=16
vsm13 sm13 0 pwl(0 0 2107.0p {0*dvdd} 2157.0p {1*dvdd} 3113.2p {1*dvdd} 3163.2p {0*dvdd} 4119.4p {0*dvdd} 4169.4p {1*dvdd} 5125.6p {1*dvdd} 5175.6p {0*dvdd} 6131.7p {0*dvdd} 6181.7p {1*dvdd} 7137.9p {1*dvdd} 7187.9p {0*dvdd})
xbm13 dm13 sm13 dvdd 0 sg13g2_buf_2
xdm13 dm13 ck ckb gpm13 gnm13 avdd 0 dac_driver n=16
xsm13 tm13 gpm13 gnm13 avdd avdd 0 dac_switch n=16
itm13 tm13 0 250.0u
xnm13 gpm13 gnm13 avdd avdd dac_neut_msb
xwm13 xdm13.m xdm13.mb xdm13.m2 xdm13.sx xdm13.sy xdm13.ex xdm13.ey xdm13.f xdm13.gpb xdm13.gpc xdm13.gnb xdm13.gnc gpm13 gnm13 0 dac_driver_wiring n=16
vsm14 sm14 0 pwl(0 0 2144.1p {0*dvdd} 2194.1p {1*dvdd} 3150.3p {1*dvdd} 3200.3p {0*dvdd} 4156.5p {0*dvdd} 4206.5p {1*dvdd} 5162.6p {1*dvdd} 5212.6p {0*dvdd} 6168.8p {0*dvdd} 6218.8p {1*dvdd} 7175.0p {1*dvdd} 7225.0p {0*dvdd})
xbm14 dm14 sm14 dvdd 0 sg13g2_buf_2
xdm14 dm14 ck ckb gpm14 gnm14 avdd 0 dac_driver n=16
xsm14 tm14 gpm14 gnm14 avdd avdd 0 dac_switch n=16
itm14 tm14 0 250.0u
xnm14 gpm14 gnm14 avdd avdd dac_neut_msb
xwm14 xdm14.m xdm14.mb xdm14.m2 xdm14.sx xdm14.sy xdm14.ex xdm14.ey xdm14.f xdm14.gpb xdm14.gpc xdm14.gnb xdm14.gnc gpm14 gnm14 0 dac_driver_wiring n=16
* defined start: every output latch at gp low, as in the chain decks
.ic v(gpl0)=0 v(gpl1)=0 v(gpl2)=0 v(gpl3)=0 v(gpl4)=0 v(gpl5)=0 v(gpl6)=0 v(gpl7)=0 v(gpl8)=0 v(gpl9)=0 v(gpl10)=0 v(gpl11)=0 v(gpl12)=0 v(gpl13)=0 v(gpl14)=0
.ic v(gpm0)=0 v(gpm1)=0 v(gpm2)=0 v(gpm3)=0 v(gpm4)=0 v(gpm5)=0 v(gpm6)=0 v(gpm7)=0 v(gpm8)=0 v(gpm9)=0 v(gpm10)=0 v(gpm11)=0 v(gpm12)=0 v(gpm13)=0 v(gpm14)=0
.save v(avdd)
.save v(clk) v(ck) v(dl0) v(gpl0) v(gnl0) v(dl1) v(gpl1) v(gnl1)
.save v(dl2) v(gpl2) v(gnl2) v(dl3) v(gpl3) v(gnl3) v(dl4) v(gpl4)
.save v(gnl4) v(dl5) v(gpl5) v(gnl5) v(dl6) v(gpl6) v(gnl6) v(dl7)
.save v(gpl7) v(gnl7) v(dl8) v(gpl8) v(gnl8) v(dl9) v(gpl9) v(gnl9)
.save v(dl10) v(gpl10) v(gnl10) v(dl11) v(gpl11) v(gnl11) v(dl12) v(gpl12)
.save v(gnl12) v(dl13) v(gpl13) v(gnl13) v(dl14) v(gpl14) v(gnl14) v(dm0)
.save v(gpm0) v(gnm0) v(dm1) v(gpm1) v(gnm1) v(dm2) v(gpm2) v(gnm2)
.save v(dm3) v(gpm3) v(gnm3) v(dm4) v(gpm4) v(gnm4) v(dm5) v(gpm5)
.save v(gnm5) v(dm6) v(gpm6) v(gnm6) v(dm7) v(gpm7) v(gnm7) v(dm8)
.save v(gpm8) v(gnm8) v(dm9) v(gpm9) v(gnm9) v(dm10) v(gpm10) v(gnm10)
.save v(dm11) v(gpm11) v(gnm11) v(dm12) v(gpm12) v(gnm12) v(dm13) v(gpm13)
.save v(gnm13) v(dm14) v(gpm14) v(gnm14)
.control
set num_threads=1
option klu
tran 2p 7.60n 0 5p
let vdd_v = v(avdd)[0]
echo "vdd_v = $&vdd_v"
let clk = v(clk)
let ck = v(ck)
let dl0 = v(dl0)
let gpl0 = v(gpl0)
let gnl0 = v(gnl0)
let dl1 = v(dl1)
let gpl1 = v(gpl1)
let gnl1 = v(gnl1)
let dl2 = v(dl2)
let gpl2 = v(gpl2)
let gnl2 = v(gnl2)
let dl3 = v(dl3)
let gpl3 = v(gpl3)
let gnl3 = v(gnl3)
let dl4 = v(dl4)
let gpl4 = v(gpl4)
let gnl4 = v(gnl4)
let dl5 = v(dl5)
let gpl5 = v(gpl5)
let gnl5 = v(gnl5)
let dl6 = v(dl6)
let gpl6 = v(gpl6)
let gnl6 = v(gnl6)
let dl7 = v(dl7)
let gpl7 = v(gpl7)
let gnl7 = v(gnl7)
let dl8 = v(dl8)
let gpl8 = v(gpl8)
let gnl8 = v(gnl8)
let dl9 = v(dl9)
let gpl9 = v(gpl9)
let gnl9 = v(gnl9)
let dl10 = v(dl10)
let gpl10 = v(gpl10)
let gnl10 = v(gnl10)
let dl11 = v(dl11)
let gpl11 = v(gpl11)
let gnl11 = v(gnl11)
let dl12 = v(dl12)
let gpl12 = v(gpl12)
let gnl12 = v(gnl12)
let dl13 = v(dl13)
let gpl13 = v(gpl13)
let gnl13 = v(gnl13)
let dl14 = v(dl14)
let gpl14 = v(gpl14)
let gnl14 = v(gnl14)
let dm0 = v(dm0)
let gpm0 = v(gpm0)
let gnm0 = v(gnm0)
let dm1 = v(dm1)
let gpm1 = v(gpm1)
let gnm1 = v(gnm1)
let dm2 = v(dm2)
let gpm2 = v(gpm2)
let gnm2 = v(gnm2)
let dm3 = v(dm3)
let gpm3 = v(gpm3)
let gnm3 = v(gnm3)
let dm4 = v(dm4)
let gpm4 = v(gpm4)
let gnm4 = v(gnm4)
let dm5 = v(dm5)
let gpm5 = v(gpm5)
let gnm5 = v(gnm5)
let dm6 = v(dm6)
let gpm6 = v(gpm6)
let gnm6 = v(gnm6)
let dm7 = v(dm7)
let gpm7 = v(gpm7)
let gnm7 = v(gnm7)
let dm8 = v(dm8)
let gpm8 = v(gpm8)
let gnm8 = v(gnm8)
let dm9 = v(dm9)
let gpm9 = v(gpm9)
let gnm9 = v(gnm9)
let dm10 = v(dm10)
let gpm10 = v(gpm10)
let gnm10 = v(gnm10)
let dm11 = v(dm11)
let gpm11 = v(gpm11)
let gnm11 = v(gnm11)
let dm12 = v(dm12)
let gpm12 = v(gpm12)
let gnm12 = v(gnm12)
let dm13 = v(dm13)
let gpm13 = v(gpm13)
let gnm13 = v(gnm13)
let dm14 = v(dm14)
let gpm14 = v(gpm14)
let gnm14 = v(gnm14)
set wr_singlescale
set wr_vecnames
wrdata latch.dat clk ck dl0 gpl0 gnl0 dl1 gpl1 gnl1 dl2 gpl2 gnl2 dl3 gpl3 gnl3 dl4 gpl4 gnl4 dl5 gpl5 gnl5 dl6 gpl6 gnl6 dl7 gpl7 gnl7 dl8 gpl8 gnl8 dl9 gpl9 gnl9 dl10 gpl10 gnl10 dl11 gpl11 gnl11 dl12 gpl12 gnl12 dl13 gpl13 gnl13 dl14 gpl14 gnl14 dm0 gpm0 gnm0 dm1 gpm1 gnm1 dm2 gpm2 gnm2 dm3 gpm3 gnm3 dm4 gpm4 gnm4 dm5 gpm5 gnm5 dm6 gpm6 gnm6 dm7 gpm7 gnm7 dm8 gpm8 gnm8 dm9 gpm9 gnm9 dm10 gpm10 gnm10 dm11 gpm11 gnm11 dm12 gpm12 gnm12 dm13 gpm13 gnm13 dm14 gpm14 gnm14
echo "latch_done = 1"
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
