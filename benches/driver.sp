driver bench: dac_clkbuf into 30 dac_driver, one LSB and one MSB pair switching
* ==============================================================================
* driver.sp: clock buffer and drivers, delay, crossing and skew
* ==============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vav avdd 0 {vdd}
vdv dvdd 0 {dvdd}
* clk port through 50 ohm, 50 ps edges, 1 GHz
vclk clks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rclk clks clk 50
* the buffer on a supply of its own, so that the clock's power (ck, ckb and the buffer) is read
vavc avddc 0 {vdd}
xcb clk ck ckb avddc 0 dac_clkbuf
* the row's estimated wiring (spice/dac_steer_wiring.spice): clock spines and drops, output
* buses, data lines, and each driver's internal nodes below
.include spice/dac_steer_wiring.spice
xwrow ck ckb outp outn dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14
+ dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 dm9 dm10 dm11 dm12 dm13 dm14 0 dac_steer_wiring
* data: changes 106 ps after each clk-port edge start + 25 ps (edge midpoint), period 2 ns.
* 106 ps is the fast-Liberty clk-to-Q of the logic's output flop, the DR-4 hold race. d toggles
* every cycle, so both directions are measured (5 ns: gp falls; 6 ns: gp rises).
vdat dsrc 0 pulse(0 {dvdd} 1.131n 50p 50p 950p 2n)

* bias: vcs from a replica unit at 15.625 uA, vcas from dac_bias at 250 uA (dac_vi's i1), so
* both follow the corner as in the converter
irep avdd vcs 15.625u
xrep vcs vcas vcs 0 dac_unit
ib1 avdd vcas 250u
xbias vcas vcs avdd 0 dac_bias

* output nodes: rsil loads and 0.5 pF cap_cmim, as in the chain
xload outp outn avdd avdd 0 dac_load
xcp outp 0 cap_cmim w=18.26u l=18.26u
xcn outn 0 cap_cmim w=18.26u l=18.26u

* measured LSB driver: 0 V sources carry the switch gate currents
xbl0 dl0 dsrc dvdd 0 sg13g2_buf_2
xdl0 dl0 ck ckb gpl0 gnl0 avdd 0 dac_driver n=1
vqpl gpl0 sgpl 0
vqnl gnl0 sgnl 0
xsl0 tl sgpl sgnl outp outn 0 dac_switch n=1
* its neutralisation devices on the driver side of the current probes
xnl0 gpl0 gnl0 outp outn 0 dac_neut_lsb
xul tl vcas vcs 0 dac_unit

* measured MSB driver
xbm0 dm0 dsrc dvdd 0 sg13g2_buf_2
xdm0 dm0 ck ckb gpm0 gnm0 avdd 0 dac_driver n=16
vqpm gpm0 sgpm 0
vqnm gnm0 sgnm 0
xsm0 tm sgpm sgnm outp outn 0 dac_switch n=16
* its neutralisation capacitors on the driver side of the current probes
xnm0 gpm0 gnm0 outp outn dac_neut_msb
xum tm vcas vcs 0 dac_seg

* the other 14 LSB and 14 MSB drivers load ck and ckb only: no switch on their gates
xbl1 dl1 dsrc dvdd 0 sg13g2_buf_2
xdl1 dl1 ck ckb gpl1 gnl1 avdd 0 dac_driver n=1
xbm1 dm1 dsrc dvdd 0 sg13g2_buf_2
xdm1 dm1 ck ckb gpm1 gnm1 avdd 0 dac_driver n=16
xbl2 dl2 dsrc dvdd 0 sg13g2_buf_2
xdl2 dl2 ck ckb gpl2 gnl2 avdd 0 dac_driver n=1
xbm2 dm2 dsrc dvdd 0 sg13g2_buf_2
xdm2 dm2 ck ckb gpm2 gnm2 avdd 0 dac_driver n=16
xbl3 dl3 dsrc dvdd 0 sg13g2_buf_2
xdl3 dl3 ck ckb gpl3 gnl3 avdd 0 dac_driver n=1
xbm3 dm3 dsrc dvdd 0 sg13g2_buf_2
xdm3 dm3 ck ckb gpm3 gnm3 avdd 0 dac_driver n=16
xbl4 dl4 dsrc dvdd 0 sg13g2_buf_2
xdl4 dl4 ck ckb gpl4 gnl4 avdd 0 dac_driver n=1
xbm4 dm4 dsrc dvdd 0 sg13g2_buf_2
xdm4 dm4 ck ckb gpm4 gnm4 avdd 0 dac_driver n=16
xbl5 dl5 dsrc dvdd 0 sg13g2_buf_2
xdl5 dl5 ck ckb gpl5 gnl5 avdd 0 dac_driver n=1
xbm5 dm5 dsrc dvdd 0 sg13g2_buf_2
xdm5 dm5 ck ckb gpm5 gnm5 avdd 0 dac_driver n=16
xbl6 dl6 dsrc dvdd 0 sg13g2_buf_2
xdl6 dl6 ck ckb gpl6 gnl6 avdd 0 dac_driver n=1
xbm6 dm6 dsrc dvdd 0 sg13g2_buf_2
xdm6 dm6 ck ckb gpm6 gnm6 avdd 0 dac_driver n=16
xbl7 dl7 dsrc dvdd 0 sg13g2_buf_2
xdl7 dl7 ck ckb gpl7 gnl7 avdd 0 dac_driver n=1
xbm7 dm7 dsrc dvdd 0 sg13g2_buf_2
xdm7 dm7 ck ckb gpm7 gnm7 avdd 0 dac_driver n=16
xbl8 dl8 dsrc dvdd 0 sg13g2_buf_2
xdl8 dl8 ck ckb gpl8 gnl8 avdd 0 dac_driver n=1
xbm8 dm8 dsrc dvdd 0 sg13g2_buf_2
xdm8 dm8 ck ckb gpm8 gnm8 avdd 0 dac_driver n=16
xbl9 dl9 dsrc dvdd 0 sg13g2_buf_2
xdl9 dl9 ck ckb gpl9 gnl9 avdd 0 dac_driver n=1
xbm9 dm9 dsrc dvdd 0 sg13g2_buf_2
xdm9 dm9 ck ckb gpm9 gnm9 avdd 0 dac_driver n=16
xbl10 dl10 dsrc dvdd 0 sg13g2_buf_2
xdl10 dl10 ck ckb gpl10 gnl10 avdd 0 dac_driver n=1
xbm10 dm10 dsrc dvdd 0 sg13g2_buf_2
xdm10 dm10 ck ckb gpm10 gnm10 avdd 0 dac_driver n=16
xbl11 dl11 dsrc dvdd 0 sg13g2_buf_2
xdl11 dl11 ck ckb gpl11 gnl11 avdd 0 dac_driver n=1
xbm11 dm11 dsrc dvdd 0 sg13g2_buf_2
xdm11 dm11 ck ckb gpm11 gnm11 avdd 0 dac_driver n=16
xbl12 dl12 dsrc dvdd 0 sg13g2_buf_2
xdl12 dl12 ck ckb gpl12 gnl12 avdd 0 dac_driver n=1
xbm12 dm12 dsrc dvdd 0 sg13g2_buf_2
xdm12 dm12 ck ckb gpm12 gnm12 avdd 0 dac_driver n=16
xbl13 dl13 dsrc dvdd 0 sg13g2_buf_2
xdl13 dl13 ck ckb gpl13 gnl13 avdd 0 dac_driver n=1
xbm13 dm13 dsrc dvdd 0 sg13g2_buf_2
xdm13 dm13 ck ckb gpm13 gnm13 avdd 0 dac_driver n=16
xbl14 dl14 dsrc dvdd 0 sg13g2_buf_2
xdl14 dl14 ck ckb gpl14 gnl14 avdd 0 dac_driver n=1
xbm14 dm14 dsrc dvdd 0 sg13g2_buf_2
xdm14 dm14 ck ckb gpm14 gnm14 avdd 0 dac_driver n=16
* each driver's internal wiring
xwl0 xdl0.m xdl0.mb xdl0.m2 xdl0.sx xdl0.sy xdl0.ex xdl0.ey xdl0.f xdl0.gpb xdl0.gpc xdl0.gnb xdl0.gnc gpl0 gnl0 0 dac_driver_wiring n=1
xwm0 xdm0.m xdm0.mb xdm0.m2 xdm0.sx xdm0.sy xdm0.ex xdm0.ey xdm0.f xdm0.gpb xdm0.gpc xdm0.gnb xdm0.gnc gpm0 gnm0 0 dac_driver_wiring n=16
xwl1 xdl1.m xdl1.mb xdl1.m2 xdl1.sx xdl1.sy xdl1.ex xdl1.ey xdl1.f xdl1.gpb xdl1.gpc xdl1.gnb xdl1.gnc gpl1 gnl1 0 dac_driver_wiring n=1
xwm1 xdm1.m xdm1.mb xdm1.m2 xdm1.sx xdm1.sy xdm1.ex xdm1.ey xdm1.f xdm1.gpb xdm1.gpc xdm1.gnb xdm1.gnc gpm1 gnm1 0 dac_driver_wiring n=16
xwl2 xdl2.m xdl2.mb xdl2.m2 xdl2.sx xdl2.sy xdl2.ex xdl2.ey xdl2.f xdl2.gpb xdl2.gpc xdl2.gnb xdl2.gnc gpl2 gnl2 0 dac_driver_wiring n=1
xwm2 xdm2.m xdm2.mb xdm2.m2 xdm2.sx xdm2.sy xdm2.ex xdm2.ey xdm2.f xdm2.gpb xdm2.gpc xdm2.gnb xdm2.gnc gpm2 gnm2 0 dac_driver_wiring n=16
xwl3 xdl3.m xdl3.mb xdl3.m2 xdl3.sx xdl3.sy xdl3.ex xdl3.ey xdl3.f xdl3.gpb xdl3.gpc xdl3.gnb xdl3.gnc gpl3 gnl3 0 dac_driver_wiring n=1
xwm3 xdm3.m xdm3.mb xdm3.m2 xdm3.sx xdm3.sy xdm3.ex xdm3.ey xdm3.f xdm3.gpb xdm3.gpc xdm3.gnb xdm3.gnc gpm3 gnm3 0 dac_driver_wiring n=16
xwl4 xdl4.m xdl4.mb xdl4.m2 xdl4.sx xdl4.sy xdl4.ex xdl4.ey xdl4.f xdl4.gpb xdl4.gpc xdl4.gnb xdl4.gnc gpl4 gnl4 0 dac_driver_wiring n=1
xwm4 xdm4.m xdm4.mb xdm4.m2 xdm4.sx xdm4.sy xdm4.ex xdm4.ey xdm4.f xdm4.gpb xdm4.gpc xdm4.gnb xdm4.gnc gpm4 gnm4 0 dac_driver_wiring n=16
xwl5 xdl5.m xdl5.mb xdl5.m2 xdl5.sx xdl5.sy xdl5.ex xdl5.ey xdl5.f xdl5.gpb xdl5.gpc xdl5.gnb xdl5.gnc gpl5 gnl5 0 dac_driver_wiring n=1
xwm5 xdm5.m xdm5.mb xdm5.m2 xdm5.sx xdm5.sy xdm5.ex xdm5.ey xdm5.f xdm5.gpb xdm5.gpc xdm5.gnb xdm5.gnc gpm5 gnm5 0 dac_driver_wiring n=16
xwl6 xdl6.m xdl6.mb xdl6.m2 xdl6.sx xdl6.sy xdl6.ex xdl6.ey xdl6.f xdl6.gpb xdl6.gpc xdl6.gnb xdl6.gnc gpl6 gnl6 0 dac_driver_wiring n=1
xwm6 xdm6.m xdm6.mb xdm6.m2 xdm6.sx xdm6.sy xdm6.ex xdm6.ey xdm6.f xdm6.gpb xdm6.gpc xdm6.gnb xdm6.gnc gpm6 gnm6 0 dac_driver_wiring n=16
xwl7 xdl7.m xdl7.mb xdl7.m2 xdl7.sx xdl7.sy xdl7.ex xdl7.ey xdl7.f xdl7.gpb xdl7.gpc xdl7.gnb xdl7.gnc gpl7 gnl7 0 dac_driver_wiring n=1
xwm7 xdm7.m xdm7.mb xdm7.m2 xdm7.sx xdm7.sy xdm7.ex xdm7.ey xdm7.f xdm7.gpb xdm7.gpc xdm7.gnb xdm7.gnc gpm7 gnm7 0 dac_driver_wiring n=16
xwl8 xdl8.m xdl8.mb xdl8.m2 xdl8.sx xdl8.sy xdl8.ex xdl8.ey xdl8.f xdl8.gpb xdl8.gpc xdl8.gnb xdl8.gnc gpl8 gnl8 0 dac_driver_wiring n=1
xwm8 xdm8.m xdm8.mb xdm8.m2 xdm8.sx xdm8.sy xdm8.ex xdm8.ey xdm8.f xdm8.gpb xdm8.gpc xdm8.gnb xdm8.gnc gpm8 gnm8 0 dac_driver_wiring n=16
xwl9 xdl9.m xdl9.mb xdl9.m2 xdl9.sx xdl9.sy xdl9.ex xdl9.ey xdl9.f xdl9.gpb xdl9.gpc xdl9.gnb xdl9.gnc gpl9 gnl9 0 dac_driver_wiring n=1
xwm9 xdm9.m xdm9.mb xdm9.m2 xdm9.sx xdm9.sy xdm9.ex xdm9.ey xdm9.f xdm9.gpb xdm9.gpc xdm9.gnb xdm9.gnc gpm9 gnm9 0 dac_driver_wiring n=16
xwl10 xdl10.m xdl10.mb xdl10.m2 xdl10.sx xdl10.sy xdl10.ex xdl10.ey xdl10.f xdl10.gpb xdl10.gpc xdl10.gnb xdl10.gnc gpl10 gnl10 0 dac_driver_wiring n=1
xwm10 xdm10.m xdm10.mb xdm10.m2 xdm10.sx xdm10.sy xdm10.ex xdm10.ey xdm10.f xdm10.gpb xdm10.gpc xdm10.gnb xdm10.gnc gpm10 gnm10 0 dac_driver_wiring n=16
xwl11 xdl11.m xdl11.mb xdl11.m2 xdl11.sx xdl11.sy xdl11.ex xdl11.ey xdl11.f xdl11.gpb xdl11.gpc xdl11.gnb xdl11.gnc gpl11 gnl11 0 dac_driver_wiring n=1
xwm11 xdm11.m xdm11.mb xdm11.m2 xdm11.sx xdm11.sy xdm11.ex xdm11.ey xdm11.f xdm11.gpb xdm11.gpc xdm11.gnb xdm11.gnc gpm11 gnm11 0 dac_driver_wiring n=16
xwl12 xdl12.m xdl12.mb xdl12.m2 xdl12.sx xdl12.sy xdl12.ex xdl12.ey xdl12.f xdl12.gpb xdl12.gpc xdl12.gnb xdl12.gnc gpl12 gnl12 0 dac_driver_wiring n=1
xwm12 xdm12.m xdm12.mb xdm12.m2 xdm12.sx xdm12.sy xdm12.ex xdm12.ey xdm12.f xdm12.gpb xdm12.gpc xdm12.gnb xdm12.gnc gpm12 gnm12 0 dac_driver_wiring n=16
xwl13 xdl13.m xdl13.mb xdl13.m2 xdl13.sx xdl13.sy xdl13.ex xdl13.ey xdl13.f xdl13.gpb xdl13.gpc xdl13.gnb xdl13.gnc gpl13 gnl13 0 dac_driver_wiring n=1
xwm13 xdm13.m xdm13.mb xdm13.m2 xdm13.sx xdm13.sy xdm13.ex xdm13.ey xdm13.f xdm13.gpb xdm13.gpc xdm13.gnb xdm13.gnc gpm13 gnm13 0 dac_driver_wiring n=16
xwl14 xdl14.m xdl14.mb xdl14.m2 xdl14.sx xdl14.sy xdl14.ex xdl14.ey xdl14.f xdl14.gpb xdl14.gpc xdl14.gnb xdl14.gnc gpl14 gnl14 0 dac_driver_wiring n=1
xwm14 xdm14.m xdm14.mb xdm14.m2 xdm14.sx xdm14.sy xdm14.ex xdm14.ey xdm14.f xdm14.gpb xdm14.gpc xdm14.gnb xdm14.gnc gpm14 gnm14 0 dac_driver_wiring n=16
* defined start: each output latch at gp low (gn then high), held through the operating point
* as in the chain decks. A .nodeset only guided it, and with the NAND pull-ups at their present
* width the operating point at ss_cold was the balanced state (gp = gn = 0.54 V), which the
* simulator left only after about 4 ns of numerical drift, so the 5 ns edge measured nothing
.ic v(gpl0)=0 v(gpl1)=0 v(gpl2)=0 v(gpl3)=0 v(gpl4)=0 v(gpl5)=0 v(gpl6)=0 v(gpl7)=0 v(gpl8)=0 v(gpl9)=0 v(gpl10)=0 v(gpl11)=0 v(gpl12)=0 v(gpl13)=0 v(gpl14)=0
.ic v(gpm0)=0 v(gpm1)=0 v(gpm2)=0 v(gpm3)=0 v(gpm4)=0 v(gpm5)=0 v(gpm6)=0 v(gpm7)=0 v(gpm8)=0 v(gpm9)=0 v(gpm10)=0 v(gpm11)=0 v(gpm12)=0 v(gpm13)=0 v(gpm14)=0

.save i(vavc) i(vclk) v(avdd) v(vcs) v(vcas) v(clk) v(ck) v(ckb) v(gpl0) v(gnl0) v(gpm0) v(gnm0) v(dl0) i(vqpl) i(vqnl) i(vqpm) i(vqnm)
.save v(tl) v(tm) v(xul.mid) v(xum.xu1.mid) @n.xul.xm2.nsg13_lv_nmos[vdss] @n.xum.xu1.xm2.nsg13_lv_nmos[vdss]
.control
set num_threads=1
option klu
* output node capacitance from the operating point (gp low, gn high: outp devices off, outn on):
* each side is 15 LSB and 15 MSB switch devices (overlap cgdol, junction cjd, intrinsic cdd of
* PSP), the neutralisation capacitors and devices (dac_neut_msb, dac_neut_lsb), the cap_cmim,
* the rsil end (kit rsil model: 0.09 fF/um2 of a1 plus 0.025 fF/um of p1) and the 25 fF of bus;
* out_node_ff is the larger side
op
let cdl_off = @n.xsl0.xmp.nsg13_lv_nmos[cgdol] + @n.xsl0.xmp.nsg13_lv_nmos[cjd] + @n.xsl0.xmp.nsg13_lv_nmos[cdd]
let cdl_on = @n.xsl0.xmn.nsg13_lv_nmos[cgdol] + @n.xsl0.xmn.nsg13_lv_nmos[cjd] + @n.xsl0.xmn.nsg13_lv_nmos[cdd]
let cdm_off = @n.xsm0.xmp.nsg13_lv_nmos[cgdol] + @n.xsm0.xmp.nsg13_lv_nmos[cjd] + @n.xsm0.xmp.nsg13_lv_nmos[cdd]
let cdm_on = @n.xsm0.xmn.nsg13_lv_nmos[cgdol] + @n.xsm0.xmn.nsg13_lv_nmos[cjd] + @n.xsm0.xmn.nsg13_lv_nmos[cdd]
* the drawn load's two 2 x 27.56 um strips a side (dac_load)
let crsil = 90e-18*2*2*27.56 + 25e-18*2*2*(2+27.56)
let cfix = @c.xcp.c1[capacitance] + crsil + 25e-15
* each side also holds one neutralisation capacitor of each MSB pair (dac_neut_msb) and one
* device of each LSB pair (dac_neut_lsb: two overlaps and two junctions)
let cnl = @n.xnl0.xdp.nsg13_lv_nmos[cgdol] + @n.xnl0.xdp.nsg13_lv_nmos[cgsol] + @n.xnl0.xdp.nsg13_lv_nmos[cjd] + @n.xnl0.xdp.nsg13_lv_nmos[cjs]
let cneut = 15*@c.xnm0.xcp.c1[capacitance] + 15*cnl
let cside_off = cfix + cneut + 15*cdl_off + 15*cdm_off
let cside_on = cfix + cneut + 15*cdl_on + 15*cdm_on
let out_node_ff = 1e15*(cside_off + cside_on + abs(cside_off - cside_on))/2
let cmim_ff = 1e15*@c.xcp.c1[capacitance]
let switch_dev_ff = 1e15*(15*cdl_on + 15*cdm_on)
echo "out_node_ff = $&out_node_ff"
echo "out_cmim_ff = $&cmim_ff"
echo "out_switch_ff = $&switch_dev_ff"
let neut_ff = 1e15*cneut
echo "out_neut_ff = $&neut_ff"
let vcs_op = v(vcs)
let vcas_op = v(vcas)
echo "vcs_v = $&vcs_op"
echo "vcas_v = $&vcas_op"
* output every 1 ps, steps up to 5 ps: every figure within 0.2 ps of a 1 ps step limit at tt,
* at a third of the CPU
tran 1p 7.5n 0 5p
* clk port and ck at half supply, rising edges at 5 ns and 6 ns
let vh = v(avdd)[0]/2
meas tran tc5 when v(clk)=$&vh rise=5
meas tran tk5 when v(ck)=$&vh rise=5
meas tran tc6 when v(clk)=$&vh rise=6
meas tran tk6 when v(ck)=$&vh rise=6
meas tran tb5 when v(ckb)=$&vh fall=5
meas tran tdl5 when v(dl0)=$&vh td=5n cross=1
* gp/gn crossings after the edges at 5 ns (gp falls) and 6 ns (gp rises)
meas tran tl5 when v(gpl0)=v(gnl0) td=5n cross=1
meas tran tl6 when v(gpl0)=v(gnl0) td=6n cross=1
meas tran tm5 when v(gpm0)=v(gnm0) td=5n cross=1
meas tran tm6 when v(gpm0)=v(gnm0) td=6n cross=1
meas tran vl5 find v(gpl0) at=tl5
meas tran vl6 find v(gpl0) at=tl6
meas tran vm5 find v(gpm0) at=tm5
meas tran vm6 find v(gpm0) at=tm6
* static levels: gp settled high before the 5 ns edge, low before the 6 ns edge
meas tran hil find v(gpl0) at=5n
meas tran lol find v(gpl0) at=6n
meas tran him find v(gpm0) at=5n
meas tran lom find v(gpm0) at=6n
let cross_pct_lsb = 100*((vl5+vl6-abs(vl5-vl6))/2-lol)/(hil-lol)
let cross_pct_msb = 100*((vm5+vm6-abs(vm5-vm6))/2-lom)/(him-lom)
let tck2q_lsb_ps = 1e12*((tl5-tc5)+(tl6-tc6)+abs((tl5-tc5)-(tl6-tc6)))/2
let tck2q_msb_ps = 1e12*((tm5-tc5)+(tm6-tc6)+abs((tm5-tc5)-(tm6-tc6)))/2
let skew_ps = 1e12*(abs(tl5-tm5)+abs(tl6-tm6)+abs(abs(tl5-tm5)-abs(tl6-tm6)))/2
let clkbuf_ps = 1e12*(tk5-tc5)
let ckb_lag_ps = 1e12*(tb5-tk5)
let dl_after_ck_ps = 1e12*(tdl5-tk5)
* end of the fall: the falling gate within 10% of its low level (gp at 5 ns, gn at 6 ns),
* from the clk port's mid-swing
let fl = lol+0.1*(hil-lol)
let fm = lom+0.1*(him-lom)
meas tran tfl5 when v(gpl0)=$&fl td=5n fall=1
meas tran tfl6 when v(gnl0)=$&fl td=6n fall=1
meas tran tfm5 when v(gpm0)=$&fm td=5n fall=1
meas tran tfm6 when v(gnm0)=$&fm td=6n fall=1
let fall_end_lsb_ps = 1e12*((tfl5-tc5)+(tfl6-tc6)+abs((tfl5-tc5)-(tfl6-tc6)))/2
let fall_end_msb_ps = 1e12*((tfm5-tc5)+(tfm6-tc6)+abs((tfm5-tc5)-(tfm6-tc6)))/2
* gate charge after the crossing: the charge that the falling gate's driver still draws out of
* the switch gate (through the 0 V source in series) from the crossing to 0.4 ns after it,
* that is, what leaves through the gate's overlap and channel once the pair has crossed;
* the larger of the two directions, in fC
let tl5e = tl5+0.4e-9
let tl6e = tl6+0.4e-9
let tm5e = tm5+0.4e-9
let tm6e = tm6+0.4e-9
meas tran ql5 integ i(vqpl) from=tl5 to=tl5e
meas tran ql6 integ i(vqnl) from=tl6 to=tl6e
meas tran qm5 integ i(vqpm) from=tm5 to=tm5e
meas tran qm6 integ i(vqnm) from=tm6 to=tm6e
let gate_charge_lsb_fc = 1e15*(abs(ql5)+abs(ql6)+abs(abs(ql5)-abs(ql6)))/2
let gate_charge_msb_fc = 1e15*(abs(qm5)+abs(qm6)+abs(abs(qm5)-abs(qm6)))/2
* cascode margin of the unit under the switching pair: tail - mid - vdss (PSP's own vdss of
* the cascode, saved in the transient), lowest over both edges
let casl = v(tl) - v(xul.mid) - @n.xul.xm2.nsg13_lv_nmos[vdss]
let casm = v(tm) - v(xum.xu1.mid) - @n.xum.xu1.xm2.nsg13_lv_nmos[vdss]
meas tran casl_min min casl from=4.9n to=7.5n
meas tran casm_min min casm from=4.9n to=7.5n
let cas_margin_lsb_mv = 1e3*casl_min
* code taken at the right edge: gp levels 0.4 ns after each edge, low after 5 ns and high
* after 6 ns
meas tran gl55 find v(gpl0) at=5.5n
meas tran gl65 find v(gpl0) at=6.5n
meas tran gm55 find v(gpm0) at=5.5n
meas tran gm65 find v(gpm0) at=6.5n
let latch_errors = (gl55 gt vh) + (gl65 lt vh) + (gm55 gt vh) + (gm65 lt vh)
let cas_margin_msb_mv = 1e3*casm_min
echo "cross_pct_lsb = $&cross_pct_lsb"
echo "cross_pct_msb = $&cross_pct_msb"
echo "tck2q_lsb_ps = $&tck2q_lsb_ps"
echo "tck2q_msb_ps = $&tck2q_msb_ps"
echo "skew_ps = $&skew_ps"
echo "clkbuf_ps = $&clkbuf_ps"
echo "ckb_lag_ps = $&ckb_lag_ps"
echo "d_after_ck_ps = $&dl_after_ck_ps"
echo "fall_end_lsb_ps = $&fall_end_lsb_ps"
echo "fall_end_msb_ps = $&fall_end_msb_ps"
echo "gate_charge_lsb_fc = $&gate_charge_lsb_fc"
echo "gate_charge_msb_fc = $&gate_charge_msb_fc"
echo "cas_margin_lsb_mv = $&cas_margin_lsb_mv"
echo "cas_margin_msb_mv = $&cas_margin_msb_mv"
echo "latch_errors = $&latch_errors"
* clock power over two whole periods, and the clk port's input RC: the charge that the 50 ohm
* source gives the port over a rising edge, as a capacitance, times 50 ohm
meas tran qavc integ i(vavc) from=5n to=7n
let clock_mw = -1e3*qavc/2e-9*v(avdd)[0]
meas tran qclk integ i(vclk) from=4.95n to=5.45n
let clk_rc_ps = 1e12*50*abs(qclk)/v(avdd)[0]
echo "clock_mw = $&clock_mw"
echo "clk_rc_ps = $&clk_rc_ps"
* CPU seconds of this run ($$ is ngspice's process id; its rusage prints wall time)
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
