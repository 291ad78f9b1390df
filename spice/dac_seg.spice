* ==============================================================================
* dac_seg.spice: one MSB segment of 16 unit sources
* ==============================================================================
.subckt dac_seg d vcas vcs vss
* each unit its own instance: copies made with m share one mismatch draw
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
