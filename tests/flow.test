package require tcltest 2.5
namespace import ::tcltest::*

set flow_root [file dirname [file dirname [file normalize [info script]]]]
set flow_cases $flow_root/tests/cases/logic
source $flow_root/benches/flow.tcl

proc flow_case {name} {
    return [flow::read_text $::flow_cases/$name]
}

# SLACK
test flow-1.1 {known report: hold is the worst at both corners} -body {
    set slacks [flow::corner_slacks [flow_case flow_slack.rpt]]
    list [flow::worst_slack $slacks slow] [flow::worst_slack $slacks fast]
} -result {0.8172 0.1036}

test flow-1.2 {the worst is found whichever kind comes first, and a violation stays negative} -body {
    set slacks [flow::corner_slacks [flow_case flow_slack_mixed.rpt]]
    list [flow::worst_slack $slacks slow] [flow::worst_slack $slacks fast]
} -result {-0.2480 -0.3300}

test flow-1.3 {a corner missing from the report fails} -body {
    flow::worst_slack [flow::corner_slacks [flow_case flow_slack_one_corner.rpt]] fast
} -returnCodes error -result {no timing of corner fast}

test flow-1.4 {a corner with no hold path fails} -body {
    flow::worst_slack [flow::corner_slacks [flow_case flow_slack_no_hold.rpt]] fast
} -returnCodes error -result {corner fast has no hold path}

test flow-1.5 {a report cut inside a table fails} -body {
    flow::corner_slacks [flow_case flow_slack_truncated.rpt]
} -returnCodes error -match glob -result {*without its slack row*}

test flow-1.6 {an empty report fails} -body {
    flow::worst_slack [flow::corner_slacks ""] slow
} -returnCodes error -result {no timing of corner slow}

# ROUTING VIOLATIONS
test flow-2.1 {the count after the last iteration is taken} -body {
    flow::route_violations [flow_case flow_route_clean.txt] ""
} -result 0

test flow-2.2 {violations left by the router are counted} -body {
    flow::route_violations [flow_case flow_route_dirty.txt] [flow_case flow_route_dirty.rpt]
} -result 2

test flow-2.3 {a report that disagrees with the log fails} -body {
    flow::route_violations [flow_case flow_route_clean.txt] [flow_case flow_route_dirty.rpt]
} -returnCodes error -match glob -result {*counts 0 violations, its report holds 2}

test flow-2.4 {a routing log that stops before its count fails} -body {
    flow::route_violations [flow_case flow_route_cut.txt] ""
} -returnCodes error -result {the routing log has no violation count}

# DERATE
test flow-3.1 {both derates present} -body {
    flow::check_derate [flow_case flow_derate.sdc]
} -result {}

test flow-3.2 {a missing late derate fails} -body {
    flow::check_derate [flow_case flow_derate_late_missing.sdc]
} -returnCodes error -match glob -result {*late derate*}

test flow-3.3 {a missing file fails} -body {
    flow::read_text $flow_cases/no_such.rpt
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
