# Logic power at the typical corner

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(TYP_LIB_FILES) {
  read_liberty $library
}
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Take DIV at the reference rate, as in lock, and let every other net toggle on one REF cycle in ten
create_clock -name DIV -period 31.25 [get_ports div]
set_power_activity -global -activity 0.1 -duty 0.5 -clock [get_clocks REF]

# Write the total with its parts
set power [sta::design_power [sta::cmd_scene]]
set figures [open $::env(REPORTS_DIR)/power.rpt w]
puts $figures [format "power_mw typical %.4f" [expr {[lindex $power 3] * 1e3}]]
puts $figures [format "internal_mw typical %.4f" [expr {[lindex $power 0] * 1e3}]]
puts $figures [format "switching_mw typical %.4f" [expr {[lindex $power 1] * 1e3}]]
puts $figures [format "leakage_mw typical %.4f" [expr {[lindex $power 2] * 1e3}]]
close $figures
report_power -digits 4
