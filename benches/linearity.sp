linearity bench: static linearity and full scale, 3 states of one circuit
* ==============================================================================
* linearity.sp: static linearity and full scale of the DAC
* ==============================================================================
* Written by benches/linearity_deck.py; edit that file and run it again, not this deck.
* DNL and INL are computed from the printed currents by analysis/post_linearity.py.

* driver's static gate levels
.param gate_low=0 gate_high={vdd}
vgatelow gatelow 0 {gate_low}
vgatehigh gatehigh 0 {gate_high}

vdd avdd 0 {vdd}
* reference: 0.4 V through 1 kohm with 20 pF (DR-2)
vrefs vrs 0 0.4
rref vrs vref 1k
cref vref 0 20p
* rppd return through a 0 V source: i(vrtn) = Irppd
vrtn rtn 0 0
xvi vref x x rtn vcas vcs avdd 0 dac_vi
xbias vcas vcs avdd 0 dac_bias
xarr tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 vcas vcs 0 dac_array
xsl1 tl1 gpl1 gnl1 outp outn 0 dac_switch n=1
xsl2 tl2 gpl2 gnl2 outp outn 0 dac_switch n=1
xsl3 tl3 gpl3 gnl3 outp outn 0 dac_switch n=1
xsl4 tl4 gpl4 gnl4 outp outn 0 dac_switch n=1
xsl5 tl5 gpl5 gnl5 outp outn 0 dac_switch n=1
xsl6 tl6 gpl6 gnl6 outp outn 0 dac_switch n=1
xsl7 tl7 gpl7 gnl7 outp outn 0 dac_switch n=1
xsl8 tl8 gpl8 gnl8 outp outn 0 dac_switch n=1
xsl9 tl9 gpl9 gnl9 outp outn 0 dac_switch n=1
xsl10 tl10 gpl10 gnl10 outp outn 0 dac_switch n=1
xsl11 tl11 gpl11 gnl11 outp outn 0 dac_switch n=1
xsl12 tl12 gpl12 gnl12 outp outn 0 dac_switch n=1
xsl13 tl13 gpl13 gnl13 outp outn 0 dac_switch n=1
xsl14 tl14 gpl14 gnl14 outp outn 0 dac_switch n=1
xsl15 tl15 gpl15 gnl15 outp outn 0 dac_switch n=1
xsm1 tm1 gpm1 gnm1 outp outn 0 dac_switch n=16
xsm2 tm2 gpm2 gnm2 outp outn 0 dac_switch n=16
xsm3 tm3 gpm3 gnm3 outp outn 0 dac_switch n=16
xsm4 tm4 gpm4 gnm4 outp outn 0 dac_switch n=16
xsm5 tm5 gpm5 gnm5 outp outn 0 dac_switch n=16
xsm6 tm6 gpm6 gnm6 outp outn 0 dac_switch n=16
xsm7 tm7 gpm7 gnm7 outp outn 0 dac_switch n=16
xsm8 tm8 gpm8 gnm8 outp outn 0 dac_switch n=16
xsm9 tm9 gpm9 gnm9 outp outn 0 dac_switch n=16
xsm10 tm10 gpm10 gnm10 outp outn 0 dac_switch n=16
xsm11 tm11 gpm11 gnm11 outp outn 0 dac_switch n=16
xsm12 tm12 gpm12 gnm12 outp outn 0 dac_switch n=16
xsm13 tm13 gpm13 gnm13 outp outn 0 dac_switch n=16
xsm14 tm14 gpm14 gnm14 outp outn 0 dac_switch n=16
xsm15 tm15 gpm15 gnm15 outp outn 0 dac_switch n=16
* loads; 0 V sources at their tops: i(vtp) = current of outp
xld outp outn topp topn 0 dac_load
vtp avdd topp 0
vtn avdd topn 0
cop outp 0 0.5p
con outn 0 0.5p
* temperature in C as a node
btk tk 0 v=temper
* state number: 0 all off, 1 all on. `alter` sets it with an `op` after each, so there is
* no re-parse and every state shares one mismatch draw (DR-3).
vsel sel 0 0
* switch gates at the driver's levels: gp high and gn low while the pairs are on
bgpl1 gpl1 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl1 gnl1 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl2 gpl2 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl2 gnl2 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl3 gpl3 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl3 gnl3 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl4 gpl4 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl4 gnl4 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl5 gpl5 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl5 gnl5 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl6 gpl6 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl6 gnl6 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl7 gpl7 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl7 gnl7 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl8 gpl8 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl8 gnl8 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl9 gpl9 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl9 gnl9 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl10 gpl10 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl10 gnl10 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl11 gpl11 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl11 gnl11 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl12 gpl12 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl12 gnl12 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl13 gpl13 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl13 gnl13 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl14 gpl14 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl14 gnl14 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpl15 gpl15 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnl15 gnl15 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm1 gpm1 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm1 gnm1 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm2 gpm2 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm2 gnm2 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm3 gpm3 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm3 gnm3 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm4 gpm4 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm4 gnm4 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm5 gpm5 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm5 gnm5 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm6 gpm6 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm6 gnm6 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm7 gpm7 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm7 gnm7 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm8 gpm8 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm8 gnm8 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm9 gpm9 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm9 gnm9 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm10 gpm10 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm10 gnm10 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm11 gpm11 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm11 gnm11 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm12 gpm12 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm12 gnm12 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm13 gpm13 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm13 gnm13 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm14 gpm14 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm14 gnm14 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgpm15 gpm15 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)
bgnm15 gnm15 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*u(v(sel) - 0.5)

* start of the first operating point: typical bias levels (a guide only)
.nodeset v(x)=0.4 v(vcas)=0.55 v(vcs)=0.37 v(xvi.gp)=0.67 v(xvi.s4)=0.78 v(xvi.s8)=0.78 v(xvi.vbc)=0.2
.control
set num_threads=1
* state 0: all off
op
set p0 = $curplot
let vh = v(avdd)
let t = v(tk)
echo "vdd_v = $&vh"
echo "temp_c = $&t"
* full scale: all 30 on
alter vsel dc = 1
op
let ifs = i(vtp)
let irppd = i(vrtn)
let fs_ma = ifs*1e3
let irppd_ua = irppd*1e6
let fs_error_pct = 100*(ifs/(16*irppd) - 1)
echo "fs_ma = $&fs_ma"
echo "irppd_ua = $&irppd_ua"
echo "fs_error_pct = $&fs_error_pct"
* unit and segment currents at full scale, uA
let il = vector(15)
let ism = vector(15)
let x = @n.xsl1.xmp.nsg13_lv_nmos[ids]*1e6
let il[0] = x
echo "i_lsb1 = $&x"
let x = @n.xsl2.xmp.nsg13_lv_nmos[ids]*1e6
let il[1] = x
echo "i_lsb2 = $&x"
let x = @n.xsl3.xmp.nsg13_lv_nmos[ids]*1e6
let il[2] = x
echo "i_lsb3 = $&x"
let x = @n.xsl4.xmp.nsg13_lv_nmos[ids]*1e6
let il[3] = x
echo "i_lsb4 = $&x"
let x = @n.xsl5.xmp.nsg13_lv_nmos[ids]*1e6
let il[4] = x
echo "i_lsb5 = $&x"
let x = @n.xsl6.xmp.nsg13_lv_nmos[ids]*1e6
let il[5] = x
echo "i_lsb6 = $&x"
let x = @n.xsl7.xmp.nsg13_lv_nmos[ids]*1e6
let il[6] = x
echo "i_lsb7 = $&x"
let x = @n.xsl8.xmp.nsg13_lv_nmos[ids]*1e6
let il[7] = x
echo "i_lsb8 = $&x"
let x = @n.xsl9.xmp.nsg13_lv_nmos[ids]*1e6
let il[8] = x
echo "i_lsb9 = $&x"
let x = @n.xsl10.xmp.nsg13_lv_nmos[ids]*1e6
let il[9] = x
echo "i_lsb10 = $&x"
let x = @n.xsl11.xmp.nsg13_lv_nmos[ids]*1e6
let il[10] = x
echo "i_lsb11 = $&x"
let x = @n.xsl12.xmp.nsg13_lv_nmos[ids]*1e6
let il[11] = x
echo "i_lsb12 = $&x"
let x = @n.xsl13.xmp.nsg13_lv_nmos[ids]*1e6
let il[12] = x
echo "i_lsb13 = $&x"
let x = @n.xsl14.xmp.nsg13_lv_nmos[ids]*1e6
let il[13] = x
echo "i_lsb14 = $&x"
let x = @n.xsl15.xmp.nsg13_lv_nmos[ids]*1e6
let il[14] = x
echo "i_lsb15 = $&x"
let x = @n.xsm1.xmp.nsg13_lv_nmos[ids]*1e6
let ism[0] = x
echo "i_seg1 = $&x"
let x = @n.xsm2.xmp.nsg13_lv_nmos[ids]*1e6
let ism[1] = x
echo "i_seg2 = $&x"
let x = @n.xsm3.xmp.nsg13_lv_nmos[ids]*1e6
let ism[2] = x
echo "i_seg3 = $&x"
let x = @n.xsm4.xmp.nsg13_lv_nmos[ids]*1e6
let ism[3] = x
echo "i_seg4 = $&x"
let x = @n.xsm5.xmp.nsg13_lv_nmos[ids]*1e6
let ism[4] = x
echo "i_seg5 = $&x"
let x = @n.xsm6.xmp.nsg13_lv_nmos[ids]*1e6
let ism[5] = x
echo "i_seg6 = $&x"
let x = @n.xsm7.xmp.nsg13_lv_nmos[ids]*1e6
let ism[6] = x
echo "i_seg7 = $&x"
let x = @n.xsm8.xmp.nsg13_lv_nmos[ids]*1e6
let ism[7] = x
echo "i_seg8 = $&x"
let x = @n.xsm9.xmp.nsg13_lv_nmos[ids]*1e6
let ism[8] = x
echo "i_seg9 = $&x"
let x = @n.xsm10.xmp.nsg13_lv_nmos[ids]*1e6
let ism[9] = x
echo "i_seg10 = $&x"
let x = @n.xsm11.xmp.nsg13_lv_nmos[ids]*1e6
let ism[10] = x
echo "i_seg11 = $&x"
let x = @n.xsm12.xmp.nsg13_lv_nmos[ids]*1e6
let ism[11] = x
echo "i_seg12 = $&x"
let x = @n.xsm13.xmp.nsg13_lv_nmos[ids]*1e6
let ism[12] = x
echo "i_seg13 = $&x"
let x = @n.xsm14.xmp.nsg13_lv_nmos[ids]*1e6
let ism[13] = x
echo "i_seg14 = $&x"
let x = @n.xsm15.xmp.nsg13_lv_nmos[ids]*1e6
let ism[14] = x
echo "i_seg15 = $&x"
let lsb_spread_pct = 100*(vecmax(il) - vecmin(il))/mean(il)
echo "lsb_spread_pct = $&lsb_spread_pct"
* saturation margins at full scale: worst Vds - vdss over the probed devices
let cs_least = 10
let cas_least = 10
let sw_least = 10
let cs_vdss = 0
let cas_vdss = 0
let sw_vdss = 0
let x = v(xarr.xl1_mid) - @n.xarr.xl1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl1) - v(xarr.xl1_mid) - @n.xarr.xl1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl2_mid) - @n.xarr.xl2_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl2) - v(xarr.xl2_mid) - @n.xarr.xl2_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl2_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl2_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl3_mid) - @n.xarr.xl3_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl3) - v(xarr.xl3_mid) - @n.xarr.xl3_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl3_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl3_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl4_mid) - @n.xarr.xl4_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl4) - v(xarr.xl4_mid) - @n.xarr.xl4_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl4_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl4_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl5_mid) - @n.xarr.xl5_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl5) - v(xarr.xl5_mid) - @n.xarr.xl5_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl5_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl5_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl6_mid) - @n.xarr.xl6_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl6) - v(xarr.xl6_mid) - @n.xarr.xl6_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl6_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl6_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl7_mid) - @n.xarr.xl7_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl7) - v(xarr.xl7_mid) - @n.xarr.xl7_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl7_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl7_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl8_mid) - @n.xarr.xl8_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl8) - v(xarr.xl8_mid) - @n.xarr.xl8_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl8_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl8_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl9_mid) - @n.xarr.xl9_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl9) - v(xarr.xl9_mid) - @n.xarr.xl9_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl9_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl9_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl10_mid) - @n.xarr.xl10_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl10) - v(xarr.xl10_mid) - @n.xarr.xl10_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl10_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl10_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl11_mid) - @n.xarr.xl11_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl11) - v(xarr.xl11_mid) - @n.xarr.xl11_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl11_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl11_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl12_mid) - @n.xarr.xl12_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl12) - v(xarr.xl12_mid) - @n.xarr.xl12_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl12_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl12_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl13_mid) - @n.xarr.xl13_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl13) - v(xarr.xl13_mid) - @n.xarr.xl13_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl13_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl13_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl14_mid) - @n.xarr.xl14_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl14) - v(xarr.xl14_mid) - @n.xarr.xl14_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl14_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl14_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xl15_mid) - @n.xarr.xl15_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tl15) - v(xarr.xl15_mid) - @n.xarr.xl15_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xl15_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xl15_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm1_xu1_mid) - @n.xarr.xm1_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm1) - v(xarr.xm1_xu1_mid) - @n.xarr.xm1_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm1_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm1_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm1_xu16_mid) - @n.xarr.xm1_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm1) - v(xarr.xm1_xu16_mid) - @n.xarr.xm1_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm1_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm1_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm2_xu1_mid) - @n.xarr.xm2_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm2) - v(xarr.xm2_xu1_mid) - @n.xarr.xm2_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm2_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm2_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm2_xu16_mid) - @n.xarr.xm2_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm2) - v(xarr.xm2_xu16_mid) - @n.xarr.xm2_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm2_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm2_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm3_xu1_mid) - @n.xarr.xm3_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm3) - v(xarr.xm3_xu1_mid) - @n.xarr.xm3_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm3_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm3_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm3_xu16_mid) - @n.xarr.xm3_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm3) - v(xarr.xm3_xu16_mid) - @n.xarr.xm3_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm3_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm3_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm4_xu1_mid) - @n.xarr.xm4_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm4) - v(xarr.xm4_xu1_mid) - @n.xarr.xm4_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm4_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm4_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm4_xu16_mid) - @n.xarr.xm4_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm4) - v(xarr.xm4_xu16_mid) - @n.xarr.xm4_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm4_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm4_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm5_xu1_mid) - @n.xarr.xm5_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm5) - v(xarr.xm5_xu1_mid) - @n.xarr.xm5_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm5_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm5_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm5_xu16_mid) - @n.xarr.xm5_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm5) - v(xarr.xm5_xu16_mid) - @n.xarr.xm5_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm5_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm5_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm6_xu1_mid) - @n.xarr.xm6_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm6) - v(xarr.xm6_xu1_mid) - @n.xarr.xm6_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm6_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm6_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm6_xu16_mid) - @n.xarr.xm6_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm6) - v(xarr.xm6_xu16_mid) - @n.xarr.xm6_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm6_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm6_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm7_xu1_mid) - @n.xarr.xm7_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm7) - v(xarr.xm7_xu1_mid) - @n.xarr.xm7_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm7_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm7_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm7_xu16_mid) - @n.xarr.xm7_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm7) - v(xarr.xm7_xu16_mid) - @n.xarr.xm7_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm7_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm7_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm8_xu1_mid) - @n.xarr.xm8_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm8) - v(xarr.xm8_xu1_mid) - @n.xarr.xm8_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm8_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm8_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm8_xu16_mid) - @n.xarr.xm8_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm8) - v(xarr.xm8_xu16_mid) - @n.xarr.xm8_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm8_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm8_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm9_xu1_mid) - @n.xarr.xm9_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm9) - v(xarr.xm9_xu1_mid) - @n.xarr.xm9_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm9_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm9_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm9_xu16_mid) - @n.xarr.xm9_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm9) - v(xarr.xm9_xu16_mid) - @n.xarr.xm9_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm9_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm9_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm10_xu1_mid) - @n.xarr.xm10_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm10) - v(xarr.xm10_xu1_mid) - @n.xarr.xm10_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm10_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm10_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm10_xu16_mid) - @n.xarr.xm10_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm10) - v(xarr.xm10_xu16_mid) - @n.xarr.xm10_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm10_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm10_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm11_xu1_mid) - @n.xarr.xm11_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm11) - v(xarr.xm11_xu1_mid) - @n.xarr.xm11_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm11_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm11_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm11_xu16_mid) - @n.xarr.xm11_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm11) - v(xarr.xm11_xu16_mid) - @n.xarr.xm11_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm11_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm11_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm12_xu1_mid) - @n.xarr.xm12_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm12) - v(xarr.xm12_xu1_mid) - @n.xarr.xm12_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm12_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm12_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm12_xu16_mid) - @n.xarr.xm12_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm12) - v(xarr.xm12_xu16_mid) - @n.xarr.xm12_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm12_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm12_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm13_xu1_mid) - @n.xarr.xm13_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm13) - v(xarr.xm13_xu1_mid) - @n.xarr.xm13_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm13_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm13_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm13_xu16_mid) - @n.xarr.xm13_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm13) - v(xarr.xm13_xu16_mid) - @n.xarr.xm13_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm13_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm13_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm14_xu1_mid) - @n.xarr.xm14_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm14) - v(xarr.xm14_xu1_mid) - @n.xarr.xm14_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm14_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm14_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm14_xu16_mid) - @n.xarr.xm14_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm14) - v(xarr.xm14_xu16_mid) - @n.xarr.xm14_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm14_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm14_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm15_xu1_mid) - @n.xarr.xm15_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm15) - v(xarr.xm15_xu1_mid) - @n.xarr.xm15_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm15_xu1_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm15_xu1_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(xarr.xm15_xu16_mid) - @n.xarr.xm15_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_least = (cs_least + x - abs(cs_least - x))/2
let x = v(tm15) - v(xarr.xm15_xu16_mid) - @n.xarr.xm15_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_least = (cas_least + x - abs(cas_least - x))/2
let x = @n.xarr.xm15_xu16_xm1.nsg13_lv_nmos[vdss]
let cs_vdss = (cs_vdss + x + abs(cs_vdss - x))/2
let x = @n.xarr.xm15_xu16_xm2.nsg13_lv_nmos[vdss]
let cas_vdss = (cas_vdss + x + abs(cas_vdss - x))/2
let x = v(outp) - v(tl1) - @n.xsl1.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl1.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl2) - @n.xsl2.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl2.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl3) - @n.xsl3.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl3.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl4) - @n.xsl4.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl4.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl5) - @n.xsl5.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl5.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl6) - @n.xsl6.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl6.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl7) - @n.xsl7.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl7.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl8) - @n.xsl8.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl8.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl9) - @n.xsl9.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl9.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl10) - @n.xsl10.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl10.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl11) - @n.xsl11.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl11.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl12) - @n.xsl12.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl12.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl13) - @n.xsl13.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl13.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl14) - @n.xsl14.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl14.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tl15) - @n.xsl15.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsl15.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm1) - @n.xsm1.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm1.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm2) - @n.xsm2.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm2.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm3) - @n.xsm3.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm3.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm4) - @n.xsm4.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm4.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm5) - @n.xsm5.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm5.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm6) - @n.xsm6.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm6.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm7) - @n.xsm7.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm7.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm8) - @n.xsm8.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm8.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm9) - @n.xsm9.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm9.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm10) - @n.xsm10.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm10.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm11) - @n.xsm11.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm11.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm12) - @n.xsm12.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm12.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm13) - @n.xsm13.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm13.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm14) - @n.xsm14.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm14.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let x = v(outp) - v(tm15) - @n.xsm15.xmp.nsg13_lv_nmos[vdss]
let sw_least = (sw_least + x - abs(sw_least - x))/2
let x = @n.xsm15.xmp.nsg13_lv_nmos[vdss]
let sw_vdss = (sw_vdss + x + abs(sw_vdss - x))/2
let cs_vds_margin_mv = 1e3*cs_least
let cas_vds_margin_mv = 1e3*cas_least
let sw_vds_margin_mv = 1e3*sw_least
let vdsat_cs_mv = 1e3*cs_vdss
let vdsat_cas_mv = 1e3*cas_vdss
let vdsat_sw_mv = 1e3*sw_vdss
let tail_v = v(tl1)
let outp_low_v = v(outp)
let vcs_v = v(vcs)
let vcas_v = v(vcas)
echo "cs_vds_margin_mv = $&cs_vds_margin_mv"
echo "cas_vds_margin_mv = $&cas_vds_margin_mv"
echo "sw_vds_margin_mv = $&sw_vds_margin_mv"
echo "vdsat_cs_mv = $&vdsat_cs_mv"
echo "vdsat_cas_mv = $&vdsat_cas_mv"
echo "vdsat_sw_mv = $&vdsat_sw_mv"
echo "tail_v = $&tail_v"
echo "outp_low_v = $&outp_low_v"
echo "vcs_v = $&vcs_v"
echo "vcas_v = $&vcas_v"
* all off again (DR-3): change of the outn current and of Irppd against state 0, ppm
alter vsel dc = 0
op
let r1 = abs(i(vtn)/{$p0}.vtn#branch - 1)
let r2 = abs(i(vrtn)/{$p0}.vrtn#branch - 1)
let dr3_repeat_ppm = 1e6*(r1 + r2 + abs(r1 - r2))/2
echo "dr3_repeat_ppm = $&dr3_repeat_ppm"
* CPU seconds of this run
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
