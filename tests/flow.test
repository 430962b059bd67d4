package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl flow.tcl]
set cases [file join $root tests cases]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set setup_report [read_text [file join $cases flow_setup_two_groups.txt]]
set route_log [read_text [file join $cases flow_route_two_left.txt]]
set route_report [read_text [file join $cases flow_route_two_left.rpt]]

# worst slack

test flow-slack-known {the worse of two groups, in ns} -body {
    fenring::flow::worst_slack $setup_report setup
} -result -0.1205

test flow-slack-other-order {the same two groups listed the other way round} -body {
    set lines [split [string trim $setup_report] \n]
    set swapped [list {*}[lrange $lines 0 1] [lindex $lines 3] [lindex $lines 2] [lindex $lines 4]]
    fenring::flow::worst_slack [join $swapped \n] setup
} -result -0.1205

test flow-slack-ns {a slack printed in ns is not scaled again} -body {
    fenring::flow::worst_slack [string map {"-120.50 ps" "-0.1205 ns"} $setup_report] setup
} -result -0.1205

test flow-slack-hold {a hold report read as hold} -body {
    fenring::flow::worst_slack [string map {setup hold} $setup_report] hold
} -result -0.1205

test flow-slack-wrong-check {a setup report read as hold} -body {
    fenring::flow::worst_slack $setup_report hold
} -returnCodes error -match glob -result {a setup path in a hold report}

test flow-slack-garbled {a path line without its unit} -body {
    fenring::flow::worst_slack [string map {"-120.50 ps" "-120.50"} $setup_report] setup
} -returnCodes error -match glob -result {unreadable path line*}

test flow-slack-infinite {an unconstrained slack} -body {
    fenring::flow::worst_slack [string map {"-120.50 ps" "INF ps"} $setup_report] setup
} -returnCodes error -match glob -result {unreadable path line*}

test flow-slack-cut {a report cut before its closing line} -body {
    fenring::flow::worst_slack [join [lrange [split $setup_report \n] 0 3] \n] setup
} -returnCodes error -match glob -result {*did not complete*}

test flow-slack-lost-path {a path line missing against the closing count} -body {
    fenring::flow::worst_slack [string map {"2 paths" "3 paths"} $setup_report] setup
} -returnCodes error -match glob -result {*closing line counts*}

test flow-slack-no-path {a design with no constrained path} -body {
    fenring::flow::worst_slack "timing complete: setup, 0 paths" setup
} -returnCodes error -match glob -result {*no constrained path*}

test flow-slack-empty {an empty log} -body {
    fenring::flow::worst_slack [read_text [file join $cases empty.txt]] setup
} -returnCodes error -match glob -result {*did not complete*}

# route violations

test flow-route-last-count {the last iteration's count, matched by the report} -body {
    fenring::flow::route_violations $route_log $route_report
} -result 2

test flow-route-clean {a clean route with an empty report} -body {
    fenring::flow::route_violations [string map {"violations = 2." "violations = 0."} $route_log] ""
} -result 0

test flow-route-report-disagrees {the report lists more markers than the log counts} -body {
    fenring::flow::route_violations [string map {"violations = 2." "violations = 0."} $route_log] $route_report
} -returnCodes error -match glob -result {*its report lists 2}

test flow-route-unfinished {a route that stopped before completion} -body {
    fenring::flow::route_violations [string map {"Complete detail routing" "Start detail routing"} $route_log] $route_report
} -returnCodes error -match glob -result {*completed route*}

test flow-route-no-count {a log without a violation count} -body {
    fenring::flow::route_violations [string map {"Number of violations" "Number of vias"} $route_log] $route_report
} -returnCodes error -match glob -result {*no violation count*}

test flow-route-report-missing {a route report that the flow did not write} -body {
    fenring::flow::read_report [file join [temporaryDirectory] 5_route_drc.rpt]
} -returnCodes error -result {the flow left no 5_route_drc.rpt}

# make's lists

test flow-lists-read {two lists read from make's print lines} -body {
    set lists [fenring::flow::make_lists "SLOW_LIB_FILES: a.lib b.lib\nFAST_LIB_FILES: c.lib\n" \
        {SLOW_LIB_FILES FAST_LIB_FILES}]
    list [dict get $lists SLOW_LIB_FILES] [dict get $lists FAST_LIB_FILES]
} -result {{a.lib b.lib} c.lib}

test flow-lists-empty {an empty list is an error} -body {
    fenring::flow::make_lists "SLOW_LIB_FILES: a.lib\nFAST_LIB_FILES:\n" {SLOW_LIB_FILES FAST_LIB_FILES}
} -returnCodes error -match glob -result {the flow gives no FAST_LIB_FILES}

cleanupTests
