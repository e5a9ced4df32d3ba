source [file join $::repository flow flow.tcl]

namespace eval test_flow {}

proc test_flow::read {name} {
    return [flow::read_report [file join $::cases $name]]
}

# A slack report of two corners with the given worst setup and hold slack
# at each, corners in the order given.
proc test_flow::report {order values} {
    set text {}
    foreach corner $order {
        foreach check {setup hold} {
            append text "corner $corner $check\n"
            append text "Group                                   Slack\n"
            append text "---------------------------------------------\n"
            append text "ref_clk                                 [dict get $values $corner $check]\n"
            append text "tc                                      9.000\n\n"
        }
    }
    return $text
}

# ROUTING VIOLATIONS

test flow_violations_known_log {
    expect_equal [flow::violations [test_flow::read flow_route.log] [test_flow::read empty.txt]] 0
}

test flow_violations_left_after_routing {
    set log [test_flow::read flow_route_left.log]
    set drc [test_flow::read flow_route_drc.rpt]
    expect_equal [flow::violations $log $drc] 189
}

test flow_violations_disagree_or_garbled {
    set clean [test_flow::read flow_route.log]
    set drc [test_flow::read flow_route_drc.rpt]
    expect_error {flow::violations $clean $drc} {*lists 189 violations where the routing log ends at 0*}
    expect_error {flow::violations [test_flow::read flow_route_left.log] {}} {*lists 0 violations*}
    expect_error {flow::violations {} {}} {*no violation count*}
    expect_error {flow::violations [test_flow::read flow_route_garbled.log] {}} {*not a count*}
}

test flow_violations_missing_report {
    expect_error {test_flow::read flow_route_missing.rpt} {flow: no report*}
}

# WORST SLACK

test flow_slacks_known_report {
    set worst [flow::slacks [test_flow::read flow_corner_slack.rpt] {slow fast}]
    expect_close [dict get $worst setup] -1.218 1e-9
    expect_close [dict get $worst hold] 0.079 1e-9
}

test flow_slacks_worst_corner_in_both_orders {
    set values {slow {setup -0.250 hold 0.300} fast {setup 2.000 hold 0.040}}
    foreach order {{slow fast} {fast slow}} {
        set worst [flow::slacks [test_flow::report $order $values] {slow fast}]
        expect_close [dict get $worst setup] -0.25 1e-9
        expect_close [dict get $worst hold] 0.04 1e-9
    }
    set values {slow {setup 1.500 hold 0.020} fast {setup 0.700 hold -0.110}}
    foreach order {{slow fast} {fast slow}} {
        set worst [flow::slacks [test_flow::report $order $values] {slow fast}]
        expect_close [dict get $worst setup] 0.7 1e-9
        expect_close [dict get $worst hold] -0.11 1e-9
    }
}

test flow_slacks_missing_or_garbled {
    set values {slow {setup 1.0 hold 0.1} fast {setup 2.0 hold 0.2}}
    expect_error {flow::slacks [test_flow::report {slow} $values] {slow fast}} {*no setup slack at corner fast*}
    expect_error {flow::slacks [test_flow::report {slow slow fast} $values] {slow fast}} {*appears twice*}
    expect_error {flow::slacks [test_flow::read flow_corner_slack_garbled.rpt] {slow fast}} {*unreadable slack line*}
    expect_error {flow::slacks "corner slow setup\ncorner slow hold\n" {slow}} {*no path group*}
    expect_error {flow::slacks "ref_clk 1.0\n" {slow}} {*before any corner*}
    expect_error {flow::slacks {} {slow fast}} {*no setup slack*}
}
