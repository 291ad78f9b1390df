* ==============================================================================
* dac_steer.spice: clock buffer, drivers and switch pairs of the row
* ==============================================================================
.subckt dac_steer t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ clk tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15
+ tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 outp outn avdd vss

* clock buffer, fed at the centre of the ck and ckb spines
xclk clk ck ckb avdd vss dac_clkbuf

* LSB slices
xdl1 t1 ck ckb gpl1 gnl1 avdd vss dac_driver n=1
xsl1 tl1 gpl1 gnl1 outp outn vss dac_switch n=1
xnl1 gpl1 gnl1 outp outn vss dac_neut_lsb
xdl2 t2 ck ckb gpl2 gnl2 avdd vss dac_driver n=1
xsl2 tl2 gpl2 gnl2 outp outn vss dac_switch n=1
xnl2 gpl2 gnl2 outp outn vss dac_neut_lsb
xdl3 t3 ck ckb gpl3 gnl3 avdd vss dac_driver n=1
xsl3 tl3 gpl3 gnl3 outp outn vss dac_switch n=1
xnl3 gpl3 gnl3 outp outn vss dac_neut_lsb
xdl4 t4 ck ckb gpl4 gnl4 avdd vss dac_driver n=1
xsl4 tl4 gpl4 gnl4 outp outn vss dac_switch n=1
xnl4 gpl4 gnl4 outp outn vss dac_neut_lsb
xdl5 t5 ck ckb gpl5 gnl5 avdd vss dac_driver n=1
xsl5 tl5 gpl5 gnl5 outp outn vss dac_switch n=1
xnl5 gpl5 gnl5 outp outn vss dac_neut_lsb
xdl6 t6 ck ckb gpl6 gnl6 avdd vss dac_driver n=1
xsl6 tl6 gpl6 gnl6 outp outn vss dac_switch n=1
xnl6 gpl6 gnl6 outp outn vss dac_neut_lsb
xdl7 t7 ck ckb gpl7 gnl7 avdd vss dac_driver n=1
xsl7 tl7 gpl7 gnl7 outp outn vss dac_switch n=1
xnl7 gpl7 gnl7 outp outn vss dac_neut_lsb
xdl8 t8 ck ckb gpl8 gnl8 avdd vss dac_driver n=1
xsl8 tl8 gpl8 gnl8 outp outn vss dac_switch n=1
xnl8 gpl8 gnl8 outp outn vss dac_neut_lsb
xdl9 t9 ck ckb gpl9 gnl9 avdd vss dac_driver n=1
xsl9 tl9 gpl9 gnl9 outp outn vss dac_switch n=1
xnl9 gpl9 gnl9 outp outn vss dac_neut_lsb
xdl10 t10 ck ckb gpl10 gnl10 avdd vss dac_driver n=1
xsl10 tl10 gpl10 gnl10 outp outn vss dac_switch n=1
xnl10 gpl10 gnl10 outp outn vss dac_neut_lsb
xdl11 t11 ck ckb gpl11 gnl11 avdd vss dac_driver n=1
xsl11 tl11 gpl11 gnl11 outp outn vss dac_switch n=1
xnl11 gpl11 gnl11 outp outn vss dac_neut_lsb
xdl12 t12 ck ckb gpl12 gnl12 avdd vss dac_driver n=1
xsl12 tl12 gpl12 gnl12 outp outn vss dac_switch n=1
xnl12 gpl12 gnl12 outp outn vss dac_neut_lsb
xdl13 t13 ck ckb gpl13 gnl13 avdd vss dac_driver n=1
xsl13 tl13 gpl13 gnl13 outp outn vss dac_switch n=1
xnl13 gpl13 gnl13 outp outn vss dac_neut_lsb
xdl14 t14 ck ckb gpl14 gnl14 avdd vss dac_driver n=1
xsl14 tl14 gpl14 gnl14 outp outn vss dac_switch n=1
xnl14 gpl14 gnl14 outp outn vss dac_neut_lsb
xdl15 t15 ck ckb gpl15 gnl15 avdd vss dac_driver n=1
xsl15 tl15 gpl15 gnl15 outp outn vss dac_switch n=1
xnl15 gpl15 gnl15 outp outn vss dac_neut_lsb

* MSB slices
xdm1 t16 ck ckb gpm1 gnm1 avdd vss dac_driver n=16
xsm1 tm1 gpm1 gnm1 outp outn vss dac_switch n=16
xnm1 gpm1 gnm1 outp outn dac_neut_msb
xdm2 t17 ck ckb gpm2 gnm2 avdd vss dac_driver n=16
xsm2 tm2 gpm2 gnm2 outp outn vss dac_switch n=16
xnm2 gpm2 gnm2 outp outn dac_neut_msb
xdm3 t18 ck ckb gpm3 gnm3 avdd vss dac_driver n=16
xsm3 tm3 gpm3 gnm3 outp outn vss dac_switch n=16
xnm3 gpm3 gnm3 outp outn dac_neut_msb
xdm4 t19 ck ckb gpm4 gnm4 avdd vss dac_driver n=16
xsm4 tm4 gpm4 gnm4 outp outn vss dac_switch n=16
xnm4 gpm4 gnm4 outp outn dac_neut_msb
xdm5 t20 ck ckb gpm5 gnm5 avdd vss dac_driver n=16
xsm5 tm5 gpm5 gnm5 outp outn vss dac_switch n=16
xnm5 gpm5 gnm5 outp outn dac_neut_msb
xdm6 t21 ck ckb gpm6 gnm6 avdd vss dac_driver n=16
xsm6 tm6 gpm6 gnm6 outp outn vss dac_switch n=16
xnm6 gpm6 gnm6 outp outn dac_neut_msb
xdm7 t22 ck ckb gpm7 gnm7 avdd vss dac_driver n=16
xsm7 tm7 gpm7 gnm7 outp outn vss dac_switch n=16
xnm7 gpm7 gnm7 outp outn dac_neut_msb
xdm8 t23 ck ckb gpm8 gnm8 avdd vss dac_driver n=16
xsm8 tm8 gpm8 gnm8 outp outn vss dac_switch n=16
xnm8 gpm8 gnm8 outp outn dac_neut_msb
xdm9 t24 ck ckb gpm9 gnm9 avdd vss dac_driver n=16
xsm9 tm9 gpm9 gnm9 outp outn vss dac_switch n=16
xnm9 gpm9 gnm9 outp outn dac_neut_msb
xdm10 t25 ck ckb gpm10 gnm10 avdd vss dac_driver n=16
xsm10 tm10 gpm10 gnm10 outp outn vss dac_switch n=16
xnm10 gpm10 gnm10 outp outn dac_neut_msb
xdm11 t26 ck ckb gpm11 gnm11 avdd vss dac_driver n=16
xsm11 tm11 gpm11 gnm11 outp outn vss dac_switch n=16
xnm11 gpm11 gnm11 outp outn dac_neut_msb
xdm12 t27 ck ckb gpm12 gnm12 avdd vss dac_driver n=16
xsm12 tm12 gpm12 gnm12 outp outn vss dac_switch n=16
xnm12 gpm12 gnm12 outp outn dac_neut_msb
xdm13 t28 ck ckb gpm13 gnm13 avdd vss dac_driver n=16
xsm13 tm13 gpm13 gnm13 outp outn vss dac_switch n=16
xnm13 gpm13 gnm13 outp outn dac_neut_msb
xdm14 t29 ck ckb gpm14 gnm14 avdd vss dac_driver n=16
xsm14 tm14 gpm14 gnm14 outp outn vss dac_switch n=16
xnm14 gpm14 gnm14 outp outn dac_neut_msb
xdm15 t30 ck ckb gpm15 gnm15 avdd vss dac_driver n=16
xsm15 tm15 gpm15 gnm15 outp outn vss dac_switch n=16
xnm15 gpm15 gnm15 outp outn dac_neut_msb

.ends dac_steer
