* ==============================================================================
* dac_vi.spice: reference current generator, Iref = vref / 1.6 kohm
* ==============================================================================
.subckt dac_vi vref fb x rtn i1 i2 avdd vss

* ---------------- constant-gm (beta-multiplier) bias, 10 uA a branch ----------------
* MB1 diode, MB2 four times its width over RS: Ib = 2 / (k (W/L)1 RS^2) (1 - 1/sqrt(4))^2
XMB1 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMB2 np nb ns vss sg13_lv_nmos w=8u l=1u ng=4
* RS, rppd about 7.8 kohm (30 squares at 1 um) for Ib = 10 uA at tt
XRS ns vss vss rppd w=1u l=30u
* PMOS mirror; L = 2 um for output resistance, Vov about 0.15 V at 10 uA
XMB3 np np avdd avdd sg13_lv_pmos w=4u l=2u ng=1
XMB4 nb np avdd avdd sg13_lv_pmos w=4u l=2u ng=1
* start-up: with no bias current st is pulled up by MS2 (long, under 1 uA) and MS1 pulls np
* down, turning the PMOS mirror on; once nb rises, MS3 (sized as MB1, 10 uA) holds st near vss
XMS2 st vss avdd avdd sg13_lv_pmos w=0.15u l=20u ng=1
XMS3 st nb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMS1 np st vss vss sg13_lv_nmos w=1u l=1u ng=1

* ---------------- cascode gate bias vbc for M4C and M8C ----------------
* MCB is M4 at 1/25 the width (10 uA, M4's current density): Vsg(MCB) = Vsg(M4); RB drops
* Ib RB = 0.4 V more, so the cascodes' sources sit about 0.4 V under avdd (Vds of M4 and M8,
* against their Vdsat of about 0.19 V). Constant-gm Ib tracks the rppd in RB.
XMCB ncb ncb avdd avdd sg13_lv_pmos w=5.76u l=0.75u ng=1
* RB, rppd 40 kohm: 154 squares at 0.5 um (0.4 V: M4 keeps Vds - Vdsat > 0 at ss_cold)
XRB ncb vbc vss rppd w=0.5u l=77u
* MCS sinks 10 uA (a copy of MB1)
XMCS vbc nb vss vss sg13_lv_nmos w=2u l=1u ng=1

* ---------------- op-amp, first stage: PMOS pair at 0.40 V common mode ----------------
* tail: copy of MB3, 10 uA
XM3 tail np avdd avdd sg13_lv_pmos w=4u l=2u ng=1
* fb on the pair device of the mirror's output side (fb up, gp up, less M4 current): the
* PMOS pass device inverts, so this is the sense that makes the loop negative
* pair 5 uA a side, bodies on the tail (no body effect at 0.4 V input); W/L 2 keeps gm/Id
* about 12 /V so the compensation capacitor stays a few pF
XM1A n1a vref tail tail sg13_lv_pmos w=4u l=2u ng=1
XM1B n1 fb tail tail sg13_lv_pmos w=4u l=2u ng=1
* NMOS mirror load, L = 2 um for gain
XM2A n1a n1a vss vss sg13_lv_nmos w=2u l=2u ng=1
XM2B n1 n1a vss vss sg13_lv_nmos w=2u l=2u ng=1

* ---------------- second stage: NMOS common source, 60 uA ----------------
* XM6 is 12 x XM2 at 12 x its current (equal Vgs: no systematic offset)
XM6 gp n1 vss vss sg13_lv_nmos w=24u l=2u ng=4
* load: 6 x XM3 at 6 x its current (60 uA)
XM6P gp np avdd avdd sg13_lv_pmos w=24u l=2u ng=4
* Miller capacitor 3 pF (cap_cmim 45 x 45 um) with nulling resistor RZ about 3 kohm
* (RZ = (Cc + CL) / (gm6 Cc) with CL about 5 pF of M4, M7, M8 gates)
XCC gp cz cap_cmim w=45u l=45u
XRZ cz n1 vss rppd w=1u l=11.5u

* ---------------- pass device, copies, cascodes ----------------
* M4 and M8: W L = 108 um2 (>= 90: 3 sigma copy error under 1%), W/L 192 for Vdsat about
* 0.19 V at 250 uA, L = 0.75 um
XM4 s4 gp avdd avdd sg13_lv_pmos w=144u l=0.75u ng=12
XM8 s8 gp avdd avdd sg13_lv_pmos w=144u l=0.75u ng=12
* cascodes, one gate vbc, so that vcs on M8's drain cannot pull its copy off M4's; shorter L
* (0.5 um) for less gate cap and lower Vdsat
XM4C x vbc s4 avdd sg13_lv_pmos w=144u l=0.5u ng=12
XM8C i2 vbc s8 avdd sg13_lv_pmos w=144u l=0.5u ng=12
* M7: no cascode (vcas leaves it little drop); W/L 208 (8% over M4: the shorter L has a higher Vth) for i1 = 250 uA,
* L = 0.5 um for gate area (it does not need M4's matching)
XM7 i1 gp avdd avdd sg13_lv_pmos w=104u l=0.5u ng=8
* R: rppd 1.6 kohm, 2 um wide (6.04 squares plus two 17.5 ohm heads); body on vss
XR x rtn vss rppd w=2u l=12.08u

* estimated wire loads
* gp: 120 um of route to the gates of M4, M7, M8 (0.2 fF/um)
CWGP gp vss 24f
* x: 60 um from M4C's drain to R and to the op-amp's fb input
CWX x vss 12f
.ends dac_vi
