source [file join $::repository bench mdll.tcl]

# Offsets in seconds at the codes the loop bench measures (16, 0 and 31).

test trim_code_between_middle_and_top {
    # zero 11.8/63.6 of the way from 16 to 31: 18.78, rounded to 19
    expect_equal [mdll::trim_code {16 -11.8e-12 0 -105.7e-12 31 51.8e-12}] 19
}

test trim_code_between_bottom_and_middle {
    # zero 80/100 of the way from 0 to 16: 12.8, rounded to 13
    expect_equal [mdll::trim_code {16 20e-12 0 -80e-12 31 70e-12}] 13
}

test trim_code_falling_offsets {
    # the same offsets with the sign swapped give the same codes
    expect_equal [mdll::trim_code {16 11.8e-12 0 105.7e-12 31 -51.8e-12}] 19
    expect_equal [mdll::trim_code {0 80e-12 31 -70e-12 16 -20e-12}] 13
}

test trim_code_out_of_reach_takes_nearer_end {
    expect_equal [mdll::trim_code {16 40e-12 0 10e-12 31 70e-12}] 0
    expect_equal [mdll::trim_code {16 40e-12 0 70e-12 31 10e-12}] 31
}

test trim_code_missing_or_garbled {
    expect_error {mdll::trim_code {16 -11.8e-12}} {*two codes*}
    expect_error {mdll::trim_code {}} {*two codes*}
    expect_error {mdll::trim_code {16 abc 0 -1e-12 31 1e-12}} {*not a number*}
    expect_error {mdll::trim_code {16 -1e-12 40 1e-12}} {*not a trim code*}
    expect_error {mdll::trim_code {16 -1e-12 0}} {*not a list*}
}

# MODEL OF THE LOOP RUN

namespace eval test_mdll {
    variable offsets {slopes {0 {intercept 0 up 20e-6 down 16e-6} 31 {intercept 0 up 21e-6 down 24e-6}}
        zeros {0 -40e-12 31 10e-12} pulse 330e-12 offsets {0 -20e-12 31 30e-12} early -60e-12 mux 55e-12}
    variable levels {0.6 0.9 1.2}
    variable periods [list 2e-9 [expr {1 / 650e6}] [expr {1 / 780e6}]]
}

# Runs script in the caller with SIGNOFF_VDD at 1.8 V, and puts the setting back.
proc test_mdll::with_supply {script} {
    set saved [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : {}}]
    set ::env(SIGNOFF_VDD) 1.8
    set status [catch {uplevel 1 $script} result options]
    if {$saved eq {}} {unset ::env(SIGNOFF_VDD)} else {set ::env(SIGNOFF_VDD) $saved}
    return -options $options $result
}

# Anchors on the window runs' own curve, so the curve is theirs unscaled.
proc test_mdll::parameters {offsets trim skew} {
    variable levels
    variable periods
    set anchors [list [list 0.9 [lindex $periods 1]] [list 1.2 [lindex $periods 2]]]
    return [with_supply {mdll::model_parameters 2 $trim $levels $periods $anchors $offsets 0.5e-12 1.2 0.95 $skew}]
}

# 500 MHz at 0.6 V rising by 500 MHz/V less 100 MHz/V^2
proc test_mdll::shape {level} {
    set x [expr {$level - 0.6}]
    return [expr {500e6 + 500e6 * $x - 100e6 * $x * $x}]
}

test loop_model_parameters_from_the_bench_runs {
    set parameters [test_mdll::parameters $test_mdll::offsets 31 15e-12]
    # the parabola through 500, 650 and 780 MHz at 0.6, 0.9 and 1.2 V
    foreach k {0 1 2 3} expected {500e6 602.2222e6 695.5556e6 780e6} {
        expect_close [dict get $parameters phemul_f2_$k] $expected 1e3
    }
    # UP the mean of both codes, DN on the line through codes 0 and 31
    expect_close [dict get $parameters phemul_pump_up] 20.5e-6 1e-11
    expect_close [dict get $parameters phemul_pump_dn16] 20.129032e-6 1e-10
    expect_close [dict get $parameters phemul_pump_trim_step] 0.0128205 1e-6
    expect_close [dict get $parameters phemul_pfd_overlap] 330e-12 1e-16
    expect_close [dict get $parameters phemul_loop_capacitor] 0.5e-12 1e-17
    expect_close [dict get $parameters phemul_vctrl_start] 0.95 1e-9
    expect_equal [dict exists $parameters phemul_f1_0] 0
}

test loop_model_offset_at_the_mux_output {
    # code 31: 30 ps at the mux less a 15 ps model skew, less the pump's
    # share 330 ps (24 - 20.5) / 20.5
    expect_close [dict get [test_mdll::parameters $test_mdll::offsets 31 15e-12] phemul_offset] -41.3415e-12 1e-16
    # code 0: -20 ps less 15 ps, less the share 330 ps (16 - 20.5) / 16
    expect_close [dict get [test_mdll::parameters $test_mdll::offsets 0 15e-12] phemul_offset] 57.8125e-12 1e-16
    # the skew's sign counts
    expect_close [dict get [test_mdll::parameters $test_mdll::offsets 0 -15e-12] phemul_offset] 87.8125e-12 1e-16
    # code 16: 16/31 of the way from -20 to 30 ps, DN 20.129 uA
    expect_close [dict get [test_mdll::parameters $test_mdll::offsets 16 0] phemul_offset] 11.8882e-12 1e-16
}

test loop_model_early_point_at_the_mux_output {
    # -60 ps at the pins is -5 ps at the mux, less a 15 ps model skew
    expect_close [dict get [test_mdll::parameters $test_mdll::offsets 31 15e-12] phemul_early_offset] -20e-12 1e-16
    # the skew's sign counts, and the code does not
    expect_close [dict get [test_mdll::parameters $test_mdll::offsets 0 -15e-12] phemul_early_offset] 10e-12 1e-16
    set offsets $test_mdll::offsets
    dict unset offsets early
    expect_error {test_mdll::parameters $offsets 16 0} {*needs the offset run's early*}
    set offsets $test_mdll::offsets
    dict unset offsets mux
    expect_error {test_mdll::parameters $offsets 16 0} {*needs the offset run's mux*}
    set offsets $test_mdll::offsets
    dict set offsets early abc
    expect_error {test_mdll::parameters $offsets 16 0} {*early is not a number*}
}

test loop_model_offset_through_a_middle_code {
    # the offset at code 16 is taken as measured, not on the chord of the ends
    set offsets $test_mdll::offsets
    dict set offsets offsets {0 -20e-12 16 10e-12 31 30e-12}
    dict set offsets slopes 16 {intercept 0 up 30e-6 down 30e-6}
    dict set offsets zeros 16 0
    expect_close [dict get [test_mdll::parameters $offsets 16 0] phemul_offset] 16.0817e-12 1e-16
    expect_close [dict get [test_mdll::parameters $offsets 31 15e-12] phemul_offset] -41.3415e-12 1e-16
    # the pump's slopes still come from the end codes
    expect_close [dict get [test_mdll::parameters $offsets 16 0] phemul_pump_up] 20.5e-6 1e-11
    expect_close [dict get [test_mdll::parameters $offsets 16 0] phemul_pump_dn16] 20.129032e-6 1e-10
}

test loop_model_parameters_refuse_bad_offsets {
    set offsets $test_mdll::offsets
    dict unset offsets slopes 31
    expect_error {test_mdll::parameters $offsets 16 0} {*two codes*}
    set offsets $test_mdll::offsets
    dict set offsets offsets 0 abc
    expect_error {test_mdll::parameters $offsets 16 0} {*not a number*}
    expect_error {test_mdll::parameters $test_mdll::offsets 16 abc} {*skew is not a number*}
    expect_error {test_mdll::parameters $test_mdll::offsets {} 0} {*trim is not a number*}
}

test loop_model_curve_scaled_through_two_anchors {
    # the ring at 0.99 + 0.05 (v - 1) times the shape, anchored at 1.0 and 1.1 V
    set levels {0.6 0.9 1.2}
    set periods [lmap level $levels {expr {1.0 / [test_mdll::shape $level]}}]
    set anchors {}
    foreach level {1.0 1.1} {
        lappend anchors [list $level [expr {1.0 / ([test_mdll::shape $level] * (0.99 + 0.05 * ($level - 1.0)))}]]
    }
    set targets {0.6 0.8 1.0 1.2}
    foreach order [list $anchors [lreverse $anchors]] {
        foreach value [mdll::anchored_curve $levels $periods $order $targets] target $targets {
            expect_close $value [expr {[test_mdll::shape $target] * (0.99 + 0.05 * ($target - 1.0))}] 1e3
        }
    }
}

test loop_model_curve_scaled_by_one_ratio {
    set levels {0.6 0.9 1.2}
    set periods [lmap level $levels {expr {1.0 / [test_mdll::shape $level]}}]
    set targets {0.6 0.8 1.0 1.2}
    # one anchor 1% slow
    set anchors [list [list 1.0 [expr {1.0 / (0.99 * [test_mdll::shape 1.0])}]]]
    foreach value [mdll::anchored_curve $levels $periods $anchors $targets] target $targets {
        expect_close $value [expr {0.99 * [test_mdll::shape $target]}] 1e3
    }
    # two anchors 5 mV apart, 2% and 0% slow, give their mean
    set anchors [list [list 1.0 [expr {1.0 / (0.98 * [test_mdll::shape 1.0])}]] \
        [list 1.005 [expr {1.0 / [test_mdll::shape 1.005]}]]]
    foreach value [mdll::anchored_curve $levels $periods $anchors $targets] target $targets {
        expect_close $value [expr {0.99 * [test_mdll::shape $target]}] 1e3
    }
}

test loop_model_curve_takes_the_window_points_in_any_order {
    # 2 x^3 + 1 (GHz) through four points given out of order, anchored on itself
    set levels {0.6 0.9 1.2 1.05}
    set periods [lmap x $levels {expr {1e-9 / (2 * $x ** 3 + 1)}}]
    set anchors [list [list 1.1 [expr {1e-9 / (2 * 1.1 ** 3 + 1)}]] [list 0.7 [expr {1e-9 / (2 * 0.7 ** 3 + 1)}]]]
    foreach value [mdll::anchored_curve $levels $periods $anchors {0.6 0.8 1.0 1.2}] x {0.6 0.8 1.0 1.2} {
        expect_close $value [expr {1e9 * (2 * $x ** 3 + 1)}] 1e3
    }
}

test loop_model_curve_refuses_bad_anchors {
    set levels {0.6 0.9 1.2}
    set periods {2e-9 1.5e-9 1.2e-9}
    expect_error {mdll::anchored_curve $levels $periods {} {0.6 1.2}} {*one or two anchors*}
    expect_error {mdll::anchored_curve $levels $periods {{1.0 1e-9} {1.1 1e-9} {1.15 1e-9}} {0.6 1.2}} {*one or two anchors*}
    expect_error {mdll::anchored_curve $levels $periods "\{1.0" {0.6 1.2}} {*one or two anchors*}
    expect_error {mdll::anchored_curve $levels $periods {{1.0}} {0.6 1.2}} {*a level and a period*}
    expect_error {mdll::anchored_curve $levels $periods {{1.0 abc}} {0.6 1.2}} {*not a number*}
    expect_error {mdll::anchored_curve $levels $periods {{1.0 -1e-9}} {0.6 1.2}} {*not positive*}
    expect_error {mdll::anchored_curve $levels {2e-9 0 1.2e-9} {{1.0 1e-9}} {0.6 1.2}} {*not positive*}
    expect_error {mdll::anchored_curve $levels {2e-9 1.5e-9} {{1.0 1e-9}} {0.6 1.2}} {*values*}
}

test loop_free_period_before_start {
    # fb rises every 1.2 ns from 0.3 ns; the ring settles at 2 ns and start is at 21.5 ns
    set folder [file join $::repository build tests mdll]
    file mkdir $folder
    set path [file join $folder free.txt]
    set lines [list "time v(xcore.fb)"]
    for {set k 0} {$k < 25} {incr k} {
        set rise [expr {0.3e-9 + $k * 1.2e-9}]
        lappend lines "[expr {$rise - 50e-12}] 0" "[expr {$rise + 50e-12}] 1.8" \
            "[expr {$rise + 550e-12}] 1.8" "[expr {$rise + 650e-12}] 0"
    }
    spice::write_file $path [join $lines \n]\n
    set saved [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : {}}]
    set ::env(SIGNOFF_VDD) 1.8
    # a settle time a hair after the rise at 17.1 ns, as its trip through ns
    # can leave it, still counts that rise, the fourth before start
    set status [catch {list [mdll::free_period $path 2.0] [catch {mdll::free_period $path 20.0} message] $message \
        [mdll::free_period $path 17.1000000001]} result]
    if {$saved eq {}} {unset ::env(SIGNOFF_VDD)} else {set ::env(SIGNOFF_VDD) $saved}
    expect_equal $status 0
    expect_close [lindex $result 0] 1.2e-9 1e-15
    expect_equal [lindex $result 1] 1
    expect_equal [string match "*rises before start*" [lindex $result 2]] 1
    expect_close [lindex $result 3] 1.2e-9 1e-15
}

# A loop table of span ns: fb rising every 1.25 ns but every eighth period,
# which lasts injected ns, and vctrl rising from 1.0 V by 0.1 V over 200 ns.
proc test_mdll::settled_table {path span injected} {
    set lines [list "time v(xcore.fb) v(vctrl)"]
    set rise 0.3e-9
    set count 0
    while {$rise < $span * 1e-9} {
        foreach shift {-50e-12 50e-12 550e-12 650e-12} level {0 1.8 1.8 0} {
            set time [expr {$rise + $shift}]
            lappend lines "$time $level [expr {1.0 + 0.1 * $time / 200e-9}]"
        }
        incr count
        set rise [expr {$rise + ($count % 8 ? 1.25e-9 : $injected * 1e-9)}]
    }
    spice::write_file $path [join $lines \n]\n
}

test loop_settled_ring_over_the_last_ten_cycles {
    set folder [file join $::repository build tests mdll]
    file mkdir $folder
    set path [file join $folder settled.txt]
    # the injected period shorter, then longer, than the others
    foreach injected {1.2 1.31} {
        test_mdll::settled_table $path 200 $injected
        lassign [test_mdll::with_supply {mdll::settled_ring $path}] level period
        expect_close $period 1.25e-9 1e-15
        # the table ends at its last fall, and the mean is at the middle of the last 100 ns
        set stop [lindex [split [string trim [spice::read_file $path]] \n] end 0]
        expect_close $level [expr {1.0 + 0.1 * ($stop - 50e-9) / 200e-9}] 1e-6
    }
}

test loop_settled_ring_refuses_short_or_garbled_runs {
    set folder [file join $::repository build tests mdll]
    file mkdir $folder
    set path [file join $folder settled.txt]
    test_mdll::settled_table $path 60 1.2
    expect_error {test_mdll::with_supply {mdll::settled_ring $path}} {*shorter than ten reference cycles*}

    # fb stops 95 ns before the end
    test_mdll::settled_table $path 200 1.2
    set lines [split [string trim [spice::read_file $path]] \n]
    lappend lines "[expr {[lindex $lines end 0] + 95e-9}] 0 1.1"
    spice::write_file $path [join $lines \n]\n
    expect_error {test_mdll::with_supply {mdll::settled_ring $path}} {*ring rises in the last ten reference cycles*}

    test_mdll::settled_table $path 200 1.2
    set lines [lmap line [split [string trim [spice::read_file $path]] \n] {lrange $line 0 1}]
    spice::write_file $path [join $lines \n]\n
    expect_error {test_mdll::with_supply {mdll::settled_ring $path}} {*vctrl*}
    expect_error {test_mdll::with_supply {mdll::settled_ring [file join $folder missing.txt]}} {*no such file*}
}

# WAKE-UP AFTER THE ALIGN WAIT

namespace eval test_mdll {
    variable release 31.24e-9
    variable wake_shortfalls {30e-12 15e-12 7e-12 3e-12 1e-12 0 0}
}

# Rises of a loop whose ring runs every 1.2 ns with mux 1.0 ns before fb, waits
# from its fb rise at 29.3 ns to the injected ref rise, and comes back short
# by the given shortfalls: the first from its mux rise 0.1 ns after ref.
proc test_mdll::wake_edges {shortfalls} {
    variable release
    set fb {}
    set mux {}
    for {set rise 0.5e-9} {$rise < 29.4e-9} {set rise [expr {$rise + 1.2e-9}]} {
        lappend fb $rise
        lappend mux [expr {$rise + 0.2e-9}]
    }
    set mux [lrange $mux 0 end-1]
    set rise [expr {$release + 0.1e-9}]
    lappend mux $rise
    set length 1.0e-9
    foreach shortfall $shortfalls {
        set rise [expr {$rise + $length - $shortfall}]
        lappend fb $rise
        lappend mux [expr {$rise + 0.2e-9}]
        set length 1.2e-9
    }
    return [dict create fb $fb mux $mux ref {21.24e-9 31.24e-9 41.24e-9} \
        gate {18.6e-9 28.6e-9 40.5e-9} pump 36.56e-9]
}

test wake_shortfalls_after_the_align_wait {
    set result [mdll::wake_shortfalls [test_mdll::wake_edges $test_mdll::wake_shortfalls] 2e-9]
    expect_close [dict get $result wait] 1.94e-9 1e-15
    set segments [dict get $result segments]
    expect_equal [llength $segments] 7
    # the first from the mux rise, the next whole periods, each from ref
    lassign [lindex $segments 0] start end shortfall
    expect_close $start 0.1e-9 1e-15
    expect_close $end 1.07e-9 1e-15
    expect_close $shortfall 30e-12 1e-15
    lassign [lindex $segments 1] start end shortfall
    expect_close $start 1.07e-9 1e-15
    expect_close $end 2.255e-9 1e-15
    expect_close $shortfall 15e-12 1e-15
    foreach segment $segments expected $test_mdll::wake_shortfalls {
        expect_close [lindex $segment 2] $expected 1e-15
    }
}

test wake_shortfalls_of_a_slow_ring_are_negative {
    set result [mdll::wake_shortfalls [test_mdll::wake_edges {-20e-12 -10e-12 -5e-12}] 2e-9]
    expect_close [lindex [dict get $result segments] 0 2] -20e-12 1e-15
    expect_close [lindex [dict get $result segments] 2 2] -5e-12 1e-15
}

test wake_shortfalls_refuse_missing_or_garbled_edges {
    set edges [test_mdll::wake_edges $test_mdll::wake_shortfalls]
    expect_error {mdll::wake_shortfalls [dict remove $edges mux] 2e-9} {*no mux rises*}
    expect_error {mdll::wake_shortfalls [dict replace $edges pump {36.56e-9 37e-9}] 2e-9} {*pump_en rises 2 times*}
    expect_error {mdll::wake_shortfalls [dict replace $edges gate {18.6e-9 40.5e-9}] 2e-9} {*no gate opens between start and pump_en*}
    expect_error {mdll::wake_shortfalls [dict replace $edges gate {18.6e-9 28.6e-9}] 2e-9} {*no compare*}
    expect_error {mdll::wake_shortfalls [dict replace $edges gate {18.6e-9 28.6e-9 33e-9} pump 32e-9] 2e-9} {*needs 3*}
    expect_error {mdll::wake_shortfalls [dict replace $edges ref {21.24e-9 abc}] 2e-9} {*not a number*}
    expect_error {mdll::wake_shortfalls $edges 20e-9} {*rises before start*}
    expect_error {mdll::wake_shortfalls $edges {}} {*not a number*}
}

# Segments {start end shortfall} of a ring whose memory decays from
# r0 = 1 - 1/e with the run time, after a wait, for periods of 1.2 ns.
proc test_mdll::wake_segments {gain time} {
    set amplitude [expr {$gain * (1 - exp(-1)) * $time}]
    set segments {}
    set start 0.1e-9
    foreach length {1.0e-9 1.2e-9 1.2e-9 1.2e-9 1.2e-9 1.2e-9} {
        set end [expr {$start + $length}]
        lappend segments [list $start $end [expr {$amplitude * (exp(-$start / $time) - exp(-$end / $time))}]]
        set start $end
    }
    return $segments
}

test wake_fit_recovers_gain_and_run_time {
    foreach {gain time} {0.09 1.6e-9 0.05 0.6e-9 -0.04 2.5e-9} {
        set segments [test_mdll::wake_segments $gain $time]
        foreach order [list $segments [lreverse $segments]] {
            set fit [mdll::wake_fit 2.3e-9 $order]
            expect_close [dict get $fit phemul_wake_gain] $gain 1e-4
            expect_close [dict get $fit phemul_wake_run_time] $time 1e-13
            expect_close [dict get $fit phemul_wake_rest_time] 2.3e-9 1e-14
        }
    }
}

test wake_fit_refuses_missing_or_garbled_segments {
    set segments [test_mdll::wake_segments 0.09 1.6e-9]
    expect_error {mdll::wake_fit 2.3e-9 [lrange $segments 0 1]} {*three segments*}
    expect_error {mdll::wake_fit 2.3e-9 "\{0"} {*three segments*}
    expect_error {mdll::wake_fit 2.3e-9 [lreplace $segments 1 1 {1e-9 2e-9}]} {*not a start, an end and a shortfall*}
    expect_error {mdll::wake_fit 2.3e-9 [lreplace $segments 1 1 {1e-9 2e-9 abc}]} {*not a number*}
    expect_error {mdll::wake_fit 2.3e-9 [lreplace $segments 1 1 {2e-9 1e-9 0}]} {*empty or before the release*}
    expect_error {mdll::wake_fit 0 $segments} {*not positive*}
    expect_error {mdll::wake_fit abc $segments} {*not a number*}
}

test wake_table_rises_by_column {
    set folder [file join $::repository build tests mdll]
    file mkdir $folder
    set path [file join $folder rises.txt]
    spice::write_file $path "time a b\n0 0 1.8\n1e-9 1.8 0\n2e-9 0 0\n3e-9 0.9 1.8\n4e-9 1.8 1.8\n"
    set rises [test_mdll::with_supply {mdll::table_rises $path {first a second b}}]
    expect_equal [dict keys $rises] {first second}
    expect_close [lindex [dict get $rises first] 0] 0.5e-9 1e-18
    expect_close [lindex [dict get $rises first] 1] 3e-9 1e-18
    expect_close [lindex [dict get $rises second] 0] 2.5e-9 1e-18
    expect_error {test_mdll::with_supply {mdll::table_rises $path {first c}}} {*no column c*}
    expect_error {test_mdll::with_supply {mdll::table_rises [file join $folder missing.txt] {first a}}} {*no such file*}
}

# RATIOS OF A RUN

test loop_ratios_by_corner {
    expect_equal [mdll::run_ratios tt] {8 5}
    expect_equal [mdll::run_ratios ss] {8}
    expect_equal [mdll::run_ratios ff] {8}
}

test loop_ratios_requested {
    expect_equal [mdll::run_ratios ss "5 6 7"] {5 6 7}
    expect_equal [mdll::run_ratios tt " 7  5 "] {7 5}
    expect_equal [mdll::run_ratios ff 8] {8}
}

test loop_ratios_requested_refuse_bad_lists {
    expect_error {mdll::run_ratios ss ""} {*not a list of ratios*}
    expect_error {mdll::run_ratios ss "5 \{6"} {*not a list of ratios*}
    expect_error {mdll::run_ratios ss "4 5"} {*ratio "4"*}
    expect_error {mdll::run_ratios ss "5 9"} {*ratio "9"*}
    expect_error {mdll::run_ratios ss "5,6"} {*ratio "5,6"*}
    expect_error {mdll::run_ratios ss "05"} {*ratio "05"*}
    expect_error {mdll::run_ratios ss "6.0"} {*ratio "6.0"*}
    expect_error {mdll::run_ratios ss "5 6 5"} {*5 is repeated*}
}

# WORST OVER THE RATIOS

namespace eval test_mdll {}

proc test_mdll::ratio {lock start spread power agreement logic compares} {
    return [dict create lock_error_ps $lock start_error_ps $start dj_pp_ps $spread power_mw $power \
        agreement_pct $agreement logic_lock $logic lock_compares $compares]
}

test loop_worst_over_both_ratios {
    # N = 8 worse in lock, start and compares, N = 5 in spread, agreement and logic lock
    set first [test_mdll::ratio 8.01 359.1 19.2 5.09 10.4 1 14]
    set second [test_mdll::ratio 5.26 412.0 22.97 3.81 14.2 0 9]
    set expected {lock_error_ps 8.01 start_error_ps 359.1 dj_pp_ps 22.97 power_mw 5.09 logic_lock 0 lock_compares 14 agreement_pct 14.2}
    expect_equal [mdll::worst [dict create 8 $first 5 $second] {8 5}] $expected
    expect_equal [mdll::worst [dict create 5 $second 8 $first] {5 8}] $expected

    # the same values swapped between the ratios: only power stays with N = 8
    set expected {lock_error_ps 8.01 start_error_ps 359.1 dj_pp_ps 22.97 power_mw 3.81 logic_lock 0 lock_compares 14 agreement_pct 14.2}
    expect_equal [mdll::worst [dict create 8 $second 5 $first] {8 5}] $expected
}

test loop_worst_of_one_ratio {
    set alone [test_mdll::ratio 7.5 380.0 21.0 5.02 11.0 1 12]
    expect_equal [mdll::worst [dict create 8 $alone] {8}] \
        {lock_error_ps 7.5 start_error_ps 380.0 dj_pp_ps 21.0 power_mw 5.02 logic_lock 1 lock_compares 12 agreement_pct 11.0}
}

test loop_worst_without_n8_has_no_power {
    set figures [dict create 5 [test_mdll::ratio 6.2 402.5 24.3 3.95 12.75 1 11] \
        6 [test_mdll::ratio 9.87 355.0 18.6 4.41 8.5 1 14] 7 [test_mdll::ratio 4.02 310.7 27.9 4.88 17.1 1 40]]
    set worst [mdll::worst $figures {5 6 7}]
    expect_equal [dict exists $worst power_mw] 0
    expect_equal $worst {lock_error_ps 9.87 start_error_ps 310.7 dj_pp_ps 27.9 logic_lock 1 lock_compares 40 agreement_pct 17.1}
}

test loop_worst_refuses_missing_or_garbled {
    set good [test_mdll::ratio 7.5 380.0 21.0 5.02 11.0 1 12]
    expect_error {mdll::worst [dict create 8 $good] {8 5}} {*no lock_error_ps for N = 5*}
    expect_error {mdll::worst [dict create 8 [dict remove $good agreement_pct]] {8}} {*no agreement_pct for N = 8*}
    expect_error {mdll::worst [dict create 8 [dict replace $good dj_pp_ps --]] {8}} {*no dj_pp_ps for N = 8*}
    expect_error {mdll::worst [dict create 8 [dict replace $good lock_error_ps nan]] {8}} {*no lock_error_ps for N = 8*}
    expect_error {mdll::worst [dict create 8 $good] {}} {*no ratios*}
}
