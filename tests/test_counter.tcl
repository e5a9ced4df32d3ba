source [file join $::repository bench counter.tcl]

namespace eval test_counter {
    variable calls {}
}

# A counter that counts at every step up to and including limit.
proc test_counter::up_to {limit step} {
    lappend ::test_counter::calls $step
    return [expr {$step <= $limit}]
}

test counter_search_bisects_above_the_first_step {
    set test_counter::calls {}
    set tried [counter::search {test_counter::up_to 14}]
    set steps [lsort -integer [dict keys $tried]]
    expect_equal [measure::fmax [lmap step $steps {expr {$step / 10.0}}] [lmap step $steps {dict get $tried $step}]] 1.4
    expect_equal [lindex $test_counter::calls 0] 10
    expect_equal [expr {[llength $test_counter::calls] <= 5}] 1
}

test counter_search_steps_down_from_a_fail {
    set test_counter::calls {}
    set tried [counter::search {test_counter::up_to 7}]
    set steps [lsort -integer [dict keys $tried]]
    expect_equal [measure::fmax [lmap step $steps {expr {$step / 10.0}}] [lmap step $steps {dict get $tried $step}]] 0.7
    expect_equal $test_counter::calls {10 9 8 7}
}

test counter_search_top_and_bottom {
    set tried [counter::search {test_counter::up_to 30}]
    expect_equal [lindex [lsort -integer [dict keys $tried]] end] 24
    expect_equal [dict get $tried 24] 1
    expect_error {counter::search {test_counter::up_to 2}} {*no run passes*}
}

test counter_confirm_at_a_passing_step {
    set test_counter::calls {}
    set tried [counter::confirm {test_counter::up_to 16} 14]
    expect_equal $test_counter::calls {14}
    expect_equal [counter::fmax_of $tried] 1.4
}

test counter_confirm_steps_down_to_a_lower_fmax {
    set test_counter::calls {}
    set tried [counter::confirm {test_counter::up_to 12} 14]
    expect_equal $test_counter::calls {14 13 12}
    expect_equal [counter::fmax_of $tried] 1.2
    expect_error {counter::confirm {test_counter::up_to 2} 6} {*no run passes*}
}

test counter_fmax_of_takes_the_least_over_a_gap {
    # a pass above a fail does not count
    expect_equal [counter::fmax_of {10 1 12 0 14 1}] 1.0
    expect_equal [counter::fmax_of {14 1 10 1 12 1}] 1.4
    expect_error {counter::fmax_of {10 0 9 x}} {*}
}
