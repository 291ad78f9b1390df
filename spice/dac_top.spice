* ==============================================================================
* dac_top.spice: logic, analog core and output loads
* ==============================================================================
.subckt dac_top d0 d1 d2 d3 d4 d5 d6 d7 rst_n clk vref outp outn avdd dvdd vss

* input register, decoders and output register on dvdd
xlogic clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 dvdd vss dac_logic_cosim

* analog core
xcore q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29
+ clk vref outp outn avdd vss dac_core

* rsil loads to avdd
xload outp outn avdd avdd vss dac_load
.ends dac_top
