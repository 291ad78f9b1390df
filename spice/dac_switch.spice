* ==============================================================================
* dac_switch.spice: NMOS differential steering pair, LSB or segment
* ==============================================================================
.subckt dac_switch tail gp gn outp outn vss n=1
* The MSB pair is 16 copies (m=n) of the LSB pair, as drawn (unit cells), so its gate load and
* its share of the output node are exactly 16 LSB pairs (the kit's overlap fringe and
* junction terms are per finger). The copies share one mismatch draw: a switch offset moves
* only the tail, which the cascode divides by its gain.
* W/L = 1.5/0.2 a unit, 2 fingers of 0.75 um (even count: one shared drain strip, ad = 0.19 um x W).
*   Output node: cgdol + cjd = 1.07 fF a unit device, 255 units a side = 0.27 pF, so with
*   0.55 pF cmim (cap wcs), rsil, 10 fF of wire and the neutralisation devices (dac_neut_lsb,
*   dac_neut_msb, 78 fF a side at ss_hot) the node stays under 0.9 pF (896 fF at ss_hot).
*   Headroom, ss_cold: tail 0.43 V at 15.6 uA (Vgs 0.65 V with body effect), over the
*   0.29 V that cascode (source 0.19 V, vdss 0.10 V) needs.
*   Saturation, ff_hot: output low 0.84 V, tail 0.59 V, Vds - vdss = 60 mV.
*   L = 0.2 um, not 0.13 um: the reverse short-channel Vth rise at 0.13 um costs 50 mV of tail.
*   Off side: gate 0 V against a 0.43 to 0.6 V tail, leakage far below 1 ppm.
xmp outp gp tail vss sg13_lv_nmos w=1.5u l=0.2u ng=2 m={n}
xmn outn gn tail vss sg13_lv_nmos w=1.5u l=0.2u ng=2 m={n}
.ends dac_switch
