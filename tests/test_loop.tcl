source [file join $::repository model loop.tcl]
source [file join $::repository tests loop_edges.tcl]

namespace eval test_loop {}


# The first cycle is the aligning compare, the pump is on from the second.
proc test_loop::figures {errors} {
    set t_end [expr {5e-9 + [llength $errors] * 10e-9}]
    return [loop::summarise [loop_edges::waveform $errors] 0.1e-9 8e-9 $t_end 10e-9]
}

test loop_errors_in_order_with_sign {
    set errors {-1.5e-9 -300e-12 -200e-12 -120e-12 -60e-12 -30e-12 -15e-12
        -8e-12 -4e-12 -2e-12 -1e-12 0 1e-12 2e-12}
    set figures [test_loop::figures $errors]
    set got [dict get $figures errors_ps]
    expect_equal [llength $got] 13
    expect_close [lindex $got 0] -300 1e-6
    expect_close [lindex $got end] 2 1e-6
    expect_close [dict get $figures start_error_ps] 300 1e-6
    expect_equal [dict get $figures start_sign] -1
    expect_close [dict get $figures align_error_ps] -1500 1e-6
}

test loop_start_error_of_slow_ring_is_positive {
    set errors {-1e-9 250e-12 120e-12 60e-12 30e-12 15e-12 8e-12 4e-12 2e-12 1e-12 0 0}
    set figures [test_loop::figures $errors]
    expect_close [dict get $figures start_error_ps] 250 1e-6
    expect_equal [dict get $figures start_sign] 1
}

test loop_lock_error_worst_first_and_last {
    set head {-1e-9 -300e-12 -100e-12}
    set figures [test_loop::figures [concat $head {-17e-12 2e-12 -3e-12 4e-12 1e-12 0 -2e-12 3e-12 1e-12 -5e-12}]]
    expect_close [dict get $figures lock_error_ps] 17 1e-6
    set figures [test_loop::figures [concat $head {-5e-12 2e-12 -3e-12 4e-12 1e-12 0 -2e-12 3e-12 1e-12 17e-12}]]
    expect_close [dict get $figures lock_error_ps] 17 1e-6
    expect_equal [dict get $figures locked] 1
}

test loop_offset_and_wander_of_last_ten {
    set figures [test_loop::figures {-1e-9 -300e-12 -100e-12 -40e-12 -36e-12 -44e-12 -40e-12 -40e-12 -38e-12 -42e-12 -40e-12 -40e-12 -40e-12}]
    expect_close [dict get $figures offset_ps] -40 1e-6
    expect_close [dict get $figures wander_ps] 8 1e-6
    expect_close [dict get $figures lock_error_ps] 44 1e-6
}

test loop_lock_error_ignores_cycles_before_last_ten {
    set errors {-1e-9 -300e-12 -100e-12 -50e-12 1e-12 2e-12 -1e-12 0 3e-12 -2e-12 1e-12 0 2e-12 -1e-12}
    set figures [test_loop::figures $errors]
    expect_close [dict get $figures lock_error_ps] 3 1e-6
}

test loop_not_locked_above_limit {
    set errors {-1e-9 -300e-12 -100e-12 -50e-12 -40e-12 -30e-12 -25e-12 -22e-12 -21e-12 -21e-12 -21e-12 -21e-12 -21e-12}
    expect_equal [dict get [test_loop::figures $errors] locked] 0
}

# A step of the error between cycles k and k+1 lengthens the period that
# joins them by that step, so the spread is the largest step up minus the
# largest step down.
test loop_period_spread_of_last_ten_cycles {
    set errors {-1e-9 -300e-12 -300e-12 -300e-12 0 10e-12 0 10e-12 0 10e-12 0 10e-12 0 10e-12 0}
    set figures [test_loop::figures $errors]
    expect_close [dict get $figures dj_pp_ps] 20 1e-3
    set errors {-1e-9 -300e-12 0 0 0 0 0 0 0 0 0 0 30e-12 30e-12}
    expect_close [dict get [test_loop::figures $errors] dj_pp_ps] 30 1e-3
}

test loop_clock_frequency_of_last_ten_cycles {
    # fb runs at 800 MHz whatever the error, as long as it is steady
    set errors {-1e-9 -300e-12 0 0 0 0 0 0 0 0 0 0 0 0}
    expect_close [dict get [test_loop::figures $errors] clk_mhz] 800 0.5
}

test loop_too_few_cycles_fails {
    expect_error {test_loop::figures {-1e-9 -300e-12 -100e-12 0 0 0 0 0 0 0}} {*needs at least 10*}
}

test loop_no_gate_after_pump_fails {
    set edges [loop_edges::waveform {-1e-9 -300e-12}]
    expect_error {loop::summarise $edges 0.1e-9 100e-9 120e-9 10e-9} {*no gate opens after*}
}

test loop_no_aligning_compare_fails {
    set edges [loop_edges::waveform {0 0 0 0 0 0 0 0 0 0 0 0}]
    expect_error {loop::summarise $edges 3e-9 4e-9 125e-9 10e-9} {*between start*}
}

test loop_garbled_edges_fail {
    set edges [loop_edges::waveform {-1e-9 -300e-12 0 0 0 0 0 0 0 0 0 0}]
    dict set edges ref [lreplace [dict get $edges ref] 3 3 x]
    expect_error {loop::summarise $edges 0.1e-9 8e-9 125e-9 10e-9}
}

test loop_missing_edges_fail {
    set edges [dict remove [loop_edges::waveform {-1e-9 -300e-12 0 0 0 0 0 0 0 0 0 0}] mux]
    expect_error {loop::summarise $edges 0.1e-9 8e-9 125e-9 10e-9} {*no mux edges*}
}

test loop_ring_settle {
    set rises {0}
    foreach period {1.4e-9 1.3e-9 1.26e-9 1.2505e-9 1.25e-9 1.25e-9 1.25e-9} {
        lappend rises [expr {[lindex $rises end] + $period}]
    }
    expect_close [loop::ring_settle $rises 20e-9 1e-12] [expr {1.4e-9 + 1.3e-9 + 1.26e-9}] 1e-15
    expect_error {loop::ring_settle {0 1e-9 2e-9 3e-9} 20e-9 1e-12} {*needs at least 4*}
}

# T = 1.5 ns - 0.8 ns/V (v - 0.6), so 8 T = 9.7 ns at 0.959375 V.
test loop_preset_voltage {
    set voltages {0.6 0.8 1.0 1.2}
    set periods [lmap v $voltages {expr {1.5e-9 - 0.8e-9 * ($v - 0.6)}}]
    expect_close [loop::preset_voltage $voltages $periods 8 10e-9 300e-12] 0.959375 1e-6
    expect_close [loop::preset_voltage $voltages $periods 8 10e-9 -300e-12] 0.865625 1e-6
    expect_error {loop::preset_voltage $voltages $periods 8 10e-9 2e-9}
}

test loop_deck_rejects_unknown_cell_and_parameter {
    set folder [file join $::repository build work test_loop]
    expect_error {loop::write_deck $folder {nokit} {}} {*unknown cell*}
    expect_error {loop::write_deck $folder {} {no_such_parameter 1}} {*no parameter*}
}

# THE LOGIC IN THE LOOP RUN

# A write is held around its edge, 0.2 ns + (edge - 1) 0.4 ns.
proc test_loop::written {lines edge} {
    return [port_written $lines [expr {0.2e-9 + ($edge - 1) * 0.4e-9}]]
}

test loop_logic_writes_codes_in_bit_order {
    set lines [loop::logic_lines 6 3 18]
    expect_equal [test_loop::written $lines 3] {1 0 12}
    expect_equal [test_loop::written $lines 4] {1 1 3}
    expect_equal [test_loop::written $lines 5] {1 2 18}
    expect_equal [test_loop::written $lines 6] {1 0 13}
    foreach edge {2 7 9 22} {
        expect_equal [lindex [test_loop::written $lines $edge] 0] 0
    }
    set lines [loop::logic_lines 8 4 1]
    expect_equal [test_loop::written $lines 3] {1 0 14}
    expect_equal [test_loop::written $lines 4] {1 1 4}
    expect_equal [test_loop::written $lines 5] {1 2 1}
    expect_equal [test_loop::written $lines 6] {1 0 15}
}

test loop_logic_vectors_in_wrapper_order {
    set lines [loop::logic_lines 8 1 16]
    set index [lsearch -glob $lines {Alogic *}]
    regexp {\[(.*)\]} [lindex $lines $index] -> inputs
    expect_equal [llength $inputs] 21
    expect_equal [lindex $inputs 0] dnlclk
    expect_equal [lrange $inputs end-2 end] {dntc dnearly dnwin}
    regexp {\[(.*)\]} [lindex $lines [expr {$index + 1}]] -> outputs
    expect_equal [llength $outputs] 30
    expect_equal [lrange $outputs 0 4] {qnsel1 qnsel0 qband2 qband1 qband0}
    expect_equal [lindex $outputs 13] qpreset
    expect_equal [lindex $outputs end] qring_stop
    expect_equal [lsearch -inline -glob $lines {Nring_stop *}] "Nring_stop lring_stop stop vdd vss driver"
}

test loop_logic_rejects_codes_out_of_range {
    expect_error {loop::logic_lines 9 1 16} {*n "9"*}
    expect_error {loop::logic_lines 8 8 16} {*band "8"*}
    expect_error {loop::logic_lines 8 1 32} {*trim "32"*}
    expect_error {loop::logic_lines 8 1 x} {*trim "x"*}
}

# A table of start, lock, lol and cal_fail, each a list of {time level}
# steps on a 0.1 ns grid to 120 ns, at a 1.8 V supply.
proc test_loop::logic_table {folder steps} {
    file mkdir $folder
    set path [file join $folder logic.txt]
    set channel [open $path w]
    puts $channel "time v(start) v(lock) v(lol) v(cal_fail)"
    for {set i 0} {$i <= 1200} {incr i} {
        set time [expr {$i * 0.1e-9}]
        set row [list $time]
        foreach name {start lock lol cal_fail} {
            set level 0
            foreach {at value} [dict get $steps $name] {
                if {$time >= $at} {
                    set level $value
                }
            }
            lappend row $level
        }
        puts $channel [join $row " "]
    }
    close $channel
    return [measure::read_table $path]
}

test loop_logic_figures_count_compares_to_lock {
    set folder [file join $::repository build work test_loop]
    set edges [dict create pump {36.5e-9} gate [lmap k {2 3 4 5 6 7 8 9 10 11} {expr {$k * 10e-9 + 9e-9}}]]
    set steps {start {21.5e-9 1.8} lock {80.5e-9 1.8} lol {} cal_fail {}}
    set figures [loop::logic_figures [test_loop::logic_table $folder $steps] $edges 21.5e-9 1.8]
    expect_equal [dict get $figures logic_lock] 1
    # gates at 39, 49, 59, 69 and 79 ns lie after pump_en and before lock
    expect_equal [dict get $figures lock_compares] 5
    expect_equal [dict get $figures logic_lol] 0
    expect_equal [dict get $figures logic_cal_fail] 0

    # lock lost again, with lol raised: not locked at the end
    set steps {start {21.5e-9 1.8} lock {60.5e-9 1.8 90e-9 0} lol {90e-9 1.8} cal_fail {}}
    set figures [loop::logic_figures [test_loop::logic_table $folder $steps] $edges 21.5e-9 1.8]
    expect_equal [dict get $figures logic_lock] 0
    expect_equal [dict get $figures lock_compares] 3
    expect_equal [dict get $figures logic_lol] 1

    # never locked
    set steps {start {21.5e-9 1.8} lock {} lol {} cal_fail {61e-9 1.8}}
    set figures [loop::logic_figures [test_loop::logic_table $folder $steps] $edges 21.5e-9 1.8]
    expect_equal [dict get $figures logic_lock] 0
    expect_equal [dict get $figures lock_compares] -1
    expect_equal [dict get $figures logic_cal_fail] 1
}

test loop_logic_start_at_wrong_edge_fails {
    set folder [file join $::repository build work test_loop]
    set edges [dict create pump {36.5e-9} gate {39e-9 49e-9}]
    set late {start {31.5e-9 1.8} lock {} lol {} cal_fail {}}
    expect_error {loop::logic_figures [test_loop::logic_table $folder $late] $edges 21.5e-9 1.8} {*start rose at*}
    set twice {start {21.5e-9 1.8 25e-9 0 27e-9 1.8} lock {} lol {} cal_fail {}}
    expect_error {loop::logic_figures [test_loop::logic_table $folder $twice] $edges 21.5e-9 1.8} {*start rose at*}
    set missing [test_loop::logic_table $folder {start {21.5e-9 1.8} lock {} lol {} cal_fail {}}]
    expect_error {loop::logic_figures [dict remove $missing v(lock)] $edges 21.5e-9 1.8}
}
