* ==============================================================================
* dac_bias.spice: cascode gate bias and decoupling of the array
* ==============================================================================
.subckt dac_bias vcas vcs avdd vss
* M5: diode on vcas fed by dac_vi's i1 (250 uA = 16 Iunit). L = 0.5 um as the unit cascode;
* narrower than the 16 cascodes it stands for, so that Vgs5 at 250 uA exceeds the cascode's
* Vgs (at 15.625 uA, with body effect) by Vdsat,cs + 40 mV
XM5 vcas vcas vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* decoupling, 5 pF each (cap_cmim 58 x 58 um): holds vcas and vcs against the switches' kick-back.
* vcs is set by the replica in dac_array and only decoupled here.
XC1 vcas vss cap_cmim w=58u l=58u
XC2 vcs vss cap_cmim w=58u l=58u
* estimated wire loads: 200 um of route each to the array (0.2 fF/um)
CWCAS vcas vss 40f
CWCS vcs vss 40f
.ends dac_bias
