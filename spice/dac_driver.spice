* dac_driver.spice: switch driver, one per current-steering switch pair
* d   data from a kit sg13g2_buf_2 on dvdd (= avdd level), may change from ~100 ps after the clk port edge
* ck  clock from dac_clkbuf, captured on its rising edge
* gp, gn  switch gates: gp follows d, gn its complement; low 0 V, high avdd
* n   1 for an LSB switch, 16 for an MSB segment switch (gate load scales with n)
*
* Structure: input inverter (db), differential transmission-gate master-slave latch
* with buffered master outputs (master open while ck low, slave open while ck high, so d is sampled at ck rise and may
* change once the master has shut: hold ~ the local ckb inverter delay), then on each side
* three inverters, the last one asymmetric: strong PMOS, weak NMOS. The rising gate is fast,
* the falling one slow, so gp and gn cross high and the switch tail never collapses.
* The two output chains start from s and sb, which the slave drives together (no inverter
* between the true and complement paths, so no built-in gp/gn skew).
* Delay matching n=1 to n=16: stages a, b, c are tapered by n^(1/3), n^(2/3), n, so each
* stage sees the same fanout for both; the latch is common and sees ka more load at n=16.
.subckt dac_driver d ck gp gn avdd vss n=1
.param ka={pwr(n,0.3333)} kb={pwr(n,0.6667)}
* local clock complement: small, it loads ck 30 times over
xckn ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xckp ckb ck avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1
* input inverter: 1.3 fF on the buf_2, the complement for the differential master
xdn db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp db d avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1
* master transmission gates, open while ck is low (d -> mb is inverted: m = db, mb = d)
xm1n m ckb db vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1p m ck db avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm2n mb ckb d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2p mb ck d avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* master keeper: weak (long L) cross-coupled pair, holds m/mb while ck is high
xk1n m mb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xk1p m mb avdd avdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xk2n mb m vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xk2p mb m avdd avdd sg13_lv_pmos w=0.3u l=0.3u ng=1
* master output inverters: the slave must be driven hard, not by the master's weak keeper
* (a keeper against a keeper through an open gate sits at mid-rail: seen in the first cut)
xo1n mo mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo1p mo mb avdd avdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xo2n mob m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo2p mob m avdd avdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* slave transmission gates, open while ck is high: s = mo = db, sb = mob = d
xs1n s ck mo vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1p s ckb mo avdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2n sb ck mob vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2p sb ckb mob avdd sg13_lv_pmos w=1u l=0.13u ng=1
* slave keeper: weak, holds s/sb while ck is low (the master is then following d)
xk3n s sb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xk3p s sb avdd avdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xk4n sb s vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xk4p sb s avdd avdd sg13_lv_pmos w=0.3u l=0.3u ng=1
* gp chain: s (= !d) -> a -> b -> c, three inversions, so gp = d
xpan pa s vss vss sg13_lv_nmos w={0.5u*ka} l=0.13u ng=1
xpap pa s avdd avdd sg13_lv_pmos w={0.8u*ka} l=0.13u ng=1
xpbn pb pa vss vss sg13_lv_nmos w={1.2u*kb} l=0.13u ng=1
xpbp pb pa avdd avdd sg13_lv_pmos w={1.2u*kb} l=0.13u ng=1
* stage c: wide PMOS for the fast rise, narrow NMOS for the slow fall (sets the crossing level)
xpcn gp pb vss vss sg13_lv_nmos w={0.3u*n} l=0.13u ng=1
xpcp gp pb avdd avdd sg13_lv_pmos w={2.4u*n} l=0.13u ng=1
* gn chain, the same from sb
xnan na sb vss vss sg13_lv_nmos w={0.5u*ka} l=0.13u ng=1
xnap na sb avdd avdd sg13_lv_pmos w={0.8u*ka} l=0.13u ng=1
xnbn nb na vss vss sg13_lv_nmos w={1.2u*kb} l=0.13u ng=1
xnbp nb na avdd avdd sg13_lv_pmos w={1.2u*kb} l=0.13u ng=1
xncn gn nb vss vss sg13_lv_nmos w={0.3u*n} l=0.13u ng=1
xncp gn nb avdd avdd sg13_lv_pmos w={2.4u*n} l=0.13u ng=1
.ends dac_driver
