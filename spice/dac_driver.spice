* dac_driver.spice: switch driver, one per current-steering switch pair
* d   data from a kit sg13g2_buf_2 on dvdd (= avdd level), changes ~150 ps after the clk port edge
* ck, ckb  clock and its complement from dac_clkbuf; d is taken at the rising edge of ck
* gp, gn  switch gates: gp follows d, gn its complement; low 0 V, high avdd
* n   1 for an LSB switch, 16 for an MSB segment switch (gate load scales with n)
*
* Structure, 40 devices:
*   master  transmission gate, open while ck is low, into m (dynamic while ck is high);
*           two inverters give static mb and m2
*   enables ex = nor(mb, gpc) and ey = nor(m2, gnc), settled in the low phase: high only on the
*           side whose output must change, so a held code evaluates nothing and leaves the
*           s nodes and the switch gates still (evaluating every cycle put 47 mV of clock
*           ripple on the high gate, 24 LSB peak to peak at the output at full scale)
*   slave   precharged pair sx/sy (high while ck is low) on a shared ck foot, itself precharged
*           so that an enable rising in the low phase draws no charge from sx or sy; a
*           device on ckb cancels the precharge device's clock feedthrough on each s node
*   output  cross-coupled NAND pair: gp = nand(sx, gn), gn = nand(sy, gp). The side whose
*           s input falls rises at once through its PMOS; the other side falls only once that
*           output is high, so gp and gn cross high and the pair is never off together.
*           Both edges are full CMOS edges, so the fall ends soon after the crossing.
* No switch gate is the input of a device whose drain or source swings while the code is held
* or before it changes: the enables take buffered copies (gpc, gnc) of the switch gates. A
* condition device gated by the switch gate under sx put 11 mV of clock ripple on the low
* gate in a held code, and a nor on the switch gate itself kicked it by 10 mV when the master
* opened with new data, 5 LSB at the output in the last window of the code before a change.
* Tracking n=1 to n=16: every device but the transmission gate is n copies (m=n) of the LSB
* one, as the switch it drives is n copies of the LSB switch: each stage sees the same fanout
* for both, at every corner. Copies rather than one n-times-wider device: the kit's overlap
* fringe and junction terms are per finger and per diffusion, and a 32-finger device has 18%
* less overlap per um than a 2-finger one, enough to skew the two paths by 10 to 20 ps.
* The copies share one mismatch draw; that moves only this driver's timing by a few ps.
.subckt dac_driver d ck ckb gp gn avdd vss n=1
* master transmission gate: it must charge m (the n-copy inverter's input) within the 0.45 ns
* low phase at ss_cold. The NMOS (on ckb) is n copies; the PMOS, on the heavily loaded ck,
* only sqrt(n) wide: the NMOS takes m to avdd - Vth, past the inverter's threshold, and the
* PMOS finishes the rise at leisure. Off the ck-to-gate path, so it need not scale exactly.
xtn m ckb d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={n}
xtp m ck d avdd sg13_lv_pmos w={sqrt(n)*0.3u} l=0.13u ng=1
* static copies of the master: mb = !d, m2 = d (hold the evaluating gates against the foot's kick)
xi1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 m={n}
xi1p mb m avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=2 m={n}
xi2n m2 mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 m={n}
xi2p m2 mb avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=2 m={n}
* precharge: sx and the foot node are back high well within the 0.45 ns low phase at ss_hot
* (the 0.3 um fixed-size first cut left an MSB sx at 0.9 V). 0.3 um a copy, twice the
* compensating device below: about half the channel charge that the precharge device takes
* or gives at each ck edge goes to sx, the other half to avdd
xpx sx ck avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={n}
xpy sy ck avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={n}
* clock-feedthrough compensation: a minimum PMOS on ckb with drain and source on the s node
* gives sx and sy the opposite of the precharge device's charge at each ck edge. Without it
* sx moved by 9 mV and the floating sy by 44 mV at each edge of a held code, through the wide
* NAND pull-up into the on switch gate (1 mV), and through the switch's gm into the output:
* -0.56 and +0.34 LSB spikes at ff_cold, settle 3.64 ns (0.60 ns with these devices)
xcx sx ckb sx avdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m={n}
xcy sy ckb sy avdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m={n}
* restore: once a side has evaluated and the other output has fallen, its s node is pulled
* back high at once, inside the transition, not half a cycle later at the ck fall (where its
* rise kicked the high switch gate by ~50 mV, 5 LSB at the output, in the settling window)
xrx sx gn avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=2 m={n}
xry sy gp avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=2 m={n}
* enables, static during the low phase: ex = nor(mb, gpc) is high only when d = 1 and gp is
* still low (side x must evaluate), ey = nor(m2, gnc) the same for side y; the gate copy sits
* on the supply side of the series PMOS, whose other end swings with the enable
xe1p ex1 gpc avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=2 m={n}
xe2p ex mb ex1 avdd sg13_lv_pmos w=0.6u l=0.13u ng=2 m={n}
xe3n ex mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n}
xe4n ex gpc vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n}
xf1p ey1 gnc avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=2 m={n}
xf2p ey m2 ey1 avdd sg13_lv_pmos w=0.6u l=0.13u ng=2 m={n}
xf3n ey m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n}
xf4n ey gnc vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n}
* copies of the switch gates for the enables: an enable's swing must not reach a switch gate
xb1n gpb gp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n}
xb1p gpb gp avdd avdd sg13_lv_pmos w=0.2u l=0.13u ng=1 m={n}
xb2n gpc gpb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n}
xb2p gpc gpb avdd avdd sg13_lv_pmos w=0.2u l=0.13u ng=1 m={n}
xb3n gnb gn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n}
xb3p gnb gn avdd avdd sg13_lv_pmos w=0.2u l=0.13u ng=1 m={n}
xb4n gnc gnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={n}
xb4p gnc gnb avdd avdd sg13_lv_pmos w=0.2u l=0.13u ng=1 m={n}
* evaluating devices on the shared foot, which is precharged with sx and sy so that an
* enable rising in the low phase shares no charge with sx or sy
xex sx ex f vss sg13_lv_nmos w=0.4u l=0.13u ng=2 m={n}
xey sy ey f vss sg13_lv_nmos w=0.4u l=0.13u ng=2 m={n}
xft f ck vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 m={n}
xpf f ck avdd avdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m={n}
* gp = nand(sx, gn): wide PMOS on sx for the fast rise into the 2.8 fF switch gate and the
* other NAND; gn, the late input, on top of the stack. Both pull-ups are twice the first cut
* (0.5 and 0.3 um): the last 80 mV of the rising gate took 100 ps at ss_hot, the tail of the
* turning-on switch followed it down by 30 mV while the other side was already off, and its
* recovery through the switch (85 ps) overshot the output by 5 LSB (settle 0.895 ns at ss_hot;
* 0.714 ns with these widths)
xgpa gp sx avdd avdd sg13_lv_pmos w=1.0u l=0.13u ng=2 m={n}
xgpb gp gn avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=2 m={n}
xgpt gp gn qp vss sg13_lv_nmos w=0.4u l=0.13u ng=2 m={n}
xgpu qp sx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 m={n}
* gn = nand(sy, gp), the same
xgna gn sy avdd avdd sg13_lv_pmos w=1.0u l=0.13u ng=2 m={n}
xgnb gn gp avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=2 m={n}
xgnt gn gp qn vss sg13_lv_nmos w=0.4u l=0.13u ng=2 m={n}
xgnu qn sy vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 m={n}
.ends dac_driver
