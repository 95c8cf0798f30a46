# the flow drops SDC_FILE after synthesis, so the path comes as SAR_CTRL_SDC
read_sdc $::env(SAR_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
