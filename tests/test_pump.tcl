source [file join $::repository bench pump.tcl]

namespace eval test_pump {}

# DN currents at every code, equal to dn16 at the centre.
proc test_pump::downs {dn16} {
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        lappend result [expr {$dn16 * (1 + 0.015 * ($code - 16))}]
    }
    return $result
}

test pump_balance_known_mismatch {
    # UP 22 uA against DN 20 uA is 10%
    set entries [list [list 0.6 20e-6 [test_pump::downs 20e-6]] [list 0.9 22e-6 [test_pump::downs 20e-6]]]
    expect_close [pump_bench::balance_pct $entries 16] 10.0 1e-9
    # twice the UP current is 100%, not 50%
    expect_close [pump_bench::balance_pct [list [list 0.9 40e-6 [test_pump::downs 20e-6]]] 16] 100.0 1e-9
}

test pump_balance_takes_the_worst_in_either_order {
    set low [list 0.6 18e-6 [test_pump::downs 20e-6]]
    set high [list 1.2 20.2e-6 [test_pump::downs 20e-6]]
    expect_close [pump_bench::balance_pct [list $low $high] 16] 10.0 1e-9
    expect_close [pump_bench::balance_pct [list $high $low] 16] 10.0 1e-9
    # the centre code is read, not code 0 (DN there is 24% lower)
    expect_close [pump_bench::balance_pct [list $high] 16] 1.0 1e-9
}

test pump_balance_missing_or_garbled {
    expect_error {pump_bench::balance_pct {} 16} {*no pump entries*}
    expect_error {pump_bench::balance_pct {{0.9 20e-6}} 16} {*not {volts up downs}*}
    expect_error {pump_bench::balance_pct [list [list 0.9 abc [test_pump::downs 20e-6]]] 16} {*not a number*}
    expect_error {pump_bench::balance_pct [list [list 0.9 20e-6 {1e-6 2e-6}]] 16} {*DN at code 16*}
    expect_error {pump_bench::balance_pct [list [list 0.9 -20e-6 [test_pump::downs 20e-6]]] 16} {*positive*}
}

# CHARGE WITH THE PUMP OFF

test window_charge_known_answers {
    # 1 uA for 10 ns is 10 fC, and 2 uA is twice that
    set times {0 5e-9 10e-9 20e-9}
    expect_close [pump_bench::window_charge $times {1e-6 1e-6 1e-6 1e-6} 0 10e-9] 10e-15 1e-21
    expect_close [pump_bench::window_charge $times {2e-6 2e-6 2e-6 2e-6} 0 10e-9] 20e-15 1e-21
    # a DN current is negative charge
    expect_close [pump_bench::window_charge $times {-1e-6 -1e-6 -1e-6 -1e-6} 0 10e-9] -10e-15 1e-21
    # a triangle of 4 uA peak over 2 ns holds 4 fC, cut by the window at its peak
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set currents {0 0 4e-6 0 0}
    expect_close [pump_bench::window_charge $times $currents 0 4e-9] 4e-15 1e-21
    expect_close [pump_bench::window_charge $times $currents 0 2e-9] 2e-15 1e-21
    expect_close [pump_bench::window_charge $times $currents 2.5e-9 4e-9] 0.5e-15 1e-21
}

test window_charge_refuses_bad_input {
    expect_error {pump_bench::window_charge {} {} 0 1e-9} {*}
    expect_error {pump_bench::window_charge {0 1e-9} {1e-6} 0 1e-9} {*}
    expect_error {pump_bench::window_charge {0 1e-9} {1e-6 abc} 0 1e-9} {*not a number*}
    expect_error {pump_bench::window_charge {1e-9 0} {1e-6 1e-6} 0 1e-9} {*}
    expect_error {pump_bench::window_charge {0 1e-9} {1e-6 1e-6} 0 2e-9} {*outside the samples*}
    expect_error {pump_bench::window_charge {0 1e-9} {1e-6 1e-6} 0.5e-9 0.5e-9} {*empty*}
}

test worst_charge_takes_the_largest_magnitude_in_either_order {
    set small {off_dn 0.2e-15}
    set large {off_up -0.7e-15}
    expect_close [pump_bench::worst_charge [list $small $large]] 0.7e-15 1e-24
    expect_close [pump_bench::worst_charge [list $large $small]] 0.7e-15 1e-24
    expect_error {pump_bench::worst_charge {}} {*no charges*}
    expect_error {pump_bench::worst_charge {{off_dn}}} {*not {name charge}*}
    expect_error {pump_bench::worst_charge {{off_dn nan}}} {*}
}

test check_drive_needs_both_pulses_with_their_sign {
    pump_bench::check_drive -52e-15 52e-15 20e-15
    # swapped, dead or weak drive
    expect_error {pump_bench::check_drive 52e-15 -52e-15 20e-15} {*does not reach the pump*}
    expect_error {pump_bench::check_drive 0 0 20e-15} {*does not reach the pump*}
    expect_error {pump_bench::check_drive -52e-15 10e-15 20e-15} {*does not reach the pump*}
    expect_error {pump_bench::check_drive abc 52e-15 20e-15} {*not a number*}
}

# Net level of a source written by off_sources at a time, from its points.
proc test_pump::net_level {lines source time vdd} {
    foreach line $lines {
        if {[lindex $line 0] ne $source} continue
        regexp {pwl\((.*)\)} $line -> points
        set level {}
        foreach {at value} $points {
            if {$at <= $time} {
                set level $value
            }
        }
        # each source carries the inverse of its net
        return [expr {$level < $vdd / 2.0}]
    }
    error "no source $source"
}

test off_sources_drive_the_align_wait {
    set lines [pump_bench::off_sources 1.8]
    # first case: DN through the wait, UP over its last 0.4 ns, pump off
    expect_equal [test_pump::net_level $lines v_dn 5e-9 1.8] 1
    expect_equal [test_pump::net_level $lines v_dnb 5e-9 1.8] 0
    expect_equal [test_pump::net_level $lines v_up 5e-9 1.8] 0
    expect_equal [test_pump::net_level $lines v_up 6.8e-9 1.8] 1
    expect_equal [test_pump::net_level $lines v_dn 8e-9 1.8] 0
    expect_equal [test_pump::net_level $lines v_en 0.5e-9 1.8] 1
    expect_equal [test_pump::net_level $lines v_en 5e-9 1.8] 0
    # second case: the other way round
    expect_equal [test_pump::net_level $lines v_up 15e-9 1.8] 1
    expect_equal [test_pump::net_level $lines v_upb 15e-9 1.8] 0
    expect_equal [test_pump::net_level $lines v_dn 15e-9 1.8] 0
    expect_equal [test_pump::net_level $lines v_dn 16.8e-9 1.8] 1
    # enabled cases
    expect_equal [test_pump::net_level $lines v_en 28e-9 1.8] 1
    expect_equal [test_pump::net_level $lines v_dn 28e-9 1.8] 1
    expect_equal [test_pump::net_level $lines v_up 38e-9 1.8] 1
}

test case_charges_from_a_table {
    set times {}
    set currents {}
    for {set step 0} {$step <= 450} {incr step} {
        set time [expr {$step * 0.1e-9}]
        lappend times $time
        # 1 uA out of vctrl in the first enabled window only
        lappend currents [expr {$time > 25.95e-9 && $time < 34.05e-9 ? -1e-6 : 0.0}]
    }
    set charges [pump_bench::case_charges [dict create time $times i(vhold) $currents]]
    # 8 ns flat and two ramps of 0.1 ns
    expect_close [dict get $charges on_dn] -8.1e-15 1e-18
    expect_close [dict get $charges off_dn] 0 1e-21
    expect_close [dict get $charges on_up] 0 1e-21
    expect_error {pump_bench::case_charges [dict create time $times]} {*no column i(vhold)*}
    expect_error {pump_bench::case_charges [dict create time [lrange $times 0 100] i(vhold) [lrange $currents 0 100]]} {*outside the samples*}
}
