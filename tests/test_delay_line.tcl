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
    set path [test_delay_line::clock_file 1.25e-9 0.625e-9 18]
    set failed [catch {delay_line::run_figures $path 1.8} message]
    file delete $path
    expect_equal $failed 1
    expect_equal [string match {*rises after settling*} $message] 1
}

test delay_line_run_missing_file {
    expect_error {delay_line::run_figures [file join $::cases no_such_file.txt] 1.8} {measure::read_table: no such file*}
}

# SWEEP FIGURES

test delay_line_period_slope_sign_and_size {
    # periods 2, 1.6 and 1.25 ns at 0.6, 0.7 and 0.8 V
    set frequencies {500e6 625e6 800e6}
    expect_close [delay_line::period_slope $frequencies 1 0.1] -3.75e-9 1e-15
    expect_close [delay_line::period_slope $frequencies 0 0.1] -4.0e-9 1e-15
    expect_close [delay_line::period_slope $frequencies 2 0.1] -3.5e-9 1e-15
    expect_close [delay_line::period_slope [lreverse $frequencies] 1 0.1] 3.75e-9 1e-15
}

test delay_line_nearest_both_orders {
    expect_equal [delay_line::nearest {0 {700e6 820e6} 1 {790e6 900e6}} 800e6] {1 0}
    expect_equal [delay_line::nearest {0 {790e6 900e6} 1 {700e6 820e6}} 800e6] {0 0}
}

test delay_line_rising {
    expect_equal [delay_line::rising {1 2 3}] 1
    expect_equal [delay_line::rising {1 3 2}] 0
    expect_equal [delay_line::rising {3 2 1}] 0
}

# SUPPLY DRIFT

# Writes the three drift runs of one grid point into a new folder, with the
# periods given for the corner's supply and for the two ends of the range.
proc test_delay_line::drift_folder {band step periods} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        delay_line_drift_[pid]_[incr ::test_delay_line::count]]
    file mkdir $folder
    foreach suffix {nominal s171 s189} period $periods {
        if {$period eq {}} continue
        file rename [clock_file $period [expr {$period / 2.0}] 40] \
            [file join $folder drift_b${band}_v${step}_${suffix}.txt]
    }
    return $folder
}

test delay_line_drift_pct_known_answers {
    # span over the three supplies: 60, 60, 50 and 16 MHz of 800 MHz
    expect_close [delay_line::drift_pct 800e6 760e6 820e6] 7.5 1e-9
    expect_close [delay_line::drift_pct 800e6 780e6 840e6] 7.5 1e-9
    expect_close [delay_line::drift_pct 800e6 840e6 790e6] 6.25 1e-9
    expect_close [delay_line::drift_pct 800e6 800e6 816e6] 2.0 1e-9
    # the corner's own supply outside the two ends
    expect_close [delay_line::drift_pct 800e6 790e6 780e6] 2.5 1e-9
}

test delay_line_drift_pct_bad_input {
    expect_error {delay_line::drift_pct 800e6 abc 820e6} {*not a number*}
    expect_error {delay_line::drift_pct 0 760e6 820e6} {*not positive*}
    expect_error {delay_line::drift_pct 800e6 760e6 -820e6} {*not positive*}
    expect_error {delay_line::drift_pct 800e6 {} 820e6} {*not a number*}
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

test delay_line_supply_drift_runs {
    # 800 MHz at the corner's supply, 4% slower at 1.71 V, 2% faster at 1.89 V
    set folder [test_delay_line::drift_folder 1 9 {1.25e-9 1.3020833e-9 1.2254902e-9}]
    set grid {0 {700e6 720e6 740e6 760e6 780e6 790e6 795e6} 1 {650e6 700e6 750e6 801e6 850e6 900e6 950e6}}
    set drift [delay_line::supply_drift $folder 1.8 $grid]
    file delete -force $folder
    expect_equal [dict get $drift band] 1
    expect_close [dict get $drift vctrl] 0.9 1e-12
    expect_close [dict get $drift nominal] 800e6 1e3
    expect_close [dict get $drift low] 768e6 1e3
    expect_close [dict get $drift high] 816e6 1e3
    expect_close [dict get $drift drift] 6.0 1e-3
}

test delay_line_supply_drift_far_point {
    # band 0 at 1.2 V is nearer 800 MHz than the point the runs name
    set folder [test_delay_line::drift_folder 1 6 {1.25e-9 1.3e-9 1.2e-9}]
    set grid {0 {700e6 720e6 740e6 760e6 780e6 790e6 799e6} 1 {650e6 700e6 750e6 801e6 850e6 900e6 950e6}}
    set failed [catch {delay_line::supply_drift $folder 1.8 $grid} message]
    file delete -force $folder
    expect_equal $failed 1
    expect_equal [string match {*nearer 800 MHz*} $message] 1
}

test delay_line_supply_drift_missing_runs {
    set folder [test_delay_line::drift_folder 1 9 {1.25e-9 1.3e-9 {}}]
    set grid {1 {650e6 700e6 750e6 801e6 850e6 900e6 950e6}}
    set failed [catch {delay_line::supply_drift $folder 1.8 $grid} message]
    set empty [file join $folder empty]
    file mkdir $empty
    set none [catch {delay_line::supply_drift $empty 1.8 $grid} none_message]
    file delete -force $folder
    expect_equal $failed 1
    expect_equal [string match {*no such file*} $message] 1
    expect_equal $none 1
    expect_equal [string match {*0 sets of drift runs*} $none_message] 1
}

test delay_line_relative_gain_known_answer {
    # periods 2, 1.6 and 1.25 ns at 0.6, 0.7 and 0.8 V: 3.75 ns/V at 1.6 ns
    set frequencies {500e6 625e6 800e6}
    expect_close [delay_line::relative_gain $frequencies 1 0.1] 2.34375 1e-9
    expect_close [delay_line::relative_gain $frequencies 0 0.1] 2.0 1e-9
    expect_close [delay_line::relative_gain [lreverse $frequencies] 1 0.1] -2.34375 1e-9
}
