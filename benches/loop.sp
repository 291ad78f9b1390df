loop bench: loop gain of the V-to-I loop, Middlebrook double injection
* ==============================================================================
* loop.sp: loop gain and phase margin of dac_vi's Iref loop
* ==============================================================================
vavdd avdd 0 {vdd}
* vref network of every bench: 0.40 V through 1 kohm, 20 pF
vsrc vs 0 0.4
rvs vs vref 1k
cvs vref 0 20p
* rtn returned through a 0 V source to read Irppd
vrtn rtn 0 0
* i1 and i2 through 0 V sources to read them
xdut vref fb x rtn i1d i2d avdd 0 dac_vi
vi1 i1d vcas 0
vi2 i2d vcs 0
* loop break: probe source from x to fb, current injection into x
vp fb x dc 0 ac 1
ip 0 x dc 0 ac 0
* dac_bias and dac_array load the loop, every tail held at 0.5 V
xbias vcas vcs avdd 0 dac_bias
xarr t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t vcas vcs 0 dac_array
vt t 0 0.5
.control
set num_threads=1
save v(xarr.xr1_mid) v(x) v(fb) i(vp) v(vcs) v(vcas) v(xdut.gp) v(xdut.s4) v(xdut.s8) v(xdut.vbc) i(vrtn) i(vi1) i(vi2) v(i1d) v(i2d) v(avdd)
op
let vdd_ = v(avdd)
let irppd = i(vrtn)*1e6
let i1u = i(vi1)*1e6
let i2u = i(vi2)*1e6
echo "irppd_ua = $&irppd"
echo "i1_ua = $&i1u"
echo "i2_ua = $&i2u"
* saturation margins, Vds - Vdsat (PSP vdss of the instance); the replica unit by its name in
* the drawn array's netlist (xr1/xm1 is xr1_xm1: layout/merge_devices.py)
let m7m = (v(avdd) - v(i1d) - @n.xdut.xm7.nsg13_lv_pmos[vdss])*1000
let m4cm = (v(xdut.s4) - v(x) - @n.xdut.xm4c.nsg13_lv_pmos[vdss])*1000
let m8cm = (v(xdut.s8) - v(i2d) - @n.xdut.xm8c.nsg13_lv_pmos[vdss])*1000
let m4m = (v(avdd) - v(xdut.s4) - @n.xdut.xm4.nsg13_lv_pmos[vdss])*1000
let m8m = (v(avdd) - v(xdut.s8) - @n.xdut.xm8.nsg13_lv_pmos[vdss])*1000
let csm = (v(xarr.xr1_mid) - @n.xarr.xr1_xm1.nsg13_lv_nmos[vdss])*1000
echo "m7_vds_margin_mv = $&m7m"
echo "m4_cascode_margin_mv = $&m4cm"
echo "m8_cascode_margin_mv = $&m8cm"
echo "m4_vds_margin_mv = $&m4m"
echo "m8_vds_margin_mv = $&m8m"
echo "replica_cs_margin_mv = $&csm"
print v(x) v(vcas) v(vcs) v(xdut.gp) v(xdut.s4) v(xdut.s8) v(xdut.vbc)
* Middlebrook's double injection at the break from x to fb, voltage run then current run:
* Tv = -v(x)/v(fb), Ti = i_driver/i_load, T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 40 1k 10g
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 40 1k 10g
let tv = -ac1.v(x)/ac1.v(fb)
let ib = -i(vp)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let n = length(tm)
let k = 0
let ugf = -1
let pm = -999
let f = real(frequency)
while k < n - 1
  if tm[k] >= 1
    if tm[k+1] < 1
      let a = (tm[k] - 1)/(tm[k] - tm[k+1])
      let ugf = f[k] + a*(f[k+1] - f[k])
      let pm = 180 + tp[k] + a*(tp[k+1] - tp[k])
      let k = n
    end
  end
  let k = k + 1
end
let ugfm = ugf/1e6
let t0 = tm[0]
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
echo "dc_loop_gain = $&t0"
* CPU seconds of this run ($$ is ngspice's process id; its rusage prints wall time)
shell python3 -c "import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
