# timing repair once the tree is built, with port delays against its mean arrival
set ::clock_tree_built 1
source $::env(SLAB_SDC)
repair_timing_helper
detailed_placement
