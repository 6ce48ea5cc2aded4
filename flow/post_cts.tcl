# constraints read again against the built tree before timing repair
set ::clock_tree_built 1
source $::env(SEARCH_LOGIC_SDC)
repair_timing_helper

# downsizing where the slack allows, because every transistor of the logic costs time in the
# whole-circuit runs
repair_timing -recover_power 100 -match_cell_footprint -verbose
detailed_placement
