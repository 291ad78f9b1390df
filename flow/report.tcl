# ==============================================================================
# report.tcl: routed dac_logic, slack at each corner and power at typical
# ==============================================================================
# openroad -exit -no_init report.tcl, with RESULTS and REPORTS set (flow/run.sh).
# Reads the flow's final database, constraints and extraction again, with the typical
# Liberty beside the flow's two corners, and writes 6_corners.rpt (sections the flow
# bench reads) and 6_corners_paths.rpt (the worst paths).
set results $::env(RESULTS)
set reports $::env(REPORTS)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners slow fast typ
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# random codes: each input bit toggles every other cycle
set_power_activity -input -activity 0.5

set figures $reports/6_corners.rpt
set paths $reports/6_corners_paths.rpt
set handle [open $figures w]
puts $handle "# worst slack of each path group (ns), then power (W)"
close $handle
set handle [open $paths w]
close $handle
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set handle [open $figures a]
    puts $handle "== $check $corner"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $figures
    report_checks -path_delay $delay -scenes $corner -digits 4 >> $paths
  }
}
set handle [open $figures a]
puts $handle "== power typ"
close $handle
report_power -scene typ -digits 6 >> $figures
