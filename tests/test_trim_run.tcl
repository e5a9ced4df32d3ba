source [file join $::repository bench trim_run.tcl]
source [file join $::repository tests loop_edges.tcl]

namespace eval test_trim_run {
    variable vdd 1.8
    variable ramp 1e-12
}

# A column on the sorted times that is low, then follows each rise and fall
# (alternating, a rise first) with a ramp of 2 ps centred on the edge.
proc test_trim_run::column {times rises {width 0.5e-9} {high {}}} {
    variable vdd
    variable ramp
    if {$high eq {}} {
        set high $vdd
    }
    set edges {}
    foreach rise $rises {
        lappend edges $rise 1
        if {$width ne {}} {
            lappend edges [expr {$rise + $width}] 0
        }
    }
    set result {}
    set index 0
    set level 0
    foreach time $times {
        while {$index < [llength $edges] && $time >= [lindex $edges $index] + $ramp} {
            set level [lindex $edges $index+1]
            incr index 2
        }
        set value [expr {$level * $high}]
        if {$index < [llength $edges] && $time > [lindex $edges $index] - $ramp} {
            set edge [lindex $edges $index]
            set next [lindex $edges $index+1]
            set share [expr {($time - ($edge - $ramp)) / (2 * $ramp)}]
            set value [expr {($level + ($next - $level) * $share) * $high}]
        }
        lappend result $value
    }
    return $result
}

# A bit column from a list of {time value} steps, low from the start.
proc test_trim_run::steps {times changes} {
    variable vdd
    variable ramp
    set toggles {}
    set level 0
    foreach {time value} $changes {
        if {$value != $level} {
            lappend toggles $time
            set level $value
        }
    }
    set result {}
    set level 0
    set index 0
    foreach time $times {
        while {$index < [llength $toggles] && $time >= [lindex $toggles $index] + $ramp} {
            set level [expr {1 - $level}]
            incr index
        }
        set value [expr {$level * $vdd}]
        if {$index < [llength $toggles] && $time > [lindex $toggles $index] - $ramp} {
            set share [expr {($time - ([lindex $toggles $index] - $ramp)) / (2 * $ramp)}]
            set value [expr {($level + (1 - 2 * $level) * $share) * $vdd}]
        }
        lappend result $value
    }
    return $result
}

# A loop table of cycles reference cycles (rises at 5 ns + 10 ns k) with the
# compare errors of loop_edges::waveform, a code for each cycle (switched
# 0.4 ns after its reference rise), early, the state, lock, and a current
# pulse of charge fc femtocoulomb in each cycle given in pulses. lock and
# the state change with the code where given in marks as {cycle state lock}.
proc test_trim_run::table {errors codes early_bits marks pulses} {
    variable vdd
    variable ramp
    set edges [loop_edges::waveform $errors]
    set cycles [llength $errors]
    set stop [expr {5e-9 + $cycles * 10e-9}]
    set times {}
    for {set k 0} {$k <= int($stop / 0.25e-9)} {incr k} {
        lappend times [format %.6e [expr {$k * 0.25e-9}]]
    }
    set pulse_points {}
    dict for {cycle fc} $pulses {
        # 100 ps wide at the top, ramps of 1 ps: area I (101 ps)
        set begin [expr {5e-9 + $cycle * 10e-9 + 1e-9}]
        set current [expr {$fc * 1e-15 / 101e-12}]
        foreach offset {0 1e-12 101e-12 102e-12} level [list 0.0 $current $current 0.0] {
            lappend pulse_points [list [expr {double([format %.6e [expr {$begin + $offset}]])}] $level]
        }
    }
    set extra {}
    foreach name {gate ref fb mux clk} {
        foreach rise [dict get $edges $name] {
            lappend extra [expr {$rise - $ramp}] [expr {$rise + $ramp}] [expr {$rise + 0.5e-9 - $ramp}] [expr {$rise + 0.5e-9 + $ramp}]
        }
    }
    set switches {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend switches [expr {5.4e-9 + $k * 10e-9}]
    }
    foreach time $switches {
        lappend extra [expr {$time - $ramp}] [expr {$time + $ramp}]
    }
    foreach point $pulse_points {
        lappend extra [lindex $point 0]
    }
    set times [lsort -real -unique [concat $times [lmap time $extra {format %.6e $time}]]]
    set times [lmap time $times {expr {double($time)}}]

    set table [dict create time $times]
    dict set table v(xcore.ref) [column $times [dict get $edges ref] 5e-9]
    dict set table v(xcore.gate) [column $times [dict get $edges gate]]
    dict set table v(xcore.fb) [column $times [dict get $edges fb]]
    dict set table v(xcore.mux) [column $times [dict get $edges mux]]
    dict set table v(clk_out) [column $times [dict get $edges clk]]
    dict set table v(pump_en) [column $times {2e-9} {}]

    # codes, early, state and lock from their values a cycle
    set states {}
    set locks {}
    set state 3
    set lock 0
    for {set k 0} {$k < $cycles} {incr k} {
        if {[dict exists $marks $k]} {
            lassign [dict get $marks $k] state lock
        }
        lappend states $state
        lappend locks $lock
    }
    foreach {name bit values} [list v(trim4) 4 $codes v(trim3) 3 $codes v(trim2) 2 $codes v(trim1) 1 $codes \
            v(trim0) 0 $codes v(early) 0 $early_bits v(state2) 2 $states v(state1) 1 $states \
            v(state0) 0 $states v(lock) 0 $locks] {
        set changes {}
        foreach time $switches value $values {
            lappend changes $time [expr {($value >> $bit) & 1}]
        }
        dict set table $name [steps $times $changes]
    }
    set current {}
    set index 0
    foreach time $times {
        set value 0.0
        foreach {a b c d} $pulse_points {
            if {$time > [lindex $a 0] && $time < [lindex $d 0]} {
                set value [lindex $b 1]
            }
        }
        lappend current $value
    }
    dict set table i(v.xcore.vpump_sense) $current
    return $table
}

proc test_trim_run::fc {values} {
    return [lmap value $values {expr {$value eq {} ? {} : $value * 1e15}}]
}

# CORE COPY

test trim_run_core_copy_puts_the_sense_between_pump_and_vctrl {
    set path [file join $::repository build work test_trim_run core.spice]
    file mkdir [file dirname $path]
    trim_run::core_copy [file join $::cases trim_run_core.spice] $path
    set text [spice::read_file $path]
    expect_equal [regexp -all -line {^xpump up upb dn dnb pump_en trim0 ipump pump_out vdd vss cpump$} $text] 1
    expect_equal [regexp -all -line {^Vpump_sense pump_out vctrl 0$} $text] 1
    expect_equal [regexp -all -line {^xlpf vctrl vpre preset vss lpf$} $text] 1
    expect_error {trim_run::core_copy [file join $::cases trim_run_core_no_pump.spice] $path} {*no single xpump line*}
    expect_error {trim_run::core_copy [file join $::cases missing.spice] $path}
}

# CYCLES AND CHARGE

test trim_run_cycle_bounds_centre_each_rise {
    set bounds [trim_run::cycle_bounds {5e-9 15e-9 25e-9 36e-9}]
    expect_equal [llength $bounds] 2
    lassign [lindex $bounds 0] start ref stop
    expect_close $start 10e-9 1e-18
    expect_close $ref 15e-9 1e-18
    expect_close $stop 20e-9 1e-18
    expect_close [lindex $bounds 1 2] 30.5e-9 1e-18
    expect_error {trim_run::cycle_bounds {5e-9 15e-9}} {*needs at least 3*}
    expect_error {trim_run::cycle_bounds {5e-9 25e-9 15e-9}} {*not strictly increasing*}
}

# 20 uA for 101 ps, ramps included, is 2.02 fC, in the cycle centred on 15 ns
# only.
test trim_run_charge_of_a_known_pulse {
    set times {0 10e-9 13.999e-9 14e-9 14.1e-9 14.101e-9 20e-9 40e-9}
    set current {0 0 0 20e-6 20e-6 0 0 0}
    set bounds [trim_run::cycle_bounds {5e-9 15e-9 25e-9 35e-9}]
    set charges [test_trim_run::fc [trim_run::charges $times $current $bounds]]
    expect_close [lindex $charges 0] 2.02 1e-6
    expect_close [lindex $charges 1] 0 1e-9
    set charges [test_trim_run::fc [trim_run::charges $times [lmap value $current {expr {-$value}}] $bounds]]
    expect_close [lindex $charges 0] -2.02 1e-6
}

# A constant 1 uA gives 10 fC in every whole cycle, the ends interpolated.
test trim_run_charge_interpolates_the_ends {
    set times {0 3e-9 17e-9 40e-9}
    set current {1e-6 1e-6 1e-6 1e-6}
    set charges [test_trim_run::fc [trim_run::charges $times $current {{2e-9 5e-9 12e-9} {12e-9 15e-9 22e-9}}]]
    expect_close [lindex $charges 0] 10 1e-9
    expect_close [lindex $charges 1] 10 1e-9
    set charges [test_trim_run::fc [trim_run::charges {0 10e-9 20e-9} {0 2e-6 0} {{5e-9 10e-9 15e-9}}]]
    expect_close [lindex $charges 0] 15 1e-9
    expect_error {trim_run::charges $times $current {{30e-9 35e-9 41e-9}}} {*outside the table*}
    expect_error {trim_run::charges $times {1e-6 x 1e-6 1e-6} {{2e-9 5e-9 12e-9}}} {*not a number*}
    expect_error {trim_run::charges $times {1e-6 1e-6} {{2e-9 5e-9 12e-9}}} {*values*}
}

test trim_run_codes_from_bits {
    set table [dict create time {0 1 2} v(b1) {0 1.8 0} v(b0) {1.8 1.8 0}]
    expect_equal [trim_run::codes_at $table {v(b1) v(b0)} 1.8 {0 1 2}] {1 3 0}
    expect_equal [trim_run::codes_at $table {v(b0) v(b1)} 1.8 {0 1 2}] {2 3 0}
    # 0.9 V is high, a hair below is low
    expect_equal [trim_run::codes_at $table {v(b1)} 1.8 {0.5 0.4999}] {1 0}
    expect_error {trim_run::codes_at $table {v(b2)} 1.8 {0}} {*no column v(b2)*}
    expect_error {trim_run::codes_at $table {v(b1)} 1.8 {3}} {*outside the table*}
}

# EXCESS AND FREEZE

# Charges of 1 fC with a step of code at cycle 6 carrying 3 fC more.
test trim_run_excess_at_a_code_change {
    set charges {1 1.2 0.8 1 1 1 4 1 1.1 0.9 1 1}
    set codes {16 16 16 16 16 16 15 15 15 15 15 15}
    set excess [trim_run::excess $charges $codes 4]
    expect_close [lindex $excess 6] 3.0 1e-9
    expect_equal [lindex $excess 1] {}
    expect_equal [lindex $excess 8] {}
    expect_close [lindex $excess 4] 0.0 1e-9
    # the change's own charge is left out of its neighbours' baselines
    expect_close [lindex $excess 5] 0.0 1e-9
    set excess [trim_run::excess [lmap value $charges {expr {-$value}}] $codes 4]
    expect_close [lindex $excess 6] -3.0 1e-9
    expect_equal [trim_run::changes $codes] 6
    expect_error {trim_run::excess [lrange $charges 1 end] $codes 4} {*values*}
    expect_error {trim_run::excess [lreplace $charges 2 2 x] $codes 4} {*not a number*}
}

test trim_run_largest_by_magnitude_either_order {
    expect_equal [trim_run::largest {1 {} -3 2} {0 1 2 3}] {2 -3}
    expect_equal [trim_run::largest {1 {} 2 -3} {0 1 2 3}] {3 -3}
    expect_equal [trim_run::largest {3 -1} {0 1}] {0 3}
    expect_equal [trim_run::largest {-1 3} {0 1}] {1 3}
    expect_equal [trim_run::largest {5 1 9} {0 1}] {0 5}
    expect_equal [trim_run::largest {{} {}} {0 1}] {}
}

test trim_run_freeze_at_the_locked_state {
    set codes {16 16 16 15 15 14 14 14 14}
    set states {3 4 4 4 4 4 5 5 5}
    set frozen [trim_run::freeze $codes $states]
    expect_equal [dict get $frozen cycle] 6
    expect_equal [dict get $frozen code] 14
    expect_equal [dict get $frozen held] 1
    expect_equal [dict get [trim_run::freeze {16 16 15 15 14} {3 4 4 5 5}] cycle] 3
    expect_equal [dict get [trim_run::freeze {16 16 15 15 14} {3 4 4 5 5}] held] 0
    # locked before the trim ran does not count
    expect_error {trim_run::freeze {16 16 16} {5 5 5}} {*never entered the trim state*}
    expect_error {trim_run::freeze {16 15 14} {3 4 4}} {*never finished*}
    expect_error {trim_run::freeze {16 15} {3 4 4}} {*values*}
}

# WHOLE TABLE
# Twelve cycles with ring errors, the code from 16 to 15 at cycle 5 with 3 fC
# in that cycle and 1 fC in every other one, the state from acquire to trim
# at cycle 1 with lock, and locked at cycle 6.

proc test_trim_run::run {{pulse 3.0}} {
    set errors {-90e-12 12e-12 -3e-12 5e-12 40e-12 7e-12 -2e-12 1e-12 4e-12 -5e-12 3e-12 2e-12 0}
    set codes {16 16 16 16 16 15 15 15 15 15 15 15 15}
    set early {0 1 0 1 0 0 1 1 0 1 0 0 1}
    set pulses {}
    for {set k 0} {$k < 13} {incr k} {
        dict set pulses $k [expr {$k == 5 ? $pulse : 1.0}]
    }
    return [table $errors $codes $early {0 {3 0} 1 {4 1} 6 {5 1}} $pulses]
}

test trim_run_cycles_of_a_known_table {
    set rows [trim_run::cycles_of [test_trim_run::run] 1.8 8]
    # the table's 13 reference rises give 11 whole cycles, the first at 15 ns
    expect_equal [llength [dict get $rows code]] 11
    expect_close [lindex [dict get $rows ref] 0] 15e-9 1e-15
    expect_equal [dict get $rows code] {16 16 16 16 15 15 15 15 15 15 15}
    expect_equal [dict get $rows early] {1 0 1 0 0 1 1 0 1 0 0}
    expect_equal [dict get $rows state] {4 4 4 4 4 5 5 5 5 5 5}
    expect_equal [dict get $rows lock] {1 1 1 1 1 1 1 1 1 1 1}
    set errors [lmap value [dict get $rows error] {expr {$value eq {} ? {} : round($value * 1e13) / 10.0}}]
    expect_equal [lrange $errors 0 4] {12.0 -3.0 5.0 40.0 7.0}
    set charges [test_trim_run::fc [dict get $rows charge]]
    expect_close [lindex $charges 4] 3.0 1e-6
    expect_close [lindex $charges 3] 1.0 1e-6
    expect_close [lindex [dict get $rows excess] 4] 2e-15 1e-21
}

test trim_run_summary_of_a_known_table {
    set rows [trim_run::cycles_of [test_trim_run::run -1.0] 1.8 8]
    set summary [trim_run::summary $rows 1e-12 1 0 0]
    expect_equal [dict get $summary frozen_code] 15
    expect_equal [dict get $summary frozen_cycle] 5
    expect_equal [dict get $summary frozen_held] 1
    expect_equal [dict get $summary changes] 4
    lassign [dict get $summary at_change] cycle excess
    expect_equal $cycle 4
    expect_close [expr {$excess * 1e15}] -2.0 1e-6
    lassign [dict get $summary without_change] cycle excess
    expect_close [expr {$excess * 1e15}] 0.0 1e-6
    expect_equal [dict get $summary lock_held] 1
    expect_equal [dict get $summary first_locked] 0
    # errors of cycles 1 to 10
    expect_close [expr {[dict get $summary settled_error_mean] * 1e12}] 5.2 1e-6
    expect_close [expr {[dict get $summary settled_error_spread] * 1e12}] 45.0 1e-6
    set summary [trim_run::summary [trim_run::cycles_of [test_trim_run::run] 1.8 8] 1e-12 1 0 0]
    expect_close [expr {[lindex [dict get $summary at_change] 1] * 1e15}] 2.0 1e-6
}

test trim_run_summary_lock_and_short_runs {
    set rows [trim_run::cycles_of [test_trim_run::run] 1.8 8]
    expect_equal [dict get [trim_run::summary $rows 1e-12 1 1 0] lock_held] 0
    expect_equal [dict get [trim_run::summary $rows 1e-12 1 0 1] lock_held] 0
    expect_equal [dict get [trim_run::summary $rows 1e-12 2 0 0] lock_held] 0
    expect_error {trim_run::cycles_of [test_trim_run::run] 1.8 12} {*11 whole reference cycles, needs 12*}
    set trim_run::settled 12
    set status [catch {trim_run::summary $rows 1e-12 1 0 0} message]
    set trim_run::settled 10
    expect_equal $status 1
    expect_equal [string match {*last 12 cycles*} $message] 1
    # a change with too few steady cycles after it
    dict set rows code [lreplace [dict get $rows code] 8 10 14 14 14]
    dict set rows excess [trim_run::excess [dict get $rows charge] [dict get $rows code] 4]
    expect_error {trim_run::summary $rows 1e-12 1 0 0} {*change at cycle 8 has fewer than 4*}
}

test trim_run_missing_or_garbled_table_fails {
    set table [test_trim_run::run]
    expect_error {trim_run::cycles_of [dict remove $table v(early)] 1.8 8} {*no column v(early)*}
    expect_error {trim_run::cycles_of [dict remove $table i(v.xcore.vpump_sense)] 1.8 8} {*no column i(v.xcore.vpump_sense)*}
    dict set table v(trim2) [lreplace [dict get $table v(trim2)] 10 10 x]
    expect_error {trim_run::cycles_of $table 1.8 8} {*not a number*}
}

# DECK

test trim_run_deck_frees_the_trim {
    set folder [file join $::repository build work test_trim_run]
    set core [trim_run::core_copy [file join $::repository spice mdll_core.spice] [file join $folder core.spice]]
    set lines [loop::logic_lines 8 1 16 0]
    set default [loop::logic_lines 8 1 16]
    expect_equal [expr {$default eq [loop::logic_lines 8 1 16 1]}] 1
    # CTRL writes 0x6 then 0x7: the band override alone
    expect_equal [lsearch -inline -glob $lines {Vwr_data3 *}] "Vwr_data3 wr_data3_level 0 pwl(0 0 1 0)"
    expect_equal [lsearch -inline -glob $lines {Vwr_data2 *}] [lsearch -inline -glob $default {Vwr_data2 *}]
    expect_equal [expr {[lsearch -inline -glob $default {Vwr_data3 *}] ne [lsearch -inline -glob $lines {Vwr_data3 *}]}] 1
    expect_error {loop::logic_lines 8 1 16 2} {*trim_override*}

    set params {vdd 1.8 tcycles 3}
    loop::write_deck $folder {} $params [list core $core vectors {v(early) i(v.xcore.vpump_sense)}]
    set text [spice::read_file [file join $folder loop.spice]]
    expect_equal [regexp -all -line "^\\.include [string map {. \\.} $core]\$" $text] 1
    expect_equal [regexp -all -line {^\.include .*spice/mdll_core\.spice$} $text] 0
    expect_equal [regexp -all -line {^wrdata loop\.txt .* i\(vdd\) v\(early\) i\(v\.xcore\.vpump_sense\)$} $text] 1
    expect_equal [regexp -all -line {^save .* i\(vdd\) v\(early\) i\(v\.xcore\.vpump_sense\)$} $text] 1
    expect_error {loop::write_deck $folder {} $params [list core [file join $folder none.spice]]} {*no core file*}
}
