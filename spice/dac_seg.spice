* dac_seg.spice: one MSB segment, 16 unit sources with drains joined (16 x 15.625 uA = 250 uA)
* each unit is its own instance (m= would share one mismatch draw); in layout the 16 are
* spread over the array in common-centroid order (dac_array).
.subckt dac_seg d vcas vcs vss
xu1 d vcas vcs vss dac_unit
xu2 d vcas vcs vss dac_unit
xu3 d vcas vcs vss dac_unit
xu4 d vcas vcs vss dac_unit
xu5 d vcas vcs vss dac_unit
xu6 d vcas vcs vss dac_unit
xu7 d vcas vcs vss dac_unit
xu8 d vcas vcs vss dac_unit
xu9 d vcas vcs vss dac_unit
xu10 d vcas vcs vss dac_unit
xu11 d vcas vcs vss dac_unit
xu12 d vcas vcs vss dac_unit
xu13 d vcas vcs vss dac_unit
xu14 d vcas vcs vss dac_unit
xu15 d vcas vcs vss dac_unit
xu16 d vcas vcs vss dac_unit
.ends dac_seg
