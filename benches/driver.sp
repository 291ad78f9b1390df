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
xcb clk ck ckb avdd 0 dac_clkbuf
* the clock wiring the row is sized for, 300 um of Metal3 a net (the drawn row's extracted
* 2.2 and 1.85 pF are beyond dac_clkbuf: doc/failures.md)
cwk ck 0 60f
cwkb ckb 0 60f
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

* output nodes: rsil loads, 0.5 pF cap_cmim, 100 um of wire, as in the chain
xload outp outn avdd avdd 0 dac_load
xcp outp 0 cap_cmim w=18.26u l=18.26u
xcn outn 0 cap_cmim w=18.26u l=18.26u
cwp outp 0 10f
cwn outn 0 10f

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
* defined start: each output latch at gp low (gn then high), held through the operating point
* as in the chain decks. A .nodeset only guided it, and with the NAND pull-ups at their present
* width the operating point at ss_cold was the balanced state (gp = gn = 0.54 V), which the
* simulator left only after about 4 ns of numerical drift, so the 5 ns edge measured nothing
.ic v(gpl0)=0 v(gpl1)=0 v(gpl2)=0 v(gpl3)=0 v(gpl4)=0 v(gpl5)=0 v(gpl6)=0 v(gpl7)=0 v(gpl8)=0 v(gpl9)=0 v(gpl10)=0 v(gpl11)=0 v(gpl12)=0 v(gpl13)=0 v(gpl14)=0
.ic v(gpm0)=0 v(gpm1)=0 v(gpm2)=0 v(gpm3)=0 v(gpm4)=0 v(gpm5)=0 v(gpm6)=0 v(gpm7)=0 v(gpm8)=0 v(gpm9)=0 v(gpm10)=0 v(gpm11)=0 v(gpm12)=0 v(gpm13)=0 v(gpm14)=0

.save v(avdd) v(vcs) v(vcas) v(clk) v(ck) v(ckb) v(gpl0) v(gnl0) v(gpm0) v(gnm0) v(dl0) i(vqpl) i(vqnl) i(vqpm) i(vqnm)
.save v(tl) v(tm) v(xul.mid) v(xum.xu1.mid) @n.xul.xm2.nsg13_lv_nmos[vdss] @n.xum.xu1.xm2.nsg13_lv_nmos[vdss]
.control
set num_threads=1
option klu
* output node capacitance from the operating point (gp low, gn high: outp devices off, outn on):
* each side is 15 LSB and 15 MSB switch devices (overlap cgdol, junction cjd, intrinsic cdd of
* PSP), the neutralisation capacitors and devices (dac_neut_msb, dac_neut_lsb), the cap_cmim,
* the rsil end (kit rsil model: 0.09 fF/um2 of a1 plus 0.025 fF/um of p1) and the 10 fF wire;
* out_node_ff is the larger side
op
let cdl_off = @n.xsl0.xmp.nsg13_lv_nmos[cgdol] + @n.xsl0.xmp.nsg13_lv_nmos[cjd] + @n.xsl0.xmp.nsg13_lv_nmos[cdd]
let cdl_on = @n.xsl0.xmn.nsg13_lv_nmos[cgdol] + @n.xsl0.xmn.nsg13_lv_nmos[cjd] + @n.xsl0.xmn.nsg13_lv_nmos[cdd]
let cdm_off = @n.xsm0.xmp.nsg13_lv_nmos[cgdol] + @n.xsm0.xmp.nsg13_lv_nmos[cjd] + @n.xsm0.xmp.nsg13_lv_nmos[cdd]
let cdm_on = @n.xsm0.xmn.nsg13_lv_nmos[cgdol] + @n.xsm0.xmn.nsg13_lv_nmos[cjd] + @n.xsm0.xmn.nsg13_lv_nmos[cdd]
* the drawn load's two 2 x 27.56 um strips a side (dac_load)
let crsil = 90e-18*2*2*27.56 + 25e-18*2*2*(2+27.56)
let cfix = @c.xcp.c1[capacitance] + crsil + 10e-15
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
* CPU seconds of this run ($$ is ngspice's process id; its rusage prints wall time)
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
