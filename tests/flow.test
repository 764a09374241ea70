# The flow script's reading of the router, antenna and timing reports
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests flow]
file mkdir $work
source [file join $root scripts flow.tcl]

proc case_text {name} {
    global root
    ::flow::read_file [file join $root tests cases $name]
}

# Detailed-routing violations
test flow-drc-known {each violation entry of the router's report counts} -body {
    ::flow::route_violations [case_text flow_drc_known.rpt]
} -result 3

test flow-drc-clean {an empty report is a clean route} -body {
    ::flow::route_violations [case_text flow_drc_clean.rpt]
} -result 0

test flow-drc-garbled {a report with text but no entries fails} -body {
    ::flow::route_violations [case_text flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*holds no violation entries*}

test flow-drc-missing {a missing report fails} -body {
    case_text flow_drc_nothing.rpt
} -returnCodes error -match glob -result {flow: no report *flow_drc_nothing.rpt}

# Antenna violations
test flow-antenna-known {the net count of check_antennas is read} -body {
    ::flow::antenna_violations [case_text flow_antenna_known.log]
} -result 2

test flow-antenna-twice {two antenna reports in one log fail} -body {
    ::flow::antenna_violations [case_text flow_antenna_twice.log]
} -returnCodes error -match glob -result {*reported 2 times}

test flow-antenna-missing {a log without the antenna report fails} -body {
    ::flow::antenna_violations [case_text flow_timing_known.log]
} -returnCodes error -match glob -result {*reported 0 times}

# Worst slack over the path groups
test flow-timing-known {the worst setup and hold slack over the groups} -body {
    ::flow::worst_slacks [case_text flow_timing_known.log]
} -result {setup 19.42 hold 0.31}

test flow-timing-order {the groups in the other order give the same worst} -body {
    ::flow::worst_slacks [case_text flow_timing_order.log]
} -result {setup 19.42 hold 0.31}

test flow-timing-violated {a negative slack is the worst, with its sign} -body {
    ::flow::worst_slacks [case_text flow_timing_violated.log]
} -result {setup 19.42 hold -0.12}

test flow-timing-nohold {a report without hold paths fails} -body {
    ::flow::worst_slacks [case_text flow_timing_nohold.log]
} -returnCodes error -match glob -result {*no hold slack*}

test flow-timing-garbled {a slack that is not a number fails} -body {
    ::flow::worst_slacks [case_text flow_timing_garbled.log]
} -returnCodes error -match glob -result {*slack '19,42' is not a number}

test flow-timing-empty {an empty report fails} -body {
    ::flow::worst_slacks ""
} -returnCodes error -match glob -result {*no setup slack*}

# Tools that fail
test flow-tool-fails {a tool that exits non-zero fails the script} -body {
    ::flow::run_logged [file join $work false.log] false
} -returnCodes error -match glob -result {flow: false failed*}

cleanupTests
