# POWER AT THE TYPICAL CORNER FROM SIMULATED ACTIVITY
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Every pin of the routed netlist is in the record, so none is left to default
# or propagated activity.
read_vcd -scope power_tb/dut $::env(VCD_FILE)
report_activity_annotation > $::env(REPORT_FILE).annotation

# A pin of the clock network takes its activity from the clock's period, even
# where the record says it never moved. The clocks are deleted once the record is
# read, so every pin, gated clocks and stopped clocks included, keeps its
# recorded activity.
foreach clock [all_clocks] {
    delete_clock $clock
}
report_power -digits 4 > $::env(REPORT_FILE)
