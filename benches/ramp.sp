ramp: whole converter on a code sequence at 1 GS/s
* ==============================================================================
* ramp.sp: whole converter on a code sequence at 1 GS/s
* ==============================================================================
* Written by benches/chain.py; edit that file and run it again, not this deck
.include spice/dac_core.spice
.include spice/dac_steer_wiring.spice
.include spice/dac_top.spice
.include spice/dac_logic_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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
vd0 d0_src 0 pwl(0.000n 0 10.000n 0 10.050n {dvdd} 11.000n {dvdd} 11.050n 0 12.000n 0 12.050n {dvdd} 13.000n {dvdd} 13.050n 0 14.000n 0 14.050n {dvdd} 15.000n {dvdd} 15.050n 0 16.000n 0 16.050n {dvdd} 17.000n {dvdd} 17.050n 0 18.000n 0 18.050n {dvdd} 19.000n {dvdd} 19.050n 0 20.000n 0 20.050n {dvdd} 21.000n {dvdd} 21.050n 0 22.000n 0 22.050n {dvdd} 23.000n {dvdd} 23.050n 0 24.000n 0 24.050n {dvdd} 25.000n {dvdd} 25.050n 0 26.000n 0 26.050n {dvdd} 27.000n {dvdd} 27.050n 0 28.000n 0 28.050n {dvdd} 29.000n {dvdd} 29.050n 0 30.000n 0 30.050n {dvdd} 31.000n {dvdd} 31.050n 0 32.000n 0 32.050n {dvdd} 33.000n {dvdd} 33.050n 0 34.000n 0 34.050n {dvdd} 35.000n {dvdd} 35.050n 0 36.000n 0 36.050n {dvdd} 37.000n {dvdd} 37.050n 0 38.000n 0 38.050n {dvdd} 39.000n {dvdd} 39.050n 0 40.000n 0 40.050n {dvdd} 41.000n {dvdd} 41.050n 0 42.000n 0 42.050n {dvdd} 43.000n {dvdd} 43.050n 0 44.000n 0 44.050n {dvdd} 45.000n {dvdd} 45.050n 0 46.000n 0 46.050n {dvdd} 47.000n {dvdd} 47.050n 0 48.000n 0 48.050n {dvdd} 49.000n {dvdd} 49.050n 0 50.000n 0 50.050n {dvdd} 51.000n {dvdd} 51.050n 0 52.000n 0 52.050n {dvdd} 53.000n {dvdd} 53.050n 0 54.000n 0 54.050n {dvdd} 55.000n {dvdd} 55.050n 0 56.000n 0 56.050n {dvdd} 57.000n {dvdd} 57.050n 0 58.000n 0 58.050n {dvdd} 59.000n {dvdd} 59.050n 0 60.000n 0 60.050n {dvdd} 61.000n {dvdd} 61.050n 0 62.000n 0 62.050n {dvdd} 63.000n {dvdd} 63.050n 0 64.000n 0 64.050n {dvdd} 65.000n {dvdd} 65.050n 0 66.000n 0 66.050n {dvdd} 67.000n {dvdd} 67.050n 0 68.000n 0 68.050n {dvdd} 69.000n {dvdd} 69.050n 0 70.000n 0 70.050n {dvdd} 71.000n {dvdd} 71.050n 0 72.000n 0 72.050n {dvdd} 73.000n {dvdd} 73.050n 0 74.000n 0 74.050n {dvdd} 75.000n {dvdd} 75.050n 0 76.000n 0 76.050n {dvdd} 77.000n {dvdd} 77.050n 0 78.000n 0 78.050n {dvdd} 79.000n {dvdd} 79.050n 0 80.000n 0 80.050n {dvdd} 81.000n {dvdd} 81.050n 0 82.000n 0 82.050n {dvdd} 83.000n {dvdd} 83.050n 0 84.000n 0 84.050n {dvdd} 85.000n {dvdd} 85.050n 0 86.000n 0 86.050n {dvdd} 87.000n {dvdd} 87.050n 0 88.000n 0 88.050n {dvdd} 89.000n {dvdd} 89.050n 0 90.000n 0 90.050n {dvdd} 91.000n {dvdd} 91.050n 0 92.000n 0 92.050n {dvdd} 93.000n {dvdd} 93.050n 0 94.000n 0 94.050n {dvdd} 95.000n {dvdd} 95.050n 0 96.000n 0 96.050n {dvdd} 97.000n {dvdd} 97.050n 0 98.000n 0 98.050n {dvdd} 99.000n {dvdd} 99.050n 0 100.000n 0 100.050n {dvdd} 101.000n {dvdd} 101.050n 0 102.000n 0 102.050n {dvdd} 103.000n {dvdd} 103.050n 0 104.000n 0 104.050n {dvdd} 105.000n {dvdd} 105.050n 0 106.000n 0 106.050n {dvdd} 107.000n {dvdd} 107.050n 0 108.000n 0 108.050n {dvdd} 109.000n {dvdd} 109.050n 0 110.000n 0 110.050n {dvdd} 111.000n {dvdd} 111.050n 0 112.000n 0 112.050n {dvdd} 113.000n {dvdd} 113.050n 0 114.000n 0 114.050n {dvdd} 115.000n {dvdd} 115.050n 0 116.000n 0 116.050n {dvdd} 117.000n {dvdd} 117.050n 0 118.000n 0 118.050n {dvdd} 119.000n {dvdd} 119.050n 0 120.000n 0 120.050n {dvdd} 121.000n {dvdd} 121.050n 0 122.000n 0 122.050n {dvdd} 123.000n {dvdd} 123.050n 0 124.000n 0 124.050n {dvdd} 125.000n {dvdd} 125.050n 0 126.000n 0 126.050n {dvdd} 127.000n {dvdd} 127.050n 0 128.000n 0 128.050n {dvdd} 129.000n {dvdd} 129.050n 0 130.000n 0 130.050n {dvdd} 131.000n {dvdd} 131.050n 0 132.000n 0 132.050n {dvdd} 133.000n {dvdd} 133.050n 0 134.000n 0 134.050n {dvdd} 135.000n {dvdd} 135.050n 0 136.000n 0 136.050n {dvdd} 137.000n {dvdd} 137.050n 0 138.000n 0 138.050n {dvdd} 139.000n {dvdd} 139.050n 0 140.000n 0 140.050n {dvdd} 141.000n {dvdd} 141.050n 0 142.000n 0 142.050n {dvdd} 143.000n {dvdd} 143.050n 0 144.000n 0 144.050n {dvdd} 145.000n {dvdd} 145.050n 0 146.000n 0 146.050n {dvdd} 147.000n {dvdd} 147.050n 0 148.000n 0 148.050n {dvdd} 149.000n {dvdd} 149.050n 0 150.000n 0 150.050n {dvdd} 151.000n {dvdd} 151.050n 0 152.000n 0 152.050n {dvdd} 153.000n {dvdd} 153.050n 0 154.000n 0 154.050n {dvdd} 155.000n {dvdd} 155.050n 0 156.000n 0 156.050n {dvdd} 157.000n {dvdd} 157.050n 0 158.000n 0 158.050n {dvdd} 159.000n {dvdd} 159.050n 0 160.000n 0 160.050n {dvdd} 161.000n {dvdd} 161.050n 0 162.000n 0 162.050n {dvdd} 163.000n {dvdd} 163.050n 0 164.000n 0 164.050n {dvdd} 165.000n {dvdd} 165.050n 0 166.000n 0 166.050n {dvdd} 167.000n {dvdd} 167.050n 0 168.000n 0 168.050n {dvdd} 169.000n {dvdd} 169.050n 0 170.000n 0 170.050n {dvdd} 171.000n {dvdd} 171.050n 0 172.000n 0 172.050n {dvdd} 173.000n {dvdd} 173.050n 0 174.000n 0 174.050n {dvdd} 175.000n {dvdd} 175.050n 0 176.000n 0 176.050n {dvdd} 177.000n {dvdd} 177.050n 0 178.000n 0 178.050n {dvdd} 179.000n {dvdd} 179.050n 0 180.000n 0 180.050n {dvdd} 181.000n {dvdd} 181.050n 0 182.000n 0 182.050n {dvdd} 183.000n {dvdd} 183.050n 0 184.000n 0 184.050n {dvdd} 185.000n {dvdd} 185.050n 0 186.000n 0 186.050n {dvdd} 187.000n {dvdd} 187.050n 0 188.000n 0 188.050n {dvdd} 189.000n {dvdd} 189.050n 0 190.000n 0 190.050n {dvdd} 191.000n {dvdd} 191.050n 0 192.000n 0 192.050n {dvdd} 193.000n {dvdd} 193.050n 0 194.000n 0 194.050n {dvdd} 195.000n {dvdd} 195.050n 0 196.000n 0 196.050n {dvdd} 197.000n {dvdd} 197.050n 0 198.000n 0 198.050n {dvdd} 199.000n {dvdd} 199.050n 0 200.000n 0 200.050n {dvdd} 201.000n {dvdd} 201.050n 0 202.000n 0 202.050n {dvdd} 203.000n {dvdd} 203.050n 0 204.000n 0 204.050n {dvdd} 205.000n {dvdd} 205.050n 0 206.000n 0 206.050n {dvdd} 207.000n {dvdd} 207.050n 0 208.000n 0 208.050n {dvdd} 209.000n {dvdd} 209.050n 0 210.000n 0 210.050n {dvdd} 211.000n {dvdd} 211.050n 0 212.000n 0 212.050n {dvdd} 213.000n {dvdd} 213.050n 0 214.000n 0 214.050n {dvdd} 215.000n {dvdd} 215.050n 0 216.000n 0 216.050n {dvdd} 217.000n {dvdd} 217.050n 0 218.000n 0 218.050n {dvdd} 219.000n {dvdd} 219.050n 0 220.000n 0 220.050n {dvdd} 221.000n {dvdd} 221.050n 0 222.000n 0 222.050n {dvdd} 223.000n {dvdd} 223.050n 0 224.000n 0 224.050n {dvdd} 225.000n {dvdd} 225.050n 0 226.000n 0 226.050n {dvdd} 227.000n {dvdd} 227.050n 0 228.000n 0 228.050n {dvdd} 229.000n {dvdd} 229.050n 0 230.000n 0 230.050n {dvdd} 231.000n {dvdd} 231.050n 0 232.000n 0 232.050n {dvdd} 233.000n {dvdd} 233.050n 0 234.000n 0 234.050n {dvdd} 235.000n {dvdd} 235.050n 0 236.000n 0 236.050n {dvdd} 237.000n {dvdd} 237.050n 0 238.000n 0 238.050n {dvdd} 239.000n {dvdd} 239.050n 0 240.000n 0 240.050n {dvdd} 241.000n {dvdd} 241.050n 0 242.000n 0 242.050n {dvdd} 243.000n {dvdd} 243.050n 0 244.000n 0 244.050n {dvdd} 245.000n {dvdd} 245.050n 0 246.000n 0 246.050n {dvdd} 247.000n {dvdd} 247.050n 0 248.000n 0 248.050n {dvdd} 249.000n {dvdd} 249.050n 0 250.000n 0 250.050n {dvdd} 251.000n {dvdd} 251.050n 0 252.000n 0 252.050n {dvdd} 253.000n {dvdd} 253.050n 0 254.000n 0 254.050n {dvdd} 255.000n {dvdd} 255.050n 0 256.000n 0 256.050n {dvdd} 257.000n {dvdd} 257.050n 0 258.000n 0 258.050n {dvdd} 259.000n {dvdd} 259.050n 0 260.000n 0 260.050n {dvdd} 261.000n {dvdd} 261.050n 0 262.000n 0 262.050n {dvdd} 263.000n {dvdd} 263.050n 0 264.000n 0 264.050n {dvdd})
rd0 d0_src d0 50
vd1 d1_src 0 pwl(0.000n 0 11.000n 0 11.050n {dvdd} 13.000n {dvdd} 13.050n 0 15.000n 0 15.050n {dvdd} 17.000n {dvdd} 17.050n 0 19.000n 0 19.050n {dvdd} 21.000n {dvdd} 21.050n 0 23.000n 0 23.050n {dvdd} 25.000n {dvdd} 25.050n 0 27.000n 0 27.050n {dvdd} 29.000n {dvdd} 29.050n 0 31.000n 0 31.050n {dvdd} 33.000n {dvdd} 33.050n 0 35.000n 0 35.050n {dvdd} 37.000n {dvdd} 37.050n 0 39.000n 0 39.050n {dvdd} 41.000n {dvdd} 41.050n 0 43.000n 0 43.050n {dvdd} 45.000n {dvdd} 45.050n 0 47.000n 0 47.050n {dvdd} 49.000n {dvdd} 49.050n 0 51.000n 0 51.050n {dvdd} 53.000n {dvdd} 53.050n 0 55.000n 0 55.050n {dvdd} 57.000n {dvdd} 57.050n 0 59.000n 0 59.050n {dvdd} 61.000n {dvdd} 61.050n 0 63.000n 0 63.050n {dvdd} 65.000n {dvdd} 65.050n 0 67.000n 0 67.050n {dvdd} 69.000n {dvdd} 69.050n 0 71.000n 0 71.050n {dvdd} 73.000n {dvdd} 73.050n 0 75.000n 0 75.050n {dvdd} 77.000n {dvdd} 77.050n 0 79.000n 0 79.050n {dvdd} 81.000n {dvdd} 81.050n 0 83.000n 0 83.050n {dvdd} 85.000n {dvdd} 85.050n 0 87.000n 0 87.050n {dvdd} 89.000n {dvdd} 89.050n 0 91.000n 0 91.050n {dvdd} 93.000n {dvdd} 93.050n 0 95.000n 0 95.050n {dvdd} 97.000n {dvdd} 97.050n 0 99.000n 0 99.050n {dvdd} 101.000n {dvdd} 101.050n 0 103.000n 0 103.050n {dvdd} 105.000n {dvdd} 105.050n 0 107.000n 0 107.050n {dvdd} 109.000n {dvdd} 109.050n 0 111.000n 0 111.050n {dvdd} 113.000n {dvdd} 113.050n 0 115.000n 0 115.050n {dvdd} 117.000n {dvdd} 117.050n 0 119.000n 0 119.050n {dvdd} 121.000n {dvdd} 121.050n 0 123.000n 0 123.050n {dvdd} 125.000n {dvdd} 125.050n 0 127.000n 0 127.050n {dvdd} 129.000n {dvdd} 129.050n 0 131.000n 0 131.050n {dvdd} 133.000n {dvdd} 133.050n 0 135.000n 0 135.050n {dvdd} 137.000n {dvdd} 137.050n 0 139.000n 0 139.050n {dvdd} 141.000n {dvdd} 141.050n 0 143.000n 0 143.050n {dvdd} 145.000n {dvdd} 145.050n 0 147.000n 0 147.050n {dvdd} 149.000n {dvdd} 149.050n 0 151.000n 0 151.050n {dvdd} 153.000n {dvdd} 153.050n 0 155.000n 0 155.050n {dvdd} 157.000n {dvdd} 157.050n 0 159.000n 0 159.050n {dvdd} 161.000n {dvdd} 161.050n 0 163.000n 0 163.050n {dvdd} 165.000n {dvdd} 165.050n 0 167.000n 0 167.050n {dvdd} 169.000n {dvdd} 169.050n 0 171.000n 0 171.050n {dvdd} 173.000n {dvdd} 173.050n 0 175.000n 0 175.050n {dvdd} 177.000n {dvdd} 177.050n 0 179.000n 0 179.050n {dvdd} 181.000n {dvdd} 181.050n 0 183.000n 0 183.050n {dvdd} 185.000n {dvdd} 185.050n 0 187.000n 0 187.050n {dvdd} 189.000n {dvdd} 189.050n 0 191.000n 0 191.050n {dvdd} 193.000n {dvdd} 193.050n 0 195.000n 0 195.050n {dvdd} 197.000n {dvdd} 197.050n 0 199.000n 0 199.050n {dvdd} 201.000n {dvdd} 201.050n 0 203.000n 0 203.050n {dvdd} 205.000n {dvdd} 205.050n 0 207.000n 0 207.050n {dvdd} 209.000n {dvdd} 209.050n 0 211.000n 0 211.050n {dvdd} 213.000n {dvdd} 213.050n 0 215.000n 0 215.050n {dvdd} 217.000n {dvdd} 217.050n 0 219.000n 0 219.050n {dvdd} 221.000n {dvdd} 221.050n 0 223.000n 0 223.050n {dvdd} 225.000n {dvdd} 225.050n 0 227.000n 0 227.050n {dvdd} 229.000n {dvdd} 229.050n 0 231.000n 0 231.050n {dvdd} 233.000n {dvdd} 233.050n 0 235.000n 0 235.050n {dvdd} 237.000n {dvdd} 237.050n 0 239.000n 0 239.050n {dvdd} 241.000n {dvdd} 241.050n 0 243.000n 0 243.050n {dvdd} 245.000n {dvdd} 245.050n 0 247.000n 0 247.050n {dvdd} 249.000n {dvdd} 249.050n 0 251.000n 0 251.050n {dvdd} 253.000n {dvdd} 253.050n 0 255.000n 0 255.050n {dvdd} 257.000n {dvdd} 257.050n 0 259.000n 0 259.050n {dvdd} 261.000n {dvdd} 261.050n 0 263.000n 0 263.050n {dvdd})
rd1 d1_src d1 50
vd2 d2_src 0 pwl(0.000n 0 13.000n 0 13.050n {dvdd} 17.000n {dvdd} 17.050n 0 21.000n 0 21.050n {dvdd} 25.000n {dvdd} 25.050n 0 29.000n 0 29.050n {dvdd} 33.000n {dvdd} 33.050n 0 37.000n 0 37.050n {dvdd} 41.000n {dvdd} 41.050n 0 45.000n 0 45.050n {dvdd} 49.000n {dvdd} 49.050n 0 53.000n 0 53.050n {dvdd} 57.000n {dvdd} 57.050n 0 61.000n 0 61.050n {dvdd} 65.000n {dvdd} 65.050n 0 69.000n 0 69.050n {dvdd} 73.000n {dvdd} 73.050n 0 77.000n 0 77.050n {dvdd} 81.000n {dvdd} 81.050n 0 85.000n 0 85.050n {dvdd} 89.000n {dvdd} 89.050n 0 93.000n 0 93.050n {dvdd} 97.000n {dvdd} 97.050n 0 101.000n 0 101.050n {dvdd} 105.000n {dvdd} 105.050n 0 109.000n 0 109.050n {dvdd} 113.000n {dvdd} 113.050n 0 117.000n 0 117.050n {dvdd} 121.000n {dvdd} 121.050n 0 125.000n 0 125.050n {dvdd} 129.000n {dvdd} 129.050n 0 133.000n 0 133.050n {dvdd} 137.000n {dvdd} 137.050n 0 141.000n 0 141.050n {dvdd} 145.000n {dvdd} 145.050n 0 149.000n 0 149.050n {dvdd} 153.000n {dvdd} 153.050n 0 157.000n 0 157.050n {dvdd} 161.000n {dvdd} 161.050n 0 165.000n 0 165.050n {dvdd} 169.000n {dvdd} 169.050n 0 173.000n 0 173.050n {dvdd} 177.000n {dvdd} 177.050n 0 181.000n 0 181.050n {dvdd} 185.000n {dvdd} 185.050n 0 189.000n 0 189.050n {dvdd} 193.000n {dvdd} 193.050n 0 197.000n 0 197.050n {dvdd} 201.000n {dvdd} 201.050n 0 205.000n 0 205.050n {dvdd} 209.000n {dvdd} 209.050n 0 213.000n 0 213.050n {dvdd} 217.000n {dvdd} 217.050n 0 221.000n 0 221.050n {dvdd} 225.000n {dvdd} 225.050n 0 229.000n 0 229.050n {dvdd} 233.000n {dvdd} 233.050n 0 237.000n 0 237.050n {dvdd} 241.000n {dvdd} 241.050n 0 245.000n 0 245.050n {dvdd} 249.000n {dvdd} 249.050n 0 253.000n 0 253.050n {dvdd} 257.000n {dvdd} 257.050n 0 261.000n 0 261.050n {dvdd})
rd2 d2_src d2 50
vd3 d3_src 0 pwl(0.000n 0 17.000n 0 17.050n {dvdd} 25.000n {dvdd} 25.050n 0 33.000n 0 33.050n {dvdd} 41.000n {dvdd} 41.050n 0 49.000n 0 49.050n {dvdd} 57.000n {dvdd} 57.050n 0 65.000n 0 65.050n {dvdd} 73.000n {dvdd} 73.050n 0 81.000n 0 81.050n {dvdd} 89.000n {dvdd} 89.050n 0 97.000n 0 97.050n {dvdd} 105.000n {dvdd} 105.050n 0 113.000n 0 113.050n {dvdd} 121.000n {dvdd} 121.050n 0 129.000n 0 129.050n {dvdd} 137.000n {dvdd} 137.050n 0 145.000n 0 145.050n {dvdd} 153.000n {dvdd} 153.050n 0 161.000n 0 161.050n {dvdd} 169.000n {dvdd} 169.050n 0 177.000n 0 177.050n {dvdd} 185.000n {dvdd} 185.050n 0 193.000n 0 193.050n {dvdd} 201.000n {dvdd} 201.050n 0 209.000n 0 209.050n {dvdd} 217.000n {dvdd} 217.050n 0 225.000n 0 225.050n {dvdd} 233.000n {dvdd} 233.050n 0 241.000n 0 241.050n {dvdd} 249.000n {dvdd} 249.050n 0 257.000n 0 257.050n {dvdd})
rd3 d3_src d3 50
vd4 d4_src 0 pwl(0.000n 0 25.000n 0 25.050n {dvdd} 41.000n {dvdd} 41.050n 0 57.000n 0 57.050n {dvdd} 73.000n {dvdd} 73.050n 0 89.000n 0 89.050n {dvdd} 105.000n {dvdd} 105.050n 0 121.000n 0 121.050n {dvdd} 137.000n {dvdd} 137.050n 0 153.000n 0 153.050n {dvdd} 169.000n {dvdd} 169.050n 0 185.000n 0 185.050n {dvdd} 201.000n {dvdd} 201.050n 0 217.000n 0 217.050n {dvdd} 233.000n {dvdd} 233.050n 0 249.000n 0 249.050n {dvdd})
rd4 d4_src d4 50
vd5 d5_src 0 pwl(0.000n 0 41.000n 0 41.050n {dvdd} 73.000n {dvdd} 73.050n 0 105.000n 0 105.050n {dvdd} 137.000n {dvdd} 137.050n 0 169.000n 0 169.050n {dvdd} 201.000n {dvdd} 201.050n 0 233.000n 0 233.050n {dvdd})
rd5 d5_src d5 50
vd6 d6_src 0 pwl(0.000n 0 73.000n 0 73.050n {dvdd} 137.000n {dvdd} 137.050n 0 201.000n 0 201.050n {dvdd})
rd6 d6_src d6 50
vd7 d7_src 0 pwl(0.000n 0 137.000n 0 137.050n {dvdd})
rd7 d7_src d7 50

* converter
xtop d0 d1 d2 d3 d4 d5 d6 d7 rst_n clk vref outp outn avdd dvdd 0 dac_top

* defined start for the 30 driver latches (gp low): an operating point can leave a
* cross-coupled pair at mid-rail, and its later fall kicked vcas by 150 mV, which the
* bias took tens of ns to recover
.ic v(xtop.xcore.xsteer.gpl1)=0 v(xtop.xcore.xsteer.gpl2)=0 v(xtop.xcore.xsteer.gpl3)=0 v(xtop.xcore.xsteer.gpl4)=0 v(xtop.xcore.xsteer.gpl5)=0 v(xtop.xcore.xsteer.gpl6)=0 v(xtop.xcore.xsteer.gpl7)=0 v(xtop.xcore.xsteer.gpl8)=0 v(xtop.xcore.xsteer.gpl9)=0 v(xtop.xcore.xsteer.gpl10)=0 v(xtop.xcore.xsteer.gpl11)=0 v(xtop.xcore.xsteer.gpl12)=0 v(xtop.xcore.xsteer.gpl13)=0 v(xtop.xcore.xsteer.gpl14)=0 v(xtop.xcore.xsteer.gpl15)=0
.ic v(xtop.xcore.xsteer.gpm1)=0 v(xtop.xcore.xsteer.gpm2)=0 v(xtop.xcore.xsteer.gpm3)=0 v(xtop.xcore.xsteer.gpm4)=0 v(xtop.xcore.xsteer.gpm5)=0 v(xtop.xcore.xsteer.gpm6)=0 v(xtop.xcore.xsteer.gpm7)=0 v(xtop.xcore.xsteer.gpm8)=0 v(xtop.xcore.xsteer.gpm9)=0 v(xtop.xcore.xsteer.gpm10)=0 v(xtop.xcore.xsteer.gpm11)=0 v(xtop.xcore.xsteer.gpm12)=0 v(xtop.xcore.xsteer.gpm13)=0 v(xtop.xcore.xsteer.gpm14)=0 v(xtop.xcore.xsteer.gpm15)=0

* mixer input estimate, 0.5 pF cap_cmim on each output
xcp outp 0 cap_cmim w=18.26u l=18.26u
xcn outn 0 cap_cmim w=18.26u l=18.26u

.save v(outp) v(outn) i(vavdd) v(clk)
.control
set num_threads=1
* trtol 7, the analog default: this bench judges window and period means only
set xtrtol=7
* KLU: faster on the whole chain; this deck has no noise analysis
option klu
* reltol 0.001 here (1e-4 for the other benches): the same figures to four digits at half the CPU
option reltol=0.001
tran 5p 268.500n 0 40p
let vout = v(outn) - v(outp)
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vout iavdd
echo "chain_done = 1"
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
