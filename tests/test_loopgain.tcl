source [file join $::repository bench loopgain.tcl]

namespace eval test_loopgain {}

proc test_loopgain::read {name} {
    return [spice::read_file [file join $::cases $name]]
}

# DC currents of a pump at one voltage: UP as given, DN rising from 16 uA by
# 0.25 uA a code, so code 16 gives 20 uA. shift moves every DN current.
proc test_loopgain::entry {volts up {shift 0}} {
    set down {}
    for {set code 0} {$code < 32} {incr code} {
        lappend down [expr {16e-6 + 0.25e-6 * $code + $shift}]
    }
    return [list $volts $up $down]
}

# BANDWIDTH

test loopgain_bandwidth_known_answers {
    expect_close [expr {[loopgain::bandwidth 0.3] / 1e6}] 5.74 0.01
    expect_close [expr {[loopgain::bandwidth 0.6] / 1e6}] 15.73 0.01
    # the plan's limit: 10 MHz at G = 0.456, and a reference of half the rate
    expect_close [expr {[loopgain::bandwidth 0.456] / 1e6}] 10.0 0.01
    expect_close [expr {[loopgain::bandwidth 0.3 50e6] / 1e6}] 2.87 0.01
}

test loopgain_bandwidth_rises_with_gain {
    set previous 0
    foreach gain {0.05 0.12 0.22 0.42 0.6 0.8 0.828} {
        set value [loopgain::bandwidth $gain]
        if {!($value > $previous)} {
            error "bandwidth [format %.4g $value] at G = $gain is not above [format %.4g $previous]"
        }
        set previous $value
    }
    expect_close [expr {$previous / 1e6}] 50.0 3.0
}

test loopgain_bandwidth_large_gain_is_half_the_reference {
    # the acos argument leaves [-1, 1] from G = 0.83 on
    foreach gain {0.85 0.95 1.0 1.2 1.9 2.5 40} {
        expect_close [expr {[loopgain::bandwidth $gain] / 1e6}] 50.0 1e-9
    }
    expect_equal [loopgain::unstable 1.9] 0
    expect_equal [loopgain::unstable 2.5] 1
}

test loopgain_bandwidth_bad_gain {
    expect_error {loopgain::bandwidth 0} {loopgain::bandwidth: *not positive*}
    expect_error {loopgain::bandwidth -0.3} {loopgain::bandwidth: *not positive*}
    expect_error {loopgain::bandwidth abc} {*not a number*}
    expect_error {loopgain::bandwidth nan} {*not a number*}
    expect_error {loopgain::bandwidth {}} {*not a number*}
    expect_error {loopgain::bandwidth 0.3 0} {loopgain::bandwidth: *reference*}
}

# OSCILLATOR GAIN

test loopgain_slopes_linear_both_signs {
    set volts {0.6 0.8 1.0 1.2}
    set falling [lmap v $volts {expr {2e-9 - 1e-9 * ($v - 0.6)}}]
    foreach slope [loopgain::slopes $volts $falling] {
        expect_close $slope -1e-9 1e-18
    }
    set rising [lmap v $volts {expr {1e-9 + 0.5e-9 * ($v - 0.6)}}]
    foreach slope [loopgain::slopes $volts $rising] {
        expect_close $slope 0.5e-9 1e-18
    }
}

test loopgain_slopes_one_sided_ends_central_inside {
    # T = a v^2: one-sided ends give a (v0 + v1), central points 2 a v
    set a -1e-9
    set slopes [loopgain::slopes {0.6 0.8 1.0 1.2} [lmap v {0.6 0.8 1.0 1.2} {expr {3e-9 + $a * $v * $v}}]]
    expect_close [lindex $slopes 0] [expr {1.4 * $a}] 1e-18
    expect_close [lindex $slopes 1] [expr {1.6 * $a}] 1e-18
    expect_close [lindex $slopes 2] [expr {2.0 * $a}] 1e-18
    expect_close [lindex $slopes 3] [expr {2.2 * $a}] 1e-18
    # two points give one slope twice
    expect_equal [llength [loopgain::slopes {0.6 1.2} {2e-9 1.4e-9}]] 2
    expect_close [lindex [loopgain::slopes {0.6 1.2} {2e-9 1.4e-9}] 1] -1e-9 1e-18
}

test loopgain_slopes_bad_input {
    expect_error {loopgain::slopes {0.6 0.8 1.0} {2e-9 1.8e-9}} {*slopes: *volts has 3 values but periods has 2*}
    expect_error {loopgain::slopes {0.6} {2e-9}} {*at least 2*}
    expect_error {loopgain::slopes {0.8 0.6 1.0} {2e-9 1.8e-9 1.6e-9}} {*not strictly increasing*}
    expect_error {loopgain::slopes {0.6 0.8} {2e-9 abc}} {*not a number*}
    expect_error {loopgain::slopes {0.6 0.8} {2e-9 -1e-9}} {*not positive*}
}

test loopgain_interpolate {
    expect_close [loopgain::interpolate {0.6 0.8 1.0} {1 3 4} 0.7] 2.0 1e-12
    expect_close [loopgain::interpolate {0.6 0.8 1.0} {1 3 4} 0.9] 3.5 1e-12
    expect_close [loopgain::interpolate {0.6 0.8 1.0} {1 3 4} 1.0] 4.0 1e-12
    expect_close [loopgain::interpolate {0.6 0.8 1.0} {1 3 4} 0.6] 1.0 1e-12
    expect_error {loopgain::interpolate {0.6 0.8 1.0} {1 3 4} 1.1} {*outside*}
    expect_error {loopgain::interpolate {0.6 0.8 1.0} {1 3} 0.7} {*has * values but*}
}

# LOOP GAIN

test loopgain_gain_known_value {
    # 8 x 0.7 ns/V x 20 uA / 0.45 pF
    expect_close [loopgain::gain 8 -0.7e-9 20e-6 0.45e-12] 0.248889 1e-6
    expect_close [loopgain::gain 5 -0.7e-9 20e-6 0.45e-12] 0.155556 1e-6
    # a period that rises with vctrl gives a negative G, which the bandwidth refuses
    set gain [loopgain::gain 8 0.7e-9 20e-6 0.45e-12]
    expect_close $gain -0.248889 1e-6
    expect_error {loopgain::bandwidth $gain} {*not positive*}
}

test loopgain_gain_bad_input {
    expect_error {loopgain::gain 0 -0.7e-9 20e-6 0.45e-12} {*positive integer*}
    expect_error {loopgain::gain 5.5 -0.7e-9 20e-6 0.45e-12} {*positive integer*}
    expect_error {loopgain::gain 8 -0.7e-9 0 0.45e-12} {*current*not positive*}
    expect_error {loopgain::gain 8 -0.7e-9 20e-6 0} {*capacitance*not positive*}
    expect_error {loopgain::gain 8 xyz 20e-6 0.45e-12} {*not a number*}
}

test loopgain_largest_and_smallest_both_orders {
    set low [dict create n 5 gain 0.15]
    set high [dict create n 8 gain 0.9]
    expect_equal [dict get [loopgain::largest [list $low $high]] n] 8
    expect_equal [dict get [loopgain::largest [list $high $low]] n] 8
    expect_equal [dict get [loopgain::smallest [list $low $high]] n] 5
    expect_equal [dict get [loopgain::smallest [list $high $low]] n] 5
    expect_error {loopgain::largest {}} {*no points*}
    expect_error {loopgain::largest [list $low {n 6}]} {*has no gain*}
    expect_error {loopgain::largest [list $low {n 6 gain high}]} {*not a number*}
}

# PUMP

test loopgain_balance_code_both_directions {
    set rising [lmap code [lsearch -all [lrepeat 32 x] x] {expr {15e-6 + 0.3125e-6 * $code}}]
    expect_equal [loopgain::balance_code 20.1e-6 $rising] 16
    expect_equal [loopgain::balance_code 21.0e-6 $rising] 19
    expect_equal [loopgain::balance_code 10e-6 $rising] 0
    expect_equal [loopgain::balance_code 30e-6 $rising] 31
    expect_equal [loopgain::balance_code 20.1e-6 [lreverse $rising]] 15
}

test loopgain_balance_code_bad_input {
    expect_error {loopgain::balance_code 0 {1e-6 2e-6}} {*not positive*}
    expect_error {loopgain::balance_code 20e-6 {}} {*at least 1*}
    expect_error {loopgain::balance_code 20e-6 {1e-6 bad}} {*not a number*}
}

test loopgain_trim_step_known_ratio {
    set down {}
    set current 15e-6
    for {set code 0} {$code < 32} {incr code} {
        lappend down $current
        set current [expr {$current * 1.02}]
    }
    expect_close [loopgain::trim_step $down] 0.02 1e-12
    expect_close [loopgain::trim_step [lreverse $down]] [expr {1 / 1.02 - 1}] 1e-12
    expect_error {loopgain::trim_step {20e-6}} {*at least 2*}
    expect_error {loopgain::trim_step {0 20e-6}} {*not positive*}
}

test loopgain_pump_current_larger_of_both {
    expect_close [loopgain::pump_current 20e-6 21e-6] 21e-6 1e-15
    expect_close [loopgain::pump_current 21e-6 20e-6] 21e-6 1e-15
    # a dead bias, or a current of the wrong sign, must not give a small G
    expect_error {loopgain::pump_current 0.2e-6 20e-6} {*UP current*has not started*}
    expect_error {loopgain::pump_current 20e-6 -20e-6} {*DN current*has not started*}
    expect_error {loopgain::pump_current 20e-6 {}} {*not a number*}
}

# CAPACITANCE

test loopgain_capacitance_from_admittance {
    set omega [expr {2 * acos(-1) * 1e6}]
    expect_close [loopgain::capacitance 1e6 [expr {$omega * 0.45e-12}]] 0.45e-12 1e-18
    expect_close [loopgain::capacitance 2e6 [expr {$omega * 0.45e-12}]] 0.225e-12 1e-18
    expect_error {loopgain::capacitance 1e6 [expr {-$omega * 0.45e-12}]} {*not capacitive*}
    expect_error {loopgain::capacitance 0 1e-6} {*frequency*not positive*}
}

# POINTS

test loopgain_points_known_gains {
    set levels {0.6 0.8 1.0 1.2}
    # band 2 falls 1 ns/V, band 5 twice as fast
    set ring [dict create \
        2 [lmap v $levels {expr {2e-9 - 1e-9 * ($v - 0.6)}}] \
        5 [lmap v $levels {expr {3e-9 - 2e-9 * ($v - 0.6)}}]]
    # DN is 2 uA high at 0.6 V and UP 2 uA high at 1.2 V, balanced elsewhere
    set pump [list [test_loopgain::entry 0.6 20e-6 2e-6] [test_loopgain::entry 0.8 20e-6] \
        [test_loopgain::entry 1.0 20e-6] [test_loopgain::entry 1.2 22e-6] \
        [test_loopgain::entry 0.9 20e-6] [test_loopgain::entry 0.7 20e-6]]
    set capacitances {0.5e-12 0.5e-12 0.5e-12 0.5e-12}
    foreach locks [list [dict create 5 {2 0.9} 8 {5 0.7}] [dict create 8 {5 0.7} 5 {2 0.9}]] {
        set points [loopgain::points $levels $locks $ring $pump $capacitances]
        expect_equal [llength $points] 10
        foreach point $points {
            dict with point {}
            expect_equal $code 16
            set expected [expr {($n == 5 ? 0.2 : 0.64) * ($volts == 0.6 || $volts == 1.2 ? 1.1 : 1.0)}]
            expect_close $gain $expected 1e-9
            expect_close $bandwidth [loopgain::bandwidth $expected] 1e-3
        }
        set worst [loopgain::largest $points]
        expect_equal [dict get $worst n] 8
        expect_equal [dict get $worst band] 5
        expect_equal [expr {[dict get $worst volts] in {0.6 1.2}}] 1
        set least [loopgain::smallest $points]
        expect_equal [dict get $least n] 5
    }
}

test loopgain_points_follow_capacitance_and_code {
    set levels {0.6 1.2}
    set ring [dict create 3 {2.0e-9 1.4e-9}]
    # UP 19 uA at the lock voltage balances code 12; C is halved at the top
    set pump [list [test_loopgain::entry 0.6 19e-6] [test_loopgain::entry 1.2 19e-6] [test_loopgain::entry 0.9 19e-6]]
    set points [loopgain::points $levels {6 {3 0.9}} $ring $pump {0.5e-12 0.25e-12}]
    foreach point $points {
        expect_equal [dict get $point code] 12
        set capacitance [expr {0.5e-12 - 0.25e-12 * ([dict get $point volts] - 0.6) / 0.6}]
        expect_close [dict get $point gain] [expr {6 * 1e-9 * 19e-6 / $capacitance}] 1e-9
    }
}

test loopgain_points_bad_input {
    set levels {0.6 1.2}
    set ring [dict create 3 {2.0e-9 1.4e-9}]
    set pump [list [test_loopgain::entry 0.6 20e-6] [test_loopgain::entry 1.2 20e-6] [test_loopgain::entry 0.9 20e-6]]
    set caps {0.5e-12 0.5e-12}
    expect_error {loopgain::points $levels {6 {4 0.9}} $ring $pump $caps} {*no periods of band 4*}
    expect_error {loopgain::points $levels {6 {3 0.95}} $ring $pump $caps} {*no pump currents at 0.95 V*}
    expect_error {loopgain::points $levels {6 {3}} $ring $pump $caps} {*not {band vlock}*}
    expect_error {loopgain::points $levels {} $ring $pump $caps} {*no lock points*}
    expect_error {loopgain::points $levels {6 {3 0.9}} $ring $pump {0.5e-12}} {*has * values but*}
    # a ring that slows with vctrl
    expect_error {loopgain::points $levels {6 {3 0.9}} [dict create 3 {1.4e-9 2.0e-9}] $pump $caps} {*not positive*}
}

# BENCH

test loopgain_lock_point_linear_in_period {
    set levels {0.6 0.8 1.0 1.2}
    # 2.0 ns at 0.8 V, 1.6667 ns at 1.0 V: 1.8182 ns at 0.9091 V
    expect_close [loopgain_bench::lock_point $levels {400e6 500e6 600e6 700e6} 550e6] 0.909091 1e-6
    expect_close [loopgain_bench::lock_point $levels {400e6 500e6 600e6 700e6} 800e6] 1.2 1e-12
    expect_close [loopgain_bench::lock_point $levels {400e6 500e6 600e6 700e6} 300e6] 0.6 1e-12
    # two crossings: the one nearest the top
    set volts [loopgain_bench::lock_point $levels {400e6 600e6 500e6 700e6} 550e6]
    expect_equal [expr {$volts > 1.0 && $volts < 1.2}] 1
    expect_error {loopgain_bench::lock_point $levels {400e6 500e6 600e6} 550e6} {*has * values but*}
}

test loopgain_trim_alters_bit_order {
    set lines [loopgain_bench::trim_alters 5 1.8]
    expect_equal $lines [list "alter v_trim4 dc=1.8" "alter v_trim3 dc=1.8" "alter v_trim2 dc=0" \
        "alter v_trim1 dc=1.8" "alter v_trim0 dc=0"]
    expect_equal [lindex [loopgain_bench::trim_alters 16 1.8] 0] "alter v_trim4 dc=0"
    expect_equal [lindex [loopgain_bench::trim_alters 16 1.8] 4] "alter v_trim0 dc=1.8"
    expect_error {loopgain_bench::trim_alters 32 1.8} {*0 to 31*}
    expect_error {loopgain_bench::trim_alters x 1.8} {*0 to 31*}
}

test loopgain_pump_inputs_on_and_off {
    expect_equal [loopgain_bench::pump_inputs 1 0 1.8] \
        [list "alter v_up dc=0" "alter v_upb dc=1.8" "alter v_dn dc=1.8" "alter v_dnb dc=0"]
    expect_equal [loopgain_bench::pump_inputs 0 1 1.8] \
        [list "alter v_up dc=1.8" "alter v_upb dc=0" "alter v_dn dc=0" "alter v_dnb dc=1.8"]
}

test loopgain_pump_entries_from_log {
    set entries [loopgain_bench::pump_entries [test_loopgain::read loopgain_pump.log] {0.6 0.9123}]
    expect_equal [llength $entries] 2
    lassign [lindex $entries 1] volts up down
    expect_equal $volts 0.9123
    expect_close $up 21e-6 1e-15
    expect_equal [llength $down] 32
    expect_close [lindex $down 7] 17.1875e-6 1e-15
    expect_equal [loopgain::balance_code $up $down] 19
    lassign [lindex $entries 0] volts up down
    expect_equal [loopgain::balance_code $up $down] 16
}

test loopgain_pump_entries_garbled_or_missing {
    expect_error {loopgain_bench::pump_entries [test_loopgain::read loopgain_pump_nan.log] {0.6 0.9}} {dn_1_7 is not a finite number*}
    expect_error {loopgain_bench::pump_entries [test_loopgain::read loopgain_pump_short.log] {0.6 0.9}} {no value of dn_1_31*}
    # a third voltage that the deck never ran
    expect_error {loopgain_bench::pump_entries [test_loopgain::read loopgain_pump.log] {0.6 0.9 1.2}} {no value of up_2*}
    expect_error {test_loopgain::read no_such_pump.log} {no file*}
}

test loopgain_capacitances_from_log {
    set values [loopgain_bench::capacitances [test_loopgain::read loopgain_capacitance.log] {0.6 1.2}]
    expect_close [lindex $values 0] 0.45e-12 1e-20
    expect_close [lindex $values 1] 0.5e-12 1e-20
    expect_error {loopgain_bench::capacitances [test_loopgain::read loopgain_capacitance.log] {0.6 0.9 1.2}} {no value of cy_2*}
    expect_error {loopgain_bench::capacitances [test_loopgain::read loopgain_capacitance_negative.log] {0.6}} {*not capacitive*}
}

test loopgain_voltage_tag {
    expect_equal [loopgain_bench::tag 0.6] 0p6
    expect_equal [loopgain_bench::tag 1.0] 1
    expect_equal [loopgain_bench::tag 1.2000] 1p2
}

test loopgain_main_needs_its_settings {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set failed [catch loopgain_bench::main message]
    array set ::env $saved
    expect_equal $failed 1
    expect_equal [string match {*SIGNOFF_DIR is not set*} $message] 1
}
