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

# SOURCE CYCLES

namespace eval test_counter {
    variable tables 0
}

# Rises at every whole ns from first to last.
proc test_counter::rises {first last} {
    set result {}
    for {set time $first} {$time <= $last} {incr time} {
        lappend result [expr {$time * 1e-9}]
    }
    return $result
}

test counter_follows_needs_4n_cycles_before_start_and_3n_plus_2_after {
    # N = 7: 28 rises before start at 28.5 ns and 23 after it
    expect_equal [counter::follows [test_counter::rises 1 51] 28.5e-9 7] 1
    expect_equal [counter::follows [test_counter::rises 2 51] 28.5e-9 7] 0
    expect_equal [counter::follows [test_counter::rises 1 50] 28.5e-9 7] 0
    # the same rises hold N = 5 (20 and 17) but not N = 8 (32 and 26)
    expect_equal [counter::follows [test_counter::rises 1 51] 28.5e-9 5] 1
    expect_equal [counter::follows [test_counter::rises 1 51] 28.5e-9 8] 0
}

test counter_follows_refuses_a_garbled_start_or_ratio {
    expect_error {counter::follows [test_counter::rises 1 51] x 7} {*start*}
    expect_error {counter::follows [test_counter::rises 1 51] 28.5e-9 0} {*positive count*}
    expect_error {counter::follows [test_counter::rises 1 51] {} 7} {*start*}
}

# A table of time, fb and start: fb a 1.8 V square wave of the given period
# (ns) up to stop, then low, and start rising at 20.4 ns.
proc test_counter::table {period stop} {
    variable tables
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base counter_test_[pid]]
    file mkdir $folder
    set path [file join $folder table[incr tables].txt]
    set lines [list "time fb start"]
    for {set time 0.0} {$time <= 40.0} {set time [expr {$time + 0.05}]} {
        set phase [expr {fmod($time, $period) / $period}]
        set fb [expr {$time < $stop && $phase >= 0.1 && $phase < 0.6 ? 1.8 : 0.0}]
        set start [expr {$time >= 20.4 ? 1.8 : 0.0}]
        lappend lines [format "%.4e %.4f %.4f" [expr {$time * 1e-9}] $fb $start]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test counter_run_passes_takes_lost_source_cycles_above_the_first_step_as_a_fail {
    # fb stops at 28 ns: 20 rises before start, 8 after, short for N = 5
    set path [test_counter::table 1.0 28.0]
    expect_equal [counter::run_passes $path 5 1.8 17] 0
}

test counter_run_passes_refuses_lost_source_cycles_at_the_first_step {
    set path [test_counter::table 1.0 28.0]
    expect_error {counter::run_passes $path 5 1.8 10} {*source is broken*}
    expect_error {counter::run_passes $path 5 1.8 9} {*source is broken*}
}

test counter_run_passes_fails_on_a_missing_table_or_column {
    expect_error {counter::run_passes [file join $::cases no_such_counter_table.txt] 5 1.8 17} {*no such file*}
    expect_error {counter::run_passes [file join $::cases header_only.txt] 5 1.8 17}
}

test counter_run_passes_judges_a_whole_source_by_the_count {
    # every cycle is there, so the count is read, and this table has no tc
    set path [test_counter::table 1.0 41.0]
    set table [measure::read_table $path]
    expect_equal [counter::follows [counter::edges_of $table fb 0.9 rise] 20.4e-9 5] 1
    expect_error {counter::run_passes $path 5 1.8 17} {*tc*}
}
