startup bench: power-up of the bias and the array at full scale
* ==============================================================================
* startup.sp: power-up of bias and array at full scale
* ==============================================================================
* avdd ramps from 0 in tr (1 us, then 100 us by alterparam and reset)
.param tr=1u
vavdd avdd 0 pwl(0 0 {tr} {vdd})
* vref's source follows avdd to 0.40 V, through 1 kohm and 20 pF
vsrc vs 0 pwl(0 0 {tr} 0.4)
rvs vs vref 1k
cvs vref 0 20p
xdut vref x x 0 vcas vcs avdd 0 dac_vi
xbias vcas vcs avdd 0 dac_bias
xarr t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t vcas vcs 0 dac_array
* all 30 tails summed through vfs into 75 ohm from avdd (about 0.9 V at 4 mA), the load of
* the held-on switches
vfs tn t 0
rfs avdd tn 75
.control
set num_threads=1
save i(vfs) v(vref)
* first ramp, 1 us
tran 5n 5u 0 5n
let ifs = -i(vfs)
let n = length(ifs)
let ifin = ifs[n-1]
let bad = abs(ifs - ifin) gt 0.01*abs(ifin)
let st = (vecmax(time*bad) - 1e-6)*1e6
let vfin = v(vref)[n-1]
let badv = abs(v(vref) - vfin) gt 0.01*vfin
let sv = (vecmax(time*badv) - 1e-6)*1e9
let ifm = abs(ifin)*1e3
echo "ramp 1 us: full scale $&ifm mA, settles $&st us after the ramp, vref $&sv ns"
set st1 = "$&st"
set sv1 = "$&sv"
* second ramp, 100 us (re-parse: no mismatch draw is judged here)
alterparam tr=100u
reset
tran 50n 104u 0 50n
let ifs = -i(vfs)
let n = length(ifs)
let ifin = ifs[n-1]
let bad = abs(ifs - ifin) gt 0.01*abs(ifin)
let st = (vecmax(time*bad) - 100e-6)*1e6
let vfin = v(vref)[n-1]
let badv = abs(v(vref) - vfin) gt 0.01*vfin
let sv = (vecmax(time*badv) - 100e-6)*1e9
let ifm = abs(ifin)*1e3
echo "ramp 100 us: full scale $&ifm mA, settles $&st us after the ramp, vref $&sv ns"
let st1 = $st1
let sv1 = $sv1
* settling: time after the ramp's end until within 1% of the final value, worst of the two
let worst = st
if st1 > st
  let worst = st1
end
let worstv = sv
if sv1 > sv
  let worstv = sv1
end
echo "settle_us = $&worst"
echo "vref_settle_ns = $&worstv"
* CPU seconds of this run ($$ is ngspice's process id; its rusage prints wall time)
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
