# REPAIR AGAINST THE BUILT TREE
# SDC_FILE is no longer set in this stage, so the hook reads the flow's own name for it.
set ::clock_tree_built 1
source $::env(CAL_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
