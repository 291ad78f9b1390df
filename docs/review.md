# Design review: the project's table

The plan was reviewed before design work, and a second reading of the plan added case R2-1. Each
finding below names the test or run in this project that answers it, and its state after the
first landing. Figures are from the schematic at the typical corner unless the row says more.

| id | finding | test or run | state |
|---|---|---|---|
| DR-1 | replica counted twice | replica only in dac_array; linearity `fs_error_pct` at every corner | answered by the bench; LVS waits for the drawn array |
| DR-2 | start-up row measured the bench's vref filter | startup prints `vref_settle_ns` beside `settle_us`; 1 kohm and 20 pF in every bench | answered |
| DR-3 | linearity states could come from different dies | linearity sets its 32 states by `alter` and `op`, repeats the all-off state and prints `dr3_repeat_ppm` | answered |
| DR-4 | hold race between logic and driver latch | wrapper delays the logic outputs by the fast Liberty clk-to-Q (106 ps); steps `code_errors` | answered by steps; the flow's hold slack waits for the stock flow |
| DR-5 | PMOS copies cannot hold M4's Vds | cascodes on M4 and M8; loop prints M7 and cascode saturation margins | answered; the M4 cascode margin is 52 mV at ff_hot |
| DR-6 | start-up with the clock running | startup holds the full-scale load with no clock; steps holds the clock low 5 ns | answered |
| DR-7 | switch saturation worst case at ff_hot | linearity prints `sw_vds_margin_mv` at full scale; every row at ff_hot | answered by the bench |
| DR-8 | full scale judged without mismatch | fullscale row with 16 samples at every corner | answered by the locked row |
| DR-9 | headroom under the switch at ss_cold | linearity prints `cs_vds_margin_mv` and `cas_vds_margin_mv` at every corner | open: the current-source margin is below the 40 mV target (see the datasheet) |
| DR-10 | matching target too tight for the area | linearity prints `lsb_spread_pct`; dnl and inl rows with 16 samples | answered by the bench |
| DR-11 | CI did not fit | `.ci/run` prints each bench's wall time | answered |
| R2-1 | a 70% crossing can turn both switches off at ss_cold | the driver bench prints `cross_pct_lsb` and `cross_pct_msb` at every corner | open: the tail's minimum voltage during switching is not yet bound by a row |
