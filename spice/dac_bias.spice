* dac_bias.spice: cascode gate bias of the current-source array, and decoupling.
* M5, a diode fed by i1 (250 uA = 16 Iunit), narrower than the 16 unit cascodes it stands
* for, so that vcas = Vgs,cas + Vds,cs with Vds,cs = Vdsat,cs + 40 mV.
* vcs is set by the replica units in dac_array (fed by i2); here it is only decoupled.
* Ports: i1 vcas vcs avdd vss
.subckt dac_bias i1 vcas vcs avdd vss
* M5: L = 0.5 um as the unit cascode; width set so that Vgs5 at 250 uA exceeds the cascode's
* Vgs (at 15.625 uA, with body effect) by Vdsat,cs + 40 mV
XM5 i1 i1 vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* i1 and vcas are one node (the diode's drain and gate); RJ stands for the metal strap
RJ i1 vcas 1m
* decoupling, 5 pF each (cap_cmim 58 x 58 um): holds vcas and vcs against the switches' kick-back
XC1 vcas vss cap_cmim w=58u l=58u
XC2 vcs vss cap_cmim w=58u l=58u
* estimated wire loads: 200 um of route each to the array (0.2 fF/um)
CWCAS vcas vss 40f
CWCS vcs vss 40f
.ends dac_bias
