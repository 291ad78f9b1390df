# ==============================================================================
# ports.tcl: slack of the input and output groups of the routed dac_logic
# ==============================================================================
# openroad -exit -no_init flow/ports.tcl, with RESULTS set (make flow-ports); for the
# datasheet's setup and hold of the data port, outside CI.
set results $::env(RESULTS)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "== inputs $check $corner"
    report_checks -from [all_inputs] -path_delay $delay -scenes $corner -format slack_only -digits 4
    puts "== outputs $check $corner"
    report_checks -to [all_outputs] -path_delay $delay -scenes $corner -format slack_only -digits 4
  }
}
