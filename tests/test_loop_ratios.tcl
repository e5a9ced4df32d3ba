source [file join $::repository tcl loop_ratios.tcl]

namespace eval test_loop_ratios {}

proc test_loop_ratios::case {name} {
    return [loop_ratios::read_file [file join $::cases $name]]
}

# A run's figures as the summary takes them.
proc test_loop_ratios::figures {lock start spread agreement logic compares locked} {
    return [dict create lock_error_ps $lock start_error_ps $start dj_pp_ps $spread agreement_pct $agreement \
        logic_lock $logic lock_compares $compares locked $locked]
}

# PER-RATIO FIGURES

test loop_ratios_figures_by_ratio {
    set figures [loop_ratios::figures [test_loop_ratios::case loop_ratios_bench.txt] {5 6 7}]
    expect_equal [dict keys $figures] {5 6 7}
    expect_equal [dict get $figures 5] {lock_error_ps 6.21 start_error_ps 402.5 dj_pp_ps 24.3 agreement_pct 12.75 logic_lock 1 lock_compares 11 locked 1}
    expect_equal [dict get $figures 6 lock_error_ps] 9.87
    expect_equal [dict get $figures 7 start_error_ps] 310.7
    expect_equal [dict get $figures 7 logic_lock] 0
    expect_equal [dict get $figures 7 lock_compares] 40
}

test loop_ratios_figures_in_the_order_asked {
    set figures [loop_ratios::figures [test_loop_ratios::case loop_ratios_bench.txt] {7 5}]
    expect_equal [dict keys $figures] {7 5}
    expect_equal [dict get $figures 7 agreement_pct] 17.1
    expect_equal [dict get $figures 5 agreement_pct] 12.75
}

test loop_ratios_figures_refuse_missing_or_garbled {
    set text [test_loop_ratios::case loop_ratios_bench.txt]
    expect_error {loop_ratios::figures $text {5 8}} {*no lock_error_ps_n8*}
    expect_error {loop_ratios::figures {} {5}} {*no lock_error_ps_n5*}
    expect_error {loop_ratios::figures [string map {"dj_pp_ps_n6 = 18.6" "dj_pp_ps_n6 = nan"} $text] {6}} {*dj_pp_ps_n6 is not a number*}
    expect_error {loop_ratios::figures [string map {"locked_n5 = 1" ""} $text] {5}} {*no locked_n5*}
}

# LOCK AND SUMMARY

test loop_ratios_locked_needs_both {
    expect_equal [loop_ratios::locked [test_loop_ratios::figures 6 400 24 12 1 11 1]] 1
    expect_equal [loop_ratios::locked [test_loop_ratios::figures 6 400 24 12 0 11 1]] 0
    expect_equal [loop_ratios::locked [test_loop_ratios::figures 26 400 24 12 1 11 0]] 0
}

test loop_ratios_summary_passes_when_every_run_locked {
    set good [test_loop_ratios::figures 6.21 402.5 24.3 12.75 1 11 1]
    set results [dict create ss [dict create figures [dict create 5 $good 6 $good] rows {"row power, not measured"} times {1862.5 742.55}] \
        ff [dict create figures [dict create 5 $good 6 $good] rows {}]]
    lassign [loop_ratios::summary $results {5 6}] passed text
    expect_equal $passed 1
    expect_equal [regexp -all -line {^ss +5 +6\.21 +402\.5 +24\.3 +12\.75 +1 +11 +1$} $text] 1
    expect_equal [regexp -all -line {^ff +6 } $text] 1
    expect_equal [regexp -line {^ss: 31\.0 CPU-minutes, 12\.4 minutes wall$} $text] 1
    expect_equal [regexp -line {^ss: row power, not measured$} $text] 1
    expect_equal [lindex [split $text \n] end] "loop-ratios: every run locked"
}

test loop_ratios_summary_fails_on_one_unlocked_run {
    set good [test_loop_ratios::figures 6.21 402.5 24.3 12.75 1 11 1]
    set bad [test_loop_ratios::figures 4.02 310.7 27.9 17.1 0 40 1]
    foreach order [list [list $good $bad] [list $bad $good]] {
        lassign $order first second
        set results [dict create ss [dict create figures [dict create 5 $first 7 $second]]]
        lassign [loop_ratios::summary $results {5 7}] passed text
        expect_equal $passed 0
        expect_equal [lindex [split $text \n] end] "loop-ratios: NOT every run locked"
    }
}

test loop_ratios_summary_fails_on_a_corner_without_figures {
    set good [test_loop_ratios::figures 6.21 402.5 24.3 12.75 1 11 1]
    set results [dict create ss [dict create figures [dict create 5 $good]] ff [dict create error "no bench output"]]
    lassign [loop_ratios::summary $results {5}] passed text
    expect_equal $passed 0
    expect_equal [regexp -line {^ff +no figures: no bench output$} $text] 1
}

# SIGNOFF'S ROWS AND THE TIMES

test loop_ratios_rows_as_printed {
    set rows [loop_ratios::rows [test_loop_ratios::case loop_ratios_signoff.txt]]
    expect_equal [llength $rows] 3
    expect_equal [lindex $rows 0] "row power, not measured: 1 of 1 runs gave no value: at ss, no line 'power_mw = number' was printed"
    expect_equal [lindex $rows 1] "row lock_tt, met on the schematic: 7.117 ps (at most 20) at ss"
    expect_equal [loop_ratios::rows {}] {}
}

test loop_ratios_times_of_a_failed_command {
    lassign [loop_ratios::times [test_loop_ratios::case loop_ratios_time.txt]] cpu wall
    expect_close $cpu 1862.5 1e-9
    expect_close $wall 742.55 1e-9
}

test loop_ratios_times_refuse_missing_or_garbled {
    expect_error {loop_ratios::times {}} {*no CPU and wall time*}
    expect_error {loop_ratios::times "Command terminated by signal 9"} {*no CPU and wall time*}
    expect_error {loop_ratios::times "12.0 abc 40.1"} {*no CPU and wall time*}
}
