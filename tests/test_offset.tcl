source [file join $::repository tcl offset.tcl]

namespace eval test_offset {}

# Charges of a pump with equal 20 uA currents and a 250 ps reset pulse whose
# DN current is off by a share, at each skew (fb minus ref).
proc test_offset::pump_charges {skews share} {
    set current 20e-6
    set pulse 250e-12
    set result {}
    foreach skew $skews {
        set up [expr {$current * ($pulse + max($skew, 0))}]
        set down [expr {$current * (1 + $share) * ($pulse + max(-$skew, 0))}]
        lappend result [expr {$up - $down}]
    }
    return $result
}

# CHARGES

test charges_from_voltage_steps {
    set charges [offset::charges {0.9 0.902 0.899 0.899} 1e-12]
    expect_equal [llength $charges] 3
    expect_close [lindex $charges 0] 2e-15 1e-20
    expect_close [lindex $charges 1] -3e-15 1e-20
    expect_close [lindex $charges 2] 0 1e-20
}

test charges_bad_input {
    expect_error {offset::charges {0.9} 1e-12} {*charges: *at least 2*}
    expect_error {offset::charges {0.9 abc} 1e-12} {*charges: *not a number*}
    expect_error {offset::charges {0.9 0.91} 0} {offset::charges: *above 0*}
}

# ZERO SKEW

# A DN current 10% high must be balanced by ref leading by 10% of the pulse,
# so the zero sits 25 ps on the positive side.
test zero_skew_of_strong_down_current {
    set skews {-60e-12 -30e-12 0 30e-12 60e-12}
    set zero [offset::zero_skew $skews [test_offset::pump_charges $skews 0.1]]
    expect_close $zero 25e-12 0.5e-12
}

test zero_skew_of_weak_down_current {
    set skews {-90e-12 -60e-12 -30e-12 0 30e-12 60e-12}
    set zero [offset::zero_skew $skews [test_offset::pump_charges $skews -0.2]]
    expect_close $zero -62.5e-12 0.5e-12
}

test zero_skew_any_order {
    set skews {30e-12 -60e-12 60e-12 0 -30e-12}
    set zero [offset::zero_skew $skews [test_offset::pump_charges $skews 0.1]]
    expect_close $zero 25e-12 0.5e-12
}

# Scatter of a few compares must move the zero far less than the scatter
# itself would through the two nearest compares.
test zero_skew_averages_scatter {
    set skews {}
    for {set step -5} {$step <= 5} {incr step} {
        lappend skews [expr {$step * 30e-12}]
    }
    set charges [test_offset::pump_charges $skews 0.1]
    set scatter {0.2e-15 -0.2e-15 0.2e-15 -0.2e-15 0.2e-15 -0.2e-15 0.2e-15 -0.2e-15 0.2e-15 -0.2e-15 0.2e-15}
    set charges [lmap charge $charges extra $scatter {expr {$charge + $extra}}]
    expect_close [offset::zero_skew $skews $charges] 25e-12 3e-12
}

test zero_skew_bad_input {
    set skews {-60e-12 -30e-12 30e-12 60e-12}
    expect_error {offset::zero_skew $skews {-2e-15 -1e-15 1e-15}} {*zero_skew: *}
    expect_error {offset::zero_skew $skews {1e-15 2e-15 3e-15 4e-15}} {offset::zero_skew: *negative to positive*}
    expect_error {offset::zero_skew $skews {4e-15 3e-15 -1e-15 -2e-15}} {offset::zero_skew: *does not rise*}
    expect_error {offset::zero_skew {-30e-12 30e-12 60e-12} {-1e-15 1e-15 2e-15}} {offset::zero_skew: *each side*}
    expect_error {offset::zero_skew {-60e-12 x 30e-12 60e-12} {-2e-15 -1e-15 1e-15 2e-15}} {*zero_skew: *not a number*}
}

# WINDOW

test window_edges_halfway {
    set skews {-200 -150 -100 -50 0 50 100 150 200}
    set flags {0 0 1 1 1 1 1 0 0}
    expect_equal [offset::window $skews $flags] {-125.0 125.0}
}

test window_edges_any_order {
    set skews {0 50 -50 100 -100 150 -150}
    set flags {1 1 1 0 1 0 0}
    expect_equal [offset::window $skews $flags] {-125.0 75.0}
}

test window_bad_flags {
    expect_error {offset::window {-1 0 1} {0 1 0 1}} {*window: *}
    expect_error {offset::window {-1 0 1} {0 maybe 0}} {offset::window: *not a boolean*}
    expect_error {offset::window {-2 -1 0 1 2} {0 1 0 1 0}} {offset::window: *exactly one run*}
    expect_error {offset::window {-1 0 1} {1 1 0}} {offset::window: *exactly one run*}
    expect_error {offset::window {-1 0 1} {0 0 0}} {offset::window: *exactly one run*}
}

test clears_at_halfway {
    expect_close [offset::clears_at {-20 -10 0 10 20} {1 1 1 0 0}] 5 1e-12
    expect_close [offset::clears_at {10 -10 20 0 -20} {0 1 0 0 1}] -5 1e-12
}

test clears_at_bad_flags {
    expect_error {offset::clears_at {-20 -10 0 10} {0 0 1 1}} {offset::clears_at: *exactly once*}
    expect_error {offset::clears_at {-20 -10 0 10} {1 0 1 0}} {offset::clears_at: *exactly once*}
    expect_error {offset::clears_at {-20 -10 0 10} {1 1 1 1}} {offset::clears_at: *never changes*}
    expect_error {offset::clears_at {-20 -10 0} {1 maybe 0}} {*clears_at: *not a boolean*}
    expect_error {offset::clears_at {-20 -10 0} {1 0}} {*clears_at: *}
}

test half_width_takes_nearer_edge {
    expect_close [offset::half_width {-125 75}] 75 0
    expect_close [offset::half_width {-60 140}] 60 0
    expect_error {offset::half_width {10 140}} {offset::half_width: *does not hold zero*}
    expect_error {offset::half_width {-10}} {offset::half_width: *pair*}
}

# FIGURES

test worst_keeps_sign_both_orders {
    expect_close [offset::worst {12e-12 -30e-12 20e-12}] -30e-12 0
    expect_close [offset::worst {-30e-12 40e-12 20e-12}] 40e-12 0
    expect_close [offset::worst {40e-12 -30e-12}] 40e-12 0
    expect_error {offset::worst {}} {*worst: *}
}

test reach_against_the_sign {
    # positive offset: the trim must pull it down
    expect_close [offset::reach 20e-12 {-40e-12 90e-12}] 60e-12 1e-18
    # negative offset: the trim must push it up
    expect_close [offset::reach -20e-12 {-40e-12 90e-12}] 110e-12 1e-18
    # a code that moves the wrong way only gives a negative reach
    expect_close [offset::reach 20e-12 {30e-12 40e-12}] -10e-12 1e-18
    expect_error {offset::reach abc {1e-12}} {*reach: *not a number*}
}

test ratio_floors_the_offset {
    expect_close [offset::ratio 100e-12 40e-12] 2.5 1e-9
    expect_close [offset::ratio 100e-12 -40e-12] 2.5 1e-9
    expect_close [offset::ratio 100e-12 1e-12] 20 1e-9
}

test figures_known_answer {
    set offsets [dict create \
        0.6 [dict create 16 10e-12 0 -50e-12 31 70e-12] \
        0.9 [dict create 16 -25e-12 0 -80e-12 31 40e-12] \
        1.2 [dict create 16 20e-12 0 -20e-12 31 90e-12]]
    set figures [offset::figures $offsets {-130e-12 110e-12}]
    expect_close [dict get $figures offset] -25e-12 1e-18
    expect_close [dict get $figures window] 110e-12 1e-18
    expect_close [dict get $figures window_ratio] 4.4 1e-9
    # reaches: 60 at 0.6 V, 65 at 0.9 V, 40 at 1.2 V
    expect_close [dict get $figures trim_ratio] 1.6 1e-9
    expect_close [dict get $figures trim_step] [expr {120e-12 / 31}] 1e-18
}

test figures_missing_code {
    set offsets [dict create 0.9 [dict create 16 1e-12 0 -50e-12]]
    expect_error {offset::figures $offsets {-100e-12 100e-12}} {offset::figures: *code 31*}
    expect_error {offset::figures {} {-100e-12 100e-12}} {offset::figures: *}
}
