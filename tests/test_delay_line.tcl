source [file join $::repository bench delay_line.tcl]

namespace eval test_delay_line {}

# Writes a trapezoid clock of the given period and high time, with a supply
# current of 1 mA while high and 0 while low, in wrdata form.
proc test_delay_line::clock_file {period high cycles} {
    set folder [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $folder delay_line_clock_[pid]_[incr ::test_delay_line::count].txt]
    set edge [expr {$period / 50.0}]
    set channel [open $path w]
    puts $channel " time fb supply"
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        foreach {offset value} [list 0 0.0 $edge 1.8 $high 1.8 [expr {$high + $edge}] 0.0] {
            set current [expr {$value > 0 ? 1e-3 : 0.0}]
            puts $channel [format " %.12e %.6e %.6e" [expr {$start + $offset}] $value $current]
        }
    }
    close $channel
    return $path
}
set test_delay_line::count 0

# ONE RUN

test delay_line_run_known_clock {
    set path [test_delay_line::clock_file 1.25e-9 0.5e-9 40]
    set run [delay_line::run_figures $path 1.8]
    file delete $path
    expect_close [dict get $run frequency] 800e6 1e3
    expect_close [dict get $run duty] 40.0 0.01
    expect_close [dict get $run power] [expr {1.8 * 1e-3 * 0.5e-9 / 1.25e-9}] 1e-6
}

test delay_line_run_too_short {
    set path [test_delay_line::clock_file 1.25e-9 0.625e-9 9]
    set failed [catch {delay_line::run_figures $path 1.8} message]
    file delete $path
    expect_equal $failed 1
    expect_equal [string match {*rises after settling*} $message] 1
}

test delay_line_run_missing_file {
    expect_error {delay_line::run_figures [file join $::cases no_such_file.txt] 1.8} {measure::read_table: no such file*}
}

# LOCK POINTS
# The search tests take the thresholds of a drift of 6.25%.
set delay_line::pass_count 68
set delay_line::band0_count 64

test delay_line_search_band_slowest_passing {
    # N = 8: 800 MHz gives 64 counts; band 2 gives 68.8, band 3 gives 67.2
    set tops {0 {1100e6} 1 {950e6} 2 {860e6} 3 {840e6} 4 {700e6}}
    expect_equal [delay_line::search_band $tops 8] 2
    expect_equal [delay_line::search_band [dict create 4 700e6 3 840e6 2 860e6 1 950e6 0 1100e6] 8] 2
    # N = 5 needs 531.25 MHz for 68 counts
    expect_equal [delay_line::search_band {0 900e6 1 800e6 2 540e6 3 520e6} 5] 2
}

test delay_line_search_band_zero_from_64_counts {
    expect_equal [delay_line::search_band {0 805e6 1 700e6} 8] 0
    expect_error {delay_line::search_band {0 795e6 1 700e6} 8} {*no band reaches the count for N = 8*}
    # band 1 at 65 counts is not enough, band 0 is
    expect_equal [delay_line::search_band {0 900e6 1 812.5e6} 8] 0
}

test delay_line_search_band_bad_input {
    expect_error {delay_line::search_band {0 abc} 8} {*not a number*}
    expect_error {delay_line::search_band {0 900e6} 0} {*positive integer*}
}

test delay_line_lock_voltage_linear_in_period {
    # periods 2 ns at 0.6 V and 1 ns at 1.2 V: 1.25 ns at 1.05 V
    expect_close [delay_line::lock_voltage 0.6 500e6 1.2 1000e6 800e6] 1.05 1e-9
    expect_close [delay_line::lock_voltage 0.6 500e6 1.2 1000e6 500e6] 0.6 1e-9
    # outside the band the window's end is taken
    expect_close [delay_line::lock_voltage 0.6 500e6 1.2 1000e6 1200e6] 1.2 1e-9
    expect_close [delay_line::lock_voltage 0.6 500e6 1.2 1000e6 400e6] 0.6 1e-9
}

test delay_line_lock_voltage_bad_input {
    expect_error {delay_line::lock_voltage 0.6 1000e6 1.2 500e6 800e6} {*rise over the window*}
    expect_error {delay_line::lock_voltage 0.6 x 1.2 500e6 800e6} {*not a number*}
}

test delay_line_frequency_at_known_answers {
    expect_close [delay_line::frequency_at 0.6 500e6 1.2 1000e6 1.05] 800e6 1e-3
    expect_close [delay_line::frequency_at 0.6 500e6 1.2 1000e6 0.6] 500e6 1e-3
    # above the window, extrapolated: 0.8 ns at 1.32 V
    expect_close [delay_line::frequency_at 0.6 500e6 1.2 1000e6 1.32] 1.25e9 1e-3
    expect_error {delay_line::frequency_at 0.6 500e6 0.6 1000e6 1.0} {*two different voltages*}
}

# DRIFT

test delay_line_drift_pct_known_answers {
    # span over the runs: 60, 60, 50 and 16 MHz of 800 MHz
    expect_close [delay_line::drift_pct 800e6 {760e6 820e6}] 7.5 1e-9
    expect_close [delay_line::drift_pct 800e6 {820e6 760e6}] 7.5 1e-9
    expect_close [delay_line::drift_pct 800e6 {840e6 790e6 800e6}] 6.25 1e-9
    expect_close [delay_line::drift_pct 800e6 {800e6 816e6}] 2.0 1e-9
    # the corner's own run outside the others
    expect_close [delay_line::drift_pct 800e6 {790e6 780e6}] 2.5 1e-9
}

test delay_line_drift_pct_bad_input {
    expect_error {delay_line::drift_pct 800e6 {abc 820e6}} {*not a number*}
    expect_error {delay_line::drift_pct 0 {760e6 820e6}} {*not positive*}
    expect_error {delay_line::drift_pct 800e6 {760e6 -820e6}} {*not positive*}
    expect_error {delay_line::drift_pct 800e6 {}} {*}
}

test delay_line_hold_margin_known_answers {
    # 20 - (8 + 0.16) - 1.6
    expect_close [delay_line::hold_margin_pct 20.0 4.0] 10.24 1e-9
    # 10 - (10 + 0.25) - 1.6
    expect_close [delay_line::hold_margin_pct 10.0 5.0] -1.85 1e-9
    expect_close [delay_line::hold_margin_pct 1.6 0.0] 0.0 1e-9
}

test delay_line_hold_margin_bad_input {
    expect_error {delay_line::hold_margin_pct 20.0 -1.0} {*negative*}
    expect_error {delay_line::hold_margin_pct 20%  4.0} {*not a number*}
    expect_error {delay_line::hold_margin_pct 20.0 nan} {*not a number*}
}

test delay_line_drift_conditions {
    expect_equal [delay_line::drift_conditions 1.8 27] {{1.71 -40} {1.71 125} {1.89 -40} {1.89 125}}
    expect_equal [delay_line::drift_conditions 1.71 125] {{1.71 -40} {1.89 -40} {1.89 125}}
    expect_equal [delay_line::drift_conditions 1.89 -40] {{1.71 -40} {1.71 125} {1.89 125}}
}

# DECK

test delay_line_deck_sets_temperature_after_reset {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] delay_line_deck_[pid]]
    file mkdir $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set points [list [dict create file a.txt band 5 vctrl 0.9 supply 1.71 temp -40 step_from 1e-9 step_scale 1 length_scale 1] \
        [dict create file b.txt band 2 vctrl 1.2 supply 1.89 temp 125 step_from 1e-9 step_scale 1 length_scale 1]]
    set path [delay_line::deck [file join $folder deck.sp] $points 0]
    set lines [split [spice::read_file $path] \n]
    file delete -force $folder
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    set resets [lsearch -all -exact $lines reset]
    expect_equal [llength $resets] 2
    expect_equal [lindex $lines [expr {[lindex $resets 0] + 1}]] "option temp=-40"
    expect_equal [lindex $lines [expr {[lindex $resets 1] + 1}]] "option temp=125"
    # band 5 is 101 and band 2 is 010
    expect_equal [lsearch -exact $lines "alterparam b2=1"] [expr {[lindex $resets 0] - 5}]
    expect_equal [lsearch -exact $lines "alterparam b1=1"] [expr {[lindex $resets 1] - 4}]
}
