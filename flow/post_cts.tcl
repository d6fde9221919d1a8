# TIMING REPAIR AFTER THE TREE
set ::clock_tree_built 1
source $::env(KT_DIVIDER_SDC)
# With both corners in this session the ripple clocks' latencies mix them, and repair meets hold
# misses of about 2.6 ns on the stage toggles that a session with one corner does not show. It
# leaves a few delay cells behind, which cost nothing at 1 MHz.
repair_timing_helper
detailed_placement
