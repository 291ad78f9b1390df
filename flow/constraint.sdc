# ==============================================================================
# constraint.sdc: dac_logic at 1 GS/s, stock flow, slow and fast corners
# ==============================================================================
# Times in ns, loads in pF (the kit's Liberty units).

# ---- Driver latch at the q outputs ----
# The latch takes q at ck = clk + t_clkbuf. Its setup and hold referred to the clk port, worst
# over the five analog corners, each corner's latch against its own dac_clkbuf (latch bench,
# analysis/post_latch.py): setup - t_clkbuf is 117.9 ps at ss_cold (218.8 - 100.8), and
# t_clkbuf + hold 46.65 ps at ss_cold (100.84 - 54.19); CI run of commit 2a255dd.
# The rows latch_port_setup and latch_port_hold hold the circuit to these two bounds.
# q settled this long before the clk edge
set t_port_setup 0.130
# q held this long after the clk edge
set t_port_hold 0.060

# ---- Clock ----
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]

# ---- Inputs ----
# d and rst_n change at the falling clock edge
set inputs [list {*}[get_ports d*] [get_ports rst_n]]
set_input_delay [expr {0.5 * $clk_period}] -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# ---- Outputs ----
set_output_delay -max $t_port_setup -clock clk [get_ports q*]
set_output_delay -min [expr {-$t_port_hold}] -clock clk [get_ports q*]
# driver input and its route (estimate)
set_load 0.010 [get_ports q*]

# ---- Derate ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05
