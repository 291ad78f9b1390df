* dac_array.spice: unit-source array of the 4+4 segmented DAC
* 15 LSB units (drains tl1..tl15), 15 segments of 16 units (tm1..tm15), and 16 replica units
* whose drains sit on vcs: with their cascodes also on vcas, the replica is the diode that
* i2 = Iref = 250 uA (from dac_vi) flows into, so each unit copies Iunit = 250u/16 = 15.625 uA
* with the same cascode bias (replica Vds,cs equals the array's). The replica is here only
* (DR-1: dac_bias holds no replica). Dummy ring: layout only.
.subckt dac_array tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 vcas vcs vss
* LSB units
xl1 tl1 vcas vcs vss dac_unit
xl2 tl2 vcas vcs vss dac_unit
xl3 tl3 vcas vcs vss dac_unit
xl4 tl4 vcas vcs vss dac_unit
xl5 tl5 vcas vcs vss dac_unit
xl6 tl6 vcas vcs vss dac_unit
xl7 tl7 vcas vcs vss dac_unit
xl8 tl8 vcas vcs vss dac_unit
xl9 tl9 vcas vcs vss dac_unit
xl10 tl10 vcas vcs vss dac_unit
xl11 tl11 vcas vcs vss dac_unit
xl12 tl12 vcas vcs vss dac_unit
xl13 tl13 vcas vcs vss dac_unit
xl14 tl14 vcas vcs vss dac_unit
xl15 tl15 vcas vcs vss dac_unit
* MSB segments
xm1 tm1 vcas vcs vss dac_seg
xm2 tm2 vcas vcs vss dac_seg
xm3 tm3 vcas vcs vss dac_seg
xm4 tm4 vcas vcs vss dac_seg
xm5 tm5 vcas vcs vss dac_seg
xm6 tm6 vcas vcs vss dac_seg
xm7 tm7 vcas vcs vss dac_seg
xm8 tm8 vcas vcs vss dac_seg
xm9 tm9 vcas vcs vss dac_seg
xm10 tm10 vcas vcs vss dac_seg
xm11 tm11 vcas vcs vss dac_seg
xm12 tm12 vcas vcs vss dac_seg
xm13 tm13 vcas vcs vss dac_seg
xm14 tm14 vcas vcs vss dac_seg
xm15 tm15 vcas vcs vss dac_seg
* replica: 16 units in diode connection (drain and source gate on vcs)
xr1 vcs vcas vcs vss dac_unit
xr2 vcs vcas vcs vss dac_unit
xr3 vcs vcas vcs vss dac_unit
xr4 vcs vcas vcs vss dac_unit
xr5 vcs vcas vcs vss dac_unit
xr6 vcs vcas vcs vss dac_unit
xr7 vcs vcas vcs vss dac_unit
xr8 vcs vcas vcs vss dac_unit
xr9 vcs vcas vcs vss dac_unit
xr10 vcs vcas vcs vss dac_unit
xr11 vcs vcas vcs vss dac_unit
xr12 vcs vcas vcs vss dac_unit
xr13 vcs vcas vcs vss dac_unit
xr14 vcs vcas vcs vss dac_unit
xr15 vcs vcas vcs vss dac_unit
xr16 vcs vcas vcs vss dac_unit
* estimated wire loads (schematic only; removed once the array is drawn), 0.1 fF/um:
* vcs and vcas: one gate strap a row, 18 rows x 200 um = 3.6 mm each -> 360 fF
cw_vcs vcs vss 360f
cw_vcas vcas vss 360f
* LSB tails: centre of the array to the switch edge, about 150 um -> 15 fF
cw_tl1 tl1 vss 15f
cw_tl2 tl2 vss 15f
cw_tl3 tl3 vss 15f
cw_tl4 tl4 vss 15f
cw_tl5 tl5 vss 15f
cw_tl6 tl6 vss 15f
cw_tl7 tl7 vss 15f
cw_tl8 tl8 vss 15f
cw_tl9 tl9 vss 15f
cw_tl10 tl10 vss 15f
cw_tl11 tl11 vss 15f
cw_tl12 tl12 vss 15f
cw_tl13 tl13 vss 15f
cw_tl14 tl14 vss 15f
cw_tl15 tl15 vss 15f
* segment tails: 16 units spread over the grid joined by a strap, about 400 um -> 40 fF
cw_tm1 tm1 vss 40f
cw_tm2 tm2 vss 40f
cw_tm3 tm3 vss 40f
cw_tm4 tm4 vss 40f
cw_tm5 tm5 vss 40f
cw_tm6 tm6 vss 40f
cw_tm7 tm7 vss 40f
cw_tm8 tm8 vss 40f
cw_tm9 tm9 vss 40f
cw_tm10 tm10 vss 40f
cw_tm11 tm11 vss 40f
cw_tm12 tm12 vss 40f
cw_tm13 tm13 vss 40f
cw_tm14 tm14 vss 40f
cw_tm15 tm15 vss 40f
.ends dac_array
