# Design failures

Each entry is a failure met while the first cut was built, with its cause and fix.

| block | failure | cause | fix |
|---|---|---|---|
| dac_vi | the V-to-I loop latched to a rail | fb went to the op-amp's inverting input, and the PMOS pass device inverts again, so the loop was positive | fb goes to the input device on the mirror's output side |
| dac_vi | M4's Vds only 14 mV above Vdsat at ss_cold | the cascode gate bias resistor (25 kohm) left the cascode sources too low | bias resistor raised to 40 kohm (0.4 V drop) |
| dac_vi | M7 gave 233 uA instead of 250 uA | at L = 0.5 um the shorter device has a higher threshold than M4 at 0.75 um | M7 widened from 96 to 104 um |
| startup bench | a loop around `reset` and a second `tran` lost its counter | each analysis opens a new plot, and the vector went with the old one | the two ramps are written out in sequence, results carried in `set` variables |
| dac_driver | the latch sat at mid-rail and the whole converter held its power-up code in the first steps run | the master's weak keeper fought the slave's keeper through the open transmission gate | buffered master outputs drive the slave |
| dac_driver | transmission gates did not pass data | drain, source and gate were swapped (the kit device's order is d g s b) | terminals reordered |
| dac_clkbuf | hold margin at the latch was thin | the first stage was too small, 127 ps from the clk port to ck | first stage widened, 93 ps at tt |
| logic | Yosys `check -assert` found undriven outputs | the Liberty cells were read without pin directions | `read_liberty -lib` before synthesis |
| logic | Icarus could not elaborate the flops | the kit's cell models need the primitives file (`ihp_dff_r`) | sg13g2_udp.v added to the build |
| linearity bench | nutmeg rejected `min(a, b)` | it has no two-argument min or max | written as (a + b - abs(a - b)) / 2 |
| linearity bench | the all-off repeat read 0 ppm too easily | `$&` prints six digits | the repeat compares the branch currents of the two operating-point plots directly |
| sfdr bench | ngspice found no dac_vi | a command bench's netlist holds only its listed cell | the bench includes the other leaf schematics and the logic wrapper itself |
