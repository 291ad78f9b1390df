* ==============================================================================
* dac_unit.spice: one cascoded unit current source, 15.625 uA
* ==============================================================================
.subckt dac_unit d vcas vcs vss
* targets at ss_cold: tail ~0.45-0.5 V, Vdsat,cs <= 0.15 V and Vdsat,cas <= 0.10 V, 40 mV
* margin each
* M1 source: W/L = 10/3 (2 fingers of 5 um). WL = 30 um2 for matching: gm/Id about 12-13 /V,
*   sigma(I)/I = sqrt((13 x 3.9 mV)^2 + 0.5%^2)/sqrt(30) = 0.94% (<= 1.2%).
*   W/L 3.3: PSP vdss measured 0.183 V at tt, 0.147 V at ss -40 C and up to 0.21 V at 85 C
*   (linearity bench), over the 0.15 V planned at 85 C; the margin is read at every corner.
*   L = 3 um also gives the source a high ro under the cascode.
xm1 mid vcs vss vss sg13_lv_nmos w=10u l=3u ng=2
* M2 cascode: W/L = 12/0.5 (2 fingers of 6 um), near weak inversion (gm/Id about 22 /V)
*   so Vdsat (vdss) is 0.099 V at ss -40 C with its source at 0.19 V (<= 0.10 V);
*   short L keeps the gate and mid-node capacitance small; its mismatch is divided by its gain.
xm2 d vcas mid vss sg13_lv_nmos w=12u l=0.5u ng=2
.ends dac_unit
