* linearity.sp: static linearity and full scale of the DAC, 32 states of one circuit
* Written by benches/linearity_deck.py; edit that file and run it again, not this deck.
* DNL and INL are computed from the printed currents by analysis/post_linearity.py.
* dac_vi, dac_bias, dac_array, 30 dac_switch, 2 dac_load. Switch gates are held by bench
* sources at the driver's static levels (high = {vdd}, low = 0.25 V). States are set by
* `alter` of those sources with an `op` after each: no re-parse, one mismatch draw (DR-3).
* Order: all off; each LSB unit on alone (15); each segment on alone (15); all on (full
* scale, Irppd read there); all off again (DR-3 repeat check).

vdd avdd 0 {vdd}
* reference: 0.4 V through 1 kohm with 20 pF (DR-2)
vrefs vrs 0 0.4
rref vrs vref 1k
cref vref 0 20p
* rppd return through a 0 V source: i(vrtn) = Irppd
vrtn rtn 0 0
xvi vref x x rtn i1 vcs avdd 0 dac_vi
xbias i1 vcas vcs avdd 0 dac_bias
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
xldp outp topp 0 dac_load
xldn outn topn 0 dac_load
vtp avdd topp 0
vtn avdd topn 0
cop outp 0 0.5p
con outn 0 0.5p
* switch gates, all off to start: gp low (0.25 V), gn high ({vdd})
vgpl1 gpl1 0 0.25
vgnl1 gnl1 0 {vdd}
vgpl2 gpl2 0 0.25
vgnl2 gnl2 0 {vdd}
vgpl3 gpl3 0 0.25
vgnl3 gnl3 0 {vdd}
vgpl4 gpl4 0 0.25
vgnl4 gnl4 0 {vdd}
vgpl5 gpl5 0 0.25
vgnl5 gnl5 0 {vdd}
vgpl6 gpl6 0 0.25
vgnl6 gnl6 0 {vdd}
vgpl7 gpl7 0 0.25
vgnl7 gnl7 0 {vdd}
vgpl8 gpl8 0 0.25
vgnl8 gnl8 0 {vdd}
vgpl9 gpl9 0 0.25
vgnl9 gnl9 0 {vdd}
vgpl10 gpl10 0 0.25
vgnl10 gnl10 0 {vdd}
vgpl11 gpl11 0 0.25
vgnl11 gnl11 0 {vdd}
vgpl12 gpl12 0 0.25
vgnl12 gnl12 0 {vdd}
vgpl13 gpl13 0 0.25
vgnl13 gnl13 0 {vdd}
vgpl14 gpl14 0 0.25
vgnl14 gnl14 0 {vdd}
vgpl15 gpl15 0 0.25
vgnl15 gnl15 0 {vdd}
vgpm1 gpm1 0 0.25
vgnm1 gnm1 0 {vdd}
vgpm2 gpm2 0 0.25
vgnm2 gnm2 0 {vdd}
vgpm3 gpm3 0 0.25
vgnm3 gnm3 0 {vdd}
vgpm4 gpm4 0 0.25
vgnm4 gnm4 0 {vdd}
vgpm5 gpm5 0 0.25
vgnm5 gnm5 0 {vdd}
vgpm6 gpm6 0 0.25
vgnm6 gnm6 0 {vdd}
vgpm7 gpm7 0 0.25
vgnm7 gnm7 0 {vdd}
vgpm8 gpm8 0 0.25
vgnm8 gnm8 0 {vdd}
vgpm9 gpm9 0 0.25
vgnm9 gnm9 0 {vdd}
vgpm10 gpm10 0 0.25
vgnm10 gnm10 0 {vdd}
vgpm11 gpm11 0 0.25
vgnm11 gnm11 0 {vdd}
vgpm12 gpm12 0 0.25
vgnm12 gnm12 0 {vdd}
vgpm13 gpm13 0 0.25
vgnm13 gnm13 0 {vdd}
vgpm14 gpm14 0 0.25
vgnm14 gnm14 0 {vdd}
vgpm15 gpm15 0 0.25
vgnm15 gnm15 0 {vdd}

* ---- measurement fixtures (bench only): Vdsat estimates from node voltages ----
* Each is a kit device of the block's own W/L (keep in step with dac_unit, dac_switch),
* diode-connected at Iunit and at 4 Iunit with its source where the block's sits;
* Vdsat_est = max(Vgs(4I) - Vgs(I), 4 kT/q): the square-law Vov, floored at the weak-
* inversion saturation voltage (tracks PSP vdss within about 10-20 mV in sizing runs).
xfc1 fc1 fc1 0 0 sg13_lv_nmos w=10u l=3u ng=2
xfc4 fc4 fc4 0 0 sg13_lv_nmos w=10u l=3u ng=2
ifc1 avdd fc1 15.625u
ifc4 avdd fc4 62.5u
bfas fas 0 v=v(xarr.xl1.mid)
xfa1 fa1 fa1 fas 0 sg13_lv_nmos w=12u l=0.5u ng=2
xfa4 fa4 fa4 fas 0 sg13_lv_nmos w=12u l=0.5u ng=2
ifa1 avdd fa1 15.625u
ifa4 avdd fa4 62.5u
bfss fss 0 v=v(tl1)
xfs1 fs1 fs1 fss 0 sg13_lv_nmos w=6u l=0.2u ng=3
xfs4 fs4 fs4 fss 0 sg13_lv_nmos w=6u l=0.2u ng=3
ifs1 avdd fs1 15.625u
ifs4 avdd fs4 62.5u
* temperature in C as a node, for kT/q
btk tk 0 v=temper

.control
set num_threads=1
* state 0: all off
op
set p0 = $curplot
let vh = v(avdd)
set vh = "$&vh"
let t = v(tk)
echo "vdd_v = $&vh"
echo "temp_c = $&t"
let ioff = i(vtp)*1e6
set ioff = "$&ioff"
setplot const
let il = vector(15)
let ism = vector(15)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vgpl$k dc = $vh
  alter vgnl$k dc = 0.25
  op
  let d = i(vtp)*1e6 - $ioff
  set d = "$&d"
  setplot const
  let ix = $k - 1
  let il[ix] = $d
  alter vgpl$k dc = 0.25
  alter vgnl$k dc = $vh
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vgpm$k dc = $vh
  alter vgnm$k dc = 0.25
  op
  let d = i(vtp)*1e6 - $ioff
  set d = "$&d"
  setplot const
  let ix = $k - 1
  let ism[ix] = $d
  alter vgpm$k dc = 0.25
  alter vgnm$k dc = $vh
end
* full scale: all 30 on
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vgpl$k dc = $vh
  alter vgnl$k dc = 0.25
  alter vgpm$k dc = $vh
  alter vgnm$k dc = 0.25
end
op
let ifs = i(vtp)
let irppd = i(vrtn)
let fs_ma = ifs*1e3
let irppd_ua = irppd*1e6
let fs_error_pct = 100*(ifs/(16*irppd) - 1)
echo "fs_ma = $&fs_ma"
echo "irppd_ua = $&irppd_ua"
echo "fs_error_pct = $&fs_error_pct"
* saturation margins at full scale (worst unit / worst switch), from node voltages
let ut4 = 4*1.380649e-23*(v(tk)+273.15)/1.602177e-19
let x = v(fc4) - v(fc1)
let vdcs = (x + ut4 + abs(x - ut4))/2
let x = v(fa4) - v(fa1)
let vdca = (x + ut4 + abs(x - ut4))/2
let x = v(fs4) - v(fs1)
let vdsw = (x + ut4 + abs(x - ut4))/2
let vcs_min = v(xarr.xl1.mid)
let vca_min = v(tl1) - v(xarr.xl1.mid)
let vsw_min = v(outp) - v(tl1)
let x = v(xarr.xl1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm1.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm1.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl1) - v(xarr.xl1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm1) - v(xarr.xm1.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm1) - v(xarr.xm1.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl1)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm1)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl2.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm2.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm2.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl2) - v(xarr.xl2.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm2) - v(xarr.xm2.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm2) - v(xarr.xm2.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl2)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm2)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl3.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm3.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm3.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl3) - v(xarr.xl3.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm3) - v(xarr.xm3.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm3) - v(xarr.xm3.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl3)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm3)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl4.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm4.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm4.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl4) - v(xarr.xl4.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm4) - v(xarr.xm4.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm4) - v(xarr.xm4.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl4)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm4)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl5.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm5.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm5.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl5) - v(xarr.xl5.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm5) - v(xarr.xm5.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm5) - v(xarr.xm5.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl5)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm5)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl6.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm6.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm6.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl6) - v(xarr.xl6.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm6) - v(xarr.xm6.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm6) - v(xarr.xm6.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl6)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm6)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl7.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm7.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm7.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl7) - v(xarr.xl7.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm7) - v(xarr.xm7.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm7) - v(xarr.xm7.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl7)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm7)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl8.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm8.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm8.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl8) - v(xarr.xl8.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm8) - v(xarr.xm8.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm8) - v(xarr.xm8.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl8)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm8)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl9.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm9.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm9.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl9) - v(xarr.xl9.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm9) - v(xarr.xm9.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm9) - v(xarr.xm9.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl9)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm9)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl10.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm10.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm10.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl10) - v(xarr.xl10.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm10) - v(xarr.xm10.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm10) - v(xarr.xm10.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl10)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm10)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl11.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm11.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm11.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl11) - v(xarr.xl11.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm11) - v(xarr.xm11.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm11) - v(xarr.xm11.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl11)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm11)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl12.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm12.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm12.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl12) - v(xarr.xl12.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm12) - v(xarr.xm12.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm12) - v(xarr.xm12.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl12)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm12)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl13.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm13.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm13.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl13) - v(xarr.xl13.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm13) - v(xarr.xm13.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm13) - v(xarr.xm13.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl13)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm13)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl14.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm14.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm14.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl14) - v(xarr.xl14.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm14) - v(xarr.xm14.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm14) - v(xarr.xm14.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl14)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm14)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(xarr.xl15.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm15.xu1.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(xarr.xm15.xu16.mid)
let vcs_min = (vcs_min + x - abs(vcs_min - x))/2
let x = v(tl15) - v(xarr.xl15.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm15) - v(xarr.xm15.xu1.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(tm15) - v(xarr.xm15.xu16.mid)
let vca_min = (vca_min + x - abs(vca_min - x))/2
let x = v(outp) - v(tl15)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let x = v(outp) - v(tm15)
let vsw_min = (vsw_min + x - abs(vsw_min - x))/2
let cs_vds_margin_mv = 1e3*(vcs_min - vdcs)
let cas_vds_margin_mv = 1e3*(vca_min - vdca)
let sw_vds_margin_mv = 1e3*(vsw_min - vdsw)
let tail_v = v(tl1)
let vdsat_cs_mv = 1e3*vdcs
let vdsat_cas_mv = 1e3*vdca
let vdsat_sw_mv = 1e3*vdsw
let outp_low_v = v(outp)
echo "cs_vds_margin_mv = $&cs_vds_margin_mv"
echo "cas_vds_margin_mv = $&cas_vds_margin_mv"
echo "sw_vds_margin_mv = $&sw_vds_margin_mv"
echo "tail_v = $&tail_v"
echo "vdsat_cs_mv = $&vdsat_cs_mv"
echo "vdsat_cas_mv = $&vdsat_cas_mv"
echo "vdsat_sw_mv = $&vdsat_sw_mv"
echo "outp_low_v = $&outp_low_v"
let vcs_v = v(vcs)
let vcas_v = v(vcas)
echo "vcs_v = $&vcs_v"
echo "vcas_v = $&vcas_v"
* all off again (DR-3): change of the outn current and of Irppd against state 0, ppm
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vgpl$k dc = 0.25
  alter vgnl$k dc = $vh
  alter vgpm$k dc = 0.25
  alter vgnm$k dc = $vh
end
op
let r1 = abs(i(vtn)/{$p0}.vtn#branch - 1)
let r2 = abs(i(vrtn)/{$p0}.vrtn#branch - 1)
let dr3_repeat_ppm = 1e6*(r1 + r2 + abs(r1 - r2))/2
echo "dr3_repeat_ppm = $&dr3_repeat_ppm"
setplot const
let x = il[0]
echo "i_lsb1 = $&x"
let x = il[1]
echo "i_lsb2 = $&x"
let x = il[2]
echo "i_lsb3 = $&x"
let x = il[3]
echo "i_lsb4 = $&x"
let x = il[4]
echo "i_lsb5 = $&x"
let x = il[5]
echo "i_lsb6 = $&x"
let x = il[6]
echo "i_lsb7 = $&x"
let x = il[7]
echo "i_lsb8 = $&x"
let x = il[8]
echo "i_lsb9 = $&x"
let x = il[9]
echo "i_lsb10 = $&x"
let x = il[10]
echo "i_lsb11 = $&x"
let x = il[11]
echo "i_lsb12 = $&x"
let x = il[12]
echo "i_lsb13 = $&x"
let x = il[13]
echo "i_lsb14 = $&x"
let x = il[14]
echo "i_lsb15 = $&x"
let x = ism[0]
echo "i_seg1 = $&x"
let x = ism[1]
echo "i_seg2 = $&x"
let x = ism[2]
echo "i_seg3 = $&x"
let x = ism[3]
echo "i_seg4 = $&x"
let x = ism[4]
echo "i_seg5 = $&x"
let x = ism[5]
echo "i_seg6 = $&x"
let x = ism[6]
echo "i_seg7 = $&x"
let x = ism[7]
echo "i_seg8 = $&x"
let x = ism[8]
echo "i_seg9 = $&x"
let x = ism[9]
echo "i_seg10 = $&x"
let x = ism[10]
echo "i_seg11 = $&x"
let x = ism[11]
echo "i_seg12 = $&x"
let x = ism[12]
echo "i_seg13 = $&x"
let x = ism[13]
echo "i_seg14 = $&x"
let x = ism[14]
echo "i_seg15 = $&x"
let lsb_spread_pct = 100*(vecmax(il) - vecmin(il))/mean(il)
echo "lsb_spread_pct = $&lsb_spread_pct"
.endc
.end
