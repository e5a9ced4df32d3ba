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
    set path [test_delay_line::clock_file 1.25e-9 0.625e-9 25]
    set failed [catch {delay_line::run_figures $path 1.8} message]
    file delete $path
    expect_equal $failed 1
    expect_equal [string match {*rises after settling*} $message] 1
}

test delay_line_run_missing_file {
    expect_error {delay_line::run_figures [file join $::cases no_such_file.txt] 1.8} {measure::read_table: no such file*}
}

# SWEEP FIGURES

test delay_line_mean_between_ramp {
    expect_close [delay_line::mean_between {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
    expect_close [delay_line::mean_between {0 1 2} {0 2 0} 0 2] 1.0 1e-12
    expect_error {delay_line::mean_between {0 1 2} {0 1 2} 1 3}
}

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
