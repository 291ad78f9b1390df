* driver.sp: dac_clkbuf into 30 dac_driver (15 n=1, 15 n=16) with switch gate loads
* clk port through 50 ohm, 50 ps edges, 1 GHz. d of every driver comes from a kit sg13g2_buf_2
* on dvdd whose input changes 106 ps (fast-Liberty clk-to-Q, see dac_logic_cosim.spice) after
* the clk-port edge: the DR-4 hold race. d toggles every cycle, so a hold failure shows as a
* missing output edge (tck2q measures then fail and void the run).
* Switch gate loads: spice/dac_switch.spice is not there yet; estimate 5 fF an LSB gate
* (about 2 um x 0.13 um NMOS near weak inversion plus overlap and 20 um of wire) and 16x = 80 fF.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vav avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vclk clks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rclk clks clk 50
xcb clk ck avdd 0 dac_clkbuf
* data: changes 106 ps after each clk-port edge start + 25 ps (edge midpoint), period 2 ns
vdat dsrc 0 pulse(0 {dvdd} 1.131n 50p 50p 950p 2n)
xbl0 dl0 dsrc dvdd 0 sg13g2_buf_2
xdl0 dl0 ck gpl0 gnl0 avdd 0 dac_driver n=1
cpl0 gpl0 0 5f
cnl0 gnl0 0 5f
xbm0 dm0 dsrc dvdd 0 sg13g2_buf_2
xdm0 dm0 ck gpm0 gnm0 avdd 0 dac_driver n=16
cpm0 gpm0 0 80f
cnm0 gnm0 0 80f
xbl1 dl1 dsrc dvdd 0 sg13g2_buf_2
xdl1 dl1 ck gpl1 gnl1 avdd 0 dac_driver n=1
cpl1 gpl1 0 5f
cnl1 gnl1 0 5f
xbm1 dm1 dsrc dvdd 0 sg13g2_buf_2
xdm1 dm1 ck gpm1 gnm1 avdd 0 dac_driver n=16
cpm1 gpm1 0 80f
cnm1 gnm1 0 80f
xbl2 dl2 dsrc dvdd 0 sg13g2_buf_2
xdl2 dl2 ck gpl2 gnl2 avdd 0 dac_driver n=1
cpl2 gpl2 0 5f
cnl2 gnl2 0 5f
xbm2 dm2 dsrc dvdd 0 sg13g2_buf_2
xdm2 dm2 ck gpm2 gnm2 avdd 0 dac_driver n=16
cpm2 gpm2 0 80f
cnm2 gnm2 0 80f
xbl3 dl3 dsrc dvdd 0 sg13g2_buf_2
xdl3 dl3 ck gpl3 gnl3 avdd 0 dac_driver n=1
cpl3 gpl3 0 5f
cnl3 gnl3 0 5f
xbm3 dm3 dsrc dvdd 0 sg13g2_buf_2
xdm3 dm3 ck gpm3 gnm3 avdd 0 dac_driver n=16
cpm3 gpm3 0 80f
cnm3 gnm3 0 80f
xbl4 dl4 dsrc dvdd 0 sg13g2_buf_2
xdl4 dl4 ck gpl4 gnl4 avdd 0 dac_driver n=1
cpl4 gpl4 0 5f
cnl4 gnl4 0 5f
xbm4 dm4 dsrc dvdd 0 sg13g2_buf_2
xdm4 dm4 ck gpm4 gnm4 avdd 0 dac_driver n=16
cpm4 gpm4 0 80f
cnm4 gnm4 0 80f
xbl5 dl5 dsrc dvdd 0 sg13g2_buf_2
xdl5 dl5 ck gpl5 gnl5 avdd 0 dac_driver n=1
cpl5 gpl5 0 5f
cnl5 gnl5 0 5f
xbm5 dm5 dsrc dvdd 0 sg13g2_buf_2
xdm5 dm5 ck gpm5 gnm5 avdd 0 dac_driver n=16
cpm5 gpm5 0 80f
cnm5 gnm5 0 80f
xbl6 dl6 dsrc dvdd 0 sg13g2_buf_2
xdl6 dl6 ck gpl6 gnl6 avdd 0 dac_driver n=1
cpl6 gpl6 0 5f
cnl6 gnl6 0 5f
xbm6 dm6 dsrc dvdd 0 sg13g2_buf_2
xdm6 dm6 ck gpm6 gnm6 avdd 0 dac_driver n=16
cpm6 gpm6 0 80f
cnm6 gnm6 0 80f
xbl7 dl7 dsrc dvdd 0 sg13g2_buf_2
xdl7 dl7 ck gpl7 gnl7 avdd 0 dac_driver n=1
cpl7 gpl7 0 5f
cnl7 gnl7 0 5f
xbm7 dm7 dsrc dvdd 0 sg13g2_buf_2
xdm7 dm7 ck gpm7 gnm7 avdd 0 dac_driver n=16
cpm7 gpm7 0 80f
cnm7 gnm7 0 80f
xbl8 dl8 dsrc dvdd 0 sg13g2_buf_2
xdl8 dl8 ck gpl8 gnl8 avdd 0 dac_driver n=1
cpl8 gpl8 0 5f
cnl8 gnl8 0 5f
xbm8 dm8 dsrc dvdd 0 sg13g2_buf_2
xdm8 dm8 ck gpm8 gnm8 avdd 0 dac_driver n=16
cpm8 gpm8 0 80f
cnm8 gnm8 0 80f
xbl9 dl9 dsrc dvdd 0 sg13g2_buf_2
xdl9 dl9 ck gpl9 gnl9 avdd 0 dac_driver n=1
cpl9 gpl9 0 5f
cnl9 gnl9 0 5f
xbm9 dm9 dsrc dvdd 0 sg13g2_buf_2
xdm9 dm9 ck gpm9 gnm9 avdd 0 dac_driver n=16
cpm9 gpm9 0 80f
cnm9 gnm9 0 80f
xbl10 dl10 dsrc dvdd 0 sg13g2_buf_2
xdl10 dl10 ck gpl10 gnl10 avdd 0 dac_driver n=1
cpl10 gpl10 0 5f
cnl10 gnl10 0 5f
xbm10 dm10 dsrc dvdd 0 sg13g2_buf_2
xdm10 dm10 ck gpm10 gnm10 avdd 0 dac_driver n=16
cpm10 gpm10 0 80f
cnm10 gnm10 0 80f
xbl11 dl11 dsrc dvdd 0 sg13g2_buf_2
xdl11 dl11 ck gpl11 gnl11 avdd 0 dac_driver n=1
cpl11 gpl11 0 5f
cnl11 gnl11 0 5f
xbm11 dm11 dsrc dvdd 0 sg13g2_buf_2
xdm11 dm11 ck gpm11 gnm11 avdd 0 dac_driver n=16
cpm11 gpm11 0 80f
cnm11 gnm11 0 80f
xbl12 dl12 dsrc dvdd 0 sg13g2_buf_2
xdl12 dl12 ck gpl12 gnl12 avdd 0 dac_driver n=1
cpl12 gpl12 0 5f
cnl12 gnl12 0 5f
xbm12 dm12 dsrc dvdd 0 sg13g2_buf_2
xdm12 dm12 ck gpm12 gnm12 avdd 0 dac_driver n=16
cpm12 gpm12 0 80f
cnm12 gnm12 0 80f
xbl13 dl13 dsrc dvdd 0 sg13g2_buf_2
xdl13 dl13 ck gpl13 gnl13 avdd 0 dac_driver n=1
cpl13 gpl13 0 5f
cnl13 gnl13 0 5f
xbm13 dm13 dsrc dvdd 0 sg13g2_buf_2
xdm13 dm13 ck gpm13 gnm13 avdd 0 dac_driver n=16
cpm13 gpm13 0 80f
cnm13 gnm13 0 80f
xbl14 dl14 dsrc dvdd 0 sg13g2_buf_2
xdl14 dl14 ck gpl14 gnl14 avdd 0 dac_driver n=1
cpl14 gpl14 0 5f
cnl14 gnl14 0 5f
xbm14 dm14 dsrc dvdd 0 sg13g2_buf_2
xdm14 dm14 ck gpm14 gnm14 avdd 0 dac_driver n=16
cpm14 gpm14 0 80f
cnm14 gnm14 0 80f
* defined start for the latches
.ic v(xdl0.s)=0 v(xdm0.s)=0
.save v(clk) v(ck) v(gpl0) v(gnl0) v(gpm0) v(gnm0) v(dl0)
.control
set num_threads=1
tran 1p 8n
* clk port and ck at half supply, rising edge after 5 ns and after 6 ns
meas tran tc5 when v(clk)=0.6 rise=5
meas tran tk5 when v(ck)=0.6 rise=5
meas tran tc6 when v(clk)=0.6 rise=6
* gp/gn crossings after the edges at 5 ns (one direction) and 6 ns (the other)
meas tran tl5 when v(gpl0)=v(gnl0) td=5n cross=1
meas tran tl6 when v(gpl0)=v(gnl0) td=6n cross=1
meas tran tm5 when v(gpm0)=v(gnm0) td=5n cross=1
meas tran tm6 when v(gpm0)=v(gnm0) td=6n cross=1
meas tran vl5 find v(gpl0) at=tl5
meas tran vl6 find v(gpl0) at=tl6
meas tran vm5 find v(gpm0) at=tm5
meas tran vm6 find v(gpm0) at=tm6
meas tran hil max v(gpl0) from=5n to=7n
meas tran lol min v(gpl0) from=5n to=7n
meas tran him max v(gpm0) from=5n to=7n
meas tran lom min v(gpm0) from=5n to=7n
let cross_pct_lsb = 100*(min(vl5,vl6)-lol)/(hil-lol)
let cross_pct_msb = 100*(min(vm5,vm6)-lom)/(him-lom)
let tck2q_lsb_ps = 1e12*max(tl5-tc5, tl6-tc6)
let tck2q_msb_ps = 1e12*max(tm5-tc5, tm6-tc6)
let skew_ps = 1e12*max(abs(tl5-tm5), abs(tl6-tm6))
let clkbuf_ps = 1e12*(tk5-tc5)
echo "cross_pct_lsb = $&cross_pct_lsb"
echo "cross_pct_msb = $&cross_pct_msb"
echo "tck2q_lsb_ps = $&tck2q_lsb_ps"
echo "tck2q_msb_ps = $&tck2q_msb_ps"
echo "skew_ps = $&skew_ps"
echo "clkbuf_ps = $&clkbuf_ps"
.endc
.end
