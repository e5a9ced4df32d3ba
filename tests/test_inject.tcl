source [file join $::repository tcl inject.tcl]

namespace eval test_inject {}

# One window of a ring with a 1.25 ns period, times in ns. fb falls at 0.625,
# the selected edge rises at 1.25, and the injected edge returns as the fb fall
# at 2.15. Every margin has its own value.
proc test_inject::window {{shift 0} args} {
    set edges [dict create \
        sel_rises {0.80} sel_falls {1.90} selb_rises {1.85} selb_falls {0.78} \
        ref_rises {1.50} fb_rises {1.25 2.60} fb_falls {0.625 2.15}]
    foreach {name values} $args {
        dict set edges $name $values
    }
    dict for {name values} $edges {
        set moved {}
        foreach value $values {
            lappend moved [expr {$value + $shift}]
        }
        dict set edges $name $moved
    }
    return $edges
}

proc test_inject::join_windows {first second} {
    set joined {}
    dict for {name values} $first {
        dict set joined $name [concat $values [dict get $second $name]]
    }
    return $joined
}

proc test_inject::margins {edges} {
    return [inject::window_margins [dict get $edges sel_rises] [dict get $edges sel_falls] \
        [dict get $edges selb_rises] [dict get $edges selb_falls] [dict get $edges ref_rises] \
        [dict get $edges fb_rises] [dict get $edges fb_falls]]
}

proc test_inject::expect_margins {window expected} {
    foreach name {ref_after_sel fb_after_selb make_before_break sel_after_fb fb_fall_after_sel} value $expected {
        expect_close [dict get $window $name] $value 1e-9
    }
}

# WINDOW MARGINS

test window_margins_each_known {
    set windows [test_inject::margins [test_inject::window]]
    expect_equal [llength $windows] 1
    test_inject::expect_margins [lindex $windows 0] {0.70 0.47 0.05 0.65 0.25}
}

test window_margins_reference_early {
    # The reference comes 0.2 ns before the selected edge: sel must still fall after fb rose.
    set windows [test_inject::margins [test_inject::window 0 ref_rises {1.05} sel_falls {1.40} selb_rises {1.36}]]
    test_inject::expect_margins [lindex $windows 0] {0.25 0.47 0.04 0.15 0.75}
}

test window_margins_break_before_make_is_negative {
    set windows [test_inject::margins [test_inject::window 0 selb_rises {1.93}]]
    expect_close [dict get [lindex $windows 0] make_before_break] -0.03 1e-9
}

test window_margins_late_sel_keeps_its_edge {
    # sel opens after the ring's own edge: the margin turns negative instead of
    # moving on to the next fb rise.
    set windows [test_inject::margins [test_inject::window 0 sel_rises {1.30} selb_falls {1.28}]]
    expect_close [dict get [lindex $windows 0] fb_after_selb] -0.03 1e-9
    expect_close [dict get [lindex $windows 0] ref_after_sel] 0.20 1e-9
}

test window_margins_sel_after_reference_is_negative {
    set windows [test_inject::margins [test_inject::window 0 ref_rises {0.70}]]
    expect_close [dict get [lindex $windows 0] ref_after_sel] -0.10 1e-9
}

test window_margins_two_windows {
    set first [test_inject::window 10]
    set second [test_inject::window 20 selb_rises {1.88}]
    set windows [test_inject::margins [test_inject::join_windows $first $second]]
    expect_equal [llength $windows] 2
    expect_close [dict get [lindex $windows 0] make_before_break] 0.05 1e-9
    expect_close [dict get [lindex $windows 1] make_before_break] 0.02 1e-9
}

test least_margin_both_orders {
    set first [dict create ref_after_sel 0.7 fb_after_selb 0.47 make_before_break 0.05 sel_after_fb 0.65 fb_fall_after_sel 0.25]
    set second [dict create ref_after_sel 0.7 fb_after_selb 0.47 make_before_break 0.30 sel_after_fb 0.65 fb_fall_after_sel 0.02]
    expect_close [inject::least_margin [list $first $second]] 0.02 1e-12
    expect_close [inject::least_margin [list $second $first]] 0.02 1e-12
    set negative [dict replace $first sel_after_fb -0.1]
    expect_close [inject::least_margin [list $second $negative]] -0.1 1e-12
}

test window_margins_missing_or_garbled {
    set edges [test_inject::window]
    expect_error {test_inject::margins [dict replace $edges sel_falls {}]} {inject::window_margins:*}
    expect_error {test_inject::margins [dict replace $edges sel_falls {0.5}]} {inject::window_margins: no sel fall*}
    expect_error {test_inject::margins [dict replace $edges ref_rises {2.0}]} {inject::window_margins: no ref rise*}
    expect_error {test_inject::margins [dict replace $edges fb_falls {2.15}]} {inject::window_margins: no fb fall before*}
    expect_error {test_inject::margins [dict replace $edges selb_rises {0.5}]} {inject::window_margins: no selb rise*}
    expect_error {test_inject::margins [dict replace $edges fb_rises {1.25 abc}]} {inject::window_margins:*not a number*}
    expect_error {test_inject::margins [dict replace $edges fb_rises {2.6 1.25}]} {inject::window_margins:*increasing*}
    expect_error {inject::least_margin {}} {inject::least_margin: no windows*}
    expect_error {inject::least_margin {{ref_after_sel x}}} {inject::least_margin:*}
}

# PERIOD AFTER AN INJECTION

test period_error_stretch_and_shrink_both_orders {
    # Free period 1.25. One injected cycle is 40 ps long, the other 30 ps short.
    set long {0 1.25 2.5 3.75 5.35 6.64 7.89 9.14 10.39 11.99 13.21 14.46 15.71}
    set refs {5.3 11.94}
    expect_close [inject::period_error $long $refs] 0.04 1e-9
    set short {0 1.25 2.5 3.75 5.35 6.57 7.82 9.07 10.32 11.92 13.21 14.46 15.71}
    set refs {5.3 11.87}
    expect_close [inject::period_error $short $refs] 0.04 1e-9
}

test period_error_ignores_the_wait {
    # The cycle holding the reference is 1.6 ns (a late reference), which is not an error.
    expect_close [inject::period_error {0 1.25 2.5 4.1 5.35 6.6 7.85} {4.05}] 0 1e-9
}

test period_error_missing_or_garbled {
    expect_error {inject::period_error {0 1.25} {0.5}} {inject::period_error:*}
    expect_error {inject::period_error {0 1.25 2.5 3.75} {}} {inject::period_error:*}
    expect_error {inject::period_error {0 1.25 2.5 3.75} {9}} {inject::period_error: no injected cycle*}
    expect_error {inject::period_error {0 1.25 2.5 3.75} {0.1 1.3 2.6}} {inject::period_error: no free cycle*}
    expect_error {inject::period_error {0 1.25 x 3.75} {1}} {inject::period_error:*not a number*}
}

# ALIGNED START

test align_lead_known {
    set edges [test_inject::window]
    set lead [inject::align_lead 0.1 [dict get $edges sel_rises] [dict get $edges sel_falls] \
        [dict get $edges ref_rises] [dict get $edges fb_rises] [dict get $edges fb_falls]]
    expect_close $lead 0.25 1e-9
}

test align_lead_reference_first_is_negative {
    # Reference 0.2 ns ahead of the selected edge.
    set lead [inject::align_lead 0.1 {0.80} {1.40} {1.05} {1.25 2.6} {0.625 2.15}]
    expect_close $lead -0.20 1e-9
    # sel opens 0.5 ns after the reference has risen, the case of a start without alignment.
    set lead [inject::align_lead 0.1 {0.80} {1.40} {0.30} {1.25 2.6} {0.625 2.15}]
    expect_close $lead -0.95 1e-9
}

test align_lead_takes_first_window_after_start {
    set lead [inject::align_lead 5 {0.80 10.80} {1.90 11.90} {1.50 11.70} {1.25 2.6 11.25 12.6} {0.625 2.15 10.625 12.15}]
    expect_close $lead 0.45 1e-9
}

test align_lead_missing_or_garbled {
    expect_error {inject::align_lead 5 {0.80} {1.90} {1.50} {1.25 2.6} {0.625 2.15}} {inject::align_lead: no sel rise*}
    expect_error {inject::align_lead x {0.80} {1.90} {1.50} {1.25 2.6} {0.625 2.15}} {inject::align_lead: start*}
    expect_error {inject::align_lead 0 {0.80} {} {1.50} {1.25 2.6} {0.625 2.15}} {inject::align_lead:*}
    expect_error {inject::align_lead 0 {0.80} {1.90} {1.50} {1.25 2.6} {0.9 2.15}} {inject::align_lead: no fb fall before*}
}

test selected_spacing_counts_fb_rises {
    # fb rises every 1.25 ns; windows open before the 8th and the 16th rise, then before the 21st.
    set rises {}
    set falls {}
    for {set k 1} {$k <= 24} {incr k} {
        lappend rises [expr {1.25 * $k}]
        lappend falls [expr {1.25 * $k - 0.625}]
    }
    set sel {9.6 19.6 25.85}
    expect_equal [inject::selected_spacing $sel $rises $falls] {8 5}
    expect_error {inject::selected_spacing {9.6} $rises $falls} {inject::selected_spacing:*}
}

# COUNTER CYCLES

# fb with a 1 ns period, N = 5, windows before the rises at 4 and 9.
proc test_inject::counter {args} {
    set edges [dict create tc_rises {3.2 8.2} sel_rises {3.7 8.7} sel_falls {4.3 9.3} \
        gate_rises {3.72 8.72} gate_falls {4.6 9.6}]
    foreach {name values} $args {
        dict set edges $name $values
    }
    set fb_rises {}
    set fb_falls {}
    for {set k 0} {$k <= 12} {incr k} {
        lappend fb_rises $k
        lappend fb_falls [expr {$k + 0.5}]
    }
    return [inject::select_cycles $fb_rises $fb_falls [dict get $edges tc_rises] \
        [dict get $edges sel_rises] [dict get $edges sel_falls] \
        [dict get $edges gate_rises] [dict get $edges gate_falls]]
}

test select_cycles_right_cycle {
    expect_equal [test_inject::counter] 1
}

test select_cycles_wrong_cycle {
    expect_equal [test_inject::counter sel_falls {4.3 10.1}] 0
    expect_equal [test_inject::counter sel_rises {3.7 8.4}] 0
    expect_equal [test_inject::counter tc_rises {3.2 9.2}] 0
    expect_equal [test_inject::counter tc_rises {3.2 6.2 8.2}] 0
    expect_equal [test_inject::counter gate_falls {4.6 10.2}] 0
    expect_equal [test_inject::counter gate_rises {3.72 8.4}] 0
    expect_equal [test_inject::counter gate_rises {3.72}] 0
}

test select_cycles_missing_or_garbled {
    expect_error {test_inject::counter tc_rises {}} {inject::select_cycles:*}
    expect_error {test_inject::counter sel_rises {3.7 x}} {inject::select_cycles:*not a number*}
    expect_error {test_inject::counter sel_falls {9.3 4.3}} {inject::select_cycles:*increasing*}
}
