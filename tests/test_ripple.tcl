source [file join $::repository bench ripple.tcl]
source [file join $::repository tests loop_edges.tcl]

namespace eval test_ripple {
    variable pattern {0 3e-12 -2e-12 5e-12 1e-12 -4e-12 2e-12 -6e-12}    ;# 11 ps peak to peak
}

# Reference edges every 10 ns from 5 ns, and eight output rises a cycle from
# 150 ps after each, each carrying its index's pattern, a 1 MHz sine of the
# given amplitude at its ideal time, and any extra errors given as a dict of
# rise number and seconds.
proc test_ripple::edges {amplitude {extra {}} {cycles 130}} {
    variable pattern
    set pi [expr {acos(-1)}]
    set refs {}
    set rises {}
    for {set k 0} {$k < $cycles} {incr k} {
        set ref [expr {5e-9 + $k * 10e-9}]
        lappend refs $ref
        for {set j 0} {$j < 8} {incr j} {
            set ideal [expr {$ref + 150e-12 + $j * 1.25e-9}]
            set rise [expr {$ideal + [lindex $pattern $j] + $amplitude * sin(2 * $pi * 1e6 * $ideal)}]
            set number [expr {$k * 8 + $j}]
            if {[dict exists $extra $number]} {
                set rise [expr {$rise + [dict get $extra $number]}]
            }
            lappend rises $rise
        }
    }
    return [list $rises $refs]
}

# The window starts at the reference edge at 25 ns (rise 16) and ends at 1025 ns.
proc test_ripple::errors {amplitude {extra {}}} {
    lassign [edges $amplitude $extra] rises refs
    return [ripple::edge_errors $rises $refs 8 20e-9 100]
}

test ripple_sine_gives_its_peak_to_peak {
    set result [test_ripple::errors 7e-12]
    expect_close [expr {[dict get $result sj_pp] * 1e12}] 14.0 0.01
    expect_close [expr {[dict get $result pattern_pp] * 1e12}] 11.0 0.01
    expect_equal [dict get $result edges] 800
    expect_close [dict get $result begin] 25e-9 1e-15
    expect_close [dict get $result stop] 1025e-9 1e-15
    expect_close [dict get $result first] [expr {25.15e-9 + 7e-12 * sin(2 * acos(-1) * 25.15e-3)}] 1e-15
}

test ripple_sine_sign_and_size {
    expect_close [expr {[dict get [test_ripple::errors -7e-12] sj_pp] * 1e12}] 14.0 0.01
    expect_close [expr {[dict get [test_ripple::errors 3.5e-12] sj_pp] * 1e12}] 7.0 0.01
}

test ripple_pattern_alone_is_removed {
    set result [test_ripple::errors 0]
    expect_close [expr {[dict get $result sj_pp] * 1e12}] 0 1e-6
    expect_close [expr {[dict get $result raw_pp] * 1e12}] 11.0 1e-6
    set means [dict get $result means]
    expect_close [expr {([lindex $means 3] - [lindex $means 7]) * 1e12}] 11.0 1e-6
    expect_close [expr {([lindex $means 1] - [lindex $means 0]) * 1e12}] 3.0 1e-6
}

# A spike d on one rise leaves d (1 - 1/100) on it and -d/100 on the others
# of its index, so the peak-to-peak is d wherever the rise lies.
test ripple_spike_first_and_last {
    foreach number {16 815} {
        set result [test_ripple::errors 0 [dict create $number 20e-12]]
        expect_close [expr {[dict get $result sj_pp] * 1e12}] 20.0 1e-6
        set result [test_ripple::errors 0 [dict create $number -20e-12]]
        expect_close [expr {[dict get $result sj_pp] * 1e12}] 20.0 1e-6
    }
}

test ripple_rises_outside_window_ignored {
    set result [test_ripple::errors 0 [dict create 15 300e-12 816 -300e-12 900 400e-12]]
    expect_close [expr {[dict get $result sj_pp] * 1e12}] 0 1e-6
    expect_close [expr {[dict get $result last] * 1e9}] [expr {1015.15 + 7 * 1.25 - 6e-3}] 1e-6
}

# An output cycle that follows a late reference edge has no error of its own.
test ripple_errors_taken_from_their_reference_edge {
    lassign [test_ripple::edges 0] rises refs
    lset refs 50 [expr {[lindex $refs 50] + 30e-12}]
    for {set j 0} {$j < 8} {incr j} {
        set number [expr {50 * 8 + $j}]
        lset rises $number [expr {[lindex $rises $number] + 30e-12}]
    }
    expect_close [expr {[dict get [ripple::edge_errors $rises $refs 8 20e-9 100] sj_pp] * 1e12}] 0 1e-6
}

# The ring's median period steps from 1.25 ns to 1.26 ns halfway through.
test ripple_ring_deviation {
    lassign [test_ripple::edges 0] rises refs
    set result [ripple::edge_errors $rises $refs 8 20e-9 100]
    expect_close [dict get $result ring_dev_pp_pct] 0 1e-6
    set slow {}
    for {set k 0} {$k < 130} {incr k} {
        for {set j 0} {$j < 8} {incr j} {
            set period [expr {$k >= 52 && $j > 0 ? 1.26e-9 : 1.25e-9}]
            lappend slow [expr {5e-9 + $k * 10e-9 + 150e-12 + $j * $period}]
        }
    }
    set result [ripple::edge_errors $slow $refs 8 20e-9 100]
    expect_close [dict get $result ring_dev_pp_pct] 0.8 1e-6
}

test ripple_short_run_fails {
    lassign [test_ripple::edges 7e-12 {} 80] rises refs
    expect_error {ripple::edge_errors $rises $refs 8 20e-9 100} {*one ripple period needs 101*}
    lassign [test_ripple::edges 7e-12] rises refs
    expect_error {ripple::edge_errors [lrange $rises 0 700] $refs 8 20e-9 100} {*one ripple period needs 800*}
}

test ripple_missing_or_extra_rise_fails {
    lassign [test_ripple::edges 7e-12] rises refs
    expect_error {ripple::edge_errors [lreplace $rises 300 300] $refs 8 20e-9 100} {*missing or extra edge*}
    set extra [lsort -real [linsert $rises 300 [expr {[lindex $rises 300] + 0.2e-9}]]]
    expect_error {ripple::edge_errors $extra $refs 8 20e-9 100} {*missing or extra edge*}
}

test ripple_garbled_edges_fail {
    lassign [test_ripple::edges 7e-12] rises refs
    expect_error {ripple::edge_errors [lreplace $rises 5 5 x] $refs 8 20e-9 100} {*not a number*}
    expect_error {ripple::edge_errors $rises [lreplace $refs 3 3 nan] 8 20e-9 100} {*not a number*}
    expect_error {ripple::edge_errors [lreverse $rises] $refs 8 20e-9 100} {*not strictly increasing*}
    expect_error {ripple::edge_errors $rises $refs 1 20e-9 100} {*integer of 2 or more*}
    expect_error {ripple::edge_errors $rises $refs 8 20e-9 100.5} {*integer of 2 or more*}
    expect_error {ripple::edge_errors $rises $refs 8 late 100} {*not a number*}
}


test ripple_window_lock_error_worst_in_window {
    # the window from 14 to 44 ns holds the gates of cycles 1 to 3
    set edges [loop_edges::waveform {-90e-12 12e-12 -3e-12 5e-12 40e-12 0}]
    expect_close [expr {[ripple::window_lock_error $edges 14e-9 44e-9] * 1e12}] 12 1e-6
    set edges [loop_edges::waveform {-90e-12 5e-12 -3e-12 -12e-12 40e-12 0}]
    expect_close [expr {[ripple::window_lock_error $edges 14e-9 44e-9] * 1e12}] 12 1e-6
    expect_error {ripple::window_lock_error $edges 70e-9 80e-9} {*no compare in the window*}
}

# TABLE
# ripple_run.txt: clk_out rises through 0.9 V at 1.5 ns and 3.5 ns, vctrl
# from 0.900 to 0.912 V between 1 and 4 ns, lock high from 0.5 ns.

test ripple_window_table {
    set result [ripple::window_table [file join $::cases ripple_run.txt] 1.8 1e-9 4e-9]
    expect_close [lindex [dict get $result edges clk] 0] 1.5e-9 1e-15
    expect_close [lindex [dict get $result edges clk] 1] 3.5e-9 1e-15
    expect_equal [llength [dict get $result edges clk]] 2
    expect_close [expr {[dict get $result vctrl_pp] * 1e3}] 12.0 1e-9
    expect_equal [dict get $result locked] 1
    expect_equal [dict get [ripple::window_table [file join $::cases ripple_run.txt] 1.8 0 4e-9] locked] 0
}

test ripple_window_table_missing_or_garbled {
    expect_error {ripple::window_table [file join $::cases ripple_run_garbled.txt] 1.8 1e-9 4e-9} {*not a number*}
    expect_error {ripple::window_table [file join $::cases square.txt] 1.8 1e-9 4e-9} {*no column*}
    expect_error {ripple::window_table [file join $::cases missing.txt] 1.8 1e-9 4e-9} {*no such file*}
    expect_error {ripple::window_table [file join $::cases ripple_run.txt] 1.8 5e-9 6e-9} {*samples*}
}

# DECK

test ripple_deck_supply {
    set folder [file join $::repository build work test_ripple]
    loop::write_deck $folder {} {} {supply "sin(1.8 0.01 1e+06 0 0 0)"}
    set text [spice::read_file [file join $folder loop.spice]]
    expect_equal [regexp -all -line {^Vdd vdd 0 sin\(1\.8 0\.01 1e\+06 0 0 0\)$} $text] 1
    expect_equal [regexp -all -line {^Vdd } $text] 1
    loop::write_deck $folder {} {}
    set text [spice::read_file [file join $folder loop.spice]]
    expect_equal [regexp -all -line {^Vdd vdd 0 \{vdd\}$} $text] 1
    expect_error {loop::write_deck $folder {} {} {supply " "}} {*supply is empty*}
}
