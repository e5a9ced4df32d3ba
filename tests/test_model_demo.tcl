source [file join $::repository model model.tcl]
source [file join $::repository tcl spice.tcl]

namespace eval test_model_demo {
    variable vdd 1.8
    variable tref 10e-9
    variable period 1.25e-9
    variable ramp 10e-12
}

# A waveform as a list of {time level} steps, each a 20 ps ramp centred on
# its time, sampled on the table's common time grid.
proc test_model_demo::sample {steps grid} {
    variable ramp
    set points [list [list -1.0 [lindex $steps 0 1]]]
    set level [lindex $steps 0 1]
    foreach step [lrange $steps 1 end] {
        lassign $step time next
        lappend points [list [expr {$time - $ramp}] $level] [list [expr {$time + $ramp}] $next]
        set level $next
    }
    lappend points [list 1.0 $level]
    set result {}
    set index 0
    foreach time $grid {
        while {[lindex $points $index+1 0] < $time} {
            incr index
        }
        lassign [lindex $points $index] t0 v0
        lassign [lindex $points $index+1] t1 v1
        lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Pulses of the given width starting at each rise, as steps from low.
proc test_model_demo::pulses {rises width} {
    variable vdd
    set steps [list {0 0.0}]
    foreach rise $rises {
        lappend steps [list $rise $vdd] [list [expr {$rise + $width}] 0.0]
    }
    return $steps
}

# The last cycles of a run at N = 8, one compare a reference cycle with the
# given fb error each. The mux output follows fb by 50 ps, and the injected
# edge follows the reference by 50 ps, so the error at the mux equals the
# error at the PFD. clk_out follows fb by 100 ps. rd_data holds code.
proc test_model_demo::table {errors code} {
    variable vdd
    variable tref
    variable period
    set refs {}
    set fbs {}
    set muxes {}
    set gates {}
    set index 0
    foreach error $errors {
        set ref [expr {5e-9 + $index * $tref}]
        lappend refs $ref
        lappend gates [expr {$ref + min($error, 0) - 0.3e-9}]
        lappend muxes [expr {$ref + 50e-12}]
        for {set j 0} {$j < 8} {incr j} {
            set fb [expr {$ref + $error + $j * $period}]
            lappend fbs $fb
            if {$j > 0} {
                lappend muxes [expr {$fb + 50e-12}]
            }
        }
        incr index
    }
    set end [expr {5e-9 + [llength $errors] * $tref}]
    set clks [lmap fb $fbs {expr {$fb + 100e-12}}]

    set grid {}
    foreach time [concat $refs $fbs $muxes $gates $clks] {
        foreach offset {-10e-12 10e-12 0.3e-9 0.625e-9} {
            lappend grid [expr {$time + $offset}]
        }
    }
    lappend grid 0.0 $end
    set grid [lsort -real -unique [lmap time $grid {expr {min(max($time, 0.0), $end)}}]]

    set table [dict create time $grid \
        ref [sample [pulses $refs [expr {$tref / 2}]] $grid] \
        fb [sample [pulses $fbs [expr {$period / 2}]] $grid] \
        mux [sample [pulses [lsort -real $muxes] [expr {$period / 2}]] $grid] \
        gate [sample [pulses $gates 0.9e-9] $grid] \
        clk_out [sample [pulses $clks [expr {$period / 2}]] $grid]]
    foreach bit {7 6 5 4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        dict set table rd_data$bit [lmap time $grid {set level}]
    }
    return $table
}

proc test_model_demo::figures {errors {code 130}} {
    variable vdd
    variable tref
    return [model::demo_figures [table $errors $code] 100e-9 3.1e-6 $vdd $tref]
}

# FIGURES

test model_demo_known_figures {
    set figures [test_model_demo::figures [lrepeat 12 -30e-12]]
    expect_close [dict get $figures lock_time_us] 3.0 1e-9
    expect_close [dict get $figures frequency_mhz] 800.0 0.01
    expect_equal [dict get $figures band] 2
    expect_equal [dict get $figures trim] 16
    expect_equal [llength [dict get $figures phase_errors_ps]] 10
    expect_close [dict get $figures phase_error_mean_ps] -30 0.01
    expect_close [dict get $figures phase_error_worst_ps] -30 0.01
    expect_close [dict get $figures phase_error_spread_ps] 0 0.01
    expect_close [dict get $figures pfd_error_mean_ps] -30 0.01
}

test model_demo_errors_in_order_with_sign {
    set errors {-200e-12 -100e-12 -50e-12 -20e-12 -10e-12 -5e-12 0 5e-12 10e-12 12e-12 14e-12 16e-12}
    set figures [test_model_demo::figures $errors]
    set got [dict get $figures phase_errors_ps]
    expect_close [lindex $got 0] -50 0.01
    expect_close [lindex $got end] 16 0.01
    expect_close [dict get $figures phase_error_worst_ps] -50 0.01
    expect_close [dict get $figures phase_error_spread_ps] 66 0.01
}

test model_demo_worst_error_first_and_last {
    set head {-300e-12 -100e-12}
    set figures [test_model_demo::figures [concat $head {-17e-12 2e-12 -3e-12 4e-12 1e-12 0 -2e-12 3e-12 1e-12 -5e-12}]]
    expect_close [dict get $figures phase_error_worst_ps] -17 0.01
    expect_close [dict get $figures phase_error_spread_ps] 21 0.01
    set figures [test_model_demo::figures [concat $head {-5e-12 2e-12 -3e-12 4e-12 1e-12 0 -2e-12 3e-12 1e-12 17e-12}]]
    expect_close [dict get $figures phase_error_worst_ps] 17 0.01
    expect_close [dict get $figures phase_error_spread_ps] 22 0.01
}

test model_demo_codes_of_other_values {
    # trim 5 and band 6: 00101 110
    set figures [test_model_demo::figures [lrepeat 12 0.0] 46]
    expect_equal [dict get $figures band] 6
    expect_equal [dict get $figures trim] 5
}

test model_demo_bad_input {
    set table [test_model_demo::table [lrepeat 12 -30e-12] 130]
    expect_error {model::demo_figures [dict remove $table gate] 100e-9 3.1e-6 1.8 10e-9} {measure::column: no column gate*}
    expect_error {model::demo_figures $table 100e-9 50e-9 1.8 10e-9} {model::demo_figures: lock at *before enable*}
    expect_error {model::demo_figures $table 100e-9 abc 1.8 10e-9} {*t_lock is not a number*}
    set short [test_model_demo::table [lrepeat 6 -30e-12] 130]
    expect_error {model::demo_figures $short 100e-9 3.1e-6 1.8 10e-9} {model::demo_figures: * compares in the table, needs 10}
    set flat [dict replace $table clk_out [lmap time [dict get $table time] {expr 0.0}]]
    expect_error {model::demo_figures $flat 100e-9 3.1e-6 1.8 10e-9} {measure::frequency: *}
}

# CODES

test model_codes_bad_levels {
    expect_error {model::codes {1.8 0 0 0 0 0 1.8} 1.8} {model::codes: 7 rd_data levels, needs 8}
    expect_error {model::codes {1.8 0 0 0 0 0.9 1.8 0} 1.8} {model::codes: rd_data level 0.9 is neither low nor high}
    expect_equal [model::codes {0 0 0 0 0 0 0 1.8} 1.8] {band 1 trim 0}
    expect_equal [model::codes {1.8 0 0 0 0 0 0 0} 1.8] {band 0 trim 16}
}

# CPU TIME

test model_cpu_seconds_of_children {
    expect_close [model::cpu_seconds "0m0.01s 0m0.00s\n1m2.500s 0m8.250s\n"] 70.75 1e-9
    expect_close [model::cpu_seconds "0m1.00s 0m0.50s\n0m3.000s 0m0.000s"] 3.0 1e-9
}

test model_cpu_seconds_bad_input {
    expect_error {model::cpu_seconds {}} {model::cpu_seconds: expected two lines*}
    expect_error {model::cpu_seconds "0m0.01s 0m0.00s"} {model::cpu_seconds: expected two lines*}
    expect_error {model::cpu_seconds "0m0.01s 0m0.00s\n1m2.5s"} {model::cpu_seconds: expected user and system time*}
    expect_error {model::cpu_seconds "0m0.01s 0m0.00s\n1m2.5 0m1s"} {model::cpu_seconds: not a time*}
}

# STATE

test model_state_of_levels {
    expect_equal [model::state {1 0 1}] 5
    expect_equal [model::state {0 0 1}] 1
    expect_equal [model::state {1 0 0}] 4
    expect_equal [model::state {0.02 0.97 0.99}] 3
}

test model_state_bad_levels {
    expect_error {model::state {1 0}} {model::state: 2 state levels, needs 3}
    expect_error {model::state {1 0.5 0}} {model::state: state level 0.5 is neither low nor high}
    expect_error {model::state {1 x 0}} {*not a number*}
}

# COMPARES

test model_demo_compares_known {
    set errors {-300e-12 -120e-12 -40e-12 10e-12 25e-12 20e-12}
    set compares [model::demo_compares [test_model_demo::table $errors 130] 1.8]
    set times [dict get $compares times]
    expect_equal [llength $times] 6
    expect_close [lindex $times 0] 5e-9 1e-13
    expect_close [lindex $times end] 55e-9 1e-13
    foreach got [dict get $compares errors] at_pfd [dict get $compares pfd_errors] error $errors {
        expect_close $got $error 0.1e-12
        expect_close $at_pfd $error 0.1e-12
    }
}

test model_demo_compares_bad_input {
    set table [test_model_demo::table [lrepeat 6 -30e-12] 130]
    expect_error {model::demo_compares [dict remove $table mux] 1.8} {measure::column: no column mux*}
    expect_error {model::demo_compares $table volts} {*vdd is not a number*}
    set flat [dict replace $table gate [lmap time [dict get $table time] {expr 0.0}]]
    expect_error {model::demo_compares $flat 1.8} {measure::injection_errors: *}
}

# CYCLES

# Samples 4.8 ns after each reference rise of test_model_demo::table, with
# state, lock and codes per sample.
proc test_model_demo::samples {states locks codes vctrls} {
    set table [dict create time {} vctrl $vctrls lock {} state2 {} state1 {} state0 {}]
    foreach bit {7 6 5 4 3 2 1 0} {
        dict set table rd_data$bit {}
    }
    set index 0
    foreach state $states lock $locks code $codes {
        dict lappend table time [expr {(1 + $index) * 10e-9}]
        dict lappend table lock [expr {$lock ? 1.8 : 0.0}]
        foreach bit {2 1 0} {
            dict lappend table state$bit [expr {($state >> $bit) & 1 ? 1.0 : 0.0}]
        }
        foreach bit {7 6 5 4 3 2 1 0} {
            dict lappend table rd_data$bit [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        incr index
    }
    return $table
}

test model_demo_cycles_known {
    # compares at 5.2 ns and 35.2 ns fall in the cycles sampled at 10 and 40 ns
    set samples [test_model_demo::samples {1 2 3 4 5} {0 0 0 1 1} {32 130 130 138 46} {1.2 1.2 1.1 1.0 0.97}]
    set compares [dict create times {5.2e-9 35.2e-9} errors {-200e-12 15e-12} pfd_errors {-210e-12 5e-12}]
    set rows [model::demo_cycles $samples $compares 1.8 10e-9]
    expect_equal [llength $rows] 5
    lassign [lindex $rows 0] time vctrl state band trim lock error pfd_error
    expect_close $time 10e-9 1e-15
    expect_close $vctrl 1.2 1e-9
    expect_equal [list $state $band $trim $lock] {1 0 4 0}
    expect_close $error -200e-12 1e-15
    expect_close $pfd_error -210e-12 1e-15
    expect_equal [lrange [lindex $rows 1] 2 end] {2 2 16 0 nan nan}
    expect_equal [lrange [lindex $rows 2] 6 end] {nan nan}
    lassign [lindex $rows 3] time vctrl state band trim lock error pfd_error
    expect_equal [list $state $band $trim $lock] {4 2 17 1}
    expect_close $error 15e-12 1e-15
    expect_close $pfd_error 5e-12 1e-15
    expect_equal [lrange [lindex $rows 4] 2 end] {5 6 5 1 nan nan}
}

test model_demo_cycles_bad_input {
    set samples [test_model_demo::samples {1 2 3} {0 0 1} {130 130 130} {1.2 1.1 1.0}]
    set compares [dict create times {5.2e-9 15.2e-9} errors {-200e-12 15e-12} pfd_errors {-210e-12 5e-12}]
    expect_error {model::demo_cycles [dict remove $samples state1] $compares 1.8 10e-9} {measure::column: no column state1*}
    expect_error {model::demo_cycles $samples [dict remove $compares errors] 1.8 10e-9} {model::demo_cycles: the compares hold no errors}
    expect_error {model::demo_cycles $samples [dict replace $compares errors {-200e-12}] 1.8 10e-9} {*demo_cycles: compare times has 2 values but errors has 1}
    expect_error {model::demo_cycles $samples [dict replace $compares times {15.2e-9 5.2e-9}] 1.8 10e-9} {*demo_cycles: compare times is not strictly increasing*}
    expect_error {model::demo_cycles $samples [dict replace $compares times {5.2e-9 7.2e-9}] 1.8 10e-9} {model::demo_cycles: two compares in the cycle before the sample at 1e-8}
    expect_error {model::demo_cycles [dict replace $samples vctrl {1.2 1.1}] $compares 1.8 10e-9} {*demo_cycles: time has 3 values but vctrl has 2}
    expect_error {model::demo_cycles [dict replace $samples vctrl {1.2 abc 1.0}] $compares 1.8 10e-9} {*not a number*}
    expect_error {model::demo_cycles [dict replace $samples state0 {0 0.5 1}] $compares 1.8 10e-9} {model::state: state level 0.5*}
    expect_error {model::demo_cycles $samples $compares 1.8 {}} {*tref is not a number*}
}

# LOG

test model_demo_times_from_log {
    set text [spice::read_file [file join $::cases model_demo.log]]
    set times [model::demo_times $text]
    expect_close [dict get $times t_enable] 100e-9 1e-15
    expect_close [dict get $times t_lock] 3.135545e-6 1e-15
    expect_close [dict get $times t_end] 4.16555e-6 1e-15
    set expected {bias 1.25547e-7 search 2.8555e-7 align 2.92555e-6 acquire 2.94555e-6 trim 3.13555e-6 frozen 3.86555e-6}
    dict for {step moment} $expected {
        expect_close [dict get $times t_$step] $moment 1e-15
    }
}

test model_demo_times_bad_log {
    set text [spice::read_file [file join $::cases model_demo_unlocked.log]]
    expect_error {model::demo_times $text} {model::demo_times: lock was not asserted within the run}
    set text [spice::read_file [file join $::cases model_demo_unfrozen.log]]
    expect_error {model::demo_times $text} {model::demo_times: the trim did not freeze within the run}
    expect_error {model::demo_times {t_lock = 3e-6}} {model::demo_times: no t_enable in the log}
    expect_error {model::demo_times ""} {model::demo_times: lock was not asserted*}

    set good [spice::read_file [file join $::cases model_demo.log]]
    set missing [regsub -line {^t_search = .*$} $good {}]
    expect_error {model::demo_times $missing} {model::demo_times: no t_search in the log}
    set garbled [string map {"t_align = 2.92555E-06" "t_align = 2.92x55E-06"} $good]
    expect_error {model::demo_times $garbled} {*t_align is not a number*}
    set swapped [string map {"t_align = 2.92555E-06" "t_align = 2.94555E-06" "t_acquire = 2.94555E-06" "t_acquire = 2.92555E-06"} $good]
    expect_error {model::demo_times $swapped} {model::demo_times: t_acquire (2.92555e-6) does not come after t_align (2.94555e-6)}
    set early_lock [string map {"t_lock              =  3.135545e-06" "t_lock = 2.9e-06"} $good]
    expect_error {model::demo_times $early_lock} {model::demo_times: lock at 2.9e-6 comes before acquire*}
    set short [string map {"t_end = 4.16555E-06" "t_end = 3.5E-06"} $good]
    expect_error {model::demo_times $short} {model::demo_times: t_end (3.5e-6) does not come after t_frozen*}
}
