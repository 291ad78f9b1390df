* dac_switch.spice: NMOS differential steering pair for one LSB unit (n=1) or one segment (n=16)
* gp drives the device to outp, gn the one to outn; bulk = vss.
* The MSB pair is the LSB pair at 16x width and fingers (one device each side, same density).
.subckt dac_switch tail gp gn outp outn vss n=1
* W/L = 6/0.2 a unit (3 fingers of 2 um): near weak inversion, gm/Id about 20 /V,
*   Vov <= 50 mV, so Vgs at ss_cold (1.08 V gate, body 0.5 V) is about 0.56 V and the
*   tail sits near 0.5 V, over the 0.33 V that source and cascode need.
*   L = 0.2 um, not 0.13 um: less reverse short-channel Vth rise (+50 mV at 0.13 um).
*   Off side: gate 0.25 V against a 0.5 V tail, Vgs = -0.25 V, leakage far below 1 ppm.
*   Saturation at ff_hot: out low 0.84 V, tail about 0.6 V, Vds 0.24 V against vdss about 0.1 V.
xmp outp gp tail vss sg13_lv_nmos w={n*6u} l=0.2u ng={n*3}
xmn outn gn tail vss sg13_lv_nmos w={n*6u} l=0.2u ng={n*3}
.ends dac_switch
