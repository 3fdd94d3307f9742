# POWER AT THE TYPICAL CORNER
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# The data inputs are held through a run. Any input activity is carried
# through the window arithmetic without glitch filtering and reads tens of mW.
set data_inputs [delete_from_list [all_inputs] [get_ports {clk div_clk}]]
set_power_activity -input_ports $data_inputs -density $::env(INPUT_DENSITY)
report_power -digits 4 > $::env(REPORTS_DIR)/6_power_typical.rpt
