source [file join $::repository bench tuning.tcl]

namespace eval test_tuning {
    variable voltages {0.5 0.6 0.75 0.9 1.05 1.2 1.3}
}

# 500 MHz at 0.6 V, rising by 400 MHz/V less 100 MHz/V^2 from there
proc test_tuning::parabola {volts} {
    set x [expr {$volts - 0.6}]
    return [expr {500e6 + 400e6 * $x - 100e6 * $x * $x}]
}

# What the bench prints at one corner: band b runs at (1000 - 50 b) MHz times
# (1 + (v - 1.2) / 2), ratio N locks in band 8 - N at 0.9 V.
proc test_tuning::bench_output {} {
    variable voltages
    set lines {}
    foreach band $delay_line::bands {
        foreach volts $voltages {
            lappend lines [format "f_mhz_b%d_v%s = %.3f" $band [string map {. p} [format %.2f $volts]] \
                [expr {(1000.0 - 50 * $band) * (1 + ($volts - 1.2) / 2)}]]
        }
    }
    foreach n $delay_line::ratios {
        lappend lines "band_n$n = [expr {8 - $n}]" "vlock_n$n = 0.9000" "kvco_n${n}_mhz_per_v = [expr {100 * $n}].0"
    }
    lappend lines "vpre = 1.2000"
    return [join $lines \n]
}

# SLOPE

test tuning_slope_of_parabola {
    set voltages $::test_tuning::voltages
    set frequencies [lmap volts $voltages {test_tuning::parabola $volts}]
    # 400 - 2 * 100 * 0.3 MHz/V at 0.9 V, and 400 at 0.6 V
    expect_close [expr {[tuning::slope_at $voltages $frequencies 0.9] / 1e6}] 340.0 1e-6
    expect_close [expr {[tuning::slope_at $voltages $frequencies 0.6] / 1e6}] 400.0 1e-6
    expect_close [expr {[tuning::slope_at $voltages $frequencies 1.0] / 1e6}] 320.0 1e-6
}

test tuning_slope_scales_and_keeps_sign {
    set voltages {0.6 0.9 1.2}
    expect_close [expr {[tuning::slope_at $voltages {600e6 700e6 800e6} 0.8] / 1e6}] 333.333333 1e-3
    expect_close [expr {[tuning::slope_at $voltages {600e6 800e6 1000e6} 0.8] / 1e6}] 666.666667 1e-3
    expect_close [expr {[tuning::slope_at $voltages {800e6 700e6 600e6} 0.8] / 1e6}] -333.333333 1e-3
}

test tuning_slope_unsorted_points {
    set voltages {1.3 0.5 0.9 0.6 1.2 0.75 1.05}
    set frequencies [lmap volts $voltages {test_tuning::parabola $volts}]
    expect_close [expr {[tuning::slope_at $voltages $frequencies 0.9] / 1e6}] 340.0 1e-6
}

test tuning_slope_bad_input {
    expect_error {tuning::slope_at {0.6 0.9} {1 2} 0.7} {*at least*}
    expect_error {tuning::slope_at {0.6 0.9 1.2} {1 2} 0.7} {*}
    expect_error {tuning::slope_at {0.6 0.9 1.2} {1 x 3} 0.7} {*}
    expect_error {tuning::slope_at {0.6 0.9 1.2} {1 2 3} 1.3} {*outside*}
    expect_error {tuning::slope_at {0.6 0.9 0.9} {1 2 3} 0.7} {*}
    expect_error {tuning::slope_at {0.6 0.9 1.2} {1 2 3} volts} {*}
}

# POINTS

test tuning_points_start_each_band_at_the_top {
    set points [tuning::points $::test_tuning::voltages 1.8 27]
    expect_equal [llength $points] 56
    foreach index {0 7 49} band {0 1 7} {
        set point [lindex $points $index]
        expect_equal [dict get $point band] $band
        expect_equal [dict get $point vctrl] 1.2
        expect_equal [dict get $point keep] top
        expect_equal [dict get $point length_scale] 1.3
    }
    # the window's bottom as the delay_line bench runs it
    set bottom [lindex $points 2]
    expect_equal [dict get $bottom vctrl] 0.6
    expect_equal [dict get $bottom file] b0_v0p60.txt
    expect_equal [dict get $bottom step_from] {$top}
    expect_equal [dict get $bottom length_scale] 1.9
    expect_equal [dict exists $bottom keep] 0
    expect_equal [dict get [lindex $points 1] length_scale] 3.0
    expect_equal [dict get [lindex $points 6] length_scale] 1.0
}

test tuning_points_need_the_window_top {
    expect_error {tuning::points {0.5 0.6 0.9} 1.8 27} {*window's top*}
}

# READING A CORNER

test tuning_corner_figures_known {
    set figures [tuning::corner_figures [test_tuning::bench_output] $::test_tuning::voltages]
    expect_close [dict get $figures curves 0 1.2] 1000.0 1e-9
    expect_close [dict get $figures curves 7 0.6] 455.0 1e-9
    expect_close [dict get $figures curves 3 0.5] 552.5 1e-9
    expect_equal [dict get $figures locks 8] {0 0.9000 800.0}
    expect_equal [dict get $figures locks 5] {3 0.9000 500.0}
    expect_equal [dict get $figures vpre] 1.2000
    expect_equal [dict keys [dict get $figures curves 4]] {0.5 0.6 0.75 0.9 1.05 1.2 1.3}
}

test tuning_corner_figures_missing {
    set text [test_tuning::bench_output]
    foreach line {{f_mhz_b5_v0p75 = 581.250} {vlock_n6 = 0.9000} {kvco_n8_mhz_per_v = 800.0} {vpre = 1.2000}} {
        set cut [string map [list $line {}] $text]
        expect_error {tuning::corner_figures $cut $::test_tuning::voltages} {*printed no*}
    }
    expect_error {tuning::corner_figures {} $::test_tuning::voltages} {*printed no*}
}

test tuning_corner_figures_garbled {
    set text [test_tuning::bench_output]
    expect_error {tuning::corner_figures [string map {{f_mhz_b2_v0p90 = 765.000} {f_mhz_b2_v0p90 = nan}} $text] \
        $::test_tuning::voltages} {*not a number*}
    expect_error {tuning::corner_figures [string map {{band_n7 = 1} {band_n7 = 9}} $text] \
        $::test_tuning::voltages} {*not a band*}
}
