source [file join $::repository tcl crossings.tcl]

namespace eval test_crossings {}

proc test_crossings::case {name} {
    return [crossings::read_file [file join $::cases $name]]
}

# A run's result as finish gives it, from verdict lines.
proc test_crossings::result {exit lines} {
    return [dict create exit $exit rows [crossings::rows [join $lines \n]] times {600.0 720.0}]
}

# VERDICT LINES

test crossings_rows_read_every_verdict {
    set rows [crossings::rows [test_crossings::case crossings_signoff.txt]]
    expect_equal [dict keys $rows] {band_low band_overlap band_hold counter_1ghz lock_window}
    expect_equal [dict get $rows band_low status] met
    expect_equal [dict get $rows band_low value] 494.01
    expect_equal [dict get $rows band_low unit] MHz
    expect_equal [dict get $rows band_low limit] "at most 500"
    expect_equal [dict get $rows band_low where] "cross_b temp=125.0"
    expect_equal [dict get $rows band_hold status] missed
    expect_equal [dict get $rows band_hold value] -15.552
    expect_equal [dict get $rows band_hold limit] "at least 0"
    expect_equal [dict get $rows counter_1ghz status] none
    expect_equal [dict exists $rows counter_1ghz value] 0
    expect_equal [dict get $rows lock_window unit] x
}

test crossings_rows_read_a_row_with_samples {
    set rows [crossings::rows "row duty_mismatch, missed on the schematic: 5.567 % (at most 5) at cross_a temp=-40.0 sample 8; 20 values from 0.814 to 5.567, 2 outside"]
    expect_equal [dict get $rows duty_mismatch status] missed
    expect_equal [dict get $rows duty_mismatch value] 5.567
    expect_equal [dict get $rows duty_mismatch where] "cross_a temp=-40.0 sample 8; 20 values from 0.814 to 5.567, 2 outside"
}

test crossings_rows_refuse_garbled_lines {
    set text [test_crossings::case crossings_signoff.txt]
    expect_error {crossings::rows [string map {"494.01 MHz" "nan MHz"} $text]} {*row band_low has no number*}
    expect_error {crossings::rows [string map {"(at least 10)" "(over 10)"} $text]} {*unread verdict line*band_overlap*}
    expect_error {crossings::rows "row band_low met 494.01"} {*unread verdict line*}
    expect_equal [crossings::rows {}] {}
}

test crossings_times_give_cpu_wall_and_exit {
    lassign [crossings::times [test_crossings::case crossings_time.txt]] cpu wall exit
    expect_close $cpu 375.34 1e-9
    expect_close $wall 376.38 1e-9
    expect_equal $exit 1
    lassign [crossings::times "30.33 0.45 30.37\n"] cpu wall exit
    expect_close $cpu 30.78 1e-9
    expect_equal $exit 0
    expect_equal [lindex [crossings::times "Command terminated by signal 9\n1 2 3"] 2] 137
    expect_error {crossings::times {}} {*no CPU and wall time*}
    expect_error {crossings::times "30.33 0.45"} {*no CPU and wall time*}
    expect_error {crossings::times "Segfault here\n1 2 3"} {*unread line*}
}

# CORNERS

test crossings_temperatures_follow_includes {
    set found [crossings::temperatures [file join $::cases crossings_corners.toml] $::repository]
    expect_equal $found {tt 27 cross_a -40 cross_b 125}
    expect_equal [crossings::temperature $found cross_a] -40
    expect_error {crossings::temperature $found cross_z} {*no corner cross_z*}
}

test crossings_temperatures_refuse_garbled_or_missing_files {
    expect_error {crossings::temperatures [file join $::cases crossings_corners_garbled.toml] $::repository} {*unreadable corner temperature*}
    expect_error {crossings::temperatures [file join $::cases no_such_crossings.toml] $::repository}
}

# WORST AND COMPLETE RUNS

test crossings_worst_by_limit_in_both_orders {
    expect_equal [crossings::worst "at most 5" {3.45 5.48 1.2}] 5.48
    expect_equal [crossings::worst "at most 5" {5.48 3.45 1.2}] 5.48
    expect_equal [crossings::worst "at least 2" {3.03 1.41 3.88}] 1.41
    expect_equal [crossings::worst "at least 2" {1.41 3.03 3.88}] 1.41
    expect_equal [crossings::worst "at least 0" {1.5 -15.5}] -15.5
    expect_equal [crossings::worst "at least 0" {-15.5 1.5}] -15.5
    expect_equal [crossings::worst "at most 5" {}] {}
    expect_error {crossings::worst "below 5" {1 2}} {*unknown limit*}
    expect_error {crossings::worst "at most 5" {1 x}} {*not a number*}
}

test crossings_complete_needs_every_figure {
    set met "row duty, met on the schematic: 3.82 % (at most 5) at cross_a temp=-40.0"
    set missed "row duty_mismatch, missed on the schematic: 5.48 % (at most 5) at cross_a temp=-40.0"
    set none "row duty_mismatch, not measured: 1 of 21 runs gave no value"
    expect_equal [crossings::complete [test_crossings::result 0 [list $met]]] 1
    expect_equal [crossings::complete [test_crossings::result 1 [list $met $missed]]] 1
    expect_equal [crossings::complete [test_crossings::result 1 [list $met]]] 0
    expect_equal [crossings::complete [test_crossings::result 1 [list $met $none]]] 0
    expect_equal [crossings::complete [test_crossings::result 0 {}]] 0
}

# SUMMARY

test crossings_summary_marks_misses_and_runs_without_figures {
    set results [dict create \
        cross_a,delay_line [test_crossings::result 0 {"row band_hold, met on the schematic: 1.524 % (at least 0) at cross_a temp=-40.0"}] \
        cross_b,delay_line [test_crossings::result 1 {"row band_hold, missed on the schematic: -15.552 % (at least 0) at cross_b temp=125.0"}] \
        cross_a,pump [test_crossings::result 0 {"row pump_balance, met on the schematic: 0.325 % (at most 10) at cross_a temp=-40.0"}] \
        cross_b,pump [dict create error "no log or no time of the run"]]
    lassign [crossings::summary $results {cross_a cross_b} {delay_line pump}] passed text
    expect_equal $passed 0
    expect_equal [regexp -line {^band_hold +at least 0 % +1\.524 +-15\.552 MISS +-15\.552$} $text] 1
    expect_equal [regexp -line {^pump_balance +at most 10 % +0\.325 +NO FIGURE +0\.325$} $text] 1
    expect_equal [regexp -line {^delay_line +cross_b +10\.0 CPU-minutes, 12\.0 minutes wall$} $text] 1
    expect_equal [regexp -line {^pump +cross_b +gave no figure: no log or no time of the run$} $text] 1
    expect_equal [lindex [split $text \n] end] "crossings: NOT every run gave its figures"
}

test crossings_summary_passes_with_a_missed_row {
    set results [dict create \
        cross_a,delay_line [test_crossings::result 0 {"row band_hold, met on the schematic: 1.524 % (at least 0) at cross_a temp=-40.0"}] \
        cross_b,delay_line [test_crossings::result 1 {"row band_hold, missed on the schematic: -15.552 % (at least 0) at cross_b temp=125.0"}]]
    lassign [crossings::summary $results {cross_b cross_a} {delay_line}] passed text
    expect_equal $passed 1
    expect_equal [regexp -line {^band_hold +at least 0 % +-15\.552 MISS +1\.524 +-15\.552$} $text] 1
    expect_equal [lindex [split $text \n] end] "crossings: every run gave its figures"
}

test crossings_summary_fails_on_a_row_without_figure {
    set results [dict create \
        cross_a,buffer [test_crossings::result 1 {"row duty, met on the schematic: 3.82 % (at most 5) at cross_a temp=-40.0" "row duty_mismatch, not measured: 1 of 21 runs gave no value"}]]
    lassign [crossings::summary $results {cross_a} {buffer}] passed text
    expect_equal $passed 0
    expect_equal [regexp -line {^duty_mismatch +NO FIGURE +$} $text] 1
    expect_equal [regexp -line {^buffer +cross_a +10\.0 CPU-minutes, 12\.0 minutes wall, gave no figure \(exit 1; duty_mismatch: 1 of 21 runs gave no value\)$} $text] 1
}
