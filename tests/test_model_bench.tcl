source [file join $::repository bench model.tcl]

namespace eval test_model_bench {
    variable vdd 1.8
}

# Reference rises at 5 ns + k 10 ns and the logic's samples at each fall
# 5 ns later, up to stop. win is low in the listed intervals and lock in its
# own, both {from to} in seconds with the ends included.
proc test_model_bench::rises {stop} {
    set result {}
    for {set k 0} {5e-9 + $k * 10e-9 <= $stop} {incr k} {
        lappend result [expr {5e-9 + $k * 10e-9}]
    }
    return $result
}

proc test_model_bench::samples {stop win_low lock_low} {
    set result {}
    foreach rise [rises $stop] {
        set fall [expr {$rise + 5e-9}]
        set win 1
        set lock 1
        foreach {from to} $win_low {
            if {$fall >= $from - 1e-12 && $fall <= $to + 1e-12} {set win 0}
        }
        foreach {from to} $lock_low {
            if {$fall >= $from - 1e-12 && $fall <= $to + 1e-12} {set lock 0}
        }
        lappend result [list $fall $win $lock]
    }
    return $result
}

# Log lines of a lock step that reached its condition.
proc test_model_bench::step {name time {level 1.7}} {
    return "held_$name = 0\nmark_$name = $time\nlevel_$name = $level\nmet_$name = 1\n"
}

proc test_model_bench::log {name} {
    return [model_bench::read_marks [spice::read_file [file join $::cases $name]]]
}

# The four chains of a run in which every case locks. search_a is the case
# file, the others are written here. After the missing edge win is low for
# four compares and lock for ten; after the late edge win is low for two.
proc test_model_bench::results {{search_a model_chain.log} {changes {}}} {
    set search_b "mark_on5 = 2.25e-08\n[step cold5 3.10e-06]mark_on6 = 3.5e-06\n[step cold6 6.6e-06]
mark_on7 = 7.0e-06\n[step cold7 10.0e-06]"
    set standby "mark_on = 2.25e-08\n[step start 4.2e-07]mark_enter = 5.025e-07\n
mark_exit = 1.07425e-05\n[step relock 1.0873e-05]"
    for {set k 1} {$k <= 8} {incr k} {
        set exit [expr {11.0025e-6 + ($k - 1) * 0.3e-6}]
        set wait [expr {$k == 5 ? 152.9e-9 : 122.9e-9}]
        append standby "mark_exit$k = $exit\n[step phase$k [expr {$exit + $wait}]]"
    }
    set mismatch "mark_on = 2.25e-08\n[step start 4.1e-07][step trimmed 2.0e-06]mark_end = 2.1e-06\n
codes_trimmed = 1.8 1.8 1.8 1.8 1.8 0 0 1.8\n"
    set text [string map $changes [spice::read_file [file join $::cases $search_a]]]
    set stop 14e-6
    return [dict create \
        search_a [dict create marks [model_bench::read_marks $text] rises [rises $stop] failed 0 \
            samples [samples $stop {9.39e-6 9.42e-6 10.19e-6 10.20e-6} {9.43e-6 9.51e-6}]] \
        search_b [dict create marks [model_bench::read_marks [string map $changes $search_b]] rises [rises $stop] \
            failed 0 samples {}] \
        standby [dict create marks [model_bench::read_marks [string map $changes $standby]] rises [rises $stop] \
            failed 0 samples {} droop 2.5e-3] \
        mismatch [dict create marks [model_bench::read_marks [string map $changes $mismatch]] rises [rises $stop] \
            failed 0 samples [samples 2.2e-6 {} {}]]]
}

# MARKS

test model_marks_read_back {
    set marks [test_model_bench::log model_chain.log]
    expect_close [model_bench::mark $marks cold8] 3.00556e-6 1e-12
    expect_close [model_bench::mark $marks on8] 22.5e-9 1e-15
    expect_equal [model_bench::locked $marks cold8 1.8] 1
    expect_equal [dict get $marks held cold8] 0
    expect_equal [dict get $marks met change58] 1
    # 1 0 0 0 0 0 1 0: trim 16, band 2
    expect_equal [model_bench::codes_at $marks cold8 1.8] {band_cold8 2 trim_cold8 16}
    expect_equal [model_bench::codes_at $marks change85 1.8] {band_change85 6 trim_change85 16}
}

test model_marks_missing_or_garbled {
    expect_error {test_model_bench::log model_chain_garbled.log} {*not a number*}
    expect_error {test_model_bench::log model_chain_twice.log} {*printed twice*}
    expect_error {test_model_bench::log model_chain_codes_short.log} {*7 values*}
    expect_error {test_model_bench::log empty.txt} {*no marks*}
    set marks [test_model_bench::log model_chain.log]
    expect_error {model_bench::mark $marks exit} {*no mark exit*}
    expect_error {model_bench::locked $marks missing 1.8} {*no lock level*}
    expect_error {model_bench::read_marks "mark_a = 1e-6\nheld_a = 0.5\n"} {*not 0 or 1*}
    expect_error {model_bench::read_marks "mark_a = 1e-6\nmet_a = 2\n"} {*not 0 or 1*}
    expect_error {model_bench::locked [model_bench::read_marks "mark_a = 1e-6\nlevel_a = 1.7\nmet_a = 1\n"] a 1.8} \
        {*no start condition*}
    expect_error {model_bench::locked [model_bench::read_marks "mark_a = 1e-6\nlevel_a = 1.7\nheld_a = 0\n"] a 1.8} \
        {*no stop condition*}
}

test model_locked_needs_the_condition_reached_and_lock_high {
    set step "mark_a = 1e-6\nlevel_a = 1.7\nheld_a = 0\nmet_a = 1\n"
    expect_equal [model_bench::locked [model_bench::read_marks $step] a 1.8] 1
    # lock low where it stopped
    expect_equal [model_bench::locked [model_bench::read_marks [string map {"level_a = 1.7" "level_a = 0.3"} $step]] a 1.8] 0
    # the condition already held when the step began, so the run stopped at once
    expect_equal [model_bench::locked [model_bench::read_marks [string map {"held_a = 0" "held_a = 1"} $step]] a 1.8] 0
    # stopped at the limit: a settled step with lock still high
    expect_equal [model_bench::locked [model_bench::read_marks [string map {"met_a = 1" "met_a = 0"} $step]] a 1.8] 0
    # the threshold is half the supply
    expect_equal [model_bench::locked [model_bench::read_marks $step] a 3.6] 0
}

# CYCLES AND RECOVERY

test model_cycles_count_rises_after_start_up_to_stop {
    set rises [test_model_bench::rises 1e-6]
    expect_equal [model_bench::cycles_between $rises 12.5e-9 122.9e-9] 11
    # a rise at start is not counted, one at stop is
    expect_equal [model_bench::cycles_between {15e-9 25e-9 35e-9 45e-9} 15e-9 35e-9] 2
    expect_error {model_bench::cycles_between $rises 35e-9 15e-9} {*earlier*}
    expect_error {model_bench::cycles_between {1e-9 x} 0 1} {*not a number*}
}

test model_recovery_needs_eight_wins_and_lock {
    set rises [test_model_bench::rises 12e-6]
    set samples [test_model_bench::samples 12e-6 {9.39e-6 9.42e-6} {9.43e-6 9.51e-6}]
    # eight wins end at 9.50 us, lock returns at 9.52 us: rises 9.385 to 9.515 us
    expect_equal [model_bench::recovery $rises $samples 9.3825e-6 10e-6] 14
    # without a loss, the first eight compares after the disturbance
    expect_equal [model_bench::recovery $rises $samples 1.0025e-6 2e-6] 8
    expect_error {model_bench::recovery $rises $samples 9.3825e-6 9.5e-6} {*no 8 compares*}
    expect_error {model_bench::recovery $rises {{1e-9 1}} 0 1} {*not {time win lock}*}
}

test model_samples_at_falling_edges {
    set time {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}
    set table [dict create time $time ref {0 1.8 1.8 0 0 1.8 0} win {0 0 1.8 1.8 0 0 0} \
        locked {0 0 0 1.8 1.8 1.8 0} cal_fail {0 0 0 0 0 0 0} vctrl {1 1 1 1 1 1 1}]
    set samples [model_bench::samples $table 1.8]
    expect_equal [llength $samples] 2
    expect_close [lindex $samples 0 0] 2.5e-9 1e-15
    expect_equal [lrange [lindex $samples 0] 1 2] {1 1}
    expect_equal [lrange [lindex $samples 1] 1 2] {0 0}
    expect_error {model_bench::samples [dict remove $table win] 1.8} {*no column win*}
}

test model_table_cut_at_the_last_mark {
    set table [dict create time {0 1e-9 2e-9 3e-9} ref {0 1 0 1} win {1 1 1 1}]
    set cut [model_bench::until $table 2e-9]
    expect_equal [dict get $cut time] {0 1e-9 2e-9}
    expect_equal [dict get $cut ref] {0 1 0}
    expect_equal [dict get [model_bench::until $table 2.5e-9] win] {1 1 1}
    expect_error {model_bench::until $table -1e-9} {*ends before*}
    expect_error {model_bench::until [dict remove $table time] 1e-9} {*no column time*}
}

# FIGURES

test model_figures_from_known_chains {
    lassign [model_bench::figures [test_model_bench::results] 1.8] figures notes
    expect_equal $notes {}
    # change 5 to 8: 9.30556 - 6.1375 us
    expect_close [dict get $figures lock_change58_us] 3.16806 1e-4
    expect_close [dict get $figures lock_cold6_us] 3.1 1e-4
    expect_close [dict get $figures lock_time_us] 3.16806 1e-4
    expect_equal [dict get $figures relock_cycles] 13
    expect_equal [dict get $figures relock_phase1_cycles] 13
    expect_equal [dict get $figures inject_relock_cycles] 16
    expect_equal [dict get $figures missing_relock_cycles] 14
    expect_equal [dict get $figures late_relock_cycles] 10
    expect_equal [dict get $figures mismatch_lock_cycles] 39
    expect_equal [dict get $figures model_failures] 0
    expect_close [dict get $figures standby_droop_mv] 2.5 1e-9
}

test model_figures_take_the_worst_in_either_order {
    # the worst lock first (cold 8) instead of last (change 5 to 8)
    lassign [model_bench::figures [test_model_bench::results model_chain.log {mark_cold8\ =\ 3.00556E-06 mark_cold8\ =\ 3.3E-06}] 1.8] figures
    expect_close [dict get $figures lock_time_us] 3.2775 1e-4
    # the slowest phase first
    set changes [list "mark_phase1 = [expr {11.0025e-6 + 122.9e-9}]" "mark_phase1 = [expr {11.0025e-6 + 182.9e-9}]"]
    lassign [model_bench::figures [test_model_bench::results model_chain.log $changes] 1.8] figures
    expect_equal [dict get $figures inject_relock_cycles] 19
}

test model_figures_count_cases_that_do_not_relock {
    set results [test_model_bench::results]
    dict set results mismatch failed 1
    dict set results standby marks levels phase3 0.1
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal [dict get $figures model_failures] 2
    expect_equal [llength $notes] 2
    # it locked before the logic failed
    expect_equal [dict get $figures mismatch_lock_cycles] 39
    # a standby exit without lock prints no relock figure
    dict set results standby marks levels relock 0.1
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal [dict exists $figures relock_cycles] 0
    expect_equal [dict get $figures model_failures] 3
}

test model_figures_refuse_a_lock_that_never_dropped {
    # lock still high when the standby exit's step began: no relock figure, not zero
    set results [test_model_bench::results model_chain.log {held_relock\ =\ 0 held_relock\ =\ 1}]
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal [dict exists $figures relock_cycles] 0
    expect_equal [dict get $figures model_failures] 1
    expect_equal [string match "standby exit:*" [lindex $notes 0]] 1
    # the same at a change of N
    set results [test_model_bench::results model_chain.log {held_change85\ =\ 0 held_change85\ =\ 1}]
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal [dict exists $figures lock_time_us] 0
    expect_equal [string match "*after change85" [lindex $notes end]] 1
}

test model_figures_name_the_mismatch_failure {
    set results [test_model_bench::results]
    dict set results mismatch failed 1
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal $notes {{pump mismatch: the logic set cal_fail with the trim at code 31}}
    expect_equal [dict get $figures trim_trimmed] 31
    expect_equal [dict get $figures band_trimmed] 1
    # the trim did not end within its limit, lock still high
    set results [test_model_bench::results model_chain.log {met_trimmed\ =\ 1 met_trimmed\ =\ 0}]
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal [dict get $figures model_failures] 1
    expect_equal [string match "pump mismatch: no lock where the logic left TRIM*" [lindex $notes 0]] 1
    expect_equal [dict get $figures mismatch_lock_cycles] 39
    # lock high where the trim ended, low at one compare before the end at 2.1 us
    set results [test_model_bench::results]
    dict set results mismatch samples [test_model_bench::samples 2.2e-6 {} {2.08e-6 2.08e-6}]
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal $notes {{pump mismatch: lock low at a compare after TRIM}}
    # the same low compare after the end belongs to no case
    dict set results mismatch samples [test_model_bench::samples 2.2e-6 {} {2.18e-6 2.18e-6}]
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal $notes {}
    # and one before the trim ended is the acquisition's
    dict set results mismatch samples [test_model_bench::samples 2.2e-6 {} {1.98e-6 1.98e-6}]
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal $notes {}
    # no compare between the marks
    dict set results mismatch samples {}
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal $notes {{pump mismatch: no compare after TRIM}}
}

test model_figures_leave_out_lock_time_when_a_search_does_not_lock {
    set results [test_model_bench::results model_chain.log {level_change58\ =\ 1.7 level_change58\ =\ 0.3}]
    lassign [model_bench::figures $results 1.8] figures notes
    expect_equal [dict exists $figures lock_time_us] 0
    expect_equal [dict exists $figures lock_change58_us] 0
    expect_equal [string match "*after change58" [lindex $notes end]] 1
}

# CONTROL BLOCK

test model_control_runs_long_enough_and_moves_the_reference {
    set lines [model_bench::control {{wait 5} {lock a 100} {late 1e-9} {missing}} 1.8]
    # 5 + 100 + 1 + 1 + 1 cycles (the lock step reads back a phase later) and four more
    set tran [lsearch -inline -glob $lines "tran *"]
    expect_close [lindex $tran 2] [expr {5e-9 + 112 * 10e-9}] 1e-15
    expect_equal [llength [lsearch -all -glob $lines "stop when v(lock) > 0.9"]] 1
    set pulses [lsearch -all -inline -glob $lines "alter @vref*"]
    expect_equal [llength $pulses] 4
    # the late edge: 1 ns later, then back; the missing one: low, then back
    expect_close [lindex $pulses 0 6] 6e-9 1e-15
    expect_close [lindex $pulses 1 6] 5e-9 1e-15
    expect_equal [lindex $pulses 2 5] 0
    expect_equal [lindex $pulses 3 5] 1.8
}

test model_control_prints_each_step_condition_at_start_and_stop {
    set lines [model_bench::control {{lock a 100} {settled b 250}} 1.8]
    set start [lsearch -exact $lines {let before = v(lock)[length(time)-1] gt 0.9}]
    set stop [lsearch -exact $lines {stop when v(lock) > 0.9}]
    set met [lsearch -exact $lines {let met = v(lock)[length(time)-1] gt 0.9}]
    # before the run resumes, and after it stopped
    expect_equal [expr {$start >= 0 && $start < $stop && $stop < $met}] 1
    expect_equal [lindex $lines [expr {$start + 1}]] {echo "held_a = $&before"}
    expect_equal [expr {[lsearch -exact $lines {echo "met_a = $&met"}] > $met}] 1
    # the settled step tests the state bit at half a logic level
    set start [lsearch -exact $lines {let before = v(x1.state0)[length(time)-1] gt 0.5}]
    set stop [lsearch -exact $lines {stop when v(x1.state0) > 0.5}]
    set met [lsearch -exact $lines {let met = v(x1.state0)[length(time)-1] gt 0.5}]
    expect_equal [expr {$start >= 0 && $start < $stop && $stop < $met}] 1
    # nutmeg's let takes > for a redirection
    expect_equal [llength [lsearch -all -regexp $lines {^let .*>}]] 0
}

test model_control_refuses_bad_steps {
    expect_error {model_bench::control {{pin enable 2}} 1.8} {*not 0 or 1*}
    expect_error {model_bench::control {{write 9 0}} 1.8} {*not a register write*}
    expect_error {model_bench::control {{write 0 256}} 1.8} {*not a register write*}
    expect_error {model_bench::control {{wait 0}} 1.8} {*wait of*}
    expect_error {model_bench::control {{hold 3}} 1.8} {*unknown step*}
}

# RUNS

# A folder holding a stand-in ngspice that prints the deck's "* say" lines,
# one half on stdout and the other on stderr, and fails on a deck that says
# fail. Each run notes its start and end in the folder, for the count of
# runs at once.
proc test_model_bench::fake_ngspice {} {
    variable count
    set folder [file join $::repository build tests model_bench [pid]_[incr count]]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder ngspice]
    spice::write_file $script "#!/bin/sh
echo start >> '$folder/runs'
sed -n 's/^\\* say //p' \"\$2\"
sed -n 's/^\\* warn //p' \"\$2\" >&2
sleep 0.2
echo end >> '$folder/runs'
grep -q '^\\* say fail' \"\$2\" && exit 3
exit 0
"
    file attributes $script -permissions 0755
    return $folder
}

proc test_model_bench::with_fake {folder body} {
    set path $::env(PATH)
    set ::env(PATH) $folder:$path
    set code [catch {uplevel 1 $body} result options]
    set ::env(PATH) $path
    return -options $options $result
}

test model_command_runs_ngspice_line_buffered {
    set line [model_bench::command /tmp/a/b/chain.spice]
    expect_equal [string match "cd '/tmp/a/b' && stdbuf -oL ngspice -b 'chain.spice' > 'chain.log' 2>&1;*" $line] 1
    expect_equal [string match "*times; exit \$status" $line] 1
}

test model_pool_returns_logs_in_deck_order_two_at_once {
    set folder [test_model_bench::fake_ngspice]
    set decks {}
    foreach name {a b c} {
        file mkdir [file join $folder $name]
        set deck [file join $folder $name chain.spice]
        spice::write_file $deck "title\n* say mark_$name = 1e-6\n* warn note $name\n"
        lappend decks $deck
    }
    lassign [test_model_bench::with_fake $folder {model_bench::run_pool $decks}] logs seconds
    expect_equal [llength $logs] 3
    foreach log $logs name {a b c} {
        expect_equal [dict get [model_bench::read_marks $log] marks $name] 1e-6
        expect_equal [string match "*note $name*" $log] 1
    }
    foreach deck $decks {
        expect_equal [string is double -strict [dict get $seconds $deck]] 1
    }
    # never a third run before one of two has ended
    set running 0
    set most 0
    foreach event [split [string trim [spice::read_file [file join $folder runs]]] \n] {
        incr running [expr {$event eq "start" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    expect_equal $most 2
}

test model_pool_fails_when_a_run_fails_or_reports_an_error {
    set folder [test_model_bench::fake_ngspice]
    set decks {}
    foreach {name line} {a "* say mark_a = 1e-6" b "* say fail" c "* say Error: no such vector x"} {
        file mkdir [file join $folder $name]
        set deck [file join $folder $name chain.spice]
        spice::write_file $deck "title\n$line\n"
        lappend decks $deck
    }
    set code [catch {test_model_bench::with_fake $folder {model_bench::run_pool $decks}} message]
    expect_equal $code 1
    expect_equal [string match "*ngspice failed on *b/chain.spice*" $message] 1
    expect_equal [string match "*ngspice reported \"Error: no such vector x\" on *c/chain.spice*" $message] 1
    expect_equal [string match "*a/chain.spice*" $message] 0
}

# CPU TIME

test model_cpu_counts_this_process_and_finished_children {
    set before [model_bench::cpu]
    expect_equal [expr {$before >= 0}] 1
    set started [clock milliseconds]
    while {[clock milliseconds] - $started < 300} {}
    set own [expr {[model_bench::cpu] - $before}]
    # a busy third of a second of wall time, shared with whatever else runs
    expect_equal [expr {$own > 0.05 && $own < 0.6}] 1
    set before [model_bench::cpu]
    exec sh -c {end=$(($(date +%s%N) + 300000000)); while [ $(date +%s%N) -lt $end ]; do :; done}
    expect_equal [expr {[model_bench::cpu] - $before > 0.05}] 1
}

# FITS

test fit_through_three_and_four_points {
    # 2 x^2 + 1 through 0.6, 0.9 and 1.2
    set values [fit::through {0.6 0.9 1.2} {1.72 2.62 3.88} {0.6 0.8 1.0 1.2}]
    foreach value $values expected {1.72 2.28 3.0 3.88} {
        expect_close $value $expected 1e-9
    }
    # a cubic needs all four
    expect_close [fit::through {0 1 2 3} {0 1 8 27} {1.5}] 3.375 1e-9
    expect_error {fit::through {0.6 0.6 1.2} {1 2 3} {0.8}} {*not strictly increasing*}
    expect_error {fit::through {0.6 0.9} {1 2 3} {0.8}} {*values*}
    expect_error {fit::through {0.6 0.9 1.2} {1 x 3} {0.8}} {*not a number*}
}

test fit_fill_band_takes_the_shape_of_its_neighbour {
    # shares 0, 200/450, 350/450 and 1 of the 400 to 800 MHz rise
    set values [fit::fill_band 400e6 800e6 {500e6 700e6 850e6 950e6}]
    foreach value $values expected {400e6 577.7778e6 711.1111e6 800e6} {
        expect_close $value $expected 1e3
    }
    expect_error {fit::fill_band 800e6 400e6 {500e6 700e6 850e6 950e6}} {*must rise*}
    expect_error {fit::fill_band 400e6 800e6 {500e6 700e6 850e6}} {*needs 4*}
    expect_error {fit::fill_band 400e6 800e6 {950e6 850e6 700e6 500e6}} {*does not rise*}
}

test fit_nearest_band {
    expect_equal [fit::nearest_band 3 {5 1}] 1
    expect_equal [fit::nearest_band 4 {1 5}] 5
    expect_equal [fit::nearest_band 0 {6 2}] 2
    expect_error {fit::nearest_band 3 {}} {*no measured band*}
    expect_error {fit::nearest_band x {1}} {*not an integer*}
}

test fit_trim_line_known_slope {
    set down {}
    for {set code 0} {$code < 32} {incr code} {
        lappend down [expr {20e-6 * (1 + 0.02 * ($code - 16))}]
    }
    set line [fit::trim_line $down]
    expect_close [dict get $line dn16] 20e-6 1e-12
    expect_close [dict get $line step] 0.02 1e-9
    # a DN current that falls with the code gives a negative step
    set falling {}
    for {set code 0} {$code < 32} {incr code} {
        lappend falling [expr {20e-6 * (1 - 0.02 * ($code - 16))}]
    }
    set line [fit::trim_line $falling]
    expect_close [dict get $line dn16] 20e-6 1e-12
    expect_close [dict get $line step] -0.02 1e-9
    expect_error {fit::trim_line {20e-6}} {*at least 2*}
    expect_error {fit::trim_line {20e-6 nan}} {*not a number*}
}

test fit_charge_slopes_known_currents {
    set skews {}
    set charges {}
    foreach skew {-300e-12 -200e-12 -100e-12 -50e-12 50e-12 100e-12 200e-12} {
        lappend skews $skew
        lappend charges [expr {1e-15 + 20e-6 * max($skew, 0) + 16e-6 * min($skew, 0)}]
    }
    set slopes [fit::charge_slopes $skews $charges]
    expect_close [dict get $slopes up] 20e-6 1e-12
    expect_close [dict get $slopes down] 16e-6 1e-12
    expect_close [dict get $slopes intercept] 1e-15 1e-21
    # UP and DN the other way round
    set swapped [lmap skew $skews {expr {1e-15 + 16e-6 * max($skew, 0) + 20e-6 * min($skew, 0)}}]
    set slopes [fit::charge_slopes $skews $swapped]
    expect_close [dict get $slopes up] 16e-6 1e-12
    expect_close [dict get $slopes down] 20e-6 1e-12
    expect_error {fit::charge_slopes {-1e-10 1e-10 2e-10} {-1e-15 1e-15 2e-15}} {*two skews or more*}
    expect_error {fit::charge_slopes $skews [lmap q $charges {expr {-$q}}]} {*does not rise*}
    expect_error {fit::charge_slopes $skews [lrange $charges 1 end]} {*values*}
}

test fit_offset_takes_the_pump_share_off_the_zero {
    # DN above UP: the later edge is fb, 330 ps (25 - 20) / 20
    expect_close [fit::pump_share 330e-12 20e-6 25e-6] 82.5e-12 1e-16
    # DN below UP: ref is later, 330 ps (15 - 20) / 15
    expect_close [fit::pump_share 330e-12 20e-6 15e-6] -110e-12 1e-16
    expect_close [fit::offset -30e-12 330e-12 20e-6 25e-6] -112.5e-12 1e-16
    expect_close [fit::offset -30e-12 330e-12 20e-6 20e-6] -30e-12 1e-16
    expect_error {fit::pump_share 330e-12 0 25e-6} {*positive*}
    expect_error {fit::offset abc 330e-12 20e-6 25e-6} {*not a number*}
}

# Crossings of a counter whose flops take 37.5 ps, gates 37.5 ps, sel's
# fall 87.5 ps more and tc 100 ps more, with outputs that ramp over 50 ps
# (20 to 80% in 30 ps), windows at 1 and 2 ns.
proc test_model_bench::counter_edges {} {
    return [dict create mux_fall {1e-9 2e-9 3e-9} d1_fall {1.2e-9 2.2e-9 3.2e-9} fb_rise {0.5e-9 1.5e-9 2.5e-9} \
        sel_rise {1.1e-9 2.1e-9} sel_fall {1.35e-9 2.35e-9} selb_rise {1.3e-9 2.3e-9} selb_fall {1.1e-9 2.1e-9} \
        gate_rise {1.1e-9 2.1e-9} tc_rise {0.7e-9 1.7e-9} sel_rise_20 {1.085e-9 2.085e-9} sel_rise_80 {1.115e-9 2.115e-9}]
}

test fit_counter_delays_known_counter {
    set fitted [fit::counter_delays [test_model_bench::counter_edges]]
    expect_close [dict get $fitted phemul_counter_edge] 50e-12 1e-16
    expect_close [dict get $fitted phemul_counter_clock_to_q] 37.5e-12 1e-16
    expect_close [dict get $fitted phemul_counter_gate] 37.5e-12 1e-16
    expect_close [dict get $fitted phemul_counter_sel_fall] 87.5e-12 1e-16
    expect_close [dict get $fitted phemul_counter_tc] 100e-12 1e-16
}

test fit_counter_delays_take_the_median_in_any_order {
    # a third window 40 ps slower at opening moves no figure; unsorted causes
    set edges [test_model_bench::counter_edges]
    dict set edges mux_fall {3e-9 1e-9 2e-9 2.96e-9}
    dict lappend edges sel_rise 3.1e-9
    expect_close [dict get [fit::counter_delays $edges] phemul_counter_gate] 37.5e-12 1e-16
    # an event at its cause's time takes the cause before
    expect_close [fit::delays_after test x {1e-9 2e-9} {1.5e-9 2e-9 2.5e-9}] 0.5e-9 1e-16
}

test fit_counter_delays_slower_gates_and_swapped_edges {
    # twice the opening delay doubles clock to q and gate
    set edges [test_model_bench::counter_edges]
    foreach name {sel_rise selb_fall gate_rise} {
        dict set edges $name [lmap t [dict get $edges $name] {expr {$t + 100e-12}}]
    }
    dict set edges selb_rise [lmap t [dict get $edges selb_rise] {expr {$t + 100e-12}}]
    dict set edges sel_rise_20 [lmap t [dict get $edges sel_rise_20] {expr {$t + 100e-12}}]
    dict set edges sel_rise_80 [lmap t [dict get $edges sel_rise_80] {expr {$t + 100e-12}}]
    expect_close [dict get [fit::counter_delays $edges] phemul_counter_gate] 87.5e-12 1e-16
    # tc measured from an fb edge 0.1 ns later: no time is left for tc
    set edges [test_model_bench::counter_edges]
    dict set edges fb_rise {0.6e-9 1.6e-9 2.6e-9}
    expect_close [dict get [fit::counter_delays $edges] phemul_counter_tc] 1e-12 1e-16
}

test fit_counter_delays_missing_or_garbled {
    set edges [test_model_bench::counter_edges]
    expect_error {fit::counter_delays [dict remove $edges tc_rise]} {*no tc_rise*}
    dict set edges sel_fall {1.35e-9}
    expect_error {fit::counter_delays $edges} {*sel fall: 1 events*}
    set edges [test_model_bench::counter_edges]
    dict set edges d1_fall {abc 2.2e-9}
    expect_error {fit::counter_delays $edges} {*not a number*}
    set edges [test_model_bench::counter_edges]
    dict set edges sel_rise {0.9e-9 0.95e-9}
    expect_error {fit::counter_delays $edges} {*events after a cause*}
}

test fit_early_offset_moved_by_the_mux_skews {
    # at the pins, with no mux skews
    expect_close [fit::early_offset -57.1e-12 0 0] -57.1e-12 1e-18
    # transistors' mux skew 59.5 ps, the model's 15.6 ps
    expect_close [fit::early_offset -57.1e-12 59.5e-12 15.6e-12] -13.2e-12 1e-18
    # the two skews the other way round
    expect_close [fit::early_offset -57.1e-12 15.6e-12 59.5e-12] -101.0e-12 1e-18
    expect_error {fit::early_offset {} 0 0} {*early is not a number*}
    expect_error {fit::early_offset -57.1e-12 abc 0} {*mux is not a number*}
    expect_error {fit::early_offset -57.1e-12 0 nan} {*skew is not a number*}
}

test fit_window_half_width {
    expect_close [fit::window_half {-250e-12 130e-12}] 190e-12 1e-18
    expect_error {fit::window_half {130e-12 -250e-12}} {*empty*}
    expect_error {fit::window_half {-250e-12}} {*pair*}
}

# AGREEMENT

test fit_agreement_known_answer {
    # gaps 10, 10 and 30 ps on a 310 ps step
    expect_close [fit::agreement {-300 -200 -100} {-310 -190 -130}] [expr {3000.0 / 310}] 1e-9
    # the largest gap first
    expect_close [fit::agreement {-280 -200 -100} {-310 -190 -110}] [expr {3000.0 / 310}] 1e-9
    # a model at half the transistors' error is half the step away at the start
    expect_close [fit::agreement {-150 -100 -50} {-300 -200 -100}] 50.0 1e-9
    # the step is a magnitude, whatever the sign of the first error
    expect_close [fit::agreement {330 200} {300 200}] 10.0 1e-9
}

test fit_agreement_refuses_bad_input {
    expect_error {fit::agreement {-300 -200} {-310 -190 -130}} {*has 2 values but*}
    expect_error {fit::agreement {-300 x -100} {-310 -190 -130}} {*not a number*}
    expect_error {fit::agreement {} {}} {*at least 1*}
    expect_error {fit::agreement {1 2} {0 2}} {*no step*}
}
