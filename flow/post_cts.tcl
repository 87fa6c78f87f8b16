# eurus-span: run by ORFS after clock-tree synthesis (POST_CTS_TCL, flow/config.mk). The tree is built:
# the SDC is sourced again so that its clocks are propagated and its port budgets are timed against the
# tree, then setup and hold are repaired at both corners and the placement legalised
# (signoff help closing: SKIP_CTS_REPAIR_TIMING = 1 with this hook).
set ::clock_tree_built 1
source $::env(EURUS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
