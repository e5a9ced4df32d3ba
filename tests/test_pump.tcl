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
