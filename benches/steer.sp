steer bench: the drawn row alone, ideal tails, every slice toggling
* ==============================================================================
* steer.sp: clk-port-to-crossing of the 30 slices of dac_steer
* ==============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vav avdd 0 {vdd}
vdv dvdd 0 {dvdd}

* clk port through 50 ohm, 50 ps edges, 1 GHz
vclk clks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rclk clks clk 50

* data 106 ps after each clk-port edge midpoint (the logic's fast clk-to-q), every slice
* toggling every cycle from one buffer each, so the ck load is the full row's
vdat dsrc 0 pulse(0 {dvdd} 1.131n 50p 50p 950p 2n)
xb1 t1 dsrc dvdd 0 sg13g2_buf_2
xb2 t2 dsrc dvdd 0 sg13g2_buf_2
xb3 t3 dsrc dvdd 0 sg13g2_buf_2
xb4 t4 dsrc dvdd 0 sg13g2_buf_2
xb5 t5 dsrc dvdd 0 sg13g2_buf_2
xb6 t6 dsrc dvdd 0 sg13g2_buf_2
xb7 t7 dsrc dvdd 0 sg13g2_buf_2
xb8 t8 dsrc dvdd 0 sg13g2_buf_2
xb9 t9 dsrc dvdd 0 sg13g2_buf_2
xb10 t10 dsrc dvdd 0 sg13g2_buf_2
xb11 t11 dsrc dvdd 0 sg13g2_buf_2
xb12 t12 dsrc dvdd 0 sg13g2_buf_2
xb13 t13 dsrc dvdd 0 sg13g2_buf_2
xb14 t14 dsrc dvdd 0 sg13g2_buf_2
xb15 t15 dsrc dvdd 0 sg13g2_buf_2
xb16 t16 dsrc dvdd 0 sg13g2_buf_2
xb17 t17 dsrc dvdd 0 sg13g2_buf_2
xb18 t18 dsrc dvdd 0 sg13g2_buf_2
xb19 t19 dsrc dvdd 0 sg13g2_buf_2
xb20 t20 dsrc dvdd 0 sg13g2_buf_2
xb21 t21 dsrc dvdd 0 sg13g2_buf_2
xb22 t22 dsrc dvdd 0 sg13g2_buf_2
xb23 t23 dsrc dvdd 0 sg13g2_buf_2
xb24 t24 dsrc dvdd 0 sg13g2_buf_2
xb25 t25 dsrc dvdd 0 sg13g2_buf_2
xb26 t26 dsrc dvdd 0 sg13g2_buf_2
xb27 t27 dsrc dvdd 0 sg13g2_buf_2
xb28 t28 dsrc dvdd 0 sg13g2_buf_2
xb29 t29 dsrc dvdd 0 sg13g2_buf_2
xb30 t30 dsrc dvdd 0 sg13g2_buf_2

* ideal tails: one unit (15.625 uA) on an LSB pair, 16 on an MSB pair
itl1 tl1 0 15.625u
itl2 tl2 0 15.625u
itl3 tl3 0 15.625u
itl4 tl4 0 15.625u
itl5 tl5 0 15.625u
itl6 tl6 0 15.625u
itl7 tl7 0 15.625u
itl8 tl8 0 15.625u
itl9 tl9 0 15.625u
itl10 tl10 0 15.625u
itl11 tl11 0 15.625u
itl12 tl12 0 15.625u
itl13 tl13 0 15.625u
itl14 tl14 0 15.625u
itl15 tl15 0 15.625u
itm1 tm1 0 250u
itm2 tm2 0 250u
itm3 tm3 0 250u
itm4 tm4 0 250u
itm5 tm5 0 250u
itm6 tm6 0 250u
itm7 tm7 0 250u
itm8 tm8 0 250u
itm9 tm9 0 250u
itm10 tm10 0 250u
itm11 tm11 0 250u
itm12 tm12 0 250u
itm13 tm13 0 250u
itm14 tm14 0 250u
itm15 tm15 0 250u

* the row, its output buses on 50 ohm and 0.5 pF a side
xs t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ clk tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15
+ tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 outp outn avdd 0 dac_steer
rlp outp avdd 50
rln outn avdd 50
clp outp 0 0.5p
cln outn 0 0.5p

* defined start: every output latch at gp low
.ic v(xs.gpl1)=0 v(xs.gpl2)=0 v(xs.gpl3)=0 v(xs.gpl4)=0 v(xs.gpl5)=0 v(xs.gpl6)=0 v(xs.gpl7)=0 v(xs.gpl8)=0 v(xs.gpl9)=0 v(xs.gpl10)=0 v(xs.gpl11)=0 v(xs.gpl12)=0 v(xs.gpl13)=0 v(xs.gpl14)=0 v(xs.gpl15)=0
.ic v(xs.gpm1)=0 v(xs.gpm2)=0 v(xs.gpm3)=0 v(xs.gpm4)=0 v(xs.gpm5)=0 v(xs.gpm6)=0 v(xs.gpm7)=0 v(xs.gpm8)=0 v(xs.gpm9)=0 v(xs.gpm10)=0 v(xs.gpm11)=0 v(xs.gpm12)=0 v(xs.gpm13)=0 v(xs.gpm14)=0 v(xs.gpm15)=0

.save v(avdd) v(clk) v(xs.gpl1) v(xs.gnl1) v(xs.gpl2) v(xs.gnl2) v(xs.gpl3) v(xs.gnl3) v(xs.gpl4) v(xs.gnl4) v(xs.gpl5) v(xs.gnl5) v(xs.gpl6) v(xs.gnl6) v(xs.gpl7) v(xs.gnl7) v(xs.gpl8) v(xs.gnl8) v(xs.gpl9) v(xs.gnl9) v(xs.gpl10) v(xs.gnl10) v(xs.gpl11) v(xs.gnl11) v(xs.gpl12) v(xs.gnl12) v(xs.gpl13) v(xs.gnl13) v(xs.gpl14) v(xs.gnl14) v(xs.gpl15) v(xs.gnl15) v(xs.gpm1) v(xs.gnm1) v(xs.gpm2) v(xs.gnm2) v(xs.gpm3) v(xs.gnm3) v(xs.gpm4) v(xs.gnm4) v(xs.gpm5) v(xs.gnm5) v(xs.gpm6) v(xs.gnm6) v(xs.gpm7) v(xs.gnm7) v(xs.gpm8) v(xs.gnm8) v(xs.gpm9) v(xs.gnm9) v(xs.gpm10) v(xs.gnm10) v(xs.gpm11) v(xs.gnm11) v(xs.gpm12) v(xs.gnm12) v(xs.gpm13) v(xs.gnm13) v(xs.gpm14) v(xs.gnm14) v(xs.gpm15) v(xs.gnm15)
.control
set num_threads=1
option klu
tran 1p 7.5n 0 5p
let vh = v(avdd)[0]/2
meas tran tc5 when v(clk)=$&vh rise=5
meas tran tc6 when v(clk)=$&vh rise=6
* gp/gn crossing of every slice after the edges at 5 ns (gp falls) and 6 ns (gp rises)
meas tran xl1f when v(xs.gpl1)=v(xs.gnl1) td=5n cross=1
meas tran xl1r when v(xs.gpl1)=v(xs.gnl1) td=6n cross=1
meas tran xl2f when v(xs.gpl2)=v(xs.gnl2) td=5n cross=1
meas tran xl2r when v(xs.gpl2)=v(xs.gnl2) td=6n cross=1
meas tran xl3f when v(xs.gpl3)=v(xs.gnl3) td=5n cross=1
meas tran xl3r when v(xs.gpl3)=v(xs.gnl3) td=6n cross=1
meas tran xl4f when v(xs.gpl4)=v(xs.gnl4) td=5n cross=1
meas tran xl4r when v(xs.gpl4)=v(xs.gnl4) td=6n cross=1
meas tran xl5f when v(xs.gpl5)=v(xs.gnl5) td=5n cross=1
meas tran xl5r when v(xs.gpl5)=v(xs.gnl5) td=6n cross=1
meas tran xl6f when v(xs.gpl6)=v(xs.gnl6) td=5n cross=1
meas tran xl6r when v(xs.gpl6)=v(xs.gnl6) td=6n cross=1
meas tran xl7f when v(xs.gpl7)=v(xs.gnl7) td=5n cross=1
meas tran xl7r when v(xs.gpl7)=v(xs.gnl7) td=6n cross=1
meas tran xl8f when v(xs.gpl8)=v(xs.gnl8) td=5n cross=1
meas tran xl8r when v(xs.gpl8)=v(xs.gnl8) td=6n cross=1
meas tran xl9f when v(xs.gpl9)=v(xs.gnl9) td=5n cross=1
meas tran xl9r when v(xs.gpl9)=v(xs.gnl9) td=6n cross=1
meas tran xl10f when v(xs.gpl10)=v(xs.gnl10) td=5n cross=1
meas tran xl10r when v(xs.gpl10)=v(xs.gnl10) td=6n cross=1
meas tran xl11f when v(xs.gpl11)=v(xs.gnl11) td=5n cross=1
meas tran xl11r when v(xs.gpl11)=v(xs.gnl11) td=6n cross=1
meas tran xl12f when v(xs.gpl12)=v(xs.gnl12) td=5n cross=1
meas tran xl12r when v(xs.gpl12)=v(xs.gnl12) td=6n cross=1
meas tran xl13f when v(xs.gpl13)=v(xs.gnl13) td=5n cross=1
meas tran xl13r when v(xs.gpl13)=v(xs.gnl13) td=6n cross=1
meas tran xl14f when v(xs.gpl14)=v(xs.gnl14) td=5n cross=1
meas tran xl14r when v(xs.gpl14)=v(xs.gnl14) td=6n cross=1
meas tran xl15f when v(xs.gpl15)=v(xs.gnl15) td=5n cross=1
meas tran xl15r when v(xs.gpl15)=v(xs.gnl15) td=6n cross=1
meas tran xm1f when v(xs.gpm1)=v(xs.gnm1) td=5n cross=1
meas tran xm1r when v(xs.gpm1)=v(xs.gnm1) td=6n cross=1
meas tran xm2f when v(xs.gpm2)=v(xs.gnm2) td=5n cross=1
meas tran xm2r when v(xs.gpm2)=v(xs.gnm2) td=6n cross=1
meas tran xm3f when v(xs.gpm3)=v(xs.gnm3) td=5n cross=1
meas tran xm3r when v(xs.gpm3)=v(xs.gnm3) td=6n cross=1
meas tran xm4f when v(xs.gpm4)=v(xs.gnm4) td=5n cross=1
meas tran xm4r when v(xs.gpm4)=v(xs.gnm4) td=6n cross=1
meas tran xm5f when v(xs.gpm5)=v(xs.gnm5) td=5n cross=1
meas tran xm5r when v(xs.gpm5)=v(xs.gnm5) td=6n cross=1
meas tran xm6f when v(xs.gpm6)=v(xs.gnm6) td=5n cross=1
meas tran xm6r when v(xs.gpm6)=v(xs.gnm6) td=6n cross=1
meas tran xm7f when v(xs.gpm7)=v(xs.gnm7) td=5n cross=1
meas tran xm7r when v(xs.gpm7)=v(xs.gnm7) td=6n cross=1
meas tran xm8f when v(xs.gpm8)=v(xs.gnm8) td=5n cross=1
meas tran xm8r when v(xs.gpm8)=v(xs.gnm8) td=6n cross=1
meas tran xm9f when v(xs.gpm9)=v(xs.gnm9) td=5n cross=1
meas tran xm9r when v(xs.gpm9)=v(xs.gnm9) td=6n cross=1
meas tran xm10f when v(xs.gpm10)=v(xs.gnm10) td=5n cross=1
meas tran xm10r when v(xs.gpm10)=v(xs.gnm10) td=6n cross=1
meas tran xm11f when v(xs.gpm11)=v(xs.gnm11) td=5n cross=1
meas tran xm11r when v(xs.gpm11)=v(xs.gnm11) td=6n cross=1
meas tran xm12f when v(xs.gpm12)=v(xs.gnm12) td=5n cross=1
meas tran xm12r when v(xs.gpm12)=v(xs.gnm12) td=6n cross=1
meas tran xm13f when v(xs.gpm13)=v(xs.gnm13) td=5n cross=1
meas tran xm13r when v(xs.gpm13)=v(xs.gnm13) td=6n cross=1
meas tran xm14f when v(xs.gpm14)=v(xs.gnm14) td=5n cross=1
meas tran xm14r when v(xs.gpm14)=v(xs.gnm14) td=6n cross=1
meas tran xm15f when v(xs.gpm15)=v(xs.gnm15) td=5n cross=1
meas tran xm15r when v(xs.gpm15)=v(xs.gnm15) td=6n cross=1
let vdd_v = v(avdd)[0]
echo "vdd_v = $&vdd_v"
let cl1f = 1e12*(xl1f-tc5)
echo "cross_tl1_fall_ps = $&cl1f"
let cl1r = 1e12*(xl1r-tc6)
echo "cross_tl1_rise_ps = $&cl1r"
let cl2f = 1e12*(xl2f-tc5)
echo "cross_tl2_fall_ps = $&cl2f"
let cl2r = 1e12*(xl2r-tc6)
echo "cross_tl2_rise_ps = $&cl2r"
let cl3f = 1e12*(xl3f-tc5)
echo "cross_tl3_fall_ps = $&cl3f"
let cl3r = 1e12*(xl3r-tc6)
echo "cross_tl3_rise_ps = $&cl3r"
let cl4f = 1e12*(xl4f-tc5)
echo "cross_tl4_fall_ps = $&cl4f"
let cl4r = 1e12*(xl4r-tc6)
echo "cross_tl4_rise_ps = $&cl4r"
let cl5f = 1e12*(xl5f-tc5)
echo "cross_tl5_fall_ps = $&cl5f"
let cl5r = 1e12*(xl5r-tc6)
echo "cross_tl5_rise_ps = $&cl5r"
let cl6f = 1e12*(xl6f-tc5)
echo "cross_tl6_fall_ps = $&cl6f"
let cl6r = 1e12*(xl6r-tc6)
echo "cross_tl6_rise_ps = $&cl6r"
let cl7f = 1e12*(xl7f-tc5)
echo "cross_tl7_fall_ps = $&cl7f"
let cl7r = 1e12*(xl7r-tc6)
echo "cross_tl7_rise_ps = $&cl7r"
let cl8f = 1e12*(xl8f-tc5)
echo "cross_tl8_fall_ps = $&cl8f"
let cl8r = 1e12*(xl8r-tc6)
echo "cross_tl8_rise_ps = $&cl8r"
let cl9f = 1e12*(xl9f-tc5)
echo "cross_tl9_fall_ps = $&cl9f"
let cl9r = 1e12*(xl9r-tc6)
echo "cross_tl9_rise_ps = $&cl9r"
let cl10f = 1e12*(xl10f-tc5)
echo "cross_tl10_fall_ps = $&cl10f"
let cl10r = 1e12*(xl10r-tc6)
echo "cross_tl10_rise_ps = $&cl10r"
let cl11f = 1e12*(xl11f-tc5)
echo "cross_tl11_fall_ps = $&cl11f"
let cl11r = 1e12*(xl11r-tc6)
echo "cross_tl11_rise_ps = $&cl11r"
let cl12f = 1e12*(xl12f-tc5)
echo "cross_tl12_fall_ps = $&cl12f"
let cl12r = 1e12*(xl12r-tc6)
echo "cross_tl12_rise_ps = $&cl12r"
let cl13f = 1e12*(xl13f-tc5)
echo "cross_tl13_fall_ps = $&cl13f"
let cl13r = 1e12*(xl13r-tc6)
echo "cross_tl13_rise_ps = $&cl13r"
let cl14f = 1e12*(xl14f-tc5)
echo "cross_tl14_fall_ps = $&cl14f"
let cl14r = 1e12*(xl14r-tc6)
echo "cross_tl14_rise_ps = $&cl14r"
let cl15f = 1e12*(xl15f-tc5)
echo "cross_tl15_fall_ps = $&cl15f"
let cl15r = 1e12*(xl15r-tc6)
echo "cross_tl15_rise_ps = $&cl15r"
let cm1f = 1e12*(xm1f-tc5)
echo "cross_tm1_fall_ps = $&cm1f"
let cm1r = 1e12*(xm1r-tc6)
echo "cross_tm1_rise_ps = $&cm1r"
let cm2f = 1e12*(xm2f-tc5)
echo "cross_tm2_fall_ps = $&cm2f"
let cm2r = 1e12*(xm2r-tc6)
echo "cross_tm2_rise_ps = $&cm2r"
let cm3f = 1e12*(xm3f-tc5)
echo "cross_tm3_fall_ps = $&cm3f"
let cm3r = 1e12*(xm3r-tc6)
echo "cross_tm3_rise_ps = $&cm3r"
let cm4f = 1e12*(xm4f-tc5)
echo "cross_tm4_fall_ps = $&cm4f"
let cm4r = 1e12*(xm4r-tc6)
echo "cross_tm4_rise_ps = $&cm4r"
let cm5f = 1e12*(xm5f-tc5)
echo "cross_tm5_fall_ps = $&cm5f"
let cm5r = 1e12*(xm5r-tc6)
echo "cross_tm5_rise_ps = $&cm5r"
let cm6f = 1e12*(xm6f-tc5)
echo "cross_tm6_fall_ps = $&cm6f"
let cm6r = 1e12*(xm6r-tc6)
echo "cross_tm6_rise_ps = $&cm6r"
let cm7f = 1e12*(xm7f-tc5)
echo "cross_tm7_fall_ps = $&cm7f"
let cm7r = 1e12*(xm7r-tc6)
echo "cross_tm7_rise_ps = $&cm7r"
let cm8f = 1e12*(xm8f-tc5)
echo "cross_tm8_fall_ps = $&cm8f"
let cm8r = 1e12*(xm8r-tc6)
echo "cross_tm8_rise_ps = $&cm8r"
let cm9f = 1e12*(xm9f-tc5)
echo "cross_tm9_fall_ps = $&cm9f"
let cm9r = 1e12*(xm9r-tc6)
echo "cross_tm9_rise_ps = $&cm9r"
let cm10f = 1e12*(xm10f-tc5)
echo "cross_tm10_fall_ps = $&cm10f"
let cm10r = 1e12*(xm10r-tc6)
echo "cross_tm10_rise_ps = $&cm10r"
let cm11f = 1e12*(xm11f-tc5)
echo "cross_tm11_fall_ps = $&cm11f"
let cm11r = 1e12*(xm11r-tc6)
echo "cross_tm11_rise_ps = $&cm11r"
let cm12f = 1e12*(xm12f-tc5)
echo "cross_tm12_fall_ps = $&cm12f"
let cm12r = 1e12*(xm12r-tc6)
echo "cross_tm12_rise_ps = $&cm12r"
let cm13f = 1e12*(xm13f-tc5)
echo "cross_tm13_fall_ps = $&cm13f"
let cm13r = 1e12*(xm13r-tc6)
echo "cross_tm13_rise_ps = $&cm13r"
let cm14f = 1e12*(xm14f-tc5)
echo "cross_tm14_fall_ps = $&cm14f"
let cm14r = 1e12*(xm14r-tc6)
echo "cross_tm14_rise_ps = $&cm14r"
let cm15f = 1e12*(xm15f-tc5)
echo "cross_tm15_fall_ps = $&cm15f"
let cm15r = 1e12*(xm15r-tc6)
echo "cross_tm15_rise_ps = $&cm15r"
* CPU seconds of this run ($$ is ngspice's process id; its rusage prints wall time)
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
