steps: whole converter on a code sequence at 1 GS/s
* Written by benches/chain.py; edit that file and run it again, not this deck
.include spice/dac_core.spice
.include spice/dac_top.spice
.include spice/dac_logic_cosim.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clock through 50 ohm, 50 ps edges, held low until the clock starts
vclk clk_src 0 pulse(0 {dvdd} 5.475n 0.05n 0.05n 0.45n 1.0n)
rclk clk_src clk 50

* reference through 1 kohm and 20 pF
vvref vref_src 0 0.4
rvref vref_src vref 1k
cvref vref 0 20p

* reset released while the clock is low
vrst rst_src 0 pwl(0 0 3.0n 0 3.05n {dvdd})
rrst rst_src rst_n 50

* data, changing on the falling edge
vd0 d0_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd})
rd0 d0_src d0 50
vd1 d1_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd})
rd1 d1_src d1 50
vd2 d2_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd})
rd2 d2_src d2 50
vd3 d3_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd})
rd3 d3_src d3 50
vd4 d4_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 25.000n 0 25.050n {dvdd} 29.000n {dvdd} 29.050n 0 33.000n 0 33.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd} 45.000n {dvdd} 45.050n 0 49.000n 0 49.050n {dvdd} 53.000n {dvdd} 53.050n 0)
rd4 d4_src d4 50
vd5 d5_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 33.000n 0 33.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd})
rd5 d5_src d5 50
vd6 d6_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 33.000n 0 33.050n {dvdd} 37.000n {dvdd} 37.050n 0 41.000n 0 41.050n {dvdd})
rd6 d6_src d6 50
vd7 d7_src 0 pwl(0.000n {dvdd} 9.000n {dvdd} 9.050n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 37.000n 0 37.050n {dvdd} 41.000n {dvdd} 41.050n 0 45.000n 0 45.050n {dvdd})
rd7 d7_src d7 50

* converter
xtop d0 d1 d2 d3 d4 d5 d6 d7 rst_n clk vref outp outn avdd dvdd 0 dac_top

* mixer input estimate, 0.5 pF cap_cmim on each output
xcp outp 0 cap_cmim w=18.26u l=18.26u
xcn outn 0 cap_cmim w=18.26u l=18.26u

.save v(outp) v(outn) i(vavdd) v(clk) v(xtop.xcore.tl1) v(xtop.xcore.tm1)
.control
set num_threads=1
tran 5p 60.500n 0 10p
let vout = v(outn) - v(outp)
* lowest switch tail once the clock runs: source and cascode must stay saturated
meas tran tail_lsb_min min v(xtop.xcore.tl1) from=5.5n
meas tran tail_msb_min min v(xtop.xcore.tm1) from=5.5n
let tail_min = (tail_lsb_min + tail_msb_min - abs(tail_lsb_min - tail_msb_min)) / 2
echo "tail_min_v = $&tail_min"
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata steps.dat vout iavdd
echo "chain_done = 1"
.endc
.end
