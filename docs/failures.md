# Design failures

Each entry is a failure met while the first cut was built, with its cause and fix.

| block | failure | cause | fix |
|---|---|---|---|
| dac_vi | the V-to-I loop latched to a rail | fb went to the op-amp's inverting input, and the PMOS pass device inverts again, so the loop was positive | fb goes to the input device on the mirror's output side |
| dac_vi | M4's Vds only 14 mV above Vdsat at ss_cold | the cascode gate bias resistor (25 kohm) left the cascode sources too low | bias resistor raised to 40 kohm (0.4 V drop) |
| dac_vi | M7 gave 233 uA instead of 250 uA | at L = 0.5 um the shorter device has a higher threshold than M4 at 0.75 um | M7 widened from 96 to 104 um |
| startup bench | a loop around `reset` and a second `tran` lost its counter | each analysis opens a new plot, and the vector went with the old one | the two ramps are written out in sequence, results carried in `set` variables |
