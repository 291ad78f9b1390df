* ==============================================================================
* dac_driver.spice: latched high-crossing switch driver, LSB or segment
* ==============================================================================
.subckt dac_driver d ck ckb gp gn avdd vss n=1
* Every device but the master gate is n copies (m=n) of the LSB one, as the switch it drives
* is n LSB switches, so both paths see the same fanout at every corner. Copies, not one wider
* device, because the kit's overlap and junction terms are per finger. The copies share one
* mismatch draw, which moves only this driver's timing, by a few ps.

* master transmission gate: it must charge m (the n-copy inverter's input) within the 0.45 ns
* low phase at ss_cold. The NMOS (on ckb) is n copies; the PMOS, on the heavily loaded ck,
* only sqrt(n) copies: the NMOS takes m to avdd - Vth, past the inverter's threshold, and the
* PMOS finishes the rise at leisure. Off the ck-to-gate path, so it need not scale exactly.
xtn m ckb d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={n}
xtp m ck d avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={sqrt(n)}
* static copies of the master: mb = !d, m2 = d (hold the evaluating gates against the foot's kick)
xi1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 m={n}
xi1p mb m avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=2 m={n}
xi2n m2 mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 m={n}
xi2p m2 mb avdd avdd sg13_lv_pmos w=0.4u l=0.13u ng=2 m={n}
* precharge: sx and the foot node are back high well within the 0.45 ns low phase at ss_hot.
* 0.3 um a copy, twice the compensating device below: about half the channel charge that the
* precharge device takes or gives at each ck edge goes to sx, the other half to avdd
xpx sx ck avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={n}
xpy sy ck avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={n}
* clock-feedthrough compensation: a minimum PMOS on ckb with drain and source on the s node
* gives sx and sy the opposite of the precharge device's charge at each ck edge, which would
* otherwise reach the on switch gate through the wide NAND pull-up in a held code
xcx sx ckb sx avdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m={n}
xcy sy ckb sy avdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m={n}
* restore: once a side has evaluated and the other output has fallen, its s node is pulled
* back high at once, inside the transition, not half a cycle later at the ck fall, where its
* rise would kick the high switch gate in the settling window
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
* other NAND; gn, the late input, on top of the stack. Both pull-ups must finish the rising
* gate's last 80 mV quickly at ss_hot, because the turning-on switch's tail follows it down
* while the other side is already off.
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
