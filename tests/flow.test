# Tests of the flow's violation counts and slack
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. flow flow.tcl]
source [file join [file dirname [info script]] helpers.tcl]

proc slack_report {lines} {
    return [write_case "max_delay/setup group clk\n\n[join $lines \n]\n"]
}

proc lyrdb {items} {
    return [write_case "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n  <category>\n   <name>M1.b</name>\n  </category>\n </categories>\n$items</report-database>\n"]
}

set marker "  <item>\n   <category>'M1.b'</category>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value>\n   </values>\n  </item>\n"

# router markers
test route-known {three router markers} -body {
    flow::route_violations [write_case "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\nviolation type: Metal Spacing\n\tsrcs: net3\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal3\nviolation type: Cut Spacing\n\tsrcs: net4\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Via1\n"]
} -result 3

test route-empty {an empty report of a clean routing is zero} -body {
    flow::route_violations [write_case ""]
} -result 0

test route-garbled {a line of no known form fails} -body {
    flow::route_violations [write_case "violation type: Short\nsomething else\n"]
} -returnCodes error -match glob -result {*unparsed line*}

test route-missing {a missing report fails} -body {
    flow::route_violations [file join [temporaryDirectory] no_route.rpt]
} -returnCodes error -match glob -result {*missing*}

# KLayout markers
test drc-known {two KLayout markers} -body {
    flow::drc_violations [lyrdb " <items>\n$marker$marker </items>\n"]
} -result 2

test drc-clean {an empty list of items is zero} -body {
    flow::drc_violations [lyrdb " <items>\n </items>\n"]
} -result 0

test drc-no-items {a database without its list of items fails} -body {
    flow::drc_violations [lyrdb ""]
} -returnCodes error -match glob -result {*no list of items*}

test drc-not-database {a file that is no report database fails} -body {
    flow::drc_violations [write_case "Number of DRC errors: 0\n"]
} -returnCodes error -match glob -result {*not a KLayout report database*}

test drc-missing {a missing database fails} -body {
    flow::drc_violations [file join [temporaryDirectory] no_drc.lyrdb]
} -returnCodes error -match glob -result {*missing*}

# antenna checks
test antenna-last {the last check counts, after a repair} -body {
    flow::antenna_violations [write_case "\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 2 pin violations.\n\[INFO ANT-0002\] Found 0 net violations.\n"]
} -result 0

test antenna-last-other-order {the last check counts when it is the larger} -body {
    flow::antenna_violations [write_case "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0002\] Found 3 net violations.\n"]
} -result 3

test antenna-none {a log with no antenna check fails} -body {
    flow::antenna_violations [write_case "\[INFO DRT-0199\]   Number of violations = 0.\n"]
} -returnCodes error -match glob -result {*no antenna check*}

# slack
test slack-known {the hold slack when it is the smaller} -body {
    flow::worst_slack [slack_report {"worst slack max 36.5090" "worst slack min 0.4343"}]
} -result 0.4343

test slack-setup-worse {the setup slack when it is the smaller, and negative} -body {
    flow::worst_slack [slack_report {"worst slack max -0.2500" "worst slack min 0.4343"}]
} -result -0.2500

test slack-order {the order of the lines does not matter} -body {
    flow::worst_slack [slack_report {"worst slack min -0.1200" "worst slack max 36.5090"}]
} -result -0.1200

test slack-missing-hold {a report without the hold slack fails} -body {
    flow::worst_slack [slack_report {"worst slack max 36.5090"}]
} -returnCodes error -match glob -result {*no single min slack*}

test slack-unconstrained {an infinite slack of no constrained path fails} -body {
    flow::worst_slack [slack_report {"worst slack max INF" "worst slack min 0.4343"}]
} -returnCodes error -match glob -result {*not a number*}

test slack-garbled {a slack that is not a number fails} -body {
    flow::worst_slack [slack_report {"worst slack max 36.5090" "worst slack min 0.43ns"}]
} -returnCodes error -match glob -result {*not a number*}

test slack-missing {a missing report fails} -body {
    flow::worst_slack [file join [temporaryDirectory] no_slack.rpt]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
