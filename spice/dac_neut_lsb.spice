* ==============================================================================
* dac_neut_lsb.spice: cross-coupled neutralisation devices of an LSB switch pair
* ==============================================================================
.subckt dac_neut_lsb gp gn outp outn vss
* The LSB pair's share of dac_neut_msb's neutralisation, 0.27 fF from each gate to the other
* output, so that an LSB unit and an MSB unit keep one step shape and one gate load (a
* neutralised MSB alone moved the LSB-to-MSB skew at the output from -1.6 to -10 ps at tt).
* A kit cap_cmim is at least 2 fF, so each is an NMOS with drain and source on the output:
* its two overlaps, about 0.59 fF/um each, give 0.27 fF at W = 0.23 um. The gate sits at
* 0 or 1.2 V against a 1.0 to 1.2 V output, below threshold either way, so no channel
* forms and only the overlaps and the two junctions (about 0.1 fF) load the output.
xdp outn gp outn vss sg13_lv_nmos w=0.23u l=0.13u ng=1
xdn outp gn outp vss sg13_lv_nmos w=0.23u l=0.13u ng=1
.ends dac_neut_lsb
