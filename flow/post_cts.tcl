# the flow has unset SDC_FILE by now, so the path comes under a name of its own
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
