# Final timing of the routed block at one corner; the antenna check at the slow one
# env: FLOW_RESULTS, SLAB_SDC, SLAB_LIBERTY, SLAB_CORNER
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(SLAB_LIBERTY)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# the SDC carries the 5 % derates and the port delays against the built tree
set ::clock_tree_built 1
read_sdc $::env(SLAB_SDC)

check_setup -verbose
report_checks -path_delay min_max -group_path_count 1 -format end
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

if {$::env(SLAB_CORNER) eq "slow"} {
    check_antennas
}
