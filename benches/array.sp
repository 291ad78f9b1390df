array bench: segment current spread of dac_array alone
* ==============================================================================
* array.sp: segment current spread of dac_array alone
* ==============================================================================
* replica fed Iref
iref 0 vcs 250u
* vcas: fixed; the spread does not depend on it while the cascodes are saturated
vcas vcas 0 0.85
xarr tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15
+ tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 vcas vcs 0 dac_array
* drains at the tail voltage, one source each to read its current
vl1 tl1 0 0.5
vl2 tl2 0 0.5
vl3 tl3 0 0.5
vl4 tl4 0 0.5
vl5 tl5 0 0.5
vl6 tl6 0 0.5
vl7 tl7 0 0.5
vl8 tl8 0 0.5
vl9 tl9 0 0.5
vl10 tl10 0 0.5
vl11 tl11 0 0.5
vl12 tl12 0 0.5
vl13 tl13 0 0.5
vl14 tl14 0 0.5
vl15 tl15 0 0.5
vm1 tm1 0 0.5
vm2 tm2 0 0.5
vm3 tm3 0 0.5
vm4 tm4 0 0.5
vm5 tm5 0 0.5
vm6 tm6 0 0.5
vm7 tm7 0 0.5
vm8 tm8 0 0.5
vm9 tm9 0 0.5
vm10 tm10 0 0.5
vm11 tm11 0 0.5
vm12 tm12 0 0.5
vm13 tm13 0 0.5
vm14 tm14 0 0.5
vm15 tm15 0 0.5
.control
set num_threads=1
op
* currents into the drains (positive)
let seg = vector(15)
let lsb = vector(15)
let k = 1
while k <= 15
  let seg[k-1] = -i(vm{$&k})
  let lsb[k-1] = -i(vl{$&k})
  let k = k + 1
end
* spread: 100 (max - min) / mean over the 15 segments and over the 15 LSB units
let seg_spread = 100*(vecmax(seg) - vecmin(seg))/mean(seg)
let lsb_spread = 100*(vecmax(lsb) - vecmin(lsb))/mean(lsb)
let iunit = 1e6*mean(seg)/16
let ilsb = 1e6*mean(lsb)
let vcs_v = v(vcs)
echo "seg_spread_pct = $&seg_spread"
echo "lsb_spread_pct = $&lsb_spread"
echo "unit_ua = $&iunit"
echo "lsb_unit_ua = $&ilsb"
echo "vcs_v = $&vcs_v"
* CPU seconds of this run ($$ is ngspice's process id; its rusage prints wall time)
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
