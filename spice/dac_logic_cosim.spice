* ==============================================================================
* dac_logic_cosim.spice: synthesised dac_logic through d_cosim in Icarus
* ==============================================================================
.subckt dac_logic_cosim clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 dvdd vss
* analog to digital: threshold at half the logic supply, 1 ps so the clock edge is not moved.
* dvdd here is a .param that the deck must set: signoff passes no parameter to a subcircuit.
aadc [clk rst_n d0 d1 d2 d3 d4 d5 d6 d7] [dclk drst dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7] dlc_adc
.model dlc_adc adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1e-12 fall_delay=1e-12)

* the logic: inputs in port order (clk, rst_n, d[7:0] msb first), outputs q[29:0] msb first.
* The kit's Verilog cells have no delay, so the outputs carry the output flop's clk-to-Q from
* the fast Liberty (sg13g2_dfrbpq_1, 105.8 and 106.0 ps), the earliest arrival, at every
* corner. The vvp is built by `make -C rtl cosim`, found from $ROOT.
acore [dclk drst dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [qd29 qd28 qd27 qd26 qd25 qd24 qd23 qd22 qd21 qd20 qd19 qd18 qd17 qd16 qd15 qd14 qd13 qd12 qd11 qd10 qd9 qd8 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0] dlc_core
.model dlc_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dac_logic_cosim.vvp"] delay=106e-12

* digital to analog: 50 ps edges into the buffers
adac [qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29] [qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 qa16 qa17 qa18 qa19 qa20 qa21 qa22 qa23 qa24 qa25 qa26 qa27 qa28 qa29] dlc_dac
.model dlc_dac dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=50e-12 t_fall=50e-12)

* kit output buffers, transistor level on dvdd; the deck includes sg13g2_stdcell.spice
xb0 q0 qa0 dvdd vss sg13g2_buf_2
xb1 q1 qa1 dvdd vss sg13g2_buf_2
xb2 q2 qa2 dvdd vss sg13g2_buf_2
xb3 q3 qa3 dvdd vss sg13g2_buf_2
xb4 q4 qa4 dvdd vss sg13g2_buf_2
xb5 q5 qa5 dvdd vss sg13g2_buf_2
xb6 q6 qa6 dvdd vss sg13g2_buf_2
xb7 q7 qa7 dvdd vss sg13g2_buf_2
xb8 q8 qa8 dvdd vss sg13g2_buf_2
xb9 q9 qa9 dvdd vss sg13g2_buf_2
xb10 q10 qa10 dvdd vss sg13g2_buf_2
xb11 q11 qa11 dvdd vss sg13g2_buf_2
xb12 q12 qa12 dvdd vss sg13g2_buf_2
xb13 q13 qa13 dvdd vss sg13g2_buf_2
xb14 q14 qa14 dvdd vss sg13g2_buf_2
xb15 q15 qa15 dvdd vss sg13g2_buf_2
xb16 q16 qa16 dvdd vss sg13g2_buf_2
xb17 q17 qa17 dvdd vss sg13g2_buf_2
xb18 q18 qa18 dvdd vss sg13g2_buf_2
xb19 q19 qa19 dvdd vss sg13g2_buf_2
xb20 q20 qa20 dvdd vss sg13g2_buf_2
xb21 q21 qa21 dvdd vss sg13g2_buf_2
xb22 q22 qa22 dvdd vss sg13g2_buf_2
xb23 q23 qa23 dvdd vss sg13g2_buf_2
xb24 q24 qa24 dvdd vss sg13g2_buf_2
xb25 q25 qa25 dvdd vss sg13g2_buf_2
xb26 q26 qa26 dvdd vss sg13g2_buf_2
xb27 q27 qa27 dvdd vss sg13g2_buf_2
xb28 q28 qa28 dvdd vss sg13g2_buf_2
xb29 q29 qa29 dvdd vss sg13g2_buf_2
.ends dac_logic_cosim
