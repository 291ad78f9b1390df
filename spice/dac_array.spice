* ==============================================================================
* dac_array.spice: unit-source array of the 4+4 segmented DAC
* ==============================================================================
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
* replica: 16 units in diode connection (drain and source gate on vcs), cascodes on vcas as
* in the array, so that their Vds,cs equals the array's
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
.ends dac_array
