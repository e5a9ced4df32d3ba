source [file join $::repository tcl measure.tcl]

namespace eval test_measure {}

proc test_measure::case {name} {
    return [file join $::cases $name]
}

proc test_measure::expect_list {actual expected tolerance} {
    expect_equal [llength $actual] [llength $expected]
    foreach value $actual wanted $expected {
        expect_close $value $wanted $tolerance
    }
}

# READ_TABLE

test read_table_ngspice_square {
    set table [measure::read_table [test_measure::case square.txt]]
    expect_equal [dict keys $table] {time v(clk) v(clkb)}
    set time [measure::column $table time]
    expect_equal [llength $time] 175
    expect_close [lindex $time 0] 0 0
    expect_close [lindex $time end] 10e-9 1e-15
    expect_close [lindex [measure::column $table v(clk)] 0] 0 0
    expect_close [lindex [measure::column $table v(clkb)] 0] 1.8 1e-12
}

test read_table_values_in_order {
    set table [measure::read_table [test_measure::case tiny.txt]]
    expect_equal [dict keys $table] {time v(a) v(b)}
    test_measure::expect_list [dict get $table time] {0 1e-9 2e-9} 1e-18
    test_measure::expect_list [dict get $table v(a)] {1 1.5 2} 1e-12
    test_measure::expect_list [dict get $table v(b)] {-0.25 -0.5 -0.75} 1e-12
}

test read_table_missing_file {
    expect_error {measure::read_table [test_measure::case no_such_file.txt]} {measure::read_table: no such file*}
}

test read_table_empty_file {
    expect_error {measure::read_table [test_measure::case empty.txt]} {measure::read_table: *empty}
}

test read_table_header_without_rows {
    expect_error {measure::read_table [test_measure::case header_only.txt]} {measure::read_table: *no rows}
}

test read_table_without_header {
    expect_error {measure::read_table [test_measure::case no_header.txt]} {measure::read_table: *no header*}
}

test read_table_non_numeric_field {
    expect_error {measure::read_table [test_measure::case nonnumeric.txt]} {measure::read_table: *line 3 field 2 is not a number*}
}

test read_table_overflow {
    expect_error {measure::read_table [test_measure::case overflow.txt]} {measure::read_table: *out of range*}
}

test read_table_ragged_row {
    expect_error {measure::read_table [test_measure::case ragged.txt]} {measure::read_table: *line 3 has 2 fields*}
}

test read_table_duplicate_column {
    expect_error {measure::read_table [test_measure::case duplicate.txt]} {measure::read_table: *column time twice*}
}

# COLUMN

test column_present_and_absent {
    set table [dict create time {0 1} v(a) {2 3}]
    expect_equal [measure::column $table v(a)] {2 3}
    expect_equal [measure::column $table time] {0 1}
    expect_error {measure::column $table v(b)} {measure::column: no column v(b)*}
    expect_error {measure::column {time 0 v(a)} time} {measure::column: table is not a dictionary}
}

# CROSSINGS

test crossings_interpolate_rise_and_fall {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0 1.8 1.8 0 0}
    test_measure::expect_list [measure::crossings $times $values 0.45 rise] {0.25e-9} 1e-18
    test_measure::expect_list [measure::crossings $times $values 0.45 fall] {2.75e-9} 1e-18
    test_measure::expect_list [measure::crossings $times $values 1.35 rise] {0.75e-9} 1e-18
}

test crossings_square_wave_from_ngspice {
    set table [measure::read_table [test_measure::case square.txt]]
    set time [measure::column $table time]
    set clock [measure::column $table v(clk)]
    test_measure::expect_list [measure::crossings $time $clock 0.9 rise] \
        {0.05e-9 2.05e-9 4.05e-9 6.05e-9 8.05e-9} 1e-13
    test_measure::expect_list [measure::crossings $time $clock 0.9 fall] \
        {0.65e-9 2.65e-9 4.65e-9 6.65e-9 8.65e-9} 1e-13
}

test crossings_sample_at_level {
    set times {0 1 2 3 4 5}
    set values {0 1 1 0 1 1}
    test_measure::expect_list [measure::crossings $times $values 1 rise] {1 4} 1e-12
    test_measure::expect_list [measure::crossings $times $values 1 fall] {2} 1e-12
}

test crossings_none_is_empty {
    expect_equal [measure::crossings {0 1 2} {0 0.1 0.2} 0.9 rise] {}
}

test crossings_bad_input {
    expect_error {measure::crossings {0 2 1} {0 1 0} 0.5 rise} {measure::crossings: times are not sorted*}
    expect_error {measure::crossings {0 1 2} {0 1} 0.5 rise} {measure::crossings: *3 values but values has 2}
    expect_error {measure::crossings {0 1} {0 1} 0.5 up} {measure::crossings: unknown edge*}
    expect_error {measure::crossings {0 1} {0 x} 0.5 rise} {measure::crossings: values element 1 is not a number*}
    expect_error {measure::crossings {0 1} {0 1} half rise} {measure::crossings: level is not a number*}
    expect_error {measure::crossings {0} {0} 0.5 rise} {measure::crossings: *needs at least 2}
}

# NUMBERS

test numbers_plain_decimal_only {
    test_measure::expect_list [measure::periods {010 020}] {10} 1e-12
    test_measure::expect_list [measure::periods {1 2.5 .6e1}] {1.5 3.5} 1e-12
    expect_error {measure::periods {0 0x10}} {measure::periods: rises element 1 is not a number*}
    expect_error {measure::periods {0 Inf}} {measure::periods: rises element 1 is not a number*}
    expect_error {measure::periods {NaN 1}} {measure::periods: rises element 0 is not a number*}
    expect_error {measure::periods {0 1e400}} {measure::periods: rises element 1 is out of range*}
    expect_error {measure::periods {0 {}}} {measure::periods: rises element 1 is not a number*}
    expect_error {measure::periods "0 \{1"} {measure::periods: rises is not a list}
}

# PERIODS AND FREQUENCY

test periods_known_differences {
    test_measure::expect_list [measure::periods {1e-9 2e-9 4e-9 7e-9}] {1e-9 2e-9 3e-9} 1e-18
}

test periods_bad_input {
    expect_error {measure::periods {1e-9}} {measure::periods: *needs at least 2}
    expect_error {measure::periods {1e-9 3e-9 2e-9}} {measure::periods: *not strictly increasing*}
    expect_error {measure::periods {1e-9 1e-9}} {measure::periods: *not strictly increasing*}
    expect_error {measure::periods {1e-9 abc}} {measure::periods: *not a number*}
}

test frequency_known_answer {
    expect_close [measure::frequency {1e-9 3e-9 5e-9 7e-9}] 500e6 1e-3
    expect_close [measure::frequency {0.5e-9 1.75e-9}] 800e6 1e-3
}

test frequency_bad_input {
    expect_error {measure::frequency {}} {measure::frequency: *needs at least 2}
    expect_error {measure::frequency {2e-9 1e-9}} {measure::frequency: *not strictly increasing*}
}

test period_spread_long_period_first_middle_last {
    expect_close [measure::period_spread {0 3e-9 4e-9 6e-9}] 2e-9 1e-18
    expect_close [measure::period_spread {0 1e-9 4e-9 6e-9}] 2e-9 1e-18
    expect_close [measure::period_spread {0 1.5e-9 3e-9 6e-9}] 1.5e-9 1e-18
}

test period_spread_short_period_first_and_last {
    expect_close [measure::period_spread {0 1e-9 3e-9 5.5e-9}] 1.5e-9 1e-18
    expect_close [measure::period_spread {0 2.5e-9 5.5e-9 6.5e-9}] 2e-9 1e-18
}

test period_spread_bad_input {
    expect_error {measure::period_spread {0 1e-9}} {measure::period_spread: *needs at least 3}
    expect_error {measure::period_spread {0 2e-9 1e-9}} {measure::period_spread: *not strictly increasing*}
}

# DUTY

test duty_thirty_percent {
    expect_close [measure::duty {0 2e-9 4e-9 6e-9} {0.6e-9 2.6e-9 4.6e-9}] 30 1e-9
}

test duty_ignores_outer_falls {
    expect_close [measure::duty {1e-9 3e-9 5e-9} {0.4e-9 1.6e-9 3.6e-9 5.6e-9}] 30 1e-9
}

test duty_mean_over_periods {
    expect_close [measure::duty {0 2e-9 6e-9} {0.6e-9 4e-9}] 40 1e-9
}

test duty_square_wave_from_ngspice {
    set table [measure::read_table [test_measure::case square.txt]]
    set time [measure::column $table time]
    foreach name {v(clk) v(clkb)} wanted {30 70} {
        set values [measure::column $table $name]
        set rises [measure::crossings $time $values 0.9 rise]
        set falls [measure::crossings $time $values 0.9 fall]
        expect_close [measure::duty $rises $falls] $wanted 1e-3
        expect_close [measure::frequency $rises] 500e6 1e3
    }
}

test duty_bad_input {
    expect_error {measure::duty {0 2e-9 4e-9} {0.6e-9 1e-9 2.6e-9}} {measure::duty: edges do not interleave*}
    expect_error {measure::duty {0 2e-9 4e-9} {0.6e-9}} {measure::duty: edges do not interleave*}
    expect_error {measure::duty {0 2e-9 4e-9} {0.6e-9 2e-9}} {measure::duty: edges do not interleave*}
    expect_error {measure::duty {0 0.5e-9 2e-9} {1e-9 3e-9}} {measure::duty: edges do not interleave*}
    expect_error {measure::duty {0} {0.6e-9}} {measure::duty: *needs at least 2}
    expect_error {measure::duty {0 2e-9} {}} {measure::duty: *needs at least 1}
}

# COMPARED ERRORS

test compared_errors_sign_and_first_edges {
    set gate {0 10e-9 20e-9}
    set ref {-1e-9 1e-9 5e-9 11e-9 21e-9}
    set fb {1.2e-9 3e-9 10.9e-9 12e-9}
    test_measure::expect_list [measure::compared_errors $gate $ref $fb] {0.2e-9 -0.1e-9} 1e-18
}

test compared_errors_skips_incomplete_windows {
    set gate {0 10e-9 20e-9 30e-9}
    set ref {1e-9 21e-9 31e-9}
    set fb {12e-9 20.5e-9 30.7e-9}
    test_measure::expect_list [measure::compared_errors $gate $ref $fb] {-0.5e-9 -0.3e-9} 1e-18
}

test compared_errors_bad_input {
    expect_error {measure::compared_errors {0 10e-9} {1e-9} {12e-9}} {measure::compared_errors: no gate window*}
    expect_error {measure::compared_errors {} {1e-9} {2e-9}} {measure::compared_errors: *needs at least 1}
    expect_error {measure::compared_errors {0} {1e-9} {}} {measure::compared_errors: *needs at least 1}
    expect_error {measure::compared_errors {10e-9 0} {1e-9} {2e-9}} {measure::compared_errors: *not strictly increasing*}
}

# A ring of 1 ns period whose mux output follows fb by 50 ps, injected at
# 10 ns and 20 ns. The ring's edge is 200 ps early at the first injection and
# 100 ps late at the second; the mux output follows the reference by 30 ps.
test injection_errors_sign_and_delay {
    set gate {9.4e-9 19.4e-9}
    set ref {10e-9 20e-9}
    set fb {}
    set mux {}
    foreach start {0 11.03e-9} count {9 8} {
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            set edge [expr {$start + $cycle * 1e-9}]
            if {$edge > 0} {
                lappend fb $edge
                lappend mux [expr {$edge + 50e-12}]
            }
        }
    }
    set fb [lsort -real [concat $fb 9.8e-9 20.1e-9]]
    set mux [lsort -real [concat $mux 10.03e-9 20.03e-9]]
    test_measure::expect_list [measure::injection_errors $gate $ref $fb $mux] {-180e-12 120e-12} 1e-16
}

test injection_errors_bad_input {
    expect_error {measure::injection_errors {10e-9} {1e-9} {2e-9 3e-9} {2.1e-9 3.1e-9}} {measure::injection_errors: no gate window*}
    expect_error {measure::injection_errors {0} {1e-9} {0.5e-9} {1.1e-9 2e-9}} {measure::injection_errors: *needs at least 2}
    expect_error {measure::injection_errors {0} {1e-9} {0.5e-9 0.4e-9} {1.1e-9 2e-9}} {measure::injection_errors: *not strictly increasing*}
    expect_error {measure::injection_errors {0} {1e-9} {0.9e-9 5e-9} {1.1e-9 1.2e-9}} {measure::injection_errors: no free cycle*}
}

# A 1 mA pulse high for 0.4 of each 1 ns period, so the mean over whole
# periods is 0.4 mA and over the first 0.2 ns it is 1 mA.
test mean_between_known_answer {
    set times {}
    set values {}
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        set base [expr {$cycle * 1e-9}]
        lappend times $base [expr {$base + 0.4e-9}] [expr {$base + 0.4e-9 + 1e-15}] [expr {$base + 1e-9 - 1e-15}]
        lappend values 1e-3 1e-3 0 0
    }
    expect_close [measure::mean_between $times $values 0 3e-9] 0.4e-3 1e-8
    expect_close [measure::mean_between $times $values 0 0.2e-9] 1e-3 1e-9
    expect_close [measure::mean_between $times $values 0.6e-9 0.9e-9] 0 1e-9
}

test mean_between_ramp_interpolated {
    expect_close [measure::mean_between {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
    expect_close [measure::mean_between {0 1 2} {0 1 2} 0 2] 1.0 1e-12
    expect_close [measure::mean_between {0 1 2} {2 1 0} 0 0.5] 1.75 1e-12
}

test mean_between_bad_input {
    expect_error {measure::mean_between {0 1 2} {0 1 2} 1 1} {measure::mean_between: empty interval*}
    expect_error {measure::mean_between {0 1 2} {0 1 2} -1 1} {measure::mean_between: *outside the data}
    expect_error {measure::mean_between {0 1 2} {0 1} 0 1} {measure::mean_between: *values*}
    expect_error {measure::mean_between {0 2 1} {0 1 2} 0 1} {measure::mean_between: times go backwards*}
    expect_error {measure::mean_between {0 1 x} {0 1 2} 0 1} {measure::mean_between: *not a number*}
}

# BAND OVERLAP

test band_overlap_narrow_last {
    expect_close [measure::band_overlap {{700 900} {600 750} {500 620}}] [expr {20.0 / 600 * 100}] 1e-9
}

test band_overlap_narrow_first {
    expect_close [measure::band_overlap {{700 900} {600 710} {500 650}}] [expr {10.0 / 700 * 100}] 1e-9
}

test band_overlap_gap_is_negative {
    expect_close [measure::band_overlap {{700e6 900e6} {500e6 650e6}}] [expr {-50.0 / 700 * 100}] 1e-9
}

test band_overlap_bad_input {
    expect_error {measure::band_overlap {{500 600}}} {measure::band_overlap: 1 band(s) given*}
    expect_error {measure::band_overlap {}} {measure::band_overlap: 0 band(s) given*}
    expect_error {measure::band_overlap {{500 600} {650 640}}} {measure::band_overlap: band 1 has lo*not below hi*}
    expect_error {measure::band_overlap {{500 600} {400}}} {measure::band_overlap: band 1 is not a*}
    expect_error {measure::band_overlap {{500 600} {400 x}}} {measure::band_overlap: *not a number*}
}

# ZERO CROSSING

test zero_crossing_interpolates {
    expect_close [measure::zero_crossing {0 1 2 3} {-3 -1 3 5}] 1.25 1e-12
    expect_close [measure::zero_crossing {0 1 2 3} {3 1 -3 -5}] 1.25 1e-12
    expect_close [measure::zero_crossing {3 2 1 0} {3 1 -3 -5}] 1.75 1e-12
}

test zero_crossing_exact_zero {
    expect_close [measure::zero_crossing {0 1 2} {-1 0 1}] 1 1e-12
    expect_close [measure::zero_crossing {0 1 2 3} {-1 0 0 1}] 1.5 1e-12
}

test zero_crossing_bad_input {
    expect_error {measure::zero_crossing {0 1 2} {1 2 3}} {measure::zero_crossing: y never changes sign}
    expect_error {measure::zero_crossing {0 1 2} {-1 0 -1}} {measure::zero_crossing: y never changes sign}
    expect_error {measure::zero_crossing {0 1 2 3} {-1 1 1 -1}} {measure::zero_crossing: y changes sign more than once*}
    expect_error {measure::zero_crossing {0 1 2} {-1 1}} {measure::zero_crossing: *3 values but ys has 2}
    expect_error {measure::zero_crossing {0 2 1} {-1 1 2}} {measure::zero_crossing: *not strictly increasing*}
    expect_error {measure::zero_crossing {0} {0}} {measure::zero_crossing: *needs at least 2}
}

# FMAX

test fmax_stops_at_first_failure {
    expect_close [measure::fmax {500e6 600e6 700e6 800e6} {1 1 0 1}] 600e6 0
    expect_close [measure::fmax {800e6 500e6 700e6 600e6} {1 1 0 1}] 600e6 0
    expect_close [measure::fmax {500e6 600e6 700e6} {true true true}] 700e6 0
}

test fmax_bad_input {
    expect_error {measure::fmax {500e6 600e6} {0 1}} {measure::fmax: the lowest swept frequency*failed}
    expect_error {measure::fmax {600e6 500e6} {1 0}} {measure::fmax: the lowest swept frequency*failed}
    expect_error {measure::fmax {500e6 600e6} {1}} {measure::fmax: *2 values but passes has 1}
    expect_error {measure::fmax {500e6 600e6} {1 maybe}} {measure::fmax: passes element 1 is not a boolean*}
    expect_error {measure::fmax {500e6 500e6} {1 1}} {measure::fmax: frequency * is swept twice}
    expect_error {measure::fmax {} {}} {measure::fmax: *needs at least 1}
}

# DIVIDES BY

proc test_measure::clock {count period offset} {
    set rises {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rises [expr {$offset + $index * $period}]
    }
    return $rises
}

test divides_by_five {
    set clock [test_measure::clock 20 1e-9 0.5e-9]
    set tc {0.6e-9 5.6e-9 10.6e-9 15.6e-9}
    expect_equal [measure::divides_by $clock $tc 5] 1
    expect_equal [measure::divides_by $clock $tc 4] 0
    expect_equal [measure::divides_by $clock $tc 10] 0
}

test divides_by_one_short_interval {
    set clock [test_measure::clock 20 1e-9 0.5e-9]
    expect_equal [measure::divides_by $clock {0.6e-9 5.6e-9 9.6e-9} 5] 0
    expect_equal [measure::divides_by $clock {0.6e-9 4.6e-9 9.6e-9} 5] 0
}

test divides_by_bad_input {
    set clock [test_measure::clock 20 1e-9 0.5e-9]
    expect_error {measure::divides_by $clock {0.6e-9 5.6e-9} 5} {measure::divides_by: *needs at least 3}
    expect_error {measure::divides_by $clock {0.6e-9 5.6e-9 10.6e-9} 0} {measure::divides_by: n must be*}
    expect_error {measure::divides_by $clock {0.6e-9 5.6e-9 10.6e-9} five} {measure::divides_by: n must be*}
    expect_error {measure::divides_by {} {0.6e-9 5.6e-9 10.6e-9} 5} {measure::divides_by: *needs at least 1}
    expect_error {measure::divides_by $clock {5.6e-9 0.6e-9 10.6e-9} 5} {measure::divides_by: *not strictly increasing*}
}
