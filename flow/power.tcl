read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

read_vcd -scope tb_power/dut $::env(FLOW_VCD)
report_activity_annotation
report_power -digits 6
report_cell_usage
