# maesteer: 8-bit 1 GS/s segmented current-steering transmit DAC on IHP SG13G2

maesteer is an 8-bit, 1 GS/s current-steering DAC for the baseband of a sub-6 GHz transmitter,
built on the sg13_lv devices of IHP SG13G2 (1.08 to 1.32 V, -40 to 85 C). It delivers 4 mA
differential full scale into on-chip 50 ohm rsil loads. The code is split 4+4: the upper nibble
drives 15 segments of 16 unit sources and the lower nibble 15 single units, each through a
thermometer decoder in standard cells. NMOS differential switches are driven by a latched
high-crossing-point driver, so both switches of a pair are never off together: a precharged
slave evaluates only when its output must change, and a cross-coupled NAND pair raises one
gate before it lets the other fall (crossing at 85 to 90% of the swing). The unit-source
array is drawn (layout/dac_array.tcl) and every bench simulates its extracted netlist. The architecture is
ported from 'Design of 8-bit 2 GHz Current-Steering DAC' to 130 nm: the clock drops from 2 GS/s
to 1 GS/s because the lv devices are slower, and the unit sources are sized for matching rather
than speed.

## 1. Block diagram

```
 d[7:0] --> input register (8 DFF, async reset to code 128)
             |-> d[7:4] -> 4-to-15 thermometer -> th_m[14:0] -+-> output register (30 DFF)
             '-> d[3:0] -> 4-to-15 thermometer -> th_l[14:0] -'        | dvdd, sg13g2_stdcell
 clk --+------------------------------------------------------------------'
       '-> dac_clkbuf --ck, ckb--> 30 x dac_driver (latch on clk rise, NAND-pair outputs) avdd
                               | gp, gn
                           30 x dac_switch (NMOS pair; MSB pair 16x the LSB pair)
                               | tail
 vref -> dac_vi --i1,i2--> dac_bias --vcas--> dac_array (15 LSB units, 15 segments of 16,
                 i2 ------------------vcs-->            16 replica units on vcs)
                               outp/outn <- 2 x dac_load (rsil 50 ohm to avdd)
```

A code taken by the input register at clock edge n is decoded into the output register at n+1
and latched by the drivers at n+2.

## 2. Results

The table below gives each row's worst figure over the five corners (tt; ss_hot, ss and 1.08 V
at 85 C; ss_cold, ss and 1.08 V at -40 C; ff_cold, ff and 1.32 V at -40 C; ff_hot, ff and 1.08 V
at 85 C), with its corner. Every figure comes from ngspice on the schematic blocks with the
extracted dac_array (Magic, capacitance only), from the run named in the last column: the
`signoff run signoff/dac.toml` of a clean clone (CI) on the committed tree, or, for the linearity
and loop rows, `signoff sim signoff/dac.toml linearity` and `... loop` on the committed tree
after two bench repairs that CI found (the linearity bench's first operating point and the
loop bench's probe of the drawn replica unit). Linearity rows hold 16 fixed-seed mismatch samples a corner.

| row | limit | worst figure | corner | state | run |
|---|---|---|---|---|---|
| dnl | <= 0.5 LSB | 0.138 LSB | ss_cold | met | linearity, 80 samples |
| inl | <= 0.75 LSB | 0.227 LSB | ss_cold | met | linearity, 80 samples |
| fullscale | -3 to +3 % | +1.54 % | ff_hot | met | linearity, 80 samples |
| settling | <= 0.9 ns | 3.64 ns (0.666 to 0.897 ns at the other four) | ff_cold | missed | CI, steps |
| function | 0 codes | 5 codes (1 at ss_cold and ff_hot, 0 at tt and ff_cold) | ss_hot | missed | CI, steps |
| function_typical | <= 0.5 LSB | 0.241 LSB | tt | met | CI, ramp |
| sfdr | >= 45 dBc | 61.5 dBc (62.4 to 63.1 at the others) | ff_hot | met | CI, sfdr |
| power | <= 14 mW | 8.09 mW | tt | met | CI, sfdr |
| phase_margin | >= 55 deg | 82.95 deg | ff_hot | met | loop, five corners, after its replica probe took the drawn array's names |
| startup | <= 2 us | 0.165 us | ss_hot | met | CI, startup |
| tail_minimum (project) | >= 0.25 V | 0.411 V | ss_cold | met | CI, steps |
| cascode_margin (project) | >= 0 mV | 70.9 mV | ss_hot | met | CI, steps |
| driver_skew (project) | <= 10 ps | 0.014 ps | ss_cold | met | CI, driver |
| segment_spread (dac_array, project) | <= 3 % | 1.3e-12 % (no mismatch) | tt | met | `signoff run signoff/dac_array.toml` |
| settling_fast (stretch) | <= 0.6 ns | 3.64 ns | ff_cold | missed | CI, steps |
| model_agreement, logic rows | | not built | | pending | |

The full-scale current is 3.59 to 4.51 mA over the corners (reported, not bound). dac_array has no
DRC error and matches its schematic in LVS (`signoff run signoff/dac_array.toml`). The rows that
are missed or not built stand in signoff/pending with their reasons; doc/failures.md holds each
failure met on the way and what was tried.

## 3. Use

Two commands do all the set-up on a fresh machine with the tools listed below:

| command | what it does |
|---|---|
| `make` | builds the logic and the array layout, runs the SFDR record at tt and writes its spectrum to doc/sfdr_tt.png |
| `make check` | builds from source, runs the tests, then `signoff run` on every configuration in signoff/ |

`make crossings` (outside CI) runs the shortest bench of each block at the supply, temperature and
passive crossings that the five corners leave out, and writes doc/crossings.md.

The project needs `signoff`, the sign-off command of this machine. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not yet met and every part not yet built.
Other tools: ngspice 45, Yosys, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT, Python 3
with numpy, pytest and matplotlib (matplotlib is installed from PyPI by .ci/run).

## 4. Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; dac_core and dac_top are the levels above |
| rtl/ | dac_logic.sv, the thermometer decoder, the Yosys script and the Icarus build for d_cosim |
| benches/ | ngspice decks; chain.py writes the steps and ramp decks and the sfdr command bench's deck |
| analysis/ | INL and DNL by endpoint fit, SFDR of a coherent record, settling time, and the post scripts |
| signoff/ | dac.limits.toml (the specification's limits, locked), dac.toml, pending |
| layout/ | the Magic script of dac_array, its picture, and the netlist fold that the benches simulate |
| doc/ | design review, design failures, crossings table, plots |
