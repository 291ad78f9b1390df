* ==============================================================================
* dac_neut_msb.spice: cross-coupled neutralisation capacitors of an MSB switch pair
* ==============================================================================
.subckt dac_neut_msb gp gn outp outn
* At each switching edge gp rises and gn falls; through the switches' gate-drain overlap
* (about 0.7 fF a unit device, 11 fF an n = 16 side) both edges push vout the same way, and
* that wrong-way charge grows with the number of pairs switching, so the output node's move
* in the gate edges bends large steps (the d|d| part of a step's period-mean error). A
* capacitor from each gate to the other output cancels part of it in the differential output.
* cap_cmim 1.65 x 1.65 um: 4.4 fF at tt (0.27 fF a unit, about 0.39 of the overlap), 4.8 fF
* at cap wcs. With dac_neut_lsb on the LSB pairs at the same share a unit, the output node
* at ss_hot goes from 818 fF to under the 0.9 pF budget.
* Top plate (PLUS) on the output, so the bottom plate's substrate share loads the gate.
xcp outn gp cap_cmim w=1.65u l=1.65u
xcn outp gn cap_cmim w=1.65u l=1.65u
.ends dac_neut_msb
