# synth.tcl: dac_logic onto sg13g2_stdcell at the typical Liberty.
# yosys -c synth.tcl, run from rtl/; the Makefile sets LIB (Liberty) and OUT (netlist).
yosys -import
set lib $::env(LIB)
set out $::env(OUT)
read_liberty -lib $lib
read_slang dac_therm4.sv dac_logic.sv --top dac_logic
hierarchy -check -top dac_logic
synth -top dac_logic -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# constants (none expected) go to tie cells, not to bare 1'b0/1'b1
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $::env(STAT) stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
