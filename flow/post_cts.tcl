# the port budgets count from the built tree, so the sdc is read again before repair. SDC_FILE is
# erased by this stage, so the flow passes it as SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
